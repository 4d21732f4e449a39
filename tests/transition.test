#------------------------------------------------------------------------------
# transition.test   Parts, logs and errors of the transistor transition sweep
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts transition.tcl]

set lsb   [expr {1.6/1024}]
set sweep [::transition::sweep_runs 0.8 $lsb]

#------------------------------------------------------------------------------
# runs
#------------------------------------------------------------------------------
test run-normal {strobes, switchings and reads of path 10 after a trim step, in ns} {
    set run [::transition::run 15 5 10 0 0.8 $lsb]
    lmap name {strobe1 strobe2 strobe3 strobe4 strobe5 swn8 swp7 swp6 swp5 read2 read5 swp8 swn5} {
        format %.1f [expr {1e9*[dict get $run $name]}]
    }
} {562.5 812.5 1062.5 1187.5 1312.5 627.0 877.0 1127.0 1252.0 812.4 1312.4 10000.0 10000.0}

test run-held {a held run adds the hold before strobes 2 to 5} {
    set run [::transition::run 0 5 01 1 0.8 $lsb]
    lmap name {strobe2 strobe5 swn5 read5} {
        format %.1f [expr {1e9*[dict get $run $name]}]
    }
} {2812.5 9312.5 7252.0 9312.4}

test run-brief {a run without a trim step tracks for 0.1 us} {
    set run [::transition::run 5 5 10 0 0.8 $lsb]
    lmap name {tracked strobe1 swn8 read5 first second window stop} {
        format %.1f [expr {1e9*[dict get $run $name]}]
    }
} {100.0 162.5 227.0 912.4 226.0 476.0 662.4 922.4}

test run-inputs {paths 11 and 00 sample 256 LSB further out} {
    lmap path {10 01 11 00} {
        set run [::transition::run 0 0 $path 0 0.8 $lsb]
        format %.1f [expr {([dict get $run vinp] - [dict get $run vinn])/$lsb}]
    }
} {63.0 -63.0 319.0 -319.0}

test run-switches {the switches of each path} {
    lmap path {10 01 11 00} {
        set run [::transition::run 0 0 $path 0 0.8 $lsb]
        lmap name $::transition::names {
            expr {[dict get $run $name] < [dict get $run stop] ? $name : [continue]}
        }
    }
} {{swn8 swp7 swp6 swp5} {swp8 swn7 swn6 swn5} {swn8 swn7 swp6 swp5} {swp8 swp7 swn6 swn5}}

test run-path {an unknown path fails} -body {
    ::transition::run 0 0 12 0 0.8 $lsb
} -returnCodes error -match glob -result {*path must be one of*}

#------------------------------------------------------------------------------
# parts
#------------------------------------------------------------------------------
test parts-paths {four parts of the sweep are its four paths} {
    lmap part [::transition::parts $sweep 4] {
        lsort -unique [lmap run $part {dict get $run path}]
    }
} {10 01 11 00}

test parts-sizes {three parts, the larger first, keep the order} {
    set parts [::transition::parts $sweep 3]
    list [lmap part $parts {llength $part}] [expr {[concat {*}$parts] eq $sweep}]
} {{43 43 42} 1}

test parts-one-run-each {three runs in three parts} {
    lmap part [::transition::parts {a b c} 3] {llength $part}
} {1 1 1}

test parts-zero {no parts fail} -body {
    ::transition::parts $sweep 0
} -returnCodes error -match glob -result {*cannot split 128 runs into '0' parts*}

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
# for them. The held reads follow the switchings of bits 7, 6 and 5 with an
# array step of 1.5 mV a unit. A normal run reads one such step further on
# the input's side at the second decision, and adds the errors in ::extra,
# keyed path,decision, in steps.
set step  1.5e-3
set extra {}

proc keep {name fields} {
    dict set ::started $name $fields
}

proc run_path {sign up7} {
    return [lindex {11 10 01 00} [expr {($sign > 0 ? 0 : 2) + $up7}]]
}

proc fake_log {name} {
    set fields [dict get $::started $name]
    set lines {}
    foreach run [dict get $fields RUNS] vinp [dict get $fields RUN_VINP] \
            strobe2 [dict get $fields RUN_STROBE2] stop [dict get $fields RUN_STOP] \
            swp7 [dict get $fields RUN_SWP7] swp6 [dict get $fields RUN_SWP6] \
            swp5 [dict get $fields RUN_SWP5] code [dict get $fields RUN_CODE] {
        set sign [expr {$vinp > 0.8 ? 1 : -1}]
        set path [run_path $sign [expr {$swp7 < $stop}]]
        set held [expr {$strobe2 > 1e-6}]
        set top [expr {0.01*$sign}]
        set tops [list $top]
        foreach time [list $swp7 $swp6 $swp5] weight {128 64 32} {
            set direction [expr {$time < $stop ? 1 : -1}]
            set top [expr {$top + $direction*$weight*$::step}]
            lappend tops $top
        }
        if {!$held} {
            foreach decision {2 3 4 5} index {0 1 2 3} {
                set error [expr {$decision == 2 ? 1.0 : 0.0}]
                if {[dict exists $::extra $path,$decision]} {
                    set error [expr {$error + [dict get $::extra $path,$decision]}]
                }
                lset tops $index [expr {[lindex $tops $index] + $sign*$error*$::step}]
            }
        }
        set supply [expr {1e-6*($code + 1)}]
        lappend lines "run $run [join $tops] 1.2 0.4 1e-13 2e-13 3e-13 4e-13 $supply"
    }
    return [join $lines \n]
}

