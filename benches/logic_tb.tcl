#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# logic_tb.tcl   Self-checking bench of sar_ctrl around the model
#------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "logic_tb: $message"
    exit 1
}

proc usage {} {
    puts stderr "usage: tclsh benches/logic_tb.tcl ?--dir FOLDER? ?--vcd PATH?"
    exit 2
}

# options
set folder ""
set vcd    ""
set index  0
while {$index < [llength $argv]} {
    set option [lindex $argv $index]
    set value  [lindex $argv [expr {$index + 1}]]
    if {$index + 1 >= [llength $argv]} {
        usage
    }
    switch -- $option {
        --dir   { set folder $value }
        --vcd   { set vcd [file normalize $value] }
        default { usage }
    }
    incr index 2
}
if {$folder eq ""} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set and no --dir was given"
    }
    set folder $::env(SIGNOFF_DIR)
}
set work [file normalize [file join $folder logic_tb]]
file mkdir $work

# sources
set cases   [file join $root tests cases]
set sources {}
foreach source {rtl/sar_ctrl.sv rtl/tsar_model.sv tests/logic_tb.sv} {
    set path [file join $root $source]
    if {![file readable $path]} {
        fail "missing $path"
    }
    lappend sources $path
}
foreach name {clean typical slow fast stuck slewing lagging lagging_long} {
    if {![file readable [file join $cases model_$name.params]]} {
        fail "missing [file join $cases model_$name.params]"
    }
}

# compile
set binary [file join $work logic_tb]
if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} log]} {
    fail "iverilog failed:\n$log"
}

# simulate
set arguments [list +params=[file join $cases model_clean.params] +cases=$cases]
if {$vcd ne ""} {
    lappend arguments +vcd=$vcd
}
set status [catch {exec vvp -n $binary {*}$arguments 2>@1} log]
set channel [open [file join $work vvp.log] w]
puts $channel $log
close $channel
if {$status} {
    fail "vvp failed, see [file join $work vvp.log]:\n$log"
}

# parse
set failures ""
foreach line [split $log \n] {
    if {[regexp {^failures = (\d+)$} $line -> value]} {
        set failures $value
    } elseif {[regexp {^FAIL } $line]} {
        puts "# $line"
    } elseif {[regexp -nocase {vvp error|error:|fatal} $line]} {
        fail "vvp reported: $line"
    }
}
if {$failures eq ""} {
    fail "no failures line in [file join $work vvp.log]"
}
puts "failures = $failures"
