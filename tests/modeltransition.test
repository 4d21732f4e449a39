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
set lsb [expr {1.6/1024}]

# Strobe 1 at 562.5 ns, then 2, 4, 5 and 6 clocks later, each switching
# 64.5 ns after its strobe, and the model's strobes 0.1 ns early.
test schedule-normal {a normal run of path 10 after a trim step, in ns} {
    set run [::transition::run 15 5 10 0 0.8 $lsb]
    lrange [::modeltransition::schedule_line 7 $run] 0 end
} {7 5 0.849218750 0.750781250 500.000000 10000.000000 627.000000 877.000000 10000.000000 1127.000000 10000.000000 1252.000000 10000.000000 562.400000 812.400000 1062.400000 1187.400000 1312.400000 62.500000}

test schedule-held {a held run without a trim step tracks briefly and reads 2 us later at each strobe} {
    set run [::transition::run 5 5 01 1 0.8 $lsb]
    set line [::modeltransition::schedule_line 0 $run]
    list [lindex $line 4] [lrange $line 13 17]
} {100.000000 {162.400000 2412.400000 4662.400000 6787.400000 8912.400000}}

test schedule-path-11 {path 11 switches bit 7 down after bit 8} {
    set run [::transition::run 5 5 11 0 0.8 $lsb]
    lrange [::modeltransition::schedule_line 0 $run] 5 12
} {10000.000000 227.000000 10000.000000 477.000000 727.000000 10000.000000 852.000000 10000.000000}

test schedule-missing {a run without its reads fails} -body {
    ::modeltransition::schedule_line 0 {code 1 vinp 0.8 vinn 0.8}
} -returnCodes error -match glob -result {*has no tracked*}

test tops-read {top-plate differences of the five strobes} {
    ::modeltransition::parse_tops "top 1 1.0e-3\ntop 2 2.0e-3\ntop 3 -3.0e-3\ntop 4 4.0e-3\ntop 5 5.0e-3\ndone\n"
} {1.0e-3 2.0e-3 -3.0e-3 4.0e-3 5.0e-3}

test tops-unfinished {a run that did not finish fails} -body {
    ::modeltransition::parse_tops "top 1 1.0e-3\ntop 2 2.0e-3\ntop 3 -3.0e-3\ntop 4 4.0e-3\ntop 5 5.0e-3\n"
} -returnCodes error -match glob -result {*did not finish*}

test tops-missing {a missing strobe fails} -body {
    ::modeltransition::parse_tops "top 1 1.0e-3\ntop 2 2.0e-3\ntop 4 4.0e-3\ntop 5 5.0e-3\ndone\n"
} -returnCodes error -match glob -result {*0 lines give the top plates at strobe 3*}

test tops-garbled {a garbled value fails} -body {
    ::modeltransition::parse_tops "top 1 1.0e-3\ntop 2 nan\ntop 3 -3.0e-3\ntop 4 4.0e-3\ntop 5 5.0e-3\ndone\n"
} -returnCodes error -match glob -result {*unreadable*}

#------------------------------------------------------------------------------
# signed errors
#------------------------------------------------------------------------------
# Synthetic sweep: the held reads follow bits 7, 6 and 5 with a step of
# 1.5 mV a unit, and every normal run reads one step further on the input's
# side at the second decision only.
proc sweep {step} {
    set runs {}
    foreach run [::transition::sweep_runs 0.8 $::lsb] {
        set sign [::transition::sign [dict get $run path]]
        set top [expr {0.01*$sign}]
        set tops [list $top]
        foreach name [lrange [dict get $::transition::switches [dict get $run path]] 1 end] \
                weight {128 64 32} {
            set top [expr {$top + ([string match swp* $name] ? 1 : -1)*$weight*$step}]
            lappend tops $top
        }
        if {![dict get $run held]} {
            lset tops 0 [expr {[lindex $tops 0] + $sign*1.5e-3}]
        }
        dict set run tops $tops
        lappend runs $run
    }
    return $runs
}

test signed-every-path {an unrecovered rail is positive on every path} {
    set errors [::modeltransition::signed [sweep 1.5e-3]]
    lmap key {10,2,0 01,2,0 11,2,5 00,2,9 10,3,0 01,4,15 11,5,3} {
        format %.4f [expr {abs([dict get $errors $key])}]
    }
} {1.0000 1.0000 1.0000 1.0000 0.0000 0.0000 0.0000}

test signed-step {the LSB is the held run's array step} {
    format %.4f [dict get [::modeltransition::signed [sweep 0.75e-3]] 01,2,7]
} 2.0000

