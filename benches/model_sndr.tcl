#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model_sndr.tcl   SNDR and spectrum of the model near 100 kHz
#------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts modelparams.tcl]
source [file join $root scripts modelsim.tcl]
source [file join $root scripts modelmeas.tcl]

proc fail {message} {
    puts stderr "model_sndr: $message"
    exit 1
}

lassign [::modelparams::bench_run model_sndr] folder seed

#------------------------------------------------------------------------------
# bench settings
#------------------------------------------------------------------------------
# An odd count of 819 cycles in 4096 samples gives every sample its own phase
# and puts the tone at 99.976 kHz.
set rate     500e3
set samples  4096
set cycles   819
set level_db -1.0
set tone [expr {$cycles*$rate/$samples}]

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
# tone
#------------------------------------------------------------------------------
if {[catch {
    set span [::modelmeas::full_scale $values $trim]
    set amplitude [expr {$span*10**($level_db/20.0)}]
    set options [dict create amplitude $amplitude frequency $tone count $samples]
    set codes [::modelsim::run $program tone $params $seed $options]
    if {[llength $codes] != $samples} {
        error "tone returned [llength $codes] codes for $samples samples"
    }
    set result [::modelmeas::sndr $codes $rate $tone]
    ::modelmeas::spectrum $codes [file join $folder spectrum.txt] $rate
} message]} {
    fail $message
}

puts [format "# tone: %.6g Hz, %.4f V peak differential, SFDR %.2f dB" \
    $tone $amplitude [dict get $result sfdr_db]]
puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
puts [format "enob = %.3f" [dict get $result enob]]
