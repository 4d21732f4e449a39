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
