#------------------------------------------------------------------------------
# modelparams.test   Fits and parsing of the model parameter benches
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts modelparams.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

#------------------------------------------------------------------------------
# log values
#------------------------------------------------------------------------------
test figure-reads {a name = number line} {
    ::modelparams::figure "x\nron_p = 643.407\nron_n = 857.005\n" ron_p
} 643.407

test figure-exact-name {a longer name is not taken for a shorter one} {
    ::modelparams::figure "cap_p_8x = 1\ncap_p_8 = 2e-13\n" cap_p_8
} 2e-13

test figure-missing {a missing value fails} -body {
    ::modelparams::figure "ron_n = 857.005\n" ron_p
} -returnCodes error -match glob -result {*0 lines give ron_p*}

test figure-twice {a value given twice fails} -body {
    ::modelparams::figure "ron_p = 1\nron_p = 2\n" ron_p
} -returnCodes error -match glob -result {*2 lines give ron_p*}

test figure-nan {nan is not a number} -body {
    ::modelparams::figure "cdec_p = nan\n" cdec_p
} -returnCodes error -match glob -result {*not a number*}

test figure-garbled {a garbled value fails} -body {
    ::modelparams::figure "cdec_p = 2.1e-11pF\n" cdec_p
} -returnCodes error -match glob -result {*not a number*}

test log-error {an error line of ngspice fails the deck} -body {
    ::modelparams::check_log param_rails "x\nError: code.tab: no such variable.\n"
} -returnCodes error -match glob -result {*param_rails*no such variable*}

test log-clean {a clean log passes} {
    ::modelparams::check_log param_rails "ron_p = 643\n"
} {}

test samples-in-order {held values in index order} {
    ::modelparams::samples "sample 0 0.18\nsample 1 -0.7\nsample 2 0.09\n" 3
} {0.18 -0.7 0.09}

test samples-missing {a missing sample fails} -body {
    ::modelparams::samples "sample 0 0.18\nsample 2 0.09\n" 3
} -returnCodes error -match glob -result {*0 lines give sample 1*}

test samples-extra {more samples than asked fail} -body {
    ::modelparams::samples "sample 0 0.18\nsample 1 0.2\nsample 2 0.09\n" 2
} -returnCodes error -match glob -result {*more than 2*}

test samples-garbled {a garbled sample fails} -body {
    ::modelparams::samples "sample 0 -100x\n" 1
} -returnCodes error -match glob -result {*not a number*}

