#------------------------------------------------------------------------------
# modelsim.test   Short runs of sar_ctrl with the real-number model
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts modelsim.tcl]

set cases  [file normalize [file join [file dirname [info script]] cases]]
set clean  [file join $cases model_clean.params]
set work   [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] modelsim_test_[pid]]
set binary [::modelsim::build $work]
set bisector [::modelsim::build $work model_levels_tb]
set lsb    [expr {1.6/1024}]

proc ideal {value} {
    set code [expr {int(floor($value/$::lsb)) + 512}]
    return [expr {min(max($code, 0), 1023)}]
}

# copy of the clean set with one line changed by a regsub
proc variant {name pattern replacement} {
    set channel [open $::clean r]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "variant: no line matches $pattern"
    }
    set path [file join $::work $name.params]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

#------------------------------------------------------------------------------
# conversions
#------------------------------------------------------------------------------
# Inputs sit mid-code, so kT/C noise cannot move a code by one. A doubled
# DAC step or swapped inputs would miss by hundreds of codes.
test dc-clean {DC inputs convert within 1 LSB of the ideal code} {
    set values {-0.70035 -0.25078 -0.00078 0.00078 0.12578 0.69922}
    set misses {}
    foreach value $values {
        set code [lindex [::modelsim::run $binary ramp $clean 1 \
            [list vstart $value vstop $value count 1]] 0]
        if {abs($code - [ideal $value]) > 1} {
            lappend misses "$value: $code against [ideal $value]"
        }
    }
    set misses
} {}

test ramp-order {a rising ramp gives rising codes, one per conversion} {
    set codes [::modelsim::run $binary ramp $clean 1 {vstart -0.3 vstop 0.3 count 4}]
    list [llength $codes] [expr {[lsort -integer $codes] eq $codes}] \
        [expr {abs([lindex $codes 0] - [ideal -0.3]) <= 1}]
} {4 1 1}

test over-range {inputs beyond full scale give 0 and 1023} {
    ::modelsim::run $binary ramp $clean 1 {vstart -1.0 vstop 1.0 count 2}
} {0 1023}

# At 125 kHz the 2 us conversions sample every quarter period, so samples
# two apart are opposite and their codes add up to 1023 within 1.
test tone-symmetry {a tone sampled half a period apart gives mirrored codes} {
    set codes [::modelsim::run $binary tone $clean 1 {amplitude 0.5 frequency 125e3 count 8}]
    set misses {}
    for {set index 0} {$index < 6} {incr index} {
        set sum [expr {[lindex $codes $index] + [lindex $codes $index+2]}]
        if {abs($sum - 1023) > 1} {
            lappend misses $index:$sum
        }
    }
    list [expr {max(abs([lindex $codes 0] - 512), abs([lindex $codes 1] - 512)) > 100}] $misses
} {1 {}}

#------------------------------------------------------------------------------
# calibration
#------------------------------------------------------------------------------
test calibrate-clean {settled rails calibrate to code 1 within 256 clocks} {
    set result [::modelsim::run $binary calibrate $clean 1]
    list [expr {[dict get $result cycles] <= 256}] [dict get $result flag] [dict get $result trim]
} {1 0 1}

# The typical test set settles from code 3 on.
test calibrate-typical {the typical test set calibrates to code 4} {
    dict get [::modelsim::run $binary calibrate [file join $cases model_typical.params] 2] trim
} 4

# The same rails with a series inductance take the second-order path.
test calibrate-ringing {rails with inductance calibrate to the same code} {
    dict get [::modelsim::run $binary calibrate [file join $cases model_ringing.params] 2] trim
} 4

