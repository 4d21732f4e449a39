#------------------------------------------------------------------------------
# modeltransition.tcl   Critical-transition sweep of tsar_model
#------------------------------------------------------------------------------
package provide modeltransition 1.0
source [file join [file dirname [info script]] transition.tcl]
source [file join [file dirname [info script]] modelparams.tcl]

namespace eval ::modeltransition {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable bench   [file join $root benches model_transition_tb.sv]
    variable model   [file join $root rtl tsar_model.sv]
    # folder for the compiled bench and the schedule
    variable work    [file join $root build model_transition]
    # nominal LSB of a 1.6 V span
    variable nominal [expr {1.6/1024}]
}

# One schedule line of a transition run, times in ns. Every strobe rises at
# the deck's read, 0.1 ns before the deck's strobe.
proc ::modeltransition::schedule_line {index run} {
    foreach name {code vinp vinn tracked swp8 swn8 swp7 swn7 swp6 swn6 swp5 swn5
                  strobe1 read2 read3 read4 read5} {
        if {![dict exists $run $name]} {
            error "modeltransition: run $index has no $name"
        }
    }
    set line [list $index [dict get $run code] \
        [format %.9f [dict get $run vinp]] [format %.9f [dict get $run vinn]] \
        [format %.6f [expr {1e9*[dict get $run tracked]}]]]
    foreach name $::transition::names {
        lappend line [format %.6f [expr {1e9*[dict get $run $name]}]]
    }
    lappend line [format %.6f [expr {1e9*[dict get $run strobe1] - 0.1}]]
    foreach name {read2 read3 read4 read5} {
        lappend line [format %.6f [expr {1e9*[dict get $run $name]}]]
    }
    lappend line [format %.6f [expr {0.5e9*$::transition::period}]]
    return [join $line " "]
}

proc ::modeltransition::compile {} {
    variable bench
    variable model
    variable work
    foreach path [list $bench $model] {
        if {![file readable $path]} {
            error "modeltransition: $path is missing"
        }
    }
    file mkdir $work
    set binary [file join $work model_transition]
    if {[catch {exec iverilog -g2012 -o $binary $bench $model 2>@1} message]} {
        error "modeltransition: iverilog failed: $message"
    }
    return $binary
}

# Top-plate difference at the five strobes of one run, from its output.
proc ::modeltransition::parse_tops {text} {
    if {![regexp -line {^done$} $text]} {
        error "modeltransition: the run did not finish"
    }
    set tops {}
    foreach number {1 2 3 4 5} {
        set lines [regexp -all -line -inline "^top $number\\s.*$" $text]
        if {[llength $lines] != 1} {
            error "modeltransition: [llength $lines] lines give the top plates at strobe $number"
        }
        set words [regexp -all -inline {\S+} [lindex $lines 0]]
        set value [lindex $words 2]
        if {[llength $words] != 3 || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "modeltransition: unreadable line '[lindex $lines 0]'"
        }
        lappend tops $value
    }
    return $tops
}

# Runs the model on each run of the sweep, each in its own simulation with
# the same seed. A normal run and its held run then draw the same sampling
# noise, which cancels in their difference as the deck's noiseless
# transistors do.
proc ::modeltransition::simulate {runs params_path seed} {
    variable work
    set binary [compile]
    set schedule [file join $work schedule.txt]
    set channel [open $schedule w]
    set index 0
    foreach run $runs {
        puts $channel [schedule_line $index $run]
        incr index
    }
    close $channel

    set index 0
    foreach run $runs {
        if {[catch {exec vvp -n $binary +params=$params_path +seed=$seed \
                +schedule=$schedule +run=$index 2>@1} text]} {
            error "modeltransition: run $index failed: $text"
        }
        if {[catch {parse_tops $text} tops]} {
            error "run $index: $tops"
        }
        lset runs $index [dict merge $run [dict create tops [lrange $tops 1 end]]]
        incr index
    }
    return $runs
}

# Signed errors keyed path,decision,code, with the sign convention of
# ::transition::errors and in LSB of the array step of each held run.
proc ::modeltransition::signed {runs} {
    set errors {}
    set index 0
    foreach path $::transition::paths {
        set sign [::transition::sign $path]
        for {set code 0} {$code < 16} {incr code} {
            set normal [lindex $runs $index]
            set held [lindex $runs [expr {$index + 1}]]
            foreach run [list $normal $held] wanted {0 1} {
                if {[dict get $run path] ne $path || [dict get $run code] != $code
                        || [dict get $run held] != $wanted} {
                    error "modeltransition: run $index is not in the order of the sweep"
                }
            }
            if {[catch {::transition::array_step [dict get $held tops] $path} step]} {
                error "modeltransition: code $code: $step"
            }
            foreach decision {2 3 4 5} read [dict get $normal tops] final [dict get $held tops] {
                dict set errors $path,$decision,$code \
                    [::adcmeas::step_error $read $final $step $sign]
            }
            incr index 2
        }
    }
    return $errors
}

# Signed errors of the model's sweep from a parameter file. The input common
# mode is the top code's vcm and the LSB the nominal one of a 1.6 V span, as
# the transistor sweep of the adc bench uses, unless given.
proc ::modeltransition::errors {params_path seed {vcm {}} {lsb {}}} {
    variable nominal
    if {![string is integer -strict $seed]} {
        error "modeltransition: seed '$seed' is not a whole number"
    }
    set params [::modelparams::read_params $params_path]
    if {$vcm eq ""} {
        set vcm [dict get $params vcm_15]
    }
    if {$lsb eq ""} {
        set lsb $nominal
    }
    set runs [::transition::sweep_runs $vcm $lsb]
    set runs [simulate $runs [file normalize $params_path] $seed]
    return [signed $runs]
}

# Largest difference between model and transistor errors at one decision,
# over the given codes and every path of each pair. With largest given, a
# code counts for a pair only when the transistor error of both its paths
# is within largest, and every pair must keep a code. Returns the difference
# with its code and path.
proc ::modeltransition::difference {transistor model decision codes pairs {largest {}}} {
    set worst -1.0
    set where {}
    foreach pair $pairs {
        set counted 0
        foreach code $codes {
            set inside 1
            foreach path $pair {
                foreach errors [list $transistor $model] {
                    if {![dict exists $errors $path,$decision,$code]} {
                        error "modeltransition: no error of path $path at decision $decision, code $code"
                    }
                }
                ::adcmeas::Numbers errors [list [dict get $transistor $path,$decision,$code] \
                    [dict get $model $path,$decision,$code]]
                if {$largest ne "" && abs([dict get $transistor $path,$decision,$code]) > $largest} {
                    set inside 0
                }
            }
            if {!$inside} {
                continue
            }
            incr counted
            foreach path $pair {
                set difference [expr {abs([dict get $model $path,$decision,$code]
                    - [dict get $transistor $path,$decision,$code])}]
                if {$difference > $worst} {
                    set worst $difference
                    set where [list $code $path]
                }
            }
        }
        if {$counted == 0} {
            error "modeltransition: no code of paths [join $pair { and }] has a transistor error of $largest LSB or less at decision $decision"
        }
    }
    return [list $worst {*}$where]
}
