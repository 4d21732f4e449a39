#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model_cal.tcl   Calibration of sar_ctrl around the model
#------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts modelparams.tcl]
source [file join $root scripts modeltransition.tcl]
source [file join $root scripts modelsim.tcl]
source [file join $root scripts modelmeas.tcl]

proc fail {message} {
    puts stderr "model_cal: $message"
    exit 1
}

lassign [::modelparams::bench_run model_cal] folder seed

#------------------------------------------------------------------------------
# settings
#------------------------------------------------------------------------------
set noise_seeds 50
set seed_step   1000
set limit_lsb   0.5
set first       2
set decisions   {2 3}

# seed of noise run k, k from 1, kept within the 31 bits of the model's seed
proc noise_seed {base index} {
    return [expr {($base + $::seed_step*$index) % 2147483647}]
}

#------------------------------------------------------------------------------
# parameters and harness
#------------------------------------------------------------------------------
if {[catch {::modelparams::measure $folder} params]} {
    fail "parameter benches failed: $params"
}
# The transition runs compile in this run's own folder, because the
# corners run side by side.
set ::modeltransition::work [file join $folder model_transition]
if {[catch {::modelsim::build [file join $folder model_cal]} binary]} {
    fail $binary
}

#------------------------------------------------------------------------------
# calibration at the corner's seed
#------------------------------------------------------------------------------
if {[catch {::modelsim::run $binary calibrate $params $seed} result]} {
    fail $result
}
set model_code [dict get $result trim]
puts "# tsar_model with parameters from the block benches of this corner"
puts "cycles = [dict get $result cycles]"
puts "flag = [dict get $result flag]"
puts "model_code = $model_code"

#------------------------------------------------------------------------------
# comparator noise seeds
#------------------------------------------------------------------------------
# Each seed calibrates again with its own comparator noise, kT/C and offset,
# and the chosen code is judged by the model's second- and third-decision
# errors there. The transition reads hold no comparator decision, and their
# kT/C draw cancels between a normal run and its held run, so one sweep
# serves every seed.
if {[catch {::modeltransition::errors $params $seed} errors]} {
    fail "transition errors failed: $errors"
}
set worst_first 0.0
set worst      0.0
set failed     0
array set chosen {}
for {set index 1} {$index <= $noise_seeds} {incr index} {
    set run_seed [noise_seed $seed $index]
    if {[catch {::modelsim::run $binary calibrate $params $run_seed} result]} {
        fail "seed $run_seed: $result"
    }
    set code [dict get $result trim]
    if {[catch {
        set error_first [::modelmeas::worst_transition $errors $code [list $first]]
        set error [::modelmeas::worst_transition $errors $code $decisions]
    } message]} {
        fail "seed $run_seed: $message"
    }
    set worst_first [expr {max($worst_first, $error_first)}]
    set worst [expr {max($worst, $error)}]
    if {$error > $limit_lsb} {
        incr failed
    }
    incr chosen($code)
}

set histogram {}
foreach code [lsort -integer [array names chosen]] {
    lappend histogram $code:$chosen($code)
}
if {[catch {
    set own_first [::modelmeas::worst_transition $errors $model_code [list $first]]
    set own [::modelmeas::worst_transition $errors $model_code $decisions]
} message]} {
    fail $message
}
puts [format "# at code %d: decision 2 %.3f LSB, decisions 2 and 3 %.3f LSB" $model_code $own_first $own]
puts "noise_seeds_first_lsb = [format %.3f $worst_first]"
puts "noise_seeds_worst_lsb = [format %.3f $worst]"
puts "noise_seeds_failed = $failed"
puts "# codes chosen over $noise_seeds seeds: [join $histogram { }]"