test deck-needs-header {a deck cannot be filled without the corner's header} -setup {
    set saved [array get ::env SIGNOFF_HEADER]
    unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
    ::modelparams::deck_text param_array {VCM 0.8}
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

#------------------------------------------------------------------------------
# statistics
#------------------------------------------------------------------------------
test sigma-known {sample sigma of 1 to 5 is sqrt(2.5)} {
    near [::modelparams::sigma {1 2 3 4 5}] [expr {sqrt(2.5)}] 1e-12
} 1

test sigma-offset-free {a common offset does not enter the sigma} {
    near [::modelparams::sigma {0.003 0.0015 -0.0035 -0.00225}] \
        [::modelparams::sigma {0.013 0.0115 0.0065 0.00775}] 1e-9
} 1

test sigma-too-few {two draws are too few} -body {
    ::modelparams::sigma {0.001 0.002}
} -returnCodes error -match glob -result {*too few*}

test sigma-garbled {a garbled offset fails} -body {
    ::modelparams::sigma {0.001 x 0.002}
} -returnCodes error -match glob -result {*not a number*}

test largest-first {the larger Ron first} {
    ::modelparams::largest {857.0 643.4}
} 857.0

test largest-second {the larger Ron second} {
    ::modelparams::largest {643.4 857.0}
} 857.0

test largest-empty {no values fail} -body {
    ::modelparams::largest {}
} -returnCodes error -match glob -result {*no values*}

#------------------------------------------------------------------------------
# least squares and distortion
#------------------------------------------------------------------------------
test least-squares-line {a line through three points} {
    lmap value [::modelparams::least_squares {{1 0} {1 1} {1 2}} {1 3 5}] {format %.9f $value}
} {1.000000000 2.000000000}

test least-squares-singular {two equal columns fail} -body {
    ::modelparams::least_squares {{1 1} {2 2} {3 3}} {1 2 3}
} -returnCodes error -match glob -result {*singular*}

test least-squares-short {fewer rows than unknowns fail} -body {
    ::modelparams::least_squares {{1 0 0}} {1}
} -returnCodes error -match glob -result {*unknowns*}

# Held values of a tone with a gain of 0.98, an offset, a sampling delay seen
# as a cosine term and known a2 and a3.
proc tone {a2 a3} {
    set inputs {}
    set quadratures {}
    set held {}
    for {set index 0} {$index < 32} {incr index} {
        set phase [expr {2*acos(-1)*7*$index/32.0 + 0.3}]
        set v [expr {0.713*sin($phase)}]
        set q [expr {0.713*cos($phase)}]
        lappend inputs $v
        lappend quadratures $q
        lappend held [expr {1e-4 + 0.98*($v + $a2*$v*$v + $a3*$v*$v*$v) - 0.002*$q}]
    }
    return [list $inputs $quadratures $held]
}

test distortion-known {a2 and a3 of a known tone} {
    lassign [::modelparams::distortion {*}[tone 0.01 -0.003]] a2 a3
    list [near $a2 0.01 1e-6] [near $a3 -0.003 1e-6]
} {1 1}

test distortion-sign {a3 of the other sign comes out with its sign} {
    lassign [::modelparams::distortion {*}[tone 0.0 0.004]] a2 a3
    list [expr {abs($a2) < 1e-9}] [near $a3 0.004 1e-6]
} {1 1}

test distortion-inverted {an inverted tone fails} -body {
    lassign [tone 0.0 0.0] inputs quadratures held
    ::modelparams::distortion $inputs $quadratures [lmap value $held {expr {-$value}}]
} -returnCodes error -match glob -result {*gain*}

test distortion-lengths {unequal lists fail} -body {
    lassign [tone 0.0 0.0] inputs quadratures held
    ::modelparams::distortion $inputs $quadratures [lrange $held 1 end]
} -returnCodes error -match glob -result {*inputs for*}

#------------------------------------------------------------------------------
# rail response and fit
#------------------------------------------------------------------------------
# q/C = 10 mV, Islew 1 uA and Rout 1 kOhm on 20 pF: the knee is 1 mV, the
# slew lasts (10 - 1) mV * 20 pF / 1 uA = 180 ns, then tau = 20 ns.
test response-slew {slewing at Islew/Cdec} {
    near [lindex [::modelparams::response {{0 0.2e-12}} 20e-12 1e3 0 1e-6 1e-9 100] 99] 5e-3 1e-6
} 1

test response-tail {the linear tail after the knee} {
    near [lindex [::modelparams::response {{0 0.2e-12}} 20e-12 1e3 0 1e-6 1e-9 280] 279] \
        [expr {1e-3*exp(-5)}] 1e-3
} 1

test response-linear {below the knee the decay is Rout Cdec alone} {
    near [lindex [::modelparams::response {{0 0.01e-12}} 20e-12 1e3 0 1e-6 1e-9 40] 39] \
        [expr {0.5e-3*exp(-2)}] 1e-3
} 1

# A lightly damped Rout + sL against Cdec rings below zero.
# With almost no current the second packet adds its own jump 125 ns later.
test response-second-packet {a later packet adds its charge at its time} {
    set values [::modelparams::response {{0 0.2e-12} {125e-9 0.1e-12}} 20e-12 1e3 0 1e-15 1e-9 200]
    list [format %.5f [lindex $values 122]] [format %.5f [lindex $values 126]]
} {0.01000 0.01500}

test response-rings {a second-order rail overshoots} {
    set values [::modelparams::response {{0 0.2e-12}} 20e-12 100 20e-6 1.0 1e-9 200]
    set lowest 0.0
    foreach value $values {
        set lowest [expr {min($lowest, $value)}]
    }
    expr {$lowest < -1e-3}
} 1

test fit-first-order {Islew and Rout of a slew then an exponential} {
    set measured [::modelparams::response {{0 0.2e-12}} 20e-12 1e3 0 1e-6 1e-9 350]
    set fit [::modelparams::fit_rail $measured {{0 0.2e-12}} 20e-12 1e-9]
    list [near [dict get $fit islew] 1e-6 0.03] [near [dict get $fit rout] 1e3 0.05] \
        [dict get $fit lout] [dict get $fit rings]
} {1 1 0.0 0}

test fit-second-order {Rout, Lout and Islew of a ringing rail} {
    set measured [::modelparams::response {{0 0.2e-12}} 20e-12 300 10e-6 5e-6 1e-9 350]
    set fit [::modelparams::fit_rail $measured {{0 0.2e-12}} 20e-12 1e-9]
    list [near [dict get $fit rout] 300 0.1] [near [dict get $fit lout] 10e-6 0.1] \
        [near [dict get $fit islew] 5e-6 0.1] [dict get $fit rings]
} {1 1 1 1}

test fit-two-packets {the fit of a two-packet train} {
    set packets {{0 0.2e-12} {125e-9 0.2e-12}}
    set measured [::modelparams::response $packets 20e-12 300 10e-6 5e-6 1e-9 350]
    set fit [::modelparams::fit_rail $measured $packets 20e-12 1e-9]
    list [near [dict get $fit rout] 300 0.1] [near [dict get $fit lout] 10e-6 0.1] \
        [near [dict get $fit islew] 5e-6 0.1]
} {1 1 1}

test fit-bad-packet {a packet without its time fails} -body {
    ::modelparams::fit_rail [lrepeat 50 1e-2] {0.2e-12} 20e-12 1e-9
} -returnCodes error -match glob -result {*not a time and a charge*}

test fit-no-droop {a rail that did not droop fails} -body {
    ::modelparams::fit_rail [lrepeat 50 1e-5] {{0 0.2e-12}} 20e-12 1e-9
} -returnCodes error -match glob -result {*drooped*}

test fit-short {too few points fail} -body {
    ::modelparams::fit_rail [lrepeat 5 1e-2] {{0 0.2e-12}} 20e-12 1e-9
} -returnCodes error -match glob -result {*too few*}

test fit-garbled {a garbled point fails} -body {
    ::modelparams::fit_rail [concat [lrepeat 30 1e-2] nan] {{0 0.2e-12}} 20e-12 1e-9
} -returnCodes error -match glob -result {*not a number*}

# vrefp falls and vrefn rises by 8 mV at the step, both read as positive.
test step-errors-sign {droop of both rails is positive} {
    set text "time v(vrefp) v(vrefn)\n0 1.2 0.4\n10.5e-9 1.2 0.4\n11e-9 1.192 0.408\n1e-6 1.192 0.408\n"
    lassign [::modelparams::step_errors [::adcmeas::parse_table $text]] errors_p errors_n
    list [format %.4f [lindex $errors_p end]] [format %.4f [lindex $errors_n end]]
} {0.0080 0.0080}

# Half span 0.4 V. First: 0.6 pF moves 0.4 V less its 3/7 share, plus 0.1 pF
# of bottom plate. Second: 0.3 pF moves 0.4 V less 3/14, the MSB capacitor
# takes back 0.6 pF times 0.4 V times 3/14, plus 0.05 pF of bottom plate.
test transition-charges {charges of the first two switchings} {
    lassign [::modelparams::transition_charges 0.6e-12 0.1e-12 0.3e-12 0.05e-12 1.4e-12 1.2 0.4] first second
    list [near $first [expr {0.6e-12*0.4*(1 - 0.6/1.4) + 0.1e-12*0.4}] 1e-12] \
        [near $second [expr {0.3e-12*0.4*(1 - 0.3/1.4) + 0.6e-12*0.4*0.3/1.4 + 0.05e-12*0.4}] 1e-12]
} {1 1}

test transition-charges-swapped {swapped rails fail} -body {
    ::modelparams::transition_charges 0.6e-12 0.1e-12 0.3e-12 0.05e-12 1.4e-12 0.4 1.2
} -returnCodes error -match glob -result {*no transition charge*}

#------------------------------------------------------------------------------
# parameter file
#------------------------------------------------------------------------------
test params-case {the harness case holds every key} {
    dict get [::modelparams::read_params [file join $cases model_transition.params]] islew_p_0
} 5.000000e-07

test params-missing-key {a file without a key fails} -setup {
    set path [makeFile [join [lrange [split [::modelparams::read_text \
        [file join $cases model_transition.params]] \n] 0 end-2] \n] short.params]
} -body {
    ::modelparams::read_params $path
} -cleanup {
    removeFile short.params
} -returnCodes error -match glob -result {*has no islew_n_15*}

test params-garbled {a garbled line fails} -setup {
    set path [makeFile "vdd 1.8 V\n" garbled.params]
} -body {
    ::modelparams::read_params $path
} -cleanup {
    removeFile garbled.params
} -returnCodes error -match glob -result {*line 1*}

test params-write-missing {writing without a key fails} -body {
    ::modelparams::write_params [file join [temporaryDirectory] none.params] {vdd 1.8} {}
} -returnCodes error -match glob -result {*no value of temp_k*}

test params-round-trip {a written file reads back} -setup {
    set params [::modelparams::read_params [file join $cases model_transition.params]]
    set path [file join [temporaryDirectory] round.params]
} -body {
    ::modelparams::write_params $path $params {note}
    expr {[dict get [::modelparams::read_params $path] cdec_p] == 2.1e-11}
} -cleanup {
    file delete $path
} -result 1

# reads at 185, 435 and 560 ns, each counted over 25 ns either side
test weight-reads {points near the reads count forty times, others once} -body {
    lmap time {20e-9 155e-9 165e-9 205e-9 215e-9 300e-9 440e-9 540e-9 580e-9 590e-9} {
        ::modelparams::Weight $time
    }
} -result {1.0 1.0 40.0 40.0 1.0 1.0 40.0 40.0 40.0 1.0}

#------------------------------------------------------------------------------
# rail parts and decks in the background
#------------------------------------------------------------------------------
test rail-parts-two {16 codes in two runs} {
    ::modelparams::rail_parts 16 2
} {{0 1 2 3 4 5 6 7} {8 9 10 11 12 13 14 15}}

test rail-parts-uneven {the larger parts come first} {
    lmap part [::modelparams::rail_parts 16 3] {llength $part}
} {6 5 5}

test rail-parts-zero {no runs fail} -body {
    ::modelparams::rail_parts 16 0
} -returnCodes error -match glob -result {*cannot split 16 codes into 0 parts*}

test rail-parts-garbled {a garbled count fails} -body {
    ::modelparams::rail_parts 16 two
} -returnCodes error -match glob -result {*cannot split*}

# A stand-in for ngspice prints the deck's 'print' lines, adds a line to the
# file of its 'count' line and exits with the code of its 'exit' line.
set stand_in [makeFile {
    set channel [open [lindex $argv 0] r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[lindex $line 0] eq "print"} {
            puts [lrange $line 1 end]
        } elseif {[lindex $line 0] eq "exit"} {
            exit [lindex $line 1]
        } elseif {[lindex $line 0] eq "count"} {
            set counter [open [lindex $line 1] a]
            puts $counter run
            close $counter
        }
    }
} stand_in.tcl]
set pool [makeDirectory pool]

