#------------------------------------------------------------------------------
# modelmeas.test   Code density, SNDR and spectrum of model records
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts modelmeas.tcl]

#------------------------------------------------------------------------------
# records
#------------------------------------------------------------------------------
# ramp with the same hits in every code, then one code changed
proc ramp_codes {hits {changes {}}} {
    set codes {}
    for {set code 0} {$code < 1024} {incr code} {
        set count $hits
        if {[dict exists $changes $code]} {
            set count [dict get $changes $code]
        }
        for {set index 0} {$index < $count} {incr index} {
            lappend codes $code
        }
    }
    return $codes
}

# Tones quantized ideally: amplitudes in LSB around mid-scale, each given as
# {cycles amplitude}.
proc tone_codes {count tones} {
    set pi [expr {acos(-1.0)}]
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set value 512.0
        foreach {cycles amplitude} $tones {
            set value [expr {$value + $amplitude*sin(2.0*$pi*$cycles*$index/$count)}]
        }
        lappend codes [expr {max(0, min(1023, int(floor($value))))}]
    }
    return $codes
}

set fs 500e3
set fin [expr {127*$fs/4096}]

#------------------------------------------------------------------------------
# DNL
#------------------------------------------------------------------------------
test dnl-flat {equal hits give no DNL and no missing code} {
    set result [::modelmeas::dnl [ramp_codes 16]]
    list [dict get $result worst] [dict get $result missing] \
        [llength [dict get $result dnl]]
} {0.0 0 1022}

test dnl-missing {one missing code gives DNL -1 there} {
    set result [::modelmeas::dnl [ramp_codes 20 {500 0}]]
    list [dict get $result missing] \
        [format %.3f [lindex [dict get $result dnl] 499]] \
        [format %.3f [dict get $result worst]]
} {1 -1.000 1.000}

test dnl-double {a doubled code width gives DNL +1 there} {
    set result [::modelmeas::dnl [ramp_codes 16 {300 32}]]
    list [dict get $result missing] \
        [format %.2f [lindex [dict get $result dnl] 299]] \
        [format %.2f [lindex [dict get $result dnl] 300]]
} {0 1.00 -0.00}

test dnl-worst-low-first {the larger magnitude wins, narrow code low} {
    set result [::modelmeas::dnl [ramp_codes 20 {10 5 900 30}]]
    format %.2f [dict get $result worst]
} 0.75

test dnl-worst-high-first {the larger magnitude wins, narrow code high} {
    set result [::modelmeas::dnl [ramp_codes 20 {10 30 900 5}]]
    format %.2f [dict get $result worst]
} 0.75

test dnl-ends {the end codes do not count} {
    set result [::modelmeas::dnl [ramp_codes 16 {0 400 1023 3}]]
    list [dict get $result worst] [dict get $result missing]
} {0.0 0}

test dnl-few-hits {fewer than 16 hits a code fails} -body {
    ::modelmeas::dnl [ramp_codes 15]
} -returnCodes error -match glob -result {*below 16*}

test dnl-garbled {a garbled code fails} -body {
    ::modelmeas::dnl [lreplace [ramp_codes 16] 7 7 12x]
} -returnCodes error -match glob -result {*code 7 is '12x'*}

test dnl-range {a code above 1023 fails} -body {
    ::modelmeas::dnl [concat [ramp_codes 16] 1024]
} -returnCodes error -match glob -result {*'1024'*}

test dnl-empty {no codes fail} -body {
    ::modelmeas::dnl {}
} -returnCodes error -match glob -result {*no codes*}

#------------------------------------------------------------------------------
# DNL from transition levels
#------------------------------------------------------------------------------
# Levels T1 to T1023 of codes one step wide, offset by start, with the
# widths of some codes changed (in steps).
proc levels_of {step {widths {}} {start -0.8}} {
    set levels [list $start]
    set level $start
    for {set code 1} {$code < 1023} {incr code} {
        set width 1.0
        if {[dict exists $widths $code]} {
            set width [dict get $widths $code]
        }
        set level [expr {$level + $width*$step}]
        lappend levels $level
    }
    return $levels
}

