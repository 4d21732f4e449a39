#------------------------------------------------------------------------------
# adcmeas.tcl   Logic levels, edges and codes from ngspice tables
#------------------------------------------------------------------------------
package provide adcmeas 1.0

namespace eval ::adcmeas {}

# table written by wrdata with wr_singlescale and wr_vecnames
proc ::adcmeas::read_table {path} {
    if {![file readable $path]} {
        error "adcmeas: no table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse_table $text]
}

proc ::adcmeas::parse_table {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "adcmeas: table has no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "adcmeas: table header does not start with time: '[lindex $lines 0]'"
    }
    foreach name $names {
        set columns($name) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "adcmeas: row $row has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "adcmeas: row $row holds '$value' under $name"
            }
            lappend columns($name) $value
        }
    }
    set table [dict create names $names]
    foreach name $names {
        dict set table column $name $columns($name)
    }
    return $table
}

proc ::adcmeas::column {table name} {
    if {![dict exists $table column $name]} {
        error "adcmeas: table has no column $name"
    }
    return [dict get $table column $name]
}

# the rows of a table up to a time
proc ::adcmeas::rows_until {table end} {
    set times [column $table time]
    set count 0
    foreach time $times {
        if {$time > $end} { break }
        incr count
    }
    if {$count < 2} {
        error "adcmeas: the table holds fewer than two rows up to $end"
    }
    set result [dict create names [dict get $table names]]
    foreach name [dict get $table names] {
        dict set result column $name [lrange [column $table $name] 0 [expr {$count - 1}]]
    }
    return $result
}

# value of a column at a time, by linear interpolation
proc ::adcmeas::value_at {table name time} {
    set times [column $table time]
    set values [column $table $name]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "adcmeas: time $time lies outside the table"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0)*($time - $t0)/($t1 - $t0)}]
}

# times where a column crosses a level, rising or falling
proc ::adcmeas::edges {table name level direction} {
    if {$direction ni {rise fall}} {
        error "adcmeas: direction must be rise or fall, got '$direction'"
    }
    set times [column $table time]
    set values [column $table $name]
    set result {}
    set previous [lindex $values 0]
    set before [lindex $times 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous >= $level && $value < $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend result [expr {$before + ($level - $previous)*($time - $before)/($value - $previous)}]
        }
        set previous $value
        set before $time
    }
    return $result
}

# unsigned number from logic-level columns, most significant first
proc ::adcmeas::word_at {table names time level} {
    set word 0
    foreach name $names {
        set bit [expr {[value_at $table $name $time] >= $level}]
        set word [expr {2*$word + $bit}]
    }
    return $word
}

# the conversions whose sampling instant lies inside each input window
# windows: list of {start end}; returns one {sample_time code} per window,
# the last sample of the window that lies at least guard after its start
proc ::adcmeas::codes_in_windows {samples codes windows guard} {
    if {[llength $samples] != [llength $codes]} {
        error "adcmeas: [llength $samples] sampling instants for [llength $codes] codes"
    }
    set result {}
    foreach window $windows {
        lassign $window start end
        set chosen {}
        foreach sample $samples code $codes {
            if {$sample >= $start + $guard && $sample < $end} {
                set chosen [list $sample $code]
            }
        }
        if {$chosen eq {}} {
            error "adcmeas: no conversion sampled inside the window $start to $end"
        }
        lappend result $chosen
    }
    return $result
}

#------------------------------------------------------------------------------
# transition runs
#------------------------------------------------------------------------------
# Tcl takes nan and inf for doubles, and ngspice can print both.
proc ::adcmeas::Numbers {what values} {
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "adcmeas: $what holds a value that is not a number: '$value'"
        }
    }
}

# Result lines 'run INDEX VALUE...' of a transition log, one per run in order.
proc ::adcmeas::parse_runs {log count width} {
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set lines [regexp -all -line -inline "^run $index\\s.*$" $log]
        if {[llength $lines] != 1} {
            error "adcmeas: [llength $lines] result lines for transition run $index"
        }
        set values [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
        if {[llength $values] != $width} {
            error "adcmeas: transition run $index gives [llength $values] values, not $width"
        }
        Numbers "transition run $index" $values
        lappend rows $values
    }
    if {[regexp -line -all "^run \\S+" $log] != $count} {
        error "adcmeas: the log holds more transition results than the $count runs"
    }
    return $rows
}

# Top-plate difference at the strobe less the settled one, in LSB of the
# measured array step, times the sign of the input (+1 on paths 10 and 11,
# -1 on paths 01 and 00).
proc ::adcmeas::step_error {read final step sign} {
    Numbers "transition result" [list $read $final $step]
    if {$sign ni {1 -1}} {
        error "adcmeas: the sign of the input must be 1 or -1, got '$sign'"
    }
    if {$step <= 0} {
        error "adcmeas: the array step $step is not positive"
    }
    return [expr {$sign*($read - $final)/$step}]
}