proc with_stand_in {slots body} {
    set saved [list $::modelparams::simulator $::modelparams::slots]
    set ::modelparams::simulator [list [info nameofexecutable] $::stand_in]
    set ::modelparams::slots $slots
    set ::modelparams::peak 0
    set failed [catch {uplevel 1 $body} result options]
    lassign $saved ::modelparams::simulator ::modelparams::slots
    return -options $options $result
}

test pool-log {a deck's output comes back as its log} {
    with_stand_in 3 {
        ::modelparams::launch $pool first "print value = 1.5"
        ::modelparams::figure [::modelparams::collect $pool first] value
    }
} 1.5

test pool-slots {no more decks run at a time than there are slots} {
    with_stand_in 2 {
        foreach index {1 2 3 4 5} {
            ::modelparams::launch $pool deck$index "print value = $index"
        }
        set values [lmap index {5 3 1 4 2} {
            ::modelparams::figure [::modelparams::collect $pool deck$index] value
        }]
        list $values $::modelparams::peak $::modelparams::busy
    }
} {{5 3 1 4 2} 2 0}

test pool-hold {a held slot keeps a deck waiting} {
    with_stand_in 1 {
        ::modelparams::hold
        ::modelparams::launch $pool waiting "print value = 2"
        set before $::modelparams::jobs([file join $pool waiting.log])
        ::modelparams::release
        list $before [::modelparams::figure [::modelparams::collect $pool waiting] value]
    }
} {queued 2}