# The changes keep the sum of widths, so the end-point LSB stays one step.
test levels-ideal {equal steps give no DNL and the step as LSB} {
    set result [::modelmeas::transition_dnl [levels_of 1.5e-3] 0.01]
    list [format %.6f [dict get $result worst]] [dict get $result missing] \
        [format %.4e [dict get $result lsb]] [llength [dict get $result dnl]]
} {0.000000 0 1.5000e-03 1022}

test levels-known {a wide and a narrow code read their DNL with its sign} {
    set result [::modelmeas::transition_dnl [levels_of 1.5e-3 {200 1.4 600 0.6}] 0.01]
    list [format %.3f [lindex [dict get $result dnl] 199]] \
        [format %.3f [lindex [dict get $result dnl] 599]] \
        [format %.3f [lindex [dict get $result dnl] 400]] [dict get $result missing]
} {0.400 -0.400 0.000 0}

test levels-missing {a code of zero width is missing with DNL -1} {
    set result [::modelmeas::transition_dnl [levels_of 1.5e-3 {255 0.0 256 2.0}] 0.01]
    list [dict get $result missing] [format %.3f [lindex [dict get $result dnl] 254]] \
        [format %.3f [lindex [dict get $result dnl] 255]] [format %.3f [dict get $result worst]]
} {1 -1.000 1.000 1.000}

test levels-narrow {a code just wider than the resolution is not missing} {
    set result [::modelmeas::transition_dnl [levels_of 1.5e-3 {300 0.02 301 1.98}] 0.01]
    dict get $result missing
} 0

test levels-worst-low-first {the larger magnitude wins, wide code low} {
    set result [::modelmeas::transition_dnl [levels_of 1.5e-3 {10 1.7 900 0.5 901 0.8}] 0.01]
    format %.3f [dict get $result worst]
} 0.700

test levels-worst-high-first {the larger magnitude wins, wide code high} {
    set result [::modelmeas::transition_dnl [levels_of 1.5e-3 {10 0.5 11 0.8 900 1.7}] 0.01]
    format %.3f [dict get $result worst]
} 0.700

test levels-scale {the LSB follows the step, not a nominal one} {
    set result [::modelmeas::transition_dnl [levels_of 3.0e-3 {500 1.5 501 0.5}] 0.01]
    list [format %.4e [dict get $result lsb]] [format %.3f [dict get $result worst]]
} {3.0000e-03 0.500}

test levels-descending {levels in falling order fail} -body {
    ::modelmeas::transition_dnl [lreverse [levels_of 1.5e-3]] 0.01
} -returnCodes error -match glob -result {*not above the first*}

test levels-out-of-order {a level below the one before it fails} -body {
    ::modelmeas::transition_dnl [levels_of 1.5e-3 {400 -0.5 401 2.5}] 0.01
} -returnCodes error -match glob -result {*below level 400*}

test levels-short {1022 levels fail} -body {
    ::modelmeas::transition_dnl [lrange [levels_of 1.5e-3] 1 end] 0.01
} -returnCodes error -match glob -result {*1022 transition levels, 1023 expected*}

test levels-garbled {a garbled level fails} -body {
    ::modelmeas::transition_dnl [lreplace [levels_of 1.5e-3] 9 9 0.1x] 0.01
} -returnCodes error -match glob -result {*level 10 is '0.1x'*}

test levels-resolution {a resolution of zero fails} -body {
    ::modelmeas::transition_dnl [levels_of 1.5e-3] 0
} -returnCodes error -match glob -result {*resolution*}

# brackets of a known width about known levels
proc brackets_of {levels width} {
    set brackets {}
    foreach level $levels {
        lappend brackets [list [expr {$level - 0.25*$width}] [expr {$level + 0.75*$width}]]
    }
    return $brackets
}

test midpoints-known {midpoints and the widest bracket} {
    set brackets [brackets_of [levels_of 1.5e-3] 1e-5]
    lset brackets 700 1 [expr {[lindex $brackets 700 1] + 2e-5}]
    lassign [::modelmeas::midpoints $brackets] levels widest
    list [format %.7f [lindex $levels 0]] [format %.7f [lindex $levels 1]] \
        [format %.1e $widest] [llength $levels]
} {-0.7999975 -0.7984975 3.0e-05 1023}

