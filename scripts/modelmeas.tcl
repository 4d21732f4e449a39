#------------------------------------------------------------------------------
# modelmeas.tcl   Code density, DNL and spectrum of model runs
#------------------------------------------------------------------------------
package provide modelmeas 1.0

namespace eval ::modelmeas {
    variable bits      10
    variable min_hits  16
    variable floor_db  -200.0
}

#------------------------------------------------------------------------------
# input checks
#------------------------------------------------------------------------------
proc ::modelmeas::check_codes {codes} {
    variable bits
    set top [expr {(1 << $bits) - 1}]
    if {[llength $codes] == 0} {
        error "modelmeas: no codes"
    }
    set index 0
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $top} {
            error "modelmeas: code $index is '$code', not an integer from 0 to $top"
        }
        incr index
    }
}

proc ::modelmeas::check_positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "modelmeas: $name is '$value', not a positive number"
    }
}

#------------------------------------------------------------------------------
# parameter file
#------------------------------------------------------------------------------
proc ::modelmeas::read_params {path} {
    if {![file readable $path]} {
        error "modelmeas: no parameter file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set params [dict create]
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
            error "modelmeas: line $row of $path reads '$line'"
        }
        dict set params {*}$words
    }
    return $params
}

proc ::modelmeas::param {params name} {
    if {![dict exists $params $name]} {
        error "modelmeas: parameter file has no $name"
    }
    return [dict get $params $name]
}

# Peak differential full scale at a trim code, vrefp - vrefn.
proc ::modelmeas::full_scale {params trim} {
    if {![string is integer -strict $trim] || $trim < 0 || $trim > 15} {
        error "modelmeas: trim code '$trim' is not 0 to 15"
    }
    set span [expr {[param $params vrefp_$trim] - [param $params vrefn_$trim]}]
    if {$span <= 0} {
        error "modelmeas: vrefp_$trim is not above vrefn_$trim"
    }
    return $span
}

#------------------------------------------------------------------------------
# code density
#------------------------------------------------------------------------------
# The end codes collect the overrange of the ramp and are left out.
proc ::modelmeas::dnl {codes} {
    variable bits
    variable min_hits
    check_codes $codes
    set top [expr {(1 << $bits) - 2}]

    for {set code 1} {$code <= $top} {incr code} {
        set hits($code) 0
    }
    set inside 0
    foreach code $codes {
        if {$code >= 1 && $code <= $top} {
            incr hits($code)
            incr inside
        }
    }
    set mean [expr {double($inside)/$top}]
    if {$mean < $min_hits} {
        error [format "modelmeas: %.2f hits a code on average, below %d" $mean $min_hits]
    }

    set worst 0.0
    set missing 0
    set values {}
    for {set code 1} {$code <= $top} {incr code} {
        set value [expr {$hits($code)/$mean - 1.0}]
        lappend values $value
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
        if {$hits($code) == 0} {
            incr missing
        }
    }
    return [dict create worst $worst dnl $values missing $missing mean $mean]
}

#------------------------------------------------------------------------------
# transition levels
#------------------------------------------------------------------------------
# Midpoint of each bracket {low high} of a transition level, and the widest
# bracket.
proc ::modelmeas::midpoints {brackets} {
    variable bits
    set count [expr {(1 << $bits) - 1}]
    if {[llength $brackets] != $count} {
        error "modelmeas: [llength $brackets] transition brackets, $count expected"
    }
    set levels {}
    set widest 0.0
    set index 1
    foreach bracket $brackets {
        if {[llength $bracket] != 2} {
            error "modelmeas: bracket of level $index is '$bracket', not a low and a high"
        }
        lassign $bracket low high
        foreach value $bracket {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "modelmeas: bracket of level $index holds '$value'"
            }
        }
        if {$high <= $low} {
            error "modelmeas: bracket of level $index runs from $low to $high"
        }
        lappend levels [expr {0.5*($low + $high)}]
        set widest [expr {max($widest, $high - $low)}]
        incr index
    }
    return [list $levels $widest]
}