proc swept {{count 2}} {
    set ::started {}
    ::transition::collect [::transition::launch $::sweep 0.8 1.8 sweep $count keep] fake_log
}

test launch-names {each part starts under its own name with its runs} {
    set ::started {}
    set parts [::transition::launch $sweep 0.8 1.8 sweep 2 keep]
    list [dict keys $::started] [lmap {name part} $parts {llength $part}] \
        [llength [dict get $::started sweep_2 RUNS]] [lindex [dict get $::started sweep_2 RUN_CODE] 0]
} {{sweep_1 sweep_2} {64 64} 64 0}

test fields-single-run {a single run's table holds two entries and one run} {
    set fields [::transition::fields [lrange $sweep 5 5] 0.8 1.8]
    list [dict get $fields RUNS] [dict get $fields RUN_CODE] [dict get $fields RUN_STEP]
} {0 {2 2} {2e-8 2e-8}}

test fields-two-runs {two runs give two entries} {
    set fields [::transition::fields [lrange $sweep 4 5] 0.8 1.8]
    list [dict get $fields RUNS] [dict get $fields RUN_CODE] [dict get $fields RUN_STEP]
} {{0 1} {2 2} {2e-9 2e-8}}

test fields-charge-windows {charges are read before the first three switchings of each run} {
    set fields [::transition::fields [list [::transition::run 15 5 10 0 0.8 $lsb] [lindex $sweep 0]] 0.8 1.8]
    lmap name {RUN_FIRST RUN_SECOND RUN_WINDOW RUN_TRACKED TRIM_STEP} {dict get $fields $name}
} {{6.26e-7 2.26e-7} {8.76e-7 4.76e-7} {1.0624e-6 6.624e-7} {5e-7 1e-7} 6.25000e-08}

test collect-order {the collected runs keep the order of the sweep} {
    set runs [swept 3]
    list [llength $runs] [lmap run [lrange $runs 20 23] {dict get $run code}] \
        [dict get [lindex $runs 127] charges] [dict get [lindex $runs 127] supply]
} {128 {10 10 11 11} {0.1 0.2 0.3 0.4} 1.6e-5}

#------------------------------------------------------------------------------
# array step
#------------------------------------------------------------------------------
proc held_tops {path step} {
    set top 0.02
    set tops [list $top]
    foreach name [lrange [dict get $::transition::switches $path] 1 end] weight {128 64 32} {
        set top [expr {$top + ([string match swp* $name] ? 1 : -1)*$weight*$step}]
        lappend tops $top
    }
    return $tops
}

test step-known {the step of each path's settled reads} {
    lmap path {10 01 11 00} {
        format %.4e [::transition::array_step [held_tops $path 1.48e-3] $path]
    }
} {1.4800e-03 1.4800e-03 1.4800e-03 1.4800e-03}

test step-swapped-sign {reads of path 10 taken as path 11 fail} -body {
    ::transition::array_step [held_tops 10 1.48e-3] 11
} -returnCodes error -match glob -result {*path 11 do not follow*}

test step-reversed {reads in reverse order fail} -body {
    ::transition::array_step [lreverse [held_tops 10 1.48e-3]] 10
} -returnCodes error -match glob -result {*do not follow its switchings*}

test step-doubled-weight {a bit that moves twice its weight fails} -body {
    set tops [held_tops 10 1.48e-3]
    lset tops 3 [expr {[lindex $tops 3] + 32*1.48e-3}]
    ::transition::array_step $tops 10
} -returnCodes error -match glob -result {*switching of path 10 moves*}

test step-missing-bit {a bit that does not move fails} -body {
    set tops [held_tops 01 1.48e-3]
    lset tops 3 [lindex $tops 2]
    ::transition::array_step $tops 01
} -returnCodes error -match glob -result {*switching of path 01 moves*}

test step-short {three reads fail} -body {
    ::transition::array_step {0.1 0.2 0.3} 10
} -returnCodes error -match glob -result {*3 settled reads, not 4*}

test step-garbled {a garbled read fails} -body {
    ::transition::array_step {0.1 0.2 nan 0.3} 10
} -returnCodes error -match glob -result {*not a number*}

