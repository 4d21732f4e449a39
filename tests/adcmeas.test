#------------------------------------------------------------------------------
# adcmeas.test   Table parsing, edges and codes of the converter bench
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts adcmeas.tcl]

proc case_path {name} {
    file join [file dirname [info script]] cases $name
}

# Table of tests/cases/conversion.tab: valid pulses at 2.0 and 4.0 us with
# data bits 1 0 1 (code 5) and then 0 1 1 (code 3), smp falling at 1.0 and
# 3.0 us.
test read-known {a known table gives its codes} {
    set table [::adcmeas::read_table [case_path conversion.tab]]
    set result {}
    foreach time [::adcmeas::edges $table v(valid) 0.9 rise] {
        lappend result [::adcmeas::word_at $table {v(d2) v(d1) v(d0)} \
            [expr {$time + 20e-9}] 0.9]
    }
    set result
} {5 3}

test edges-known {falling edges of smp at their interpolated times} {
    set table [::adcmeas::read_table [case_path conversion.tab]]
    set result {}
    foreach time [::adcmeas::edges $table v(smp) 0.9 fall] {
        lappend result [format %.3e $time]
    }
    set result
} {1.000e-06 3.000e-06}

test edges-swapped-direction {rising and falling edges differ} {
    set table [::adcmeas::read_table [case_path conversion.tab]]
    expr {[::adcmeas::edges $table v(smp) 0.9 rise] ne
          [::adcmeas::edges $table v(smp) 0.9 fall]}
} 1

test value-interpolated {linear interpolation between rows} {
    set table [::adcmeas::parse_table "time v(a)\n0 0\n1e-6 1.8\n2e-6 1.8"]
    format %.3f [::adcmeas::value_at $table v(a) 0.5e-6]
} 0.900

test rows-until {rows past a time are dropped} {
    set table [::adcmeas::parse_table "time v(a)\n0 0\n1e-6 1.8\n2e-6 0\n3e-6 1.8"]
    set cut [::adcmeas::rows_until $table 2e-6]
    list [::adcmeas::column $cut time] [llength [::adcmeas::edges $cut v(a) 0.9 rise]]
} {{0 1e-6 2e-6} 1}

test rows-until-early {a time before the second row fails} -body {
    set table [::adcmeas::parse_table "time v(a)\n0 0\n1e-6 1.8"]
    ::adcmeas::rows_until $table 0.5e-6
} -returnCodes error -match glob -result {*fewer than two rows*}

test windows-last-sample {the last sample past the guard is taken} {
    ::adcmeas::codes_in_windows {1.0 2.0 3.0 4.0} {10 11 12 13} \
        {{0.5 2.5} {2.5 4.5}} 0.25
} {{2.0 11} {4.0 13}}

test windows-guard {a sample inside the guard is not taken} {
    ::adcmeas::codes_in_windows {1.0 2.6 4.0} {10 11 13} {{2.5 4.5}} 0.25
} {{4.0 13}}

test windows-empty {a window with no conversion fails} -body {
    ::adcmeas::codes_in_windows {1.0} {10} {{2.5 4.5}} 0.25
} -returnCodes error -match glob -result {*no conversion sampled*}

test garbled-row {a garbled row fails} -body {
    ::adcmeas::parse_table "time v(a)\n0 0\n1e-6 1.8x\n2e-6 1.8"
} -returnCodes error -match glob -result {*row 3 holds '1.8x'*}

test short-row {a cut row fails} -body {
    ::adcmeas::parse_table "time v(a) v(b)\n0 0 0\n1e-6 1.8"
} -returnCodes error -match glob -result {*row 3 has 2 values*}

test missing-table {a missing table fails} -body {
    ::adcmeas::read_table [case_path no_such.tab]
} -returnCodes error -match glob -result {*no table*}

test missing-column {a missing column fails} -body {
    set table [::adcmeas::parse_table "time v(a)\n0 0\n1e-6 1.8"]
    ::adcmeas::column $table v(b)
} -returnCodes error -match glob -result {*no column v(b)*}

test outside-time {a time beyond the table fails} -body {
    set table [::adcmeas::parse_table "time v(a)\n0 0\n1e-6 1.8"]
    ::adcmeas::value_at $table v(a) 2e-6
} -returnCodes error -match glob -result {*outside the table*}

#------------------------------------------------------------------------------
# transition runs
#------------------------------------------------------------------------------
# An array step of 1.5 mV a unit is one LSB.
test step-error-known {a read 1.5 mV above the settled value is 1 LSB} {
    format %.4f [::adcmeas::step_error 0.0015 0.0 1.5e-3 1]
} 1.0000