# DNL of codes 1 to 1022 from the levels T1 to T1023 of the transitions into
# each code, in LSB of the end-point fit. A code narrower than resolution
# (in LSB) is missing.
proc ::modelmeas::transition_dnl {levels resolution} {
    variable bits
    set count [expr {(1 << $bits) - 1}]
    check_positive "resolution" $resolution
    if {[llength $levels] != $count} {
        error "modelmeas: [llength $levels] transition levels, $count expected"
    }
    set index 1
    foreach level $levels {
        if {![string is double -strict $level] || [regexp -nocase {nan|inf} $level]} {
            error "modelmeas: transition level $index is '$level'"
        }
        incr index
    }
    set lsb [expr {([lindex $levels end] - [lindex $levels 0])/double($count - 1)}]
    if {$lsb <= 0} {
        error "modelmeas: the last transition level is not above the first"
    }

    set worst 0.0
    set missing 0
    set values {}
    for {set code 1} {$code < $count} {incr code} {
        set width [expr {([lindex $levels $code] - [lindex $levels $code-1])/$lsb}]
        if {$width < -$resolution} {
            error [format "modelmeas: level %d lies %.4f LSB below level %d" \
                [expr {$code + 1}] [expr {-$width}] $code]
        }
        set value [expr {$width - 1.0}]
        lappend values $value
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
        if {$width < $resolution} {
            incr missing
        }
    }
    return [dict create worst $worst dnl $values missing $missing lsb $lsb]
}

#------------------------------------------------------------------------------
# transition errors
#------------------------------------------------------------------------------
# Largest error magnitude (LSB) of a transition sweep at one code over the
# given decisions and every path that the sweep holds. errors is keyed
# path,decision,code, and each decision must hold the same paths.
proc ::modelmeas::worst_transition {errors code decisions} {
    if {[llength $decisions] == 0} {
        error "modelmeas: no decisions to take the worst of"
    }
    set worst ""
    set paths {}
    foreach decision $decisions {
        set found {}
        foreach key [lsort [dict keys $errors "*,$decision,$code"]] {
            lappend found [lindex [split $key ,] 0]
        }
        if {[llength $found] == 0} {
            error "modelmeas: no transition error at decision $decision, code $code"
        }
        if {$paths eq ""} {
            set paths $found
        } elseif {$found ne $paths} {
            error "modelmeas: decision $decision holds paths $found, not $paths"
        }
        foreach path $paths {
            set value [dict get $errors $path,$decision,$code]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "modelmeas: error of path $path, decision $decision, code $code is '$value'"
            }
            if {$worst eq "" || abs($value) > $worst} {
                set worst [expr {abs($value)}]
            }
        }
    }
    return $worst
}

#------------------------------------------------------------------------------
# FFT
#------------------------------------------------------------------------------
proc ::modelmeas::is_power_of_two {count} {
    expr {$count >= 2 && ($count & ($count - 1)) == 0}
}

# Radix-2 decimation in time on real input. Returns the power |X_k|^2 of the
# bins 0 to N/2.
proc ::modelmeas::power_bins {samples} {
    set count [llength $samples]
    if {![is_power_of_two $count]} {
        error "modelmeas: record of $count samples is not a power of two"
    }
    set stages 0
    while {(1 << $stages) < $count} {
        incr stages
    }

    # bit-reversed order
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        set value $index
        for {set stage 0} {$stage < $stages} {incr stage} {
            set reversed [expr {($reversed << 1) | ($value & 1)}]
            set value [expr {$value >> 1}]
        }
        set re($reversed) [expr {double([lindex $samples $index])}]
        set im($reversed) 0.0
    }

    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {$size*2}]} {
        set half [expr {$size/2}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set angle [expr {-2.0*$pi*$offset/$size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $offset} {$start < $count} {incr start $size} {
                set pair [expr {$start + $half}]
                set tr [expr {$wr*$re($pair) - $wi*$im($pair)}]
                set ti [expr {$wr*$im($pair) + $wi*$re($pair)}]
                set re($pair) [expr {$re($start) - $tr}]
                set im($pair) [expr {$im($start) - $ti}]
                set re($start) [expr {$re($start) + $tr}]
                set im($start) [expr {$im($start) + $ti}]
            }
        }
    }

    set power {}
    for {set index 0} {$index <= $count/2} {incr index} {
        lappend power [expr {$re($index)*$re($index) + $im($index)*$im($index)}]
    }
    return $power
}

