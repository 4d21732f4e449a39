#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model_settle.tcl   Model against transistors on critical-transition settling
#------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts transition.tcl]
source [file join $root scripts modelparams.tcl]
source [file join $root scripts modeltransition.tcl]

proc fail {message} {
    puts stderr "model_settle: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "model_settle: $name is not set"
        exit 2
    }
}
set folder $::env(SIGNOFF_DIR)
set vdd    $::env(SIGNOFF_VDD)
# signoff sets no seed for a run without mismatch, which then takes seed 1.
# A pair of normal and held runs shares its draws, so the seed moves no
# figure of this bench.
set seed 1
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    set seed $::env(SIGNOFF_SEED)
}

#------------------------------------------------------------------------------
# bench settings
#------------------------------------------------------------------------------
# input of the calibration in nominal LSB, as in the adc bench
set cal_input 63
set nominal   [expr {1.6/1024}]
set half      [expr {0.5*$cal_input*$nominal}]
# codes whose transistor error is larger than this are left out
set largest   4.0
set paths     $::transition::paths
set ::modeltransition::work [file join $folder model_transition]

proc start_transition {name fields} {
    global folder
    ::modelparams::launch $folder $name [::modelparams::deck_text adc_transition $fields]
}

proc finish_deck {name} {
    global folder
    return [::modelparams::collect $folder $name]
}

proc stamp {name} {
    puts stderr "model_settle: [clock format [clock seconds] -format %T] $name"
}

#------------------------------------------------------------------------------
# model parameters, and the common mode of the transistor sweep beside them
#------------------------------------------------------------------------------
# The adc bench takes the input common mode from the rails at the top code.
stamp "block benches"
if {[catch {
    ::modelparams::launch $folder adc_rails [::modelparams::deck_text adc_rails {}]
} message]} {
    fail $message
}
if {[catch {::modelparams::measure $folder} params_path]} {
    fail $params_path
}
if {[catch {::modelparams::read_params $params_path} params]} {
    fail $params
}
if {[catch {::modelparams::figure [finish_deck adc_rails] vcm_v} vcm_top]} {
    fail $vcm_top
}

#------------------------------------------------------------------------------
# transistor and model sweeps
#------------------------------------------------------------------------------
# The transistor sweep is split over every slot, and the model's runs in
# Icarus go on beside it.
stamp "transistor sweep"
if {[catch {
    set parts [::transition::launch [::transition::sweep_runs $vcm_top $half] \
        $vcm_top $vdd adc_transition $::modelparams::slots start_transition]
} message]} {
    fail $message
}

stamp "model sweep"
if {[catch {::modeltransition::errors $params_path $seed $vcm_top $half} model]} {
    fail $model
}

if {[catch {
    set runs [::transition::collect $parts finish_deck]
    set result [::transition::errors $runs]
    set transistor [dict get $result errors]
    set sweep [dict get $result sweep]
} message]} {
    fail $message
}
stamp "transistor sweep collected"

#------------------------------------------------------------------------------
# agreement
#------------------------------------------------------------------------------
# A code counts at a decision when the transistor error of both paths at that
# decision is within the largest error, and its difference is the worse path.
proc agreement {transistor model decision largest} {
    global paths
    set worst -1.0
    set where {}
    for {set code 0} {$code < 16} {incr code} {
        set inside 1
        set difference 0.0
        foreach path $paths {
            set key $path,$decision,$code
            if {abs([dict get $transistor $key]) > $largest} {
                set inside 0
            }
            set difference [expr {max($difference, abs([dict get $model $key] - [dict get $transistor $key]))}]
        }
        if {$inside && $difference > $worst} {
            set worst $difference
            set where $code
        }
    }
    return [list $worst $where]
}

lassign [agreement $transistor $model 3 $largest] diff where
lassign [agreement $transistor $model 2 $largest] diff_first where_first
if {$where eq ""} {
    fail "no code has a third-decision transistor error of $largest LSB or less"
}
if {$where_first eq ""} {
    fail "no code has a second-decision transistor error of $largest LSB or less"
}

#------------------------------------------------------------------------------
# log
#------------------------------------------------------------------------------
puts "# Signed settling error in LSB by code, transistor (t) and model (m), at"
puts "# the second, third and fourth decisions of paths 10 and 01, and the charge"
puts "# in pC that vrefp gave at the first switching of path 10 on transistors."
set header [format "# %4s" code]
foreach path $paths {
    foreach decision {2 3 4} {
        append header [format " %7s %7s" t$path/$decision m$path/$decision]
    }
}
puts "$header  charge"
for {set code 0} {$code < 16} {incr code} {
    set row [format "# %4d" $code]
    foreach path $paths {
        foreach decision {2 3 4} {
            append row [format " %7.3f %7.3f" [dict get $transistor $path,$decision,$code] \
                [dict get $model $path,$decision,$code]]
        }
    }
    puts "$row  [format %.4f [lindex [dict get [dict get $sweep 10,$code] charges] 0]]"
}
puts "# worst third decision at code $where, worst second decision at code $where_first"
puts "# parameters in $params_path"

#------------------------------------------------------------------------------
# figures
#------------------------------------------------------------------------------
puts [format "diff_lsb = %.3f" $diff]
puts [format "diff_first_lsb = %.3f" $diff_first]
