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
# error at the fourth decision is either well above the placement margin or
# well below it and the lowest settling code is first.
# name  description  c_top  noise  offset  a2  a3  rout  low  high  first  lout
set sets {
    clean   "ideal array, no noise, settled rails"
            0       0       0       0       0       300  50e-6   50e-6   0   0
    typical "typical rails, lowest settling code 3"
            90e-15  3.5e-4  2e-3    1e-3   -4e-3    300  0.65e-6 1.5e-6   3   0
    slow    "slow rails, lowest settling code 6"
            110e-15 4e-4    2.5e-3  1e-3   -6e-3    400  0.65e-6 1.3e-6   6   0
    fast    "fast rails, lowest settling code 1"
            80e-15  3e-4    1.5e-3  1e-3   -3e-3    250  0.65e-6 2.0e-6   1   0
    stuck   "rails that settle at no code"
            90e-15  3.5e-4  2e-3    0       0       300  0.65e-6 0.65e-6 16  0
    ringing "typical rails with a series inductance at every code"
            90e-15  3.5e-4  2e-3    0       0       300  0.65e-6 1.5e-6   3   1e-6
}

proc row {channel name value} {
    puts $channel [format "%-18s %s" $name $value]
}

set folder [file dirname [file normalize [info script]]]
foreach {name about c_top noise offset a2 a3 rout low high first lout} $sets {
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
    row $channel cdec_p 10e-12
    row $channel cdec_n 10e-12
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