proc ::modelmeas::without_mean {codes} {
    set sum 0.0
    foreach code $codes {
        set sum [expr {$sum + $code}]
    }
    set mean [expr {$sum/[llength $codes]}]
    set centred {}
    foreach code $codes {
        lappend centred [expr {$code - $mean}]
    }
    return $centred
}

# One-sided power of each bin, the Nyquist bin counted once.
proc ::modelmeas::one_sided {power} {
    set last [expr {[llength $power] - 1}]
    set sided {}
    set index 0
    foreach value $power {
        if {$index == 0 || $index == $last} {
            lappend sided $value
        } else {
            lappend sided [expr {2.0*$value}]
        }
        incr index
    }
    return $sided
}

#------------------------------------------------------------------------------
# SNDR
#------------------------------------------------------------------------------
# The tone must fall on a bin, because the record is not windowed.
proc ::modelmeas::tone_bin {count fs fin} {
    check_positive "sampling rate" $fs
    check_positive "tone frequency" $fin
    set cycles [expr {double($fin)*$count/$fs}]
    set bin [expr {round($cycles)}]
    if {abs($cycles - $bin) > 1e-6*$cycles} {
        error [format "modelmeas: tone of %g Hz makes %.6f cycles in %d samples, not a whole number" \
            $fin $cycles $count]
    }
    if {$bin < 1 || $bin >= $count/2} {
        error "modelmeas: tone bin $bin lies outside 1 to [expr {$count/2 - 1}]"
    }
    return $bin
}

proc ::modelmeas::sndr {codes fs fin} {
    check_codes $codes
    set count [llength $codes]
    if {![is_power_of_two $count]} {
        error "modelmeas: record of $count samples is not a power of two"
    }
    set bin [tone_bin $count $fs $fin]
    set power [one_sided [power_bins [without_mean $codes]]]

    set signal [lindex $power $bin]
    set rest 0.0
    set spur 0.0
    set index 0
    foreach value $power {
        if {$index != 0 && $index != $bin} {
            set rest [expr {$rest + $value}]
            if {$value > $spur} {
                set spur $value
            }
        }
        incr index
    }
    if {$signal <= 0.0 || $rest <= 0.0} {
        error "modelmeas: tone or noise power is zero"
    }
    set sndr [expr {10.0*log10($signal/$rest)}]
    set sfdr [expr {10.0*log10($signal/$spur)}]
    set enob [expr {($sndr - 1.76)/6.02}]
    return [dict create sndr_db $sndr enob $enob sfdr_db $sfdr bin $bin]
}

#------------------------------------------------------------------------------
# spectrum for the datasheet
#------------------------------------------------------------------------------
# 0 dBFS is a sine of half the code range in amplitude. With a sampling rate
# the file gains a frequency column.
proc ::modelmeas::spectrum {codes path {fs {}}} {
    variable bits
    variable floor_db
    check_codes $codes
    if {$fs ne ""} {
        check_positive "sampling rate" $fs
    }
    set count [llength $codes]
    set power [one_sided [power_bins [without_mean $codes]]]
    set full [expr {(1 << ($bits - 1))}]
    # one-sided power of a full-scale sine
    set reference [expr {2.0*($full*$count/2.0)**2}]

    set lines {}
    if {$fs eq ""} {
        lappend lines "# bin dbfs"
    } else {
        lappend lines "# bin frequency_hz dbfs"
    }
    set index 0
    foreach value $power {
        if {$value > 0.0} {
            set level [expr {max($floor_db, 10.0*log10($value/$reference))}]
        } else {
            set level $floor_db
        }
        if {$fs eq ""} {
            lappend lines [format "%d %.2f" $index $level]
        } else {
            lappend lines [format "%d %.6g %.2f" $index [expr {$index*$fs/$count}] $level]
        }
        incr index
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