test midpoints-inverted {a bracket whose high is below its low fails} -body {
    set brackets [brackets_of [levels_of 1.5e-3] 1e-5]
    lset brackets 5 [lreverse [lindex $brackets 5]]
    ::modelmeas::midpoints $brackets
} -returnCodes error -match glob -result {*bracket of level 6 runs from*}

test midpoints-short {a missing bracket fails} -body {
    ::modelmeas::midpoints [lrange [brackets_of [levels_of 1.5e-3] 1e-5] 0 end-1]
} -returnCodes error -match glob -result {*1022 transition brackets*}

test midpoints-garbled {a garbled bracket fails} -body {
    ::modelmeas::midpoints [lreplace [brackets_of [levels_of 1.5e-3] 1e-5] 3 3 {0.1 nan}]
} -returnCodes error -match glob -result {*level 4 holds 'nan'*}

#------------------------------------------------------------------------------
# transition errors
#------------------------------------------------------------------------------
# errors of paths 10 and 01 at decisions 2 and 3, codes 0 and 1
proc sweep_errors {values} {
    set errors {}
    foreach {key value} $values {
        dict set errors $key $value
    }
    return $errors
}

set sweep [sweep_errors {
    10,2,0 2.5   01,2,0 -3.1   10,3,0 0.9    01,3,0 -0.4
    10,2,1 0.12  01,2,1 -0.31  10,3,1 0.44   01,3,1 -0.05
}]

test transition-second {the worst second decision takes the magnitude} {
    list [::modelmeas::worst_transition $sweep 0 2] [::modelmeas::worst_transition $sweep 1 2]
} {3.1 0.31}

test transition-both {the worst of two decisions at the chosen code} {
    list [::modelmeas::worst_transition $sweep 1 {2 3}] [::modelmeas::worst_transition $sweep 1 {3 2}]
} {0.44 0.44}

test transition-order {unequal paths in both orders give the same worst} {
    set swapped [sweep_errors {10,2,1 -0.31 01,2,1 0.12}]
    list [::modelmeas::worst_transition $swapped 1 2] \
        [::modelmeas::worst_transition [sweep_errors {10,2,1 0.12 01,2,1 -0.31}] 1 2]
} {0.31 0.31}

test transition-four-paths {every path of the sweep counts} {
    set four [dict merge $sweep [sweep_errors {11,2,1 0.2 00,2,1 -0.6 11,3,1 0.1 00,3,1 0.0}]]
    ::modelmeas::worst_transition $four 1 {2 3}
} 0.6

test transition-missing-code {a code the sweep does not hold fails} -body {
    ::modelmeas::worst_transition $sweep 7 2
} -returnCodes error -match glob -result {*no transition error at decision 2, code 7*}

test transition-missing-path {a decision short of a path fails} -body {
    ::modelmeas::worst_transition [dict remove $sweep 01,3,1] 1 {2 3}
} -returnCodes error -match glob -result {*decision 3 holds paths 10, not 01 10*}

test transition-garbled {a garbled error fails} -body {
    ::modelmeas::worst_transition [dict replace $sweep 01,2,1 0.3x] 1 2
} -returnCodes error -match glob -result {*path 01, decision 2, code 1 is '0.3x'*}

test transition-no-decision {no decisions fail} -body {
    ::modelmeas::worst_transition $sweep 1 {}
} -returnCodes error -match glob -result {*no decisions*}

#------------------------------------------------------------------------------
# SNDR
#------------------------------------------------------------------------------
test sndr-ideal {an ideal 10-bit full-scale sine gives 61.96 dB} {
    set result [::modelmeas::sndr [tone_codes 4096 {127 511.999}] $fs $fin]
    list [expr {abs([dict get $result sndr_db] - 61.96) < 0.5}] \
        [expr {abs([dict get $result enob] - 10.0) < 0.09}] \
        [dict get $result bin]
} {1 1 127}

