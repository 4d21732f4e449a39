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

cleanupTests
