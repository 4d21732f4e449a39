#------------------------------------------------------------------------------
# transition.tcl   Critical-transition runs of the transistor sweep
#------------------------------------------------------------------------------
package provide transition 1.0
source [file join [file dirname [info script]] adcmeas.tcl]

# Path 10 takes decisions 1, 0, 0, 0 and switches swn8, swp7 and swp6. Path
# 01 takes 0, 1, 1, 1 and switches swp8, swn7 and swn6. As in sar_ctrl,
# tracking ends half a clock before the first strobe and each switching
# follows a falling clock edge after the logic's delay. A normal run reads
# the top-plate difference before the second, third and fourth strobes. A
# held run repeats it with 2 us added before each of those strobes, so it
# reads the same difference 2 us later with the same switches held and the
# same strobes before it. The operating point starts every run settled at
# its first code. Tracking lasts long enough for a trim step 3.5 clocks
# before sampling, where sar_ctrl changes the code before a normal
# calibration conversion.
# ngspice substitutes times into the control section with six digits, which
# resolve 10 ps below 10 us, so a switch that stays at vcm moves at 10 us,
# after every stop.
namespace eval ::transition {
    variable period   125e-9
    variable tracked  0.5e-6
    variable delay    2e-9
    variable hold     2e-6
    variable strobe1  [expr {$tracked + 0.5*$period}]
    variable never    10e-6
    variable paths    {10 01}
    variable switches {10 {swn8 swp7 swp6} 01 {swp8 swn7 swn6}}
    variable columns  {from code vinp vinn swp8 swn8 swp7 swn7 swp6 swn6
                       strobe1 strobe2 strobe3 read2 read3 read4 stop step}
}

proc ::transition::time_text {value} {
    return [format %.5e $value]
}

# One run from trim code 'from' to 'code' on a path, with an input of
# +-half on each side about the common mode vcm.
proc ::transition::run {from code path held vcm half} {
    variable strobe1
    variable period
    variable delay
    variable hold
    variable never
    variable switches
    if {![dict exists $switches $path]} {
        error "transition: path must be 10 or 01, got '$path'"
    }
    set sign [expr {$path eq "10" ? 1 : -1}]
    set input [expr {$sign*$half}]
    set run [dict create from $from code $code path $path held $held \
        vinp [expr {$vcm + $input}] vinn [expr {$vcm - $input}]]
    set stage [expr {$period + ($held ? $hold : 0)}]
    foreach name {swp8 swn8 swp7 swn7 swp6 swn6} {
        dict set run $name $never
    }
    foreach name [dict get $switches $path] index {1 2 3} {
        set strobe [expr {$strobe1 + ($index - 1)*$stage}]
        dict set run strobe$index $strobe
        dict set run $name [expr {$strobe + 0.5*$period + $delay}]
        dict set run read[expr {$index + 1}] [expr {$strobe + $stage - 0.1e-9}]
    }
    dict set run stop [expr {[dict get $run read4] + 10e-9}]
    if {[dict get $run stop] >= $never} {
        error "transition: a transition run ends after 10 us"
    }
    # The normal run's reads move by 0.01 LSB from a 2 ns to a 5 ns step,
    # while the held run's settled reads move by less than 0.005 LSB from
    # 5 ns to 20 ns.
    dict set run step [expr {$held ? 20e-9 : 2e-9}]
    return $run
}

# every code on both paths, a normal and a held run each
proc ::transition::sweep_runs {vcm half} {
    variable paths
    set runs {}
    foreach path $paths {
        for {set code 0} {$code < 16} {incr code} {
            lappend runs [run $code $code $path 0 $vcm $half] [run $code $code $path 1 $vcm $half]
        }
    }
    return $runs
}

# fields of the deck adc_transition for a list of runs
proc ::transition::fields {runs vcm vdd} {
    variable tracked
    variable period
    variable strobe1
    variable delay
    variable columns
    set count -1
    set fields [dict create \
        VCM         $vcm \
        VDD         $vdd \
        TRACKED     [time_text $tracked] \
        TRACKED_END [time_text [expr {$tracked + 0.5e-9}]] \
        PERIOD      $period \
        TRIM_STEP   [time_text [expr {$tracked - 3.5*$period}]] \
        SWITCH1     [time_text [expr {$strobe1 + 0.5*$period + $delay - 1e-9}]] \
        SWITCH2     [time_text [expr {$strobe1 + 1.5*$period + $delay - 1e-9}]] \
        WINDOW_END  [time_text [expr {$strobe1 + 2*$period - 0.1e-9}]] \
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

# Top-plate reads, rails and charges of each run from the deck's log.
proc ::transition::merge {runs log} {
    set rows [::adcmeas::parse_runs $log [llength $runs] 9]
    set index 0
    foreach row $rows {
        lassign $row top2 top3 top4 rail_p rail_n q1_p q1_n q2_p q2_n
        lset runs $index [dict merge [lindex $runs $index] [dict create \
            tops [list $top2 $top3 $top4] rails [list $rail_p $rail_n] \
            charges [lmap charge [list $q1_p $q1_n $q2_p $q2_n] {expr {1e12*$charge}}]]]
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

# Signed errors of the sweep, the first 64 runs in the order of sweep_runs.
# Positive: the residue at the strobe still lies on the input's side of its
# settled value, as rails that have not recovered their droop leave it.
# Negative: the reference has overshot.
# Returns a dict of errors keyed path,decision,code, of the normal runs and
# of the held runs' rails, both keyed path,code.
proc ::transition::errors {runs} {
    variable paths
    if {[llength $runs] < 64} {
        error "transition: [llength $runs] runs, not the 64 of the sweep"
    }
    set errors {}
    set normals {}
    set rails {}
    set index 0
    foreach path $paths {
        set sign [expr {$path eq "10" ? 1 : -1}]
        for {set code 0} {$code < 16} {incr code} {
            set normal [lindex $runs $index]
            set held [lindex $runs [expr {$index + 1}]]
            foreach run [list $normal $held] wanted {0 1} {
                if {[dict get $run path] ne $path || [dict get $run code] != $code
                        || [dict get $run held] != $wanted} {
                    error "transition: run $index is not in the order of the sweep"
                }
            }
            dict set normals $path,$code $normal
            dict set rails $path,$code [dict get $held rails]
            foreach decision {2 3 4} read [dict get $normal tops] final [dict get $held tops] {
                if {[catch {::adcmeas::signed_error $read $final {*}[dict get $held rails] $sign} error]} {
                    error "transition of code $code, path $path, decision $decision: $error"
                }
                dict set errors $path,$decision,$code $error
            }
            incr index 2
        }
    }
    return [dict create errors $errors sweep $normals rails $rails]
}
