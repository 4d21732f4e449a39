#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# logic_tb_params.tcl   Writes the model parameter sets used as test inputs
#------------------------------------------------------------------------------
# The sets are made-up inputs for the logic and model tests, chosen so that
# the lowest settling code is clear. They are not measured on any circuit.
# Run from the repository root: tclsh tests/cases/logic_tb_params.tcl

set unit 2.645e-15

#------------------------------------------------------------------------------
# sets
#------------------------------------------------------------------------------
# Each set steps its class-A current from low to high at code first, so the
# fourth decision's error is either well above the placement margin or well
# below it and the lowest settling code is first. At the low current of
# typical and fast both calibration conversions read the fourth decision
# wrong, while slow and stuck use a current at which only the normal one
# does. slewing has the first kind below code 15 and the second at code 15,
# and the lagging sets give the typical rails a bias lag after each trim
# change.
# name  description  c_top  noise  offset  a2  a3  rout  cdec  low  high  first  lout  lag
set sets {
    clean   "ideal array, no noise, settled rails"
            0       0       0       0       0       300  10e-12  50e-6   50e-6   0   0     0
    typical "typical rails, lowest settling code 3"
            90e-15  3.5e-4  2e-3    1e-3   -4e-3    300  10e-12  0.2e-6  1.5e-6  3   0     0
    slow    "slow rails, lowest settling code 6"
            110e-15 4e-4    2.5e-3  1e-3   -6e-3    400  3e-12   0.55e-6 1.5e-6  6   0     0
    fast    "fast rails, lowest settling code 1"
            80e-15  3e-4    1.5e-3  1e-3   -3e-3    250  10e-12  0.2e-6  2.0e-6  1   0     0
    stuck   "rails that settle at no code"
            90e-15  3.5e-4  2e-3    0       0       300  3e-12   0.55e-6 0.55e-6 16  0     0
    slewing "rails that slew at every code"
            90e-15  3.5e-4  2e-3    0       0       300  3e-12   0.4e-6   0.55e-6 15  0     0
    lagging "typical rails with a 1 us bias lag after each trim change"
            90e-15  3.5e-4  2e-3    1e-3   -4e-3    300  10e-12  0.2e-6  1.5e-6  3   0     1e-6
    lagging_long "typical rails with a 2 us bias lag after each trim change"
            90e-15  3.5e-4  2e-3    1e-3   -4e-3    300  10e-12  0.2e-6  1.5e-6  3   0     2e-6
    ringing "typical rails with a series inductance at every code"
            90e-15  3.5e-4  2e-3    0       0       300  10e-12  0.2e-6  1.5e-6  3   1e-6  0
}

proc row {channel name value} {
    puts $channel [format "%-18s %s" $name $value]
}

set folder [file dirname [file normalize [info script]]]
foreach {name about c_top noise offset a2 a3 rout cdec low high first lout lag} $sets {
    set channel [open [file join $folder model_$name.params] w]
    puts $channel "#[string repeat - 78]"
    puts $channel "# model_$name.params   Model test input, $about"
    puts $channel "#[string repeat - 78]"
    puts $channel "# Written by tests/cases/logic_tb_params.tcl. Made-up values, not measured."
    row $channel temp_k 300.15
    row $channel vdd 1.8
    foreach side {p n} {
        for {set bit 8} {$bit >= 0} {incr bit -1} {
            row $channel cap_${side}_$bit [format %.6g [expr {(2**$bit)*$unit}]]
        }
        row $channel cap_${side}_t $unit
    }

    # The bottom-plate parasitics are left out, so the rail charge is that
    # of the array alone.
    foreach side {p n} {
        for {set bit 8} {$bit >= 0} {incr bit -1} {
            row $channel cbot_${side}_$bit 0
        }
        row $channel cbot_${side}_t 0
    }
    row $channel c_top_p $c_top
    row $channel c_top_n $c_top
    row $channel c_sample 0
    row $channel ron_msb 500
    row $channel comp_noise $noise
    row $channel comp_offset_sigma $offset
    row $channel dist_a2 $a2
    row $channel dist_a3 $a3
    row $channel cdec_p $cdec
    row $channel cdec_n $cdec
    if {$lag > 0} {
        row $channel trim_lag $lag
    }
    for {set code 0} {$code < 16} {incr code} {
        row $channel vrefp_$code 1.2
        row $channel vrefn_$code 0.4
        row $channel vcm_$code 0.8
        row $channel rout_p_$code $rout
        row $channel rout_n_$code $rout
        row $channel lout_p_$code $lout
        row $channel lout_n_$code $lout
        set islew [expr {$code < $first ? $low : $high}]
        row $channel islew_p_$code $islew
        row $channel islew_n_$code $islew
    }
    close $channel
}