test pool-exit {a deck whose ngspice exits with an error fails} -body {
    with_stand_in 3 {
        ::modelparams::launch $pool failing "print value = 1\nexit 1"
        ::modelparams::collect $pool failing
    }
} -returnCodes error -match glob -result {*ngspice failed on failing*}

test pool-silent {a deck that prints nothing fails} -body {
    with_stand_in 3 {
        ::modelparams::launch $pool silent "* nothing"
        ::modelparams::collect $pool silent
    }
} -returnCodes error -match glob -result {*printed nothing on silent*}

test pool-error-line {an error line of the log fails} -body {
    with_stand_in 3 {
        ::modelparams::launch $pool erring "print Error: unknown subckt"
        ::modelparams::collect $pool erring
    }
} -returnCodes error -match glob -result {*unknown subckt*erring.log*}

test pool-not-started {a deck that was never started fails} -body {
    ::modelparams::collect $pool never
} -returnCodes error -match glob -result {*never was not started*}

test pool-twice {a deck cannot be started twice at once} -body {
    with_stand_in 1 {
        ::modelparams::hold
        ::modelparams::launch $pool twice "print value = 1"
        catch {::modelparams::launch $pool twice "print value = 1"} message
        ::modelparams::release
        ::modelparams::collect $pool twice
        error $message
    }
} -returnCodes error -match glob -result {*twice is already started*}