test signed-order {runs out of the sweep's order fail} -body {
    set runs [sweep 1.5e-3]
    ::modeltransition::signed [lreplace $runs 0 1 [lindex $runs 1] [lindex $runs 0]]
} -returnCodes error -match glob -result {*not in the order*}

test signed-garbled-held {a held run that does not follow its switchings fails} -body {
    set runs [sweep 1.5e-3]
    set held [lindex $runs 65]
    dict set held tops [lreverse [dict get $held tops]]
    ::modeltransition::signed [lreplace $runs 65 65 $held]
} -returnCodes error -match glob -result {*code 0*path 11*}

test errors-seed {a seed that is not a whole number fails} -body {
    ::modeltransition::errors [file join $cases model_transition.params] one
} -returnCodes error -match glob -result {*seed*}

test errors-no-file {a missing parameter file fails} -body {
    ::modeltransition::errors [file join $cases none.params] 1
} -returnCodes error -match glob -result {*none.params*}

#------------------------------------------------------------------------------
# agreement
#------------------------------------------------------------------------------
# Transistor errors of 5 LSB at code 0 on path 10, of 0.5 LSB elsewhere,
# with the model 0.1 LSB off everywhere except where a test sets it.
proc agreement_case {changes} {
    set transistor {}
    set model {}
    foreach path {10 01 11 00} {
        for {set code 0} {$code < 16} {incr code} {
            set error [expr {$path eq "10" && $code == 0 ? 5.0 : 0.5}]
            dict set transistor $path,3,$code $error
            dict set model $path,3,$code [expr {$error + 0.1}]
        }
    }
    foreach {key value} $changes {
        dict set model $key $value
    }
    return [list $transistor $model]
}

set every {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test difference-cut {a code over the largest error leaves both paths of its pair out} {
    lassign [agreement_case {10,3,0 9.0 01,3,0 2.5}] transistor model
    format %.3f [lindex [::modeltransition::difference $transistor $model 3 $every {{10 01}} 4.0] 0]
} 0.100

test difference-pairs-both-orders {the worst path is found in either pair} {
    set result {}
    foreach changes {{01,3,4 0.8 00,3,9 1.5} {01,3,4 1.5 00,3,9 0.8}} {
        lassign [agreement_case $changes] transistor model
        lappend result [::modeltransition::difference $transistor $model 3 $every {{10 01} {11 00}} 4.0]
    }
    set result
} {{1.0 9 00} {1.0 4 01}}

test difference-sign {a model error of the other sign counts by its distance} {
    lassign [agreement_case {11,3,2 -0.4}] transistor model
    lrange [::modeltransition::difference $transistor $model 3 {0 1 2 3} {{10 01 11 00}}] 1 2
} {2 11}

test difference-codes {only the given codes count} {
    lassign [agreement_case {11,3,7 3.0}] transistor model
    list [format %.3f [lindex [::modeltransition::difference $transistor $model 3 {0 1 2 3} {{10 01 11 00}}] 0]] \
        [format %.3f [lindex [::modeltransition::difference $transistor $model 3 {0 1 2 3 7} {{10 01 11 00}}] 0]]
} {0.100 2.500}

test difference-no-code {a pair without a code inside the cut fails} -body {
    lassign [agreement_case {}] transistor model
    ::modeltransition::difference $transistor $model 3 {0} {{10 01}} 4.0
} -returnCodes error -match glob -result {*no code of paths 10 and 01*}

test difference-missing {a missing model error fails} -body {
    lassign [agreement_case {}] transistor model
    ::modeltransition::difference $transistor [dict remove $model 00,3,5] 3 $every {{11 00}} 4.0
} -returnCodes error -match glob -result {*no error of path 00 at decision 3, code 5*}

test difference-garbled {a garbled error fails} -body {
    lassign [agreement_case {01,3,2 x}] transistor model
    ::modeltransition::difference $transistor $model 3 $every {{10 01}} 4.0
} -returnCodes error -match glob -result {*not a number*}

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
    foreach path {10 01 11 00} {
        foreach decision {2 3 4 5} {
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
        [expr {[dict get $errors 11,4,1] > 0.3}] [expr {[dict get $errors 10,3,0] > 1.0}]
} {1 1 1}

test model-sign-by-path {every path reads an unrecovered rail as positive} {
    set errors [model_errors]
    list [expr {[dict get $errors 01,2,0] > 1.0}] \
        [expr {abs([dict get $errors 01,2,0] - [dict get $errors 10,2,0]) < 0.05}] \
        [expr {[dict get $errors 00,4,0] > 2.0}] \
        [expr {abs([dict get $errors 00,4,0] - [dict get $errors 11,4,0]) < 0.05}]
} {1 1 1 1}

file delete -force $::modeltransition::work
cleanupTests