test step-error-path {paths 01 and 00 turn the sign} {
    format %.4f [::adcmeas::step_error -0.100 -0.1015 1.5e-3 -1]
} -1.0000

test step-error-step {half the step doubles the error} {
    format %.4f [::adcmeas::step_error 0.0015 0.0 0.75e-3 1]
} 2.0000

test step-error-order {read and settled value are not interchangeable} {
    list [format %.3f [::adcmeas::step_error 0.003 0.0 1.5e-3 1]] \
         [format %.3f [::adcmeas::step_error 0.0 0.003 1.5e-3 1]]
} {2.000 -2.000}

test step-error-negative-step {a step that is not positive fails} -body {
    ::adcmeas::step_error 0.001 0.0 -1.5e-3 1
} -returnCodes error -match glob -result {*not positive*}

test step-error-sign {a sign other than 1 or -1 fails} -body {
    ::adcmeas::step_error 0.001 0.0 1.5e-3 2
} -returnCodes error -match glob -result {*must be 1 or -1*}

test step-error-garbled {a garbled value fails} -body {
    ::adcmeas::step_error 0.001 nan 1.5e-3 1
} -returnCodes error -match glob -result {*not a number*}

test worst-both-orders {the worst magnitude in either order} {
    list [::adcmeas::worst {0.2 -0.7}] [::adcmeas::worst {-0.7 0.2}] \
         [::adcmeas::worst {0.7 -0.2}] [::adcmeas::worst {-0.2 0.7}]
} {0.7 0.7 0.7 0.7}

test worst-empty {no values fail} -body {
    ::adcmeas::worst {}
} -returnCodes error -match glob -result {*no values*}

test lowest-known {the first code under the margin} {
    ::adcmeas::lowest_passing {3.1 2.2 1.6 1.4 0.3 0.1} 1.5
} 3

test lowest-signed {an overshoot does not fail a code} {
    ::adcmeas::lowest_passing {2.0 -1.8 0.2} 1.5
} 1

test lowest-none {no passing code gives the count of codes} {
    ::adcmeas::lowest_passing {3.0 2.0 1.6} 1.5
} 3

test lowest-garbled {a garbled error fails} -body {
    ::adcmeas::lowest_passing {3.0 x 1.0} 1.5
} -returnCodes error -match glob -result {*not a number*}

test distance-known {the logic's lowest code is the chosen code less one} {
    list [::adcmeas::lowest_distance 3 5 0] [::adcmeas::lowest_distance 5 3 0] \
         [::adcmeas::lowest_distance 4 5 0]
} {1 3 0}

test distance-top {code 15 comes from code 14 or 15} {
    list [::adcmeas::lowest_distance 15 15 0] [::adcmeas::lowest_distance 14 15 0] \
         [::adcmeas::lowest_distance 12 15 0]
} {0 0 2}

test distance-flag {a raised flag means that no code passed} {
    list [::adcmeas::lowest_distance 16 15 1] [::adcmeas::lowest_distance 13 15 1]
} {0 3}

test distance-impossible {code 0 with the flag clear fails} -body {
    ::adcmeas::lowest_distance 0 0 0
} -returnCodes error -match glob -result {*cannot come from the search*}

test distance-garbled {a garbled code fails} -body {
    ::adcmeas::lowest_distance 2 x 0
} -returnCodes error -match glob -result {*not a whole number*}

test false-pass-above {a sweep code above the logic's is a false pass} {
    list [::adcmeas::false_pass 4 3 0] [::adcmeas::false_pass 5 2 0]
} {2 4}

test false-pass-below {a sweep code at or below the logic's is none} {
    list [::adcmeas::false_pass 2 3 0] [::adcmeas::false_pass 1 3 0] \
         [::adcmeas::false_pass 0 5 0]
} {0 0 0}

test false-pass-top {code 15 passed 15 at most, and a sweep without a pass lies above it} {
    list [::adcmeas::false_pass 15 15 0] [::adcmeas::false_pass 14 15 0] \
         [::adcmeas::false_pass 16 15 0]
} {0 0 1}

test false-pass-flag {with the flag raised the logic passed nothing} {
    list [::adcmeas::false_pass 16 15 1] [::adcmeas::false_pass 3 15 1]
} {0 0}

test false-pass-garbled {a garbled code fails} -body {
    ::adcmeas::false_pass 2 three 0
} -returnCodes error -match glob -result {*not a whole number*}

test false-pass-impossible {a flag with a code other than 15 fails} -body {
    ::adcmeas::false_pass 2 4 1
} -returnCodes error -match glob -result {*flag is raised with code 4*}