# Two benches of one run are two folders that launch the same text.
set store [makeDirectory store]
set bench_a [makeDirectory bench_a]
set bench_b [makeDirectory bench_b]

proc runs_counted {path} {
    if {![file exists $path]} {
        return 0
    }
    return [llength [split [string trim [::modelparams::read_text $path]] \n]]
}

test shared-once {a shared deck runs once and both benches read its log} {
    file delete -force $store
    set counter [file join $pool counter_once]
    file delete -force $counter
    with_stand_in 2 {
        set text "count $counter\nprint value = 7"
        ::modelparams::launch_shared $bench_a part $text $store
        ::modelparams::launch_shared $bench_b part $text $store
        set values [lmap folder [list $bench_b $bench_a] {
            ::modelparams::figure [::modelparams::collect $folder part] value
        }]
        list $values [runs_counted $counter] $::modelparams::busy
    }
} {{7 7} 1 0}

test shared-different {decks that differ in text run each} {
    file delete -force $store
    set counter [file join $pool counter_different]
    file delete -force $counter
    with_stand_in 2 {
        ::modelparams::launch_shared $bench_a part "count $counter\nprint value = 1" $store
        ::modelparams::launch_shared $bench_b part "count $counter\nprint value = 2" $store
        set values [lmap folder [list $bench_a $bench_b] {
            ::modelparams::figure [::modelparams::collect $folder part] value
        }]
        list $values [runs_counted $counter]
    }
} {{1 2} 2}

