#------------------------------------------------------------------------------
# fit.test   Straight-line fit of the converter transfer
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts fit.tcl]

set ideal {-400 -250 -100 0 100 250 400}

# The residuals {1 0 0 -2 0 0 1} sum to zero and are orthogonal to the
# ideal codes, so the fit must return the line 1.01 x + 3 and a worst of 2.
test known-line {gain, offset and worst residual of a known line} {
    set codes {}
    foreach x $ideal r {1 0 0 -2 0 0 1} {
        lappend codes [expr {1.01*$x + 3 + $r}]
    }
    set result [::fit::transfer $ideal $codes]
    list [format %.4f [dict get $result gain]] \
        [format %.3f [dict get $result offset]] \
        [format %.3f [dict get $result error_lsb]]
} {1.0100 3.000 2.000}

test gain-error {gain error in percent} {
    set codes {}
    foreach x $ideal { lappend codes [expr {1.05*$x + 2}] }
    format %.2f [dict get [::fit::transfer $ideal $codes] gain_error_pct]
} 5.00

test worst-either-order {the worst residual does not depend on its place} {
    set first [::fit::worst {0 1 2 3} {0 1 2 5} 1.0 0.0]
    set second [::fit::worst {0 1 2 3} {2 1 2 3} 1.0 0.0]
    list $first $second
} {2.0 2.0}

test swapped-input {swapped inputs fit with gain -1 and must fail} -body {
    set codes {}
    foreach x $ideal { lappend codes [expr {-$x}] }
    ::fit::transfer $ideal $codes
} -returnCodes error -match glob -result {*gain -1.0000 is outside*}

test doubled-step {a doubled DAC step halves the gain and must fail} -body {
    set codes {}
    foreach x $ideal { lappend codes [expr {0.5*$x}] }
    ::fit::transfer $ideal $codes
} -returnCodes error -match glob -result {*gain 0.5000 is outside*}

test garbled-code {a code that is not a number must fail} -body {
    ::fit::transfer $ideal {-400 -250 -100 x 100 250 400}
} -returnCodes error -match glob -result {*not a number*}

test short-list {unequal lists must fail} -body {
    ::fit::transfer $ideal {-400 -250}
} -returnCodes error -match glob -result {*two equal lists*}

test held-offset {an offset far from the comparator's own must fail} -body {
    ::fit::offset_check 63.2 0.4 2.0
} -returnCodes error -match glob -result {*lies 62.80 LSB*}

test small-offset {an offset near the comparator's own passes} {
    format %.2f [::fit::offset_check 1.1 0.4 2.0]
} 0.70

cleanupTests