test step-ratio-known {the code above against the lowest passing code} {
    list [format %.3f [::adcmeas::step_ratio {1e-6 3.5e-6 4e-6} 0]] \
         [format %.3f [::adcmeas::step_ratio {1e-6 3.5e-6 4e-6} 1]]
} {3.500 1.143}

test step-ratio-top {no code above the lowest fails} -body {
    ::adcmeas::step_ratio {1e-6 2e-6} 1
} -returnCodes error -match glob -result {*no code lies above*}

test step-ratio-sign {a current out of the supply fails} -body {
    ::adcmeas::step_ratio {1e-6 -2e-6} 0
} -returnCodes error -match glob -result {*not drawn*}

test step-ratio-garbled {a garbled current fails} -body {
    ::adcmeas::step_ratio {1e-6 x} 0
} -returnCodes error -match glob -result {*not a number*}

test spread-known {a 2 percent difference} {
    format %.4f [::adcmeas::repeat_spread {0.18 0.19} {0.18 0.1862}]
} 0.0200

test spread-both-orders {the spread in either order} {
    list [format %.4f [::adcmeas::repeat_spread {0.2 0.1} {0.2 0.11}]] \
         [format %.4f [::adcmeas::repeat_spread {0.2 0.11} {0.2 0.1}]] \
         [format %.4f [::adcmeas::repeat_spread {0.1 0.2} {0.11 0.2}]]
} {0.0909 0.0909 0.0909}

test spread-count {unequal lists fail} -body {
    ::adcmeas::repeat_spread {0.18 0.19} {0.18}
} -returnCodes error -match glob -result {*charges to compare*}

test spread-sign {a charge of the wrong sign fails} -body {
    ::adcmeas::repeat_spread {0.18 0.19} {-0.18 0.19}
} -returnCodes error -match glob -result {*not drawn*}

test trim-step-known {the larger departure from the steady error} {
    list [format %.3f [::adcmeas::trim_step -0.2 {0.1 -0.25}]] \
         [format %.3f [::adcmeas::trim_step -0.2 {-0.25 0.1}]]
} {0.300 0.300}

test trim-step-empty {no step runs fail} -body {
    ::adcmeas::trim_step 0.1 {}
} -returnCodes error -match glob -result {*no trim-step runs*}

set runs_log "Doing analysis\nrun 0 1 2 3\nnoise\nrun 1 4 5 6\n"

test runs-known {result lines in run order} {
    ::adcmeas::parse_runs $runs_log 2 3
} {{1 2 3} {4 5 6}}

test runs-missing {a missing run fails} -body {
    ::adcmeas::parse_runs $runs_log 3 3
} -returnCodes error -match glob -result {*0 result lines for transition run 2*}

test runs-short {a cut line fails} -body {
    ::adcmeas::parse_runs "run 0 1 2\n" 1 3
} -returnCodes error -match glob -result {*gives 2 values, not 3*}

test runs-garbled {a value that meas left unset fails} -body {
    ::adcmeas::parse_runs "run 0 1 \$&top3 3\n" 1 3
} -returnCodes error -match glob -result {*not a number*}

test runs-extra {more results than runs fail} -body {
    ::adcmeas::parse_runs "run 0 1 2 3\nrun 1 1 2 3\n" 1 3
} -returnCodes error -match glob -result {*more transition results*}

#------------------------------------------------------------------------------
# code edges
#------------------------------------------------------------------------------
test edge-ideal {an ideal line has the code 256 edge at -256 LSB} {
    list [::adcmeas::edge_input 1.0 0.0 256] [::adcmeas::edge_input 1.0 0.0 768]
} {-256.0 256.0}

test edge-gain {a gain of 2 halves the edge input} {
    format %.2f [::adcmeas::edge_input 2.0 0.0 768]
} 128.25

test edge-offset {a positive offset moves the edge down} {
    format %.2f [::adcmeas::edge_input 1.0 3.0 768]
} 253.00

test edge-falling {a falling line fails} -body {
    ::adcmeas::edge_input -1.0 0.0 768
} -returnCodes error -match glob -result {*does not rise*}

test beside-known {points on their sides of the code 256 edge} {
    list [::adcmeas::beside_edge 256 254 below] [::adcmeas::beside_edge 256 256 above] \
         [::adcmeas::beside_edge 256 255 below] [::adcmeas::beside_edge 256 257 above]
} {1 1 1 1}

test beside-swapped {a point on the wrong side is caught} {
    list [::adcmeas::beside_edge 256 256 below] [::adcmeas::beside_edge 256 255 above]
} {0 0}

test beside-side {an unknown side fails} -body {
    ::adcmeas::beside_edge 256 255 under
} -returnCodes error -match glob -result {*below or above*}

cleanupTests
