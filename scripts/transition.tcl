#------------------------------------------------------------------------------
# transition.tcl   Critical-transition runs of the transistor sweep
#------------------------------------------------------------------------------
package provide transition 1.0
source [file join [file dirname [info script]] adcmeas.tcl]

# As in sar_ctrl, tracking ends half a clock before the first strobe, the
# strobes of decisions 1 to 5 come 0, 2, 4, 5 and 6 clocks after it, and the
# switching of bits 8, 7, 6 and 5 follows strobes 1 to 4 by half a clock and
# the logic's delay. A normal run reads the top-plate difference 0.1 ns
# before strobes 2 to 5. A held run adds the hold before each of those
# strobes, so it reads the same difference later with the same switches
# held and the same strobes before it. The operating point starts every run
# settled at its first code, so a run without a trim step tracks only
# briefly, while a run with one tracks long enough for the step 4 clocks
# before the first strobe.
# ngspice substitutes times into the control section with six digits, which
# resolve 10 ps below 10 us, so a switch that stays at vcm moves at 10 us,
# after every stop.
namespace eval ::transition {
    variable period   125e-9
    variable tracked  0.5e-6
    variable brief    0.1e-6
    variable delay    2e-9
    variable hold     2e-6
    variable never    10e-6
    variable clocks   {0 2 4 5 6}
    variable paths    {10 01 11 00}
    # The sweep's 128 runs go to this many decks, the same in every bench
    # that runs them, so adc and model_settle share each part's deck.
    variable sweep_parts 12
    # Nominal LSB of the inputs, 2(1.2 - 0.4)/1024 from the reference inputs
    # of the deck adc_transition. Every bench that runs the sweep takes it
    # from here, so that the decks of adc and model_settle agree to the last
    # digit and share their parts.
    variable nominal [expr {2*(1.2 - 0.4)/1024}]
    # Residues in LSB, decisions 1 to 5. Path 10 samples +63: 1, swn8 takes
    # 256 off (-193), 0, swp7 adds 128 (-65), 0, swp6 adds 64 (-1), 0, swp5
    # adds 32 (+31). Path 11 samples +319: 1, swn8 (+63), 1, swn7 (-65), then
    # as path 10. Paths 01 and 00 are their mirror images.
    variable inputs   {10 63 01 -63 11 319 00 -319}
    variable switches {10 {swn8 swp7 swp6 swp5} 01 {swp8 swn7 swn6 swn5}
                       11 {swn8 swn7 swp6 swp5} 00 {swp8 swp7 swn6 swn5}}
    variable weights  {128 64 32}
    variable names    {swp8 swn8 swp7 swn7 swp6 swn6 swp5 swn5}
    variable columns  {from code vinp vinn tracked swp8 swn8 swp7 swn7 swp6 swn6 swp5 swn5
                       strobe1 strobe2 strobe3 strobe4 strobe5
                       read2 read3 read4 read5 first second window stop step}
}

proc ::transition::time_text {value} {
    return [format %.5e $value]
}

# sign of a path's input, +1 for 10 and 11
proc ::transition::sign {path} {
    variable inputs
    if {![dict exists $inputs $path]} {
        error "transition: path must be one of 10, 01, 11 and 00, got '$path'"
    }
    return [expr {[dict get $inputs $path] > 0 ? 1 : -1}]
}