#------------------------------------------------------------------------------
# errors
#------------------------------------------------------------------------------
test errors-known {one step at the second decision on every path} {
    set ::extra {}
    set result [::transition::errors [swept]]
    set errors [dict get $result errors]
    list [lmap key {10,2,0 01,2,15 11,2,3 00,2,9} {format %.4f [dict get $errors $key]}] \
        [lmap key {10,3,7 01,4,3 11,5,12 00,3,0} {expr {abs([dict get $errors $key]) < 1e-9}}] \
        [format %.4e [dict get $result steps 00,4]] [format %.1e [dict get $result supplies 11,2]]
} {{1.0000 1.0000 1.0000 1.0000} {1 1 1 1} 1.5000e-03 3.0e-06}

test errors-signs {an error on each path keeps its own sign} {
    set ::extra {10,3 0.25 01,3 -0.5 11,4 0.75 00,5 -1.25}
    set errors [dict get [::transition::errors [swept]] errors]
    lmap key {10,3,4 01,3,4 11,4,4 00,5,4} {format %.3f [dict get $errors $key]}
} {0.250 -0.500 0.750 -1.250}

test worst-first-pair {the worst of decision 3 on path 10 or path 11, in both orders} {
    set result {}
    foreach extra {{10,3 0.3 11,3 -0.6} {10,3 -0.6 11,3 0.3}} {
        set ::extra $extra
        lappend result [format %.3f [::transition::worst_at [dict get [::transition::errors [swept]] errors] 3 6]]
    }
    set result
} {0.600 0.600}

test worst-second-pair {the worst of decision 2 on path 01 or path 00, in both orders} {
    set result {}
    foreach extra {{01,2 0.2 00,2 -2.7} {01,2 -2.7 00,2 0.2}} {
        set ::extra $extra
        lappend result [format %.3f [::transition::worst_at [dict get [::transition::errors [swept]] errors] 2 6]]
    }
    set result
} {1.700 1.700}

test worst-missing {a missing path fails} -body {
    ::transition::worst_at {10,3,1 0.1 01,3,1 0.2 11,3,1 0.3} 3 1
} -returnCodes error -match glob -result {*no error of path 00*}

proc fourth {values} {
    set errors {}
    foreach path {10 01 11 00} {
        set code 0
        foreach value $values {
            dict set errors $path,4,$code [expr {$path eq "10" ? $value : 9.0}]
            incr code
        }
    }
    return $errors
}

test lowest-path-10 {the lowest code reads the fourth decision of path 10 alone} {
    set values {3.0 1.7 1.2 0.4 0.2 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1}
    set lowest [::transition::lowest_code [fourth $values] 1.5]
    list $lowest [::transition::chosen_code $lowest]
} {2 3}

test lowest-none {no passing code gives 16 and the logic holds 15} {
    set lowest [::transition::lowest_code [fourth [lrepeat 16 2.0]] 1.5]
    list $lowest [::transition::chosen_code $lowest] [::transition::chosen_code 14]
} {16 15 15}

test lowest-missing {a missing code fails} -body {
    ::transition::lowest_code [dict remove [fourth [lrepeat 16 0.1]] 10,4,9] 1.5
} -returnCodes error -match glob -result {*code 9*}

test errors-swapped-parts {parts collected out of order fail the order check} -body {
    set ::extra {}
    set ::started {}
    lassign [::transition::launch $sweep 0.8 1.8 sweep 2 keep] first_name first second_name second
    ::transition::errors [::transition::collect [list $second_name $second $first_name $first] fake_log]
} -returnCodes error -match glob -result {*run 0 is not in the order of the sweep*}

test errors-swapped-runs {a held run before its normal run fails} -body {
    set runs [swept]
    ::transition::errors [lreplace $runs 40 41 [lindex $runs 41] [lindex $runs 40]]
} -returnCodes error -match glob -result {*run 40 is not in the order*}

test errors-missing-run {a sweep without one run fails} -body {
    set runs [swept]
    ::transition::errors [lreplace $runs 40 40]
} -returnCodes error -match glob -result {*127 runs, not the 128*}

test errors-short {the two paths of the old sweep fail} -body {
    set ::started {}
    ::transition::errors [::transition::collect [::transition::launch [lrange $sweep 0 63] 0.8 1.8 sweep 1 keep] fake_log]
} -returnCodes error -match glob -result {*64 runs, not the 128*}

test errors-garbled-held {a held run whose reads do not follow its path fails} -body {
    set runs [swept]
    set held [lindex $runs 33]
    dict set held tops [lreverse [dict get $held tops]]
    ::transition::errors [lreplace $runs 33 33 $held]
} -returnCodes error -match glob -result {*transition of code 0*follow*}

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

test collect-short-line {a line without the supply current fails} -body {
    set ::started {}
    set parts [::transition::launch $sweep 0.8 1.8 sweep 2 keep]
    ::transition::collect $parts {apply {{name} {
        regsub -line {^(run 7( \S+){10}) \S+$} [fake_log $name] {\1} log
        return $log
    }}}
} -returnCodes error -match glob -result {*run 7 gives 10 values, not 11*}

cleanupTests
