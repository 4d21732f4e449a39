#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# logic_flow.tcl   Place and route of sar_ctrl with timing and power
#------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flowmeas.tcl]

foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "logic_flow: $name is not set"
        exit 2
    }
}
set folder [file normalize $::env(SIGNOFF_DIR)]

#------------------------------------------------------------------------------
# bench settings
#------------------------------------------------------------------------------
set cores     2
set design    sar_ctrl
set work      [file join $folder flow]
set stage_dir [file join sky130hd $design base]
set sdc       [file join $root flow sar_ctrl.sdc]
set typical   [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
                   sky130_fd_sc_hd__tt_025C_1v80.lib]
set vcd_scope logic_tb/dut

#------------------------------------------------------------------------------
# helpers
#------------------------------------------------------------------------------
set failures {}

proc fail {message} {
    puts stderr "logic_flow: $message"
    exit 1
}

proc miss {message} {
    global failures
    puts stderr "logic_flow: $message"
    lappend failures $message
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc stamp {name} {
    puts stderr "logic_flow: [clock format [clock seconds] -format %T] $name"
}

# make run by flow/run.sh, its output in a log of the bench folder
proc run_flow {log args} {
    global root work cores
    set ::env(FLOW_CORES) $cores
    if {[catch {exec sh [file join $root flow run.sh] $work {*}$args >& $log}]} {
        fail "flow/run.sh $args failed, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# one OpenSTA session
proc run_sta {name script} {
    global folder
    set path [file join $folder $name.tcl]
    set log  [file join $folder $name.log]
    write_file $path $script
    if {[catch {exec sta -no_init -exit $path >& $log}]} {
        error "sta failed on $name, see $log"
    }
    set text [::flowmeas::read_report $log]
    if {[regexp -line {^Error.*$} $text line]} {
        error "$name: $line (see $log)"
    }
    return $text
}

# the routed netlist and its parasitics at one library
proc load_design {library} {
    global work stage_dir design sdc
    set results [file join $work results $stage_dir]
    return [join [list \
        "read_liberty $library" \
        "read_verilog [file join $results 6_final.v]" \
        "link_design $design" \
        "read_spef [file join $results 6_final.spef]" \
        "read_sdc $sdc" \
        "set_propagated_clock \[all_clocks\]"] \n]
}

#------------------------------------------------------------------------------
# flow
#------------------------------------------------------------------------------
file mkdir $work
set corner_text [run_flow [file join $folder corners.log] \
    print-CORNERS print-SLOW_LIB_FILES print-FAST_LIB_FILES]
foreach name {CORNERS SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![regexp -line "^$name: (.+)\$" $corner_text -> value]} {
        fail "the flow configuration does not set $name"
    }
    set setting($name) [string trim $value]
}
if {$setting(CORNERS) ne "slow fast"} {
    fail "the flow's corners are '$setting(CORNERS)', not 'slow fast'"
}

stamp "flow"
set start [clock seconds]
run_flow [file join $folder flow.log] finish
set elapsed [expr {[clock seconds] - $start}]
puts "# flow: $elapsed s with $cores cores"

set logs [file join $work logs $stage_dir]

#------------------------------------------------------------------------------
# timing, one corner a session
#------------------------------------------------------------------------------
# A generated clock mixes the latencies of the corners loaded together, so
# each corner is timed in a session of its own.
set reports [dict create]
foreach corner {slow fast} name {SLOW_LIB_FILES FAST_LIB_FILES} {
    stamp "sta $corner"
    set script [load_design $setting($name)]
    append script "\nreport_checks -path_delay max -group_path_count 3 -format full_clock_expanded"
    append script "\nreport_checks -path_delay min -group_path_count 3 -format full_clock_expanded"
    append script "\nreport_worst_slack -max\nreport_worst_slack -min"
    if {[catch {dict set reports $corner [run_sta sta_$corner $script]} message]} {
        miss $message
    }
}
if {[dict size $reports] == 2} {
    if {[catch {
        lassign [::flowmeas::worst_slack $reports max] setup setup_corner
        lassign [::flowmeas::worst_slack $reports min] hold hold_corner
    } message]} {
        miss $message
    } else {
        puts "# worst setup at the $setup_corner corner, worst hold at the $hold_corner corner"
        puts "setup_slack_ns = $setup"
        puts "hold_slack_ns = $hold"
    }
}

#------------------------------------------------------------------------------
# routing and area
#------------------------------------------------------------------------------
if {[catch {
    ::flowmeas::drc_violations [::flowmeas::read_report [file join $logs 5_2_route.log]]
} value]} {
    miss $value
} else {
    puts "drc_violations = $value"
}

if {[catch {
    ::flowmeas::cell_area [::flowmeas::read_report [file join $logs 6_report.log]]
} value]} {
    miss $value
} else {
    puts "logic_area_um2 = $value"
}

#------------------------------------------------------------------------------
# power
#------------------------------------------------------------------------------
# Activity comes from the logic bench around the model. Its VCD is taken at
# the RTL, so only the ports match nets of the routed netlist and OpenSTA
# propagates activity to the rest.
set logic [file join $folder logic]
set vcd   [file join $logic logic.vcd]
file mkdir $logic
stamp "logic bench"
if {[catch {
    exec tclsh [file join $root benches logic_tb.tcl] --dir $logic --vcd $vcd \
        >& [file join $folder logic_tb.log]
} message]} {
    miss "benches/logic_tb.tcl failed, see [file join $folder logic_tb.log]"
} elseif {![file exists $vcd]} {
    miss "benches/logic_tb.tcl wrote no VCD at $vcd"
} else {
    stamp "sta power"
    set script [load_design $typical]
    append script "\nread_vcd -scope $vcd_scope $vcd"
    append script "\nreport_activity_annotation"
    append script "\nreport_power"
    if {[catch {
        set text [run_sta sta_power $script]
        if {![regexp -line {^Annotated (\d+) pin activities} $text -> annotated] || $annotated == 0} {
            error "read_vcd annotated no pin from $vcd under $vcd_scope"
        }
        set power [::flowmeas::total_power $text]
    } message]} {
        miss $message
    } else {
        puts "# power: $annotated pins annotated from the logic bench's VCD"
        puts [format "logic_power_uw = %.2f" [expr {$power*1e6}]]
    }
}

if {[llength $failures] > 0} {
    exit 1
}