test shared-include {an included file counts by its contents, not its path} {
    file delete -force $store
    set counter [file join $pool counter_include]
    file delete -force $counter
    set one [makeFile ".subckt a x\n.ends" cells_a.spice $bench_a]
    set two [makeFile ".subckt a x\n.ends" cells_b.spice $bench_b]
    set three [makeFile ".subckt b x\n.ends" cells_c.spice $bench_b]
    with_stand_in 3 {
        ::modelparams::launch_shared $bench_a part ".include $one\ncount $counter\nprint value = 1" $store
        ::modelparams::launch_shared $bench_b part ".include $two\ncount $counter\nprint value = 1" $store
        ::modelparams::launch_shared $bench_b other ".include $three\ncount $counter\nprint value = 1" $store
        foreach {folder name} [list $bench_a part $bench_b part $bench_b other] {
            ::modelparams::collect $folder $name
        }
        runs_counted $counter
    }
} 2

test shared-include-comment {an included file's comment lines do not count} {
    file delete -force $store
    set counter [file join $pool counter_comment]
    file delete -force $counter
    set one [makeFile "* The cells of bench adc\n.subckt a x\n.ends" named_a.spice $bench_a]
    set two [makeFile "* The cells of bench model_settle\n.subckt a x\n.ends" named_b.spice $bench_b]
    with_stand_in 2 {
        ::modelparams::launch_shared $bench_a part ".include $one\ncount $counter\nprint value = 1" $store
        ::modelparams::launch_shared $bench_b part ".include $two\ncount $counter\nprint value = 1" $store
        foreach folder [list $bench_a $bench_b] {
            ::modelparams::collect $folder part
        }
        runs_counted $counter
    }
} 1

test shared-unreadable-include {a deck that includes a missing file fails} -body {
    with_stand_in 1 {
        ::modelparams::launch_shared $bench_a missing ".include [file join $pool nowhere.spice]" $store
    }
} -returnCodes error -match glob -result {*nowhere.spice, which cannot be read*}

test shared-failed {a shared deck that fails in one bench fails in the other} -body {
    file delete -force $store
    with_stand_in 2 {
        ::modelparams::launch_shared $bench_a failing "print value = 1\nexit 1" $store
        ::modelparams::launch_shared $bench_b failing "print value = 1\nexit 1" $store
        catch {::modelparams::collect $bench_a failing}
        ::modelparams::collect $bench_b failing
    }
} -returnCodes error -match glob -result {*other bench's run of the shared deck failing failed*}

test shared-dead-claim {a claim whose bench has ended is taken over} {
    file delete -force $store
    set counter [file join $pool counter_dead]
    file delete -force $counter
    set text "count $counter\nprint value = 3"
    set entry [file join $store [::modelparams::Digest $text]]
    file mkdir $entry
    # a process that has ended leaves its number behind
    set channel [open "|[info nameofexecutable] << exit" r]
    set ended [pid $channel]
    close $channel
    set channel [open [file join $entry claim] w]
    puts $channel $ended
    close $channel
    with_stand_in 1 {
        ::modelparams::launch_shared $bench_a part $text $store
        list [::modelparams::figure [::modelparams::collect $bench_a part] value] [runs_counted $counter]
    }
} {3 1}

test shared-store {the store lies beside the folders of every bench of a run} {
    ::modelparams::store /run/spec/adc/tt
} /run/spec/shared_decks

cleanupTests