# largest magnitude of a list of errors
proc ::adcmeas::worst {values} {
    if {[llength $values] == 0} {
        error "adcmeas: no values to take the worst of"
    }
    Numbers errors $values
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Lowest code whose signed error lies below the margin, or the count of codes
# when none does. An error of either sign below the margin passes, because
# only an unrecovered rail pulls the watched residue across its threshold.
proc ::adcmeas::lowest_passing {errors margin} {
    if {[llength $errors] == 0} {
        error "adcmeas: no errors to search"
    }
    Numbers errors $errors
    Numbers margin [list $margin]
    set code 0
    foreach error $errors {
        if {$error < $margin} {
            return $code
        }
        incr code
    }
    return $code
}

# Distance in codes between the sweep's lowest passing code and the logic's.
# sar_ctrl chooses the lowest passing code plus one, held at 15, and raises
# its flag with code 15 when no code passes (taken as code 16 here).
proc ::adcmeas::lowest_distance {sweep cal_code flag} {
    foreach {name value} [list "sweep code" $sweep "cal_code" $cal_code "flag" $flag] {
        if {![string is integer -strict $value]} {
            error "adcmeas: $name is not a whole number: '$value'"
        }
    }
    if {$flag} {
        if {$cal_code != 15} {
            error "adcmeas: the flag is raised with code $cal_code, not 15"
        }
        set logic {16}
    } elseif {$cal_code < 1 || $cal_code > 15} {
        error "adcmeas: code $cal_code cannot come from the search with the flag clear"
    } elseif {$cal_code == 15} {
        set logic {14 15}
    } else {
        set logic [list [expr {$cal_code - 1}]]
    }
    set distance 16
    foreach code $logic {
        set distance [expr {min($distance, abs($sweep - $code))}]
    }
    return $distance
}

# Codes by which the sweep's lowest passing code lies above the logic's
# lowest passing code, or 0. With code 15 and the flag clear the logic
# passed code 14 or 15, and the higher is taken. With the flag raised it
# passed none, which no sweep code lies above.
proc ::adcmeas::false_pass {sweep cal_code flag} {
    lowest_distance $sweep $cal_code $flag
    if {$flag} {
        return 0
    }
    set logic [expr {$cal_code == 15 ? 15 : $cal_code - 1}]
    return [expr {max(0, $sweep - $logic)}]
}

# Ratio of the supply current at the code above the lowest passing code to
# that at the lowest passing code, from a list of currents by code.
proc ::adcmeas::step_ratio {currents lowest} {
    Numbers currents $currents
    if {![string is integer -strict $lowest] || $lowest < 0} {
        error "adcmeas: lowest passing code '$lowest' is not a code"
    }
    if {$lowest + 1 >= [llength $currents]} {
        error "adcmeas: no code lies above the lowest passing code $lowest"
    }
    set low [lindex $currents $lowest]
    set high [lindex $currents [expr {$lowest + 1}]]
    if {$low <= 0 || $high <= 0} {
        error "adcmeas: a supply current of $low or $high A is not drawn from the supply"
    }
    return [expr {$high/$low}]
}

# Largest relative difference between two runs' lists of charges.
proc ::adcmeas::repeat_spread {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "adcmeas: [llength $first] and [llength $second] charges to compare"
    }
    Numbers charges [concat $first $second]
    set spread 0.0
    foreach a $first b $second {
        if {$a <= 0 || $b <= 0} {
            error "adcmeas: a charge of $a or $b is not drawn in the switching's direction"
        }
        set spread [expr {max($spread, abs($a - $b)/max($a, $b))}]
    }
    return $spread
}

# largest departure of the errors after a trim step from the steady error
proc ::adcmeas::trim_step {steady stepped} {
    if {[llength $stepped] == 0} {
        error "adcmeas: no trim-step runs"
    }
    Numbers errors [concat [list $steady] $stepped]
    set worst 0.0
    foreach error $stepped {
        set worst [expr {max($worst, abs($error - $steady))}]
    }
    return $worst
}

#------------------------------------------------------------------------------
# code edges
#------------------------------------------------------------------------------
# Input, in LSB, at which a line code = gain*(input - 0.5) + offset, with
# codes counted from mid-scale, moves to the given output code.
proc ::adcmeas::edge_input {gain offset code} {
    Numbers "line or code" [list $gain $offset $code]
    if {$gain <= 0} {
        error "adcmeas: gain $gain does not rise"
    }
    return [expr {($code - 512 - 0.5 - $offset)/$gain + 0.5}]
}

# whether a point placed below or above the edge of a code converted to its side
proc ::adcmeas::beside_edge {edge code side} {
    Numbers "edge or code" [list $edge $code]
    switch -- $side {
        below   { return [expr {$code < $edge}] }
        above   { return [expr {$code >= $edge}] }
        default { error "adcmeas: side must be below or above, got '$side'" }
    }
}
