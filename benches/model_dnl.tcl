#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model_dnl.tcl   Code-density DNL of the model with mismatch
#------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts modelparams.tcl]
source [file join $root scripts modelsim.tcl]
source [file join $root scripts modelmeas.tcl]

proc fail {message} {
    puts stderr "model_dnl: $message"
    exit 1
}

lassign [::modelparams::bench_run model_dnl] folder seed

#------------------------------------------------------------------------------
# bench settings
#------------------------------------------------------------------------------
# The ramp runs 2 percent past full scale at each end, beyond the gain error
# of the top-plate parasitic. About 20 conversions a code keep the mean inside
# the range above the 16 hits that the DNL needs.
set overrange    1.02
set hits_target  20
set count [expr {int(ceil($hits_target*1024*$overrange))}]

#------------------------------------------------------------------------------
# parameters and calibration
#------------------------------------------------------------------------------
if {[catch {
    set params [::modelparams::measure $folder]
    set values [::modelmeas::read_params $params]
    set program [::modelsim::build [file join $folder model]]
    set calibration [::modelsim::run $program calibrate $params $seed {}]
} message]} {
    fail $message
}
set trim [dict get $calibration trim]
puts "# calibration: trim $trim, flag [dict get $calibration flag], [dict get $calibration cycles] cycles"

#------------------------------------------------------------------------------
# ramp
#------------------------------------------------------------------------------
if {[catch {
    set span [::modelmeas::full_scale $values $trim]
    set vstop [expr {$overrange*$span}]
    set options [dict create vstart [expr {-$vstop}] vstop $vstop count $count]
    set codes [::modelsim::run $program ramp $params $seed $options]
    if {[llength $codes] != $count} {
        error "ramp returned [llength $codes] codes for $count inputs"
    }
    set result [::modelmeas::dnl $codes]
} message]} {
    fail $message
}

set lines {"# code dnl_lsb"}
set code 1
foreach value [dict get $result dnl] {
    lappend lines [format "%d %.4f" $code $value]
    incr code
}
set channel [open [file join $folder dnl.txt] w]
puts $channel [join $lines \n]
close $channel

puts [format "# ramp: %d inputs over +-%.4f V, %.2f hits a code" \
    $count $vstop [dict get $result mean]]
puts [format "dnl_lsb = %.4f" [dict get $result worst]]
puts [format "missing_codes = %d" [dict get $result missing]]
