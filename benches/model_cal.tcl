#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model_cal.tcl   Calibration of sar_ctrl around the model
#------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts modelparams.tcl]
source [file join $root scripts modeltransition.tcl]
source [file join $root scripts modelsim.tcl]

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
set decision    3
set paths       {10 01}

# seed of noise run k, k from 1, kept within the 31 bits of the model's seed
proc noise_seed {base index} {
    return [expr {($base + $::seed_step*$index) % 2147483647}]
}

# worst third-decision error of both paths at one code, in LSB
proc worst_error {errors code} {
    set worst ""
    foreach path $::paths {
        set key $path,$::decision,$code
        if {![dict exists $errors $key]} {
            error "no transition error for $key"
        }
        set value [dict get $errors $key]
        if {![string is double -strict $value]} {
            error "transition error for $key is not a number: '$value'"
        }
        if {$worst eq "" || abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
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
puts "# tsar_model with parameters from the block benches of this corner"
puts "cycles = [dict get $result cycles]"
puts "flag = [dict get $result flag]"
puts "# trim code chosen: [dict get $result trim]"

#------------------------------------------------------------------------------
# comparator noise seeds
#------------------------------------------------------------------------------
# Each seed calibrates again with its own comparator noise, kT/C and offset,
# and the chosen code is judged by the model's third-decision error there.
# The transition reads hold no comparator decision, and their kT/C draw
# cancels between a normal run and its held run, so one sweep serves every
# seed.
if {[catch {::modeltransition::errors $params $seed} errors]} {
    fail "transition errors failed: $errors"
}
set worst  0.0
set failed 0
array set chosen {}
for {set index 1} {$index <= $noise_seeds} {incr index} {
    set run_seed [noise_seed $seed $index]
    if {[catch {::modelsim::run $binary calibrate $params $run_seed} result]} {
        fail "seed $run_seed: $result"
    }
    set code [dict get $result trim]
    if {[catch {worst_error $errors $code} error]} {
        fail "seed $run_seed: $error"
    }
    if {$error > $worst} {
        set worst $error
    }
    if {$error > $limit_lsb} {
        incr failed
    }
    incr chosen($code)
}

set histogram {}
foreach code [lsort -integer [array names chosen]] {
    lappend histogram $code:$chosen($code)
}
puts "noise_seeds_worst_lsb = [format %.3f $worst]"
puts "noise_seeds_failed = $failed"
puts "# codes chosen over $noise_seeds seeds: [join $histogram { }]"
