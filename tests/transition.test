#------------------------------------------------------------------------------
# transition.test   Parts, logs and errors of the transistor transition sweep
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts transition.tcl]

#------------------------------------------------------------------------------
# parts
#------------------------------------------------------------------------------
set sweep [::transition::sweep_runs 0.8 0.0492]

test parts-paths {two parts of the sweep are its two paths} {
    lmap part [::transition::parts $sweep 2] {
        lsort -unique [lmap run $part {dict get $run path}]
    }
} {10 01}

test parts-sizes {three parts, the larger first, keep the order} {
    set parts [::transition::parts $sweep 3]
    list [lmap part $parts {llength $part}] [expr {[concat {*}$parts] eq $sweep}]
} {{22 21 21} 1}

test parts-one-run-each {three runs in three parts} {
    lmap part [::transition::parts {a b c} 3] {llength $part}
} {1 1 1}

test parts-zero {no parts fail} -body {
    ::transition::parts $sweep 0
} -returnCodes error -match glob -result {*cannot split 64 runs into '0' parts*}

test parts-too-many {more parts than runs fail} -body {
    ::transition::parts {a b} 3
} -returnCodes error -match glob -result {*cannot split 2 runs*}

test parts-garbled {a garbled count fails} -body {
    ::transition::parts $sweep two
} -returnCodes error -match glob -result {*cannot split*}

#------------------------------------------------------------------------------
# launch and collect
#------------------------------------------------------------------------------
# A stand-in starter keeps each part's fields, and the collector writes a log
# for them. Every run reads the same top plates and rails, except that a
# normal run reads 1.5625 mV (1 LSB of a 0.8 V span) further on the input's
# side at the second decision.
proc keep {name fields} {
    dict set ::started $name $fields
}

proc fake_log {name} {
    set fields [dict get $::started $name]
    set lines {}
    foreach run [dict get $fields RUNS] vinp [dict get $fields RUN_VINP] \
            strobe2 [dict get $fields RUN_STROBE2] {
        set sign [expr {$vinp > 0.8 ? 1 : -1}]
        # held runs strobe 2 us later
        set held [expr {$strobe2 > 1e-6}]
        set top2 [expr {0.01*$sign + ($held ? 0.0 : $sign*1.5625e-3)}]
        lappend lines "run $run $top2 [expr {0.02*$sign}] [expr {0.03*$sign}] 1.2 0.4 1e-13 2e-13 3e-13 4e-13"
    }
    return [join $lines \n]
}

test launch-names {each part starts under its own name with its runs} {
    set ::started {}
    set parts [::transition::launch $sweep 0.8 1.8 sweep 2 keep]
    list [dict keys $::started] [lmap {name part} $parts {llength $part}] \
        [llength [dict get $::started sweep_2 RUNS]] [lindex [dict get $::started sweep_2 RUN_CODE] 0]
} {{sweep_1 sweep_2} {32 32} 32 0}

test fields-single-run {a single run's table holds two entries and one run} {
    set fields [::transition::fields [lrange $sweep 5 5] 0.8 1.8]
    list [dict get $fields RUNS] [dict get $fields RUN_CODE] [dict get $fields RUN_STEP]
} {0 {2 2} {2e-8 2e-8}}

test fields-two-runs {two runs give two entries} {
    set fields [::transition::fields [lrange $sweep 4 5] 0.8 1.8]
    list [dict get $fields RUNS] [dict get $fields RUN_CODE] [dict get $fields RUN_STEP]
} {{0 1} {2 2} {2e-9 2e-8}}

test collect-order {the collected runs keep the order of the sweep} {
    set ::started {}
    set parts [::transition::launch $sweep 0.8 1.8 sweep 3 keep]
    set runs [::transition::collect $parts fake_log]
    list [llength $runs] [lmap run [lrange $runs 20 23] {dict get $run code}] \
        [dict get [lindex $runs 63] charges]
} {64 {10 10 11 11} {0.1 0.2 0.3 0.4}}

test errors-known {one LSB at the second decision on both paths} {
    set ::started {}
    set runs [::transition::collect [::transition::launch $sweep 0.8 1.8 sweep 2 keep] fake_log]
    set errors [dict get [::transition::errors $runs] errors]
    list [lmap key {10,2,0 01,2,15} {format %.4f [dict get $errors $key]}] \
        [lmap key {10,3,7 01,4,3} {expr {abs([dict get $errors $key]) < 1e-9}}]
} {{1.0000 1.0000} {1 1}}

test errors-swapped-parts {parts collected out of order fail the order check} -body {
    set ::started {}
    lassign [::transition::launch $sweep 0.8 1.8 sweep 2 keep] first_name first second_name second
    ::transition::errors [::transition::collect [list $second_name $second $first_name $first] fake_log]
} -returnCodes error -match glob -result {*run 0 is not in the order of the sweep*}

test errors-short {fewer runs than the sweep fail} -body {
    set ::started {}
    ::transition::errors [::transition::collect [::transition::launch [lrange $sweep 0 31] 0.8 1.8 sweep 1 keep] fake_log]
} -returnCodes error -match glob -result {*32 runs, not the 64*}

test collect-missing {a log without one of its runs fails} -body {
    set ::started {}
    set parts [::transition::launch $sweep 0.8 1.8 sweep 2 keep]
    ::transition::collect $parts {apply {{name} {
        regsub -line {^run 5 .*$} [fake_log $name] {} log
        return $log
    }}}
} -returnCodes error -match glob -result {*0 result lines for transition run 5*}

test collect-empty {a part that printed nothing fails} -body {
    set ::started {}
    ::transition::collect [::transition::launch $sweep 0.8 1.8 sweep 2 keep] {apply {{name} {return ""}}}
} -returnCodes error -match glob -result {*0 result lines for transition run 0*}

test collect-garbled {a garbled value fails} -body {
    set ::started {}
    set parts [::transition::launch $sweep 0.8 1.8 sweep 2 keep]
    ::transition::collect $parts {apply {{name} {
        string map {"run 3 " "run 3 nan "} [fake_log $name]
    }}}
} -returnCodes error -match glob -result {*run 3*}

cleanupTests