# One run from trim code 'from' to 'code' on a path, with the path's input
# in LSB of lsb volts split evenly about the common mode vcm.
proc ::transition::run {from code path held vcm lsb} {
    variable tracked
    variable brief
    variable period
    variable delay
    variable hold
    variable never
    variable clocks
    variable inputs
    variable switches
    variable names
    sign $path
    set input [expr {0.5*[dict get $inputs $path]*$lsb}]
    set end [expr {$from == $code ? $brief : $tracked}]
    set strobe1 [expr {$end + 0.5*$period}]
    set run [dict create from $from code $code path $path held $held \
        vinp [expr {$vcm + $input}] vinn [expr {$vcm - $input}] tracked $end]
    foreach name $names {
        dict set run $name $never
    }
    set extra [expr {$held ? $hold : 0}]
    foreach clock $clocks index {1 2 3 4 5} {
        set strobe [expr {$strobe1 + $clock*$period + ($index - 1)*$extra}]
        dict set run strobe$index $strobe
        if {$index > 1} {
            dict set run read$index [expr {$strobe - 0.1e-9}]
        }
        if {$index < 5} {
            set name [lindex [dict get $switches $path] [expr {$index - 1}]]
            dict set run $name [expr {$strobe + 0.5*$period + $delay}]
        }
    }
    # charges are read before each of the first three switchings
    dict set run first [expr {$strobe1 + 0.5*$period + $delay - 1e-9}]
    dict set run second [expr {[dict get $run strobe2] + 0.5*$period + $delay - 1e-9}]
    dict set run window [dict get $run read3]
    dict set run stop [expr {[dict get $run read5] + 10e-9}]
    if {[dict get $run stop] >= $never} {
        error "transition: a transition run ends after 10 us"
    }
    # The normal run's reads move by 0.02 LSB from a 2 ns to a 5 ns step,
    # which is also the scatter that a shorter tracking leaves in the sweep.
    dict set run step [expr {$held ? 20e-9 : 2e-9}]
    return $run
}

# every code on every path, a normal and a held run each
proc ::transition::sweep_runs {vcm lsb} {
    variable paths
    set runs {}
    foreach path $paths {
        for {set code 0} {$code < 16} {incr code} {
            lappend runs [run $code $code $path 0 $vcm $lsb] [run $code $code $path 1 $vcm $lsb]
        }
    }
    return $runs
}

# fields of the deck adc_transition for a list of runs
proc ::transition::fields {runs vcm vdd} {
    variable tracked
    variable period
    variable columns
    set count -1
    set fields [dict create \
        VCM         $vcm \
        VDD         $vdd \
        PERIOD      $period \
        TRIM_STEP   [time_text [expr {$tracked - 3.5*$period}]] \
        RUNS        [join [lmap run $runs {incr count}]]]
    # compose makes a scalar of a single value, which ngspice cannot index,
    # so the table of a single run repeats its entry.
    set table [expr {[llength $runs] == 1 ? [concat $runs $runs] : $runs}]
    foreach column $columns {
        dict set fields RUN_[string toupper $column] [join [lmap run $table {
            set value [dict get $run $column]
            expr {[string is integer $value] ? $value : [format %.6e $value]}
        }]]
    }
    return $fields
}

# Top-plate reads, rails, charges and the reference network's supply
# current of each run from the deck's log.
proc ::transition::merge {runs log} {
    set rows [::adcmeas::parse_runs $log [llength $runs] 11]
    set index 0
    foreach row $rows {
        lassign $row top2 top3 top4 top5 rail_p rail_n q1_p q1_n q2_p q2_n supply
        lset runs $index [dict merge [lindex $runs $index] [dict create \
            tops [list $top2 $top3 $top4 $top5] rails [list $rail_p $rail_n] \
            charges [lmap charge [list $q1_p $q1_n $q2_p $q2_n] {expr {1e12*$charge}}] \
            supply $supply]]
        incr index
    }
    return $runs
}

# Splits runs into count parts in their order, the larger parts first.
proc ::transition::parts {runs count} {
    set total [llength $runs]
    if {![string is integer -strict $count] || $count < 1 || $count > $total} {
        error "transition: cannot split $total runs into '$count' parts"
    }
    set result {}
    set start 0
    for {set part 0} {$part < $count} {incr part} {
        set size [expr {($total - $start + $count - $part - 1)/($count - $part)}]
        lappend result [lrange $runs $start [expr {$start + $size - 1}]]
        incr start $size
    }
    return $result
}

# Starts each of count parts of the runs as its own run of the deck
# adc_transition, named prefix_1, prefix_2 and so on. starter is a command
# that takes the name and the deck's fields. Returns the names and their
# parts, for collect.
proc ::transition::launch {runs vcm vdd prefix count starter} {
    set result {}
    set index 0
    foreach part [parts $runs $count] {
        set name ${prefix}_[incr index]
        {*}$starter $name [fields $part $vcm $vdd]
        lappend result $name $part
    }
    return $result
}

# Reads the log of each part through collector, a command that takes the
# name and returns the log, and gives every run with its results in the
# order of launch.
proc ::transition::collect {parts collector} {
    set runs {}
    foreach {name part} $parts {
        lappend runs {*}[merge $part [{*}$collector $name]]
    }
    return $runs
}

