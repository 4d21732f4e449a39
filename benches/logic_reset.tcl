#------------------------------------------------------------------------------
# logic_reset.tcl   Unknown outputs of sar_ctrl in and after reset
#------------------------------------------------------------------------------
proc fail {message} {
    puts stderr "logic_reset: $message"
    exit 1
}

# work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join $env(SIGNOFF_DIR) logic_reset]
} else {
    set work [file join /tmp logic_reset_[pid]]
}
file mkdir $work

set sources {tests/cases/logic_reset_tb.sv rtl/sar_ctrl.sv}
foreach source $sources {
    if {![file readable $source]} {
        fail "missing $source"
    }
}

# compile
set binary [file join $work logic_reset_tb]
if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} log]} {
    fail "iverilog failed:\n$log"
}

# simulate
if {[catch {exec vvp -n $binary 2>@1} log]} {
    fail "vvp failed:\n$log"
}
set fh [open [file join $work vvp.log] w]
puts $fh $log
close $fh

# parse
set samples ""
set unknowns ""
set done 0
foreach line [split $log \n] {
    if {[regexp {^samples (\d+)$} $line -> value]} {
        set samples $value
    } elseif {[regexp {^unknown bits (\d+)$} $line -> value]} {
        set unknowns $value
    } elseif {$line eq "reset test done"} {
        set done 1
    }
}
if {!$done || $samples eq "" || $unknowns eq ""} {
    fail "incomplete simulation log in [file join $work vvp.log]"
}
if {$samples == 0} {
    fail "no output samples were taken"
}

puts "unknowns = $unknowns"
