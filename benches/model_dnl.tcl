#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model_dnl.tcl   DNL of the model from its transition levels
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
# Inputs run 2 percent past full scale at each end, beyond the gain error of
# the top-plate parasitic. Brackets are closed to 0.008 nominal LSB, which
# is below 0.01 LSB of the attenuated step, and a code narrower than 0.01 LSB
# counts as missing.
set overrange     1.02
set bracket_lsb   0.008
set resolution    0.01
set level_limit   20000
set hits_target   16.5

#------------------------------------------------------------------------------
# parameters and calibration
#------------------------------------------------------------------------------
if {[catch {
    set params [::modelparams::measure $folder]
    set values [::modelmeas::read_params $params]
    set program [::modelsim::build [file join $folder model]]
    set bisector [::modelsim::build [file join $folder model] model_levels_tb]
    set calibration [::modelsim::run $program calibrate $params $seed {}]
} message]} {
    fail $message
}
set trim [dict get $calibration trim]
puts "# calibration: trim $trim, flag [dict get $calibration flag], [dict get $calibration cycles] cycles"

#------------------------------------------------------------------------------
# transition levels, noise off
#------------------------------------------------------------------------------
# The bisection calibrates with the seed's noise, so it converts at the code
# of the calibration above, and then turns comparator noise and kT/C off.
if {[catch {
    set span [::modelmeas::full_scale $values $trim]
    set reach [expr {$overrange*$span}]
    set nominal [expr {2.0*$span/1024}]
    set started [clock milliseconds]
    set levels [::modelsim::levels $bisector $params $seed $reach \
        [expr {$bracket_lsb*$nominal}] $level_limit]
    set seconds [expr {([clock milliseconds] - $started)/1000.0}]
    if {[dict get $levels trim] != $trim} {
        error "the bisection converted at code [dict get $levels trim], the calibration chose $trim"
    }
    lassign [::modelmeas::midpoints [dict get $levels brackets]] points widest
    set result [::modelmeas::transition_dnl $points $resolution]
    set widest_lsb [expr {$widest/[dict get $result lsb]}]
    if {$widest_lsb > $resolution} {
        error [format "a level bracket is %.4f LSB wide, above %.2f" $widest_lsb $resolution]
    }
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

puts [format "# levels: %d conversions in %.1f s, brackets within %.4f LSB, LSB %.4f mV" \
    [dict get $levels conversions] $seconds $widest_lsb [expr {1e3*[dict get $result lsb]}]]
puts [format "dnl_lsb = %.4f" [dict get $result worst]]
puts [format "missing_codes = %d" [dict get $result missing]]

#------------------------------------------------------------------------------
# code density, noise on
#------------------------------------------------------------------------------
# The density of a noisy ramp is printed beside the levels and is not
# judged, because a few hits a code leave a sampling error of a few tenths
# of an LSB at its worst code. Its length follows the LSB of the levels,
# so that the mean stays above the 16 hits that the density needs.
if {[catch {
    set count [expr {int(ceil($hits_target*2.0*$reach/[dict get $result lsb]))}]
    set options [dict create vstart [expr {-$reach}] vstop $reach count $count]
    set started [clock milliseconds]
    set codes [::modelsim::run $program ramp $params $seed $options]
    set seconds [expr {([clock milliseconds] - $started)/1000.0}]
    if {[llength $codes] != $count} {
        error "ramp returned [llength $codes] codes for $count inputs"
    }
    set density [::modelmeas::dnl $codes]
} message]} {
    fail $message
}
puts [format "# density: %d inputs in %.1f s, %.2f hits a code" \
    $count $seconds [dict get $density mean]]
puts [format "density_dnl_lsb = %.4f" [dict get $density worst]]
puts [format "density_missing_codes = %d" [dict get $density missing]]