# Array step at the top plates, in volts a unit of the differential input,
# from the settled reads of a held run on a path. Each switching after the
# second strobe moves the difference by its weight, in the direction of its
# switch (swp up, swn down), and a move against that direction or off its
# weight by more than a tenth fails.
proc ::transition::array_step {tops path} {
    variable switches
    variable weights
    sign $path
    if {[llength $tops] != 4} {
        error "transition: [llength $tops] settled reads, not 4"
    }
    ::adcmeas::Numbers "settled reads" $tops
    set moves {}
    foreach name [lrange [dict get $switches $path] 1 end] weight $weights \
            before [lrange $tops 0 2] after [lrange $tops 1 3] {
        set direction [expr {[string match swp* $name] ? 1 : -1}]
        lappend moves [expr {$direction*($after - $before)/$weight}]
    }
    set step [expr {([lindex $moves 0]*128 + [lindex $moves 1]*64 + [lindex $moves 2]*32)/224.0}]
    if {$step <= 0} {
        error "transition: the settled reads of path $path do not follow its switchings"
    }
    foreach move $moves weight $weights {
        if {abs($move - $step) > 0.1*$step} {
            error [format "transition: the %d-unit switching of path %s moves %.4g V a unit against %.4g V" \
                $weight $path $move $step]
        }
    }
    return $step
}

# Signed errors of the sweep, the first 128 runs in the order of sweep_runs,
# in LSB of the array step that each held run measures.
# Positive: the residue at the strobe still lies on the input's side of its
# settled value, as rails that have not recovered their droop leave it.
# Negative: the reference has overshot.
# Returns a dict of errors keyed path,decision,code, and of the normal runs,
# the held runs' rails, steps and supply currents, each keyed path,code.
proc ::transition::errors {runs} {
    variable paths
    set wanted [expr {32*[llength $paths]}]
    if {[llength $runs] < $wanted} {
        error "transition: [llength $runs] runs, not the $wanted of the sweep"
    }
    set errors {}
    set normals {}
    set rails {}
    set steps {}
    set supplies {}
    set index 0
    foreach path $paths {
        set sign [sign $path]
        for {set code 0} {$code < 16} {incr code} {
            set normal [lindex $runs $index]
            set held [lindex $runs [expr {$index + 1}]]
            foreach run [list $normal $held] kind {0 1} {
                if {[dict get $run path] ne $path || [dict get $run code] != $code
                        || [dict get $run held] != $kind} {
                    error "transition: run $index is not in the order of the sweep"
                }
            }
            if {[catch {array_step [dict get $held tops] $path} step]} {
                error "transition of code $code: $step"
            }
            dict set normals $path,$code $normal
            dict set rails $path,$code [dict get $held rails]
            dict set steps $path,$code $step
            dict set supplies $path,$code [dict get $held supply]
            foreach decision {2 3 4 5} read [dict get $normal tops] final [dict get $held tops] {
                if {[catch {::adcmeas::step_error $read $final $step $sign} error]} {
                    error "transition of code $code, path $path, decision $decision: $error"
                }
                dict set errors $path,$decision,$code $error
            }
            incr index 2
        }
    }
    return [dict create errors $errors sweep $normals rails $rails steps $steps supplies $supplies]
}

# Largest error magnitude over every path at one decision and code.
proc ::transition::worst_at {errors decision code} {
    variable paths
    set values {}
    foreach path $paths {
        if {![dict exists $errors $path,$decision,$code]} {
            error "transition: no error of path $path at decision $decision, code $code"
        }
        lappend values [dict get $errors $path,$decision,$code]
    }
    return [::adcmeas::worst $values]
}

# Lowest passing code of the sweep by the logic's rule: the fourth
# decision's error on the calibration path 10 against the placement margin.
# The count of codes, 16, when none passes.
proc ::transition::lowest_code {errors margin} {
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $errors 10,4,$code]} {
            error "transition: no error of path 10 at decision 4, code $code"
        }
        lappend values [dict get $errors 10,4,$code]
    }
    return [::adcmeas::lowest_passing $values $margin]
}

# the code that the logic chooses from a lowest passing code
proc ::transition::chosen_code {lowest} {
    return [expr {min($lowest + 1, 15)}]
}
