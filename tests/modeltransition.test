#------------------------------------------------------------------------------
# modeltransition.test   Critical-transition harness of tsar_model
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts modeltransition.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set ::modeltransition::work [file join [temporaryDirectory] model_transition]

#------------------------------------------------------------------------------
# schedule and output
#------------------------------------------------------------------------------
# strobe1 is 262.5 ns, the first switching 64.5 ns later, the reads 0.1 ns
# before the next strobes at 125 ns spacing.
test schedule-normal {a normal run of path 10 in ns} {
    set run [::transition::run 5 5 10 0 0.8 0.0492]
    lrange [::modeltransition::schedule_line 7 $run] 0 end
} {7 5 0.849200000 0.750800000 500.000000 10000.000000 627.000000 752.000000 10000.000000 877.000000 10000.000000 562.400000 687.400000 812.400000 937.400000 62.500000}

test schedule-held {a held run reads 2 us later} {
    set run [::transition::run 5 5 01 1 0.8 0.0492]
    lrange [::modeltransition::schedule_line 0 $run] 11 14
} {562.400000 2687.400000 4812.400000 6937.400000}

test schedule-missing {a run without its reads fails} -body {
    ::modeltransition::schedule_line 0 {code 1 vinp 0.8 vinn 0.8}
} -returnCodes error -match glob -result {*has no swp8*}

test tops-read {top-plate differences of the four strobes} {
    ::modeltransition::parse_tops "top 1 1.0e-3\ntop 2 2.0e-3\ntop 3 -3.0e-3\ntop 4 4.0e-3\ndone\n"
} {1.0e-3 2.0e-3 -3.0e-3 4.0e-3}

test tops-unfinished {a run that did not finish fails} -body {
    ::modeltransition::parse_tops "top 1 1.0e-3\ntop 2 2.0e-3\ntop 3 -3.0e-3\ntop 4 4.0e-3\n"
} -returnCodes error -match glob -result {*did not finish*}

test tops-missing {a missing strobe fails} -body {
    ::modeltransition::parse_tops "top 1 1.0e-3\ntop 2 2.0e-3\ntop 4 4.0e-3\ndone\n"
} -returnCodes error -match glob -result {*0 lines give the top plates at strobe 3*}

test tops-garbled {a garbled value fails} -body {
    ::modeltransition::parse_tops "top 1 1.0e-3\ntop 2 nan\ntop 3 -3.0e-3\ntop 4 4.0e-3\ndone\n"
} -returnCodes error -match glob -result {*unreadable*}

#------------------------------------------------------------------------------
# signed errors
#------------------------------------------------------------------------------
# Synthetic sweep: every normal run reads 1.5625 mV (1 LSB of a 0.8 V span)
# further on the input's side than its held run, at the second decision only.
proc sweep {rail_p rail_n} {
    set params [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set params vrefp_$code $rail_p
        dict set params vrefn_$code $rail_n
    }
    set runs {}
    foreach run [::transition::sweep_runs 0.8 0.0492] {
        set sign [expr {[dict get $run path] eq "10" ? 1 : -1}]
        set extra [expr {[dict get $run held] ? 0.0 : $sign*1.5625e-3}]
        dict set run tops [list [expr {0.01*$sign + $extra}] [expr {0.02*$sign}] [expr {0.03*$sign}]]
        lappend runs $run
    }
    return [list $runs $params]
}

test signed-both-paths {an unrecovered rail is positive on both paths} {
    set errors [::modeltransition::signed {*}[sweep 1.2 0.4]]
    lmap key {10,2,0 01,2,0 10,3,0 01,3,15} {format %.4f [expr {abs([dict get $errors $key])}]}
} {1.0000 1.0000 0.0000 0.0000}

test signed-span {the LSB follows the rails of the code} {
    format %.4f [dict get [::modeltransition::signed {*}[sweep 1.0 0.6]] 01,2,7]
} 2.0000

test signed-order {runs out of the sweep's order fail} -body {
    lassign [sweep 1.2 0.4] runs params
    ::modeltransition::signed [lreplace $runs 0 1 [lindex $runs 1] [lindex $runs 0]] $params
} -returnCodes error -match glob -result {*not in the order*}

test errors-seed {a seed that is not a whole number fails} -body {
    ::modeltransition::errors [file join $cases model_transition.params] one
} -returnCodes error -match glob -result {*seed*}

test errors-no-file {a missing parameter file fails} -body {
    ::modeltransition::errors [file join $cases none.params] 1
} -returnCodes error -match glob -result {*none.params*}

#------------------------------------------------------------------------------
# tsar_model on the synthetic parameters
#------------------------------------------------------------------------------
# Code 0 recovers with 0.5 uA, code 1 with 2 uA, every other code at once.
set model_errors {}
proc model_errors {} {
    global model_errors cases
    if {$model_errors eq ""} {
        set model_errors [::modeltransition::errors [file join $cases model_transition.params] 1]
    }
    return $model_errors
}

test model-ideal-rails {no error where Rout is tiny and Islew large} {
    set worst 0.0
    foreach path {10 01} {
        foreach decision {2 3 4} {
            foreach code {2 8 15} {
                set worst [expr {max($worst, abs([dict get [model_errors] $path,$decision,$code]))}]
            }
        }
    }
    expr {$worst < 0.01}
} 1

test model-slow-code {less Islew leaves more error} {
    set errors [model_errors]
    list [expr {[dict get $errors 10,2,0] > 2*[dict get $errors 10,2,1]}] \
        [expr {[dict get $errors 10,2,1] > 0.3}] [expr {[dict get $errors 10,3,0] > 1.0}]
} {1 1 1}

test model-sign-by-path {both paths read an unrecovered rail as positive} {
    set errors [model_errors]
    list [expr {[dict get $errors 01,2,0] > 1.0}] \
        [expr {abs([dict get $errors 01,2,0] - [dict get $errors 10,2,0]) < 0.05}]
} {1 1}

file delete -force $::modeltransition::work
cleanupTests