test sndr-spur {a tone 40 dB down sets SNDR and SFDR near 40 dB} {
    set result [::modelmeas::sndr [tone_codes 4096 {127 500.0 381 5.0}] $fs $fin]
    list [format %.1f [dict get $result sndr_db]] [format %.1f [dict get $result sfdr_db]]
} {39.9 40.0}

test sndr-half {half the amplitude loses 6 dB} {
    set result [::modelmeas::sndr [tone_codes 4096 {127 256.0}] $fs $fin]
    expr {abs([dict get $result sndr_db] - 55.94) < 0.5}
} 1

test sndr-incoherent {a tone off its bin fails} -body {
    ::modelmeas::sndr [tone_codes 4096 {127 500.0}] $fs [expr {127.5*$fs/4096}]
} -returnCodes error -match glob -result {*not a whole number*}

test sndr-length {a record that is not a power of two fails} -body {
    ::modelmeas::sndr [tone_codes 4000 {127 500.0}] $fs $fin
} -returnCodes error -match glob -result {*not a power of two*}

test sndr-garbled {a garbled code fails} -body {
    ::modelmeas::sndr [lreplace [tone_codes 4096 {127 500.0}] 3 3 nan] $fs $fin
} -returnCodes error -match glob -result {*code 3 is 'nan'*}

#------------------------------------------------------------------------------
# spectrum
#------------------------------------------------------------------------------
test spectrum-levels {tones of half and quarter scale at -6 and -12 dBFS} -setup {
    set path [makeFile {} spectrum.txt]
} -body {
    ::modelmeas::spectrum [tone_codes 4096 {127 256.0 381 128.0}] $path $fs
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lindex $lines 0] \
        [format %.1f [lindex [lindex $lines 128] 2]] \
        [format %.1f [lindex [lindex $lines 382] 2]] \
        [format %.4g [lindex [lindex $lines 128] 1]]
} -cleanup {
    removeFile spectrum.txt
} -result {2050 {# bin frequency_hz dbfs} -6.0 -12.0 1.55e+04}

test spectrum-garbled {a garbled code fails} -body {
    ::modelmeas::spectrum {1 2 x 4} [file join [temporaryDirectory] never.txt]
} -returnCodes error -match glob -result {*code 2 is 'x'*}

#------------------------------------------------------------------------------
# parameter file
#------------------------------------------------------------------------------
test params-full-scale {full scale is vrefp - vrefn at the chosen code} -setup {
    set path [makeFile "# rails\nvrefp_3 1.25\nvrefn_3 0.45  # trimmed\nvrefp_4 1.20\nvrefn_4 0.40\n" rails.params]
} -body {
    set params [::modelmeas::read_params $path]
    list [format %.3f [::modelmeas::full_scale $params 3]] \
        [format %.3f [::modelmeas::full_scale $params 4]]
} -cleanup {
    removeFile rails.params
} -result {0.800 0.800}

test params-swapped {rails in the wrong order fail} -setup {
    set path [makeFile "vrefp_2 0.40\nvrefn_2 1.20\n" swapped.params]
} -body {
    ::modelmeas::full_scale [::modelmeas::read_params $path] 2
} -cleanup {
    removeFile swapped.params
} -returnCodes error -match glob -result {*not above*}

test params-missing-key {a missing rail fails} -setup {
    set path [makeFile "vrefp_2 1.20\n" short.params]
} -body {
    ::modelmeas::full_scale [::modelmeas::read_params $path] 2
} -cleanup {
    removeFile short.params
} -returnCodes error -match glob -result {*has no vrefn_2*}

test params-garbled {a garbled line fails} -setup {
    set path [makeFile "vrefp_2 1.2V\n" garbled.params]
} -body {
    ::modelmeas::read_params $path
} -cleanup {
    removeFile garbled.params
} -returnCodes error -match glob -result {*line 1 *'vrefp_2 1.2V'*}

test params-no-file {a missing file fails} -body {
    ::modelmeas::read_params [file join [temporaryDirectory] none.params]
} -returnCodes error -match glob -result {*no parameter file*}

cleanupTests
