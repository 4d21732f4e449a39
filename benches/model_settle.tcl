#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model_settle.tcl   Model against transistors on critical-transition settling
#------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts transition.tcl]
source [file join $root scripts modelparams.tcl]
source [file join $root scripts modeltransition.tcl]
source [file join $root scripts modelsim.tcl]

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
# nominal LSB of the transition runs' inputs, the same as the adc bench's
set nominal   $::transition::nominal
# codes whose transistor error is larger than this are left out
set largest   4.0
set margin    1.5
set paths     $::transition::paths
set pairs     {{10 01} {11 00}}
set ::modeltransition::work [file join $folder model_transition]

# Each part of the transistor sweep runs once in a sign-off run, by
# whichever of adc and model_settle reaches it first.
proc start_transition {name fields} {
    global folder
    ::modelparams::launch_shared $folder $name [::modelparams::deck_text adc_transition $fields] \
        [::modelparams::store $folder]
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
# The transistor sweep is split into the adc bench's parts, and the model's
# runs in Icarus go on beside it.
stamp "transistor sweep"
if {[catch {
    set parts [::transition::launch [::transition::sweep_runs $vcm_top $nominal] \
        $vcm_top $vdd adc_transition_sweep $::transition::sweep_parts start_transition]
} message]} {
    fail $message
}

stamp "model sweep"
if {[catch {::modeltransition::errors $params_path $seed $vcm_top $nominal} model]} {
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
# At the third decision each pair of paths counts at the codes where the
# transistor error of both its paths is within the largest error. At the
# second decision every path counts at codes 0 to 3 and at the code that
# the transistor sweep makes the logic choose.
if {[catch {
    set lowest [::transition::lowest_code $transistor $margin]
    set chosen [::transition::chosen_code $lowest]
    set first_codes [lsort -integer -unique [list 0 1 2 3 $chosen]]
    lassign [::modeltransition::difference $transistor $model 3 \
        {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} $pairs $largest] diff where where_path
    lassign [::modeltransition::difference $transistor $model 2 \
        $first_codes [list $paths]] first_diff where_first where_first_path
} message]} {
    fail $message
}

# The model calibrates through sar_ctrl with this corner's parameters and
# must choose the code that the transistor sweep makes the logic choose.
if {[catch {::modelsim::build [file join $folder model_calibration]} binary]} {
    fail $binary
}
if {[catch {::modelsim::run $binary calibrate $params_path $seed} calibration]} {
    fail $calibration
}
set model_code [dict get $calibration trim]

#------------------------------------------------------------------------------
# log
#------------------------------------------------------------------------------
puts "# Signed settling error in LSB of the array step by code, transistor (t)"
puts "# and model (m), at decisions 2 to 5 of each path."
foreach path $paths {
    set header [format "# %4s" code]
    foreach decision {2 3 4 5} {
        append header [format " %7s %7s" t$path/$decision m$path/$decision]
    }
    puts $header
    for {set code 0} {$code < 16} {incr code} {
        set row [format "# %4d" $code]
        foreach decision {2 3 4 5} {
            append row [format " %7.3f %7.3f" [dict get $transistor $path,$decision,$code] \
                [dict get $model $path,$decision,$code]]
        }
        puts $row
    }
}
puts "# charge in pC that vrefp gave at the first switching of path 10 on transistors:"
puts "# [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    format %.4f [lindex [dict get [dict get $sweep 10,$code] charges] 0]
}]"
puts "# worst third decision at code $where, path $where_path"
puts "# worst second decision at code $where_first, path $where_first_path, over codes $first_codes"
puts "# lowest passing code of the transistor sweep $lowest, chosen code $chosen, model's code $model_code"
puts "# parameters in $params_path"

#------------------------------------------------------------------------------
# figures
#------------------------------------------------------------------------------
puts [format "diff_lsb = %.3f" $diff]
puts [format "first_diff_lsb = %.3f" $first_diff]
puts [format "model_code = %d" $model_code]
puts [format "code_diff = %d" [expr {abs($model_code - $chosen)}]]