#------------------------------------------------------------------------------
# transition levels
#------------------------------------------------------------------------------
# With 0.3 LSB of comparator noise left on, the bisection would read tenths
# of an LSB of DNL, and a doubled step or swapped inputs would fail the end
# codes or the LSB. Midpoint 512 lies on zero, half a step above level 511.
test levels-quiet {levels of a noisy set converted quiet are evenly spaced} -setup {
    set noisy [variant noisy {^comp_noise .*$} {comp_noise 5e-4}]
} -body {
    set result [::modelsim::levels $bisector $noisy 3 0.82 [expr {0.05*$lsb}] 20000]
    set hits 0
    foreach count [dict get $result hits] {
        incr hits $count
    }
    set brackets [dict get $result brackets]
    set levels {}
    foreach bracket $brackets {
        lappend levels [expr {0.5*([lindex $bracket 0] + [lindex $bracket 1])}]
    }
    set steps {}
    for {set index 1} {$index < 1023} {incr index} {
        lappend steps [expr {([lindex $levels $index] - [lindex $levels $index-1])/$lsb}]
    }
    set steps [lsort -real $steps]
    list [dict get $result trim] [dict get $result flag] \
        [expr {$hits == [dict get $result conversions] - 4}] \
        [expr {[lindex $steps 0] > 0.9 && [lindex $steps end] < 1.1}] \
        [expr {abs([lindex $levels 511]/$lsb) < 0.1}]
} -result {1 0 1 1 1}

test levels-range {a reach inside full scale fails at the end codes} -body {
    ::modelsim::levels $bisector $clean 1 0.5 [expr {0.05*$lsb}] 20000
} -returnCodes error -match glob -result {*converts to*}

test levels-limit {too few conversions for the resolution fail} -body {
    ::modelsim::levels $bisector $clean 1 0.82 [expr {0.05*$lsb}] 500
} -returnCodes error -match glob -result {*not resolved after 500*}

test levels-harness {an unknown harness fails} -body {
    ::modelsim::build $work model_nothing_tb
} -returnCodes error -match glob -result {*unknown harness 'model_nothing_tb'*}

test levels-garbled {a garbled level line fails} -body {
    ::modelsim::ParseLevels "cycles 254\nflag 0\ntrim 1\nconversions 9\nlevel 1 -0.8 -0.7x\n" test.out
} -returnCodes error -match glob -result {*unparsed line*}

test levels-short {an output without level 1023 fails} -body {
    set lines {"cycles 254" "flag 0" "trim 1" "conversions 9"}
    for {set index 1} {$index < 1023} {incr index} {
        lappend lines "level $index -0.1 0.1"
    }
    ::modelsim::ParseLevels [join $lines \n] test.out
} -returnCodes error -match glob -result {*no level 1023*}

test levels-no-trim {an output without trim fails} -body {
    ::modelsim::ParseLevels "cycles 254\nflag 0\nconversions 9\n" test.out
} -returnCodes error -match glob -result {*no trim*}

#------------------------------------------------------------------------------
# bad inputs
#------------------------------------------------------------------------------
test garbled-params {a line that is not a name and a number fails} -body {
    ::modelsim::run $binary calibrate [variant garbled {^vdd .*$} {vdd 1.8 volts}] 1
} -returnCodes error -match glob -result {*not a name and a number*}

test missing-key {a missing key fails} -body {
    ::modelsim::run $binary calibrate [variant missing {^islew_n_7 .*$} {}] 1
} -returnCodes error -match glob -result {*islew_n_7 is missing*}

test missing-params {a missing parameter file fails} -body {
    ::modelsim::run $binary calibrate [file join $work nothing.params] 1
} -returnCodes error -match glob -result {*missing*}

test missing-option {a ramp without vstop fails} -body {
    ::modelsim::run $binary ramp $clean 1 {vstart 0 count 2}
} -returnCodes error -match glob -result {*needs option vstop*}

test garbled-output {an unparsed line of the output fails} -body {
    ::modelsim::Parse ramp "512\n51x\n" 2 test.out
} -returnCodes error -match glob -result {*unparsed line*}

test short-output {fewer codes than asked for fails} -body {
    ::modelsim::Parse ramp "512\n" 2 test.out
} -returnCodes error -match glob -result {*1 codes, 2 expected*}

test calibrate-output {a calibration output without trim fails} -body {
    ::modelsim::Parse calibrate "cycles 200\nflag 0\n" 0 test.out
} -returnCodes error -match glob -result {*no trim*}

file delete -force $work
cleanupTests
