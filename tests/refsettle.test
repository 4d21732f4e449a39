#------------------------------------------------------------------------------
# refsettle.test   Known answers of the reference settling model
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. model refsettle.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

# Section V prototype: Rout about 25 ohm, Cdec about 3 pF, MSB about 384 fF
# (so C = 96 fF) and Ron about 200 ohm. From equation 14 by hand:
# S = 75 + 76.8 + 13.2 = 165 ps, 16 Rout Ron Cdec C = 2.304e-20 s^2,
# D = sqrt(2.7225e-20 - 2.304e-20) = 64.69 ps, tau = (165 + 64.69)/2.
test tau-prototype {dominant time constant of the Section V prototype} {
    near [::refsettle::tau 25 3e-12 200 96e-15] 114.85e-12 1e-3
} 1

test pole2-prototype {second pole of the same network} {
    near [::refsettle::pole2 25 3e-12 200 96e-15] 50.15e-12 1e-3
} 1

# 2.5 Rout C / D = 2.5 * 25 * 96e-15 / 64.69e-12
test amplitude-prototype {amplitude factor} {
    near [::refsettle::amplitude 25 3e-12 200 96e-15] 0.09275 1e-3
} 1

# A dropped 1/4 of equation 11 or a doubled span would move this by 2 or 4.
test error-at-tau {DAC error one time constant after the switching} {
    set tau [::refsettle::tau 25 3e-12 200 96e-15]
    set value [::refsettle::dac_error 1.2 0.4 25 3e-12 200 96e-15 $tau]
    near $value [expr {0.8/8*0.09275*exp(-1)}] 1e-3
} 1

test error-is-quarter-droop {equation 11 is a quarter of equation 10} {
    set droop [::refsettle::droop 1.2 0.4 25 3e-12 200 96e-15 1e-9]
    set value [::refsettle::dac_error 1.2 0.4 25 3e-12 200 96e-15 1e-9]
    near [expr {$droop/$value}] 4.0 1e-9
} 1

test tdac-count {equation 13: TDAC is tau times Nt when Vref is full scale} {
    set tau [::refsettle::tau 200 0.5e-12 100 25e-15]
    set count [::refsettle::count 10 200 0.5e-12 100 25e-15]
    set time [::refsettle::tdac 1.6 [expr {1.6/1024}] 200 0.5e-12 100 25e-15]
    near $time [expr {$tau*$count}] 1e-9
} 1

# Edges of Cdec, Section IV.B network: Rout 200 ohm, Ron 100 ohm, C 25 fF,
# 10 bits. At 1 uF the dominant ripple starts at 6e-8 of the step, so the
# remaining pole 4 Ron C = 10 ps sets the time: 10 ps ln(256) = 55.45 ps.
test tdac-large-cdec {a very large Cdec settles on the switch and unit pole} {
    set time [::refsettle::tdac 1.6 [expr {1.6/1024}] 200 1e-6 100 25e-15]
    near $time 55.45e-12 1e-3
} 1

test count-large-cdec {the count stays positive with a very large Cdec} {
    set count [::refsettle::count 10 200 1e-6 100 25e-15]
    expr {$count > 0 && $count < 1e-3}
} 1

# At 1 fF: S = 37.70 ps, D = 37.594 ps, tau = 37.647 ps, amplitude 0.3325,
# so TDAC = 37.647 ps ln(256 x 0.3325) = 167.3 ps.
test tdac-small-cdec {a very small Cdec keeps the dominant pole of equation 12} {
    set time [::refsettle::tdac 1.6 [expr {1.6/1024}] 200 1e-15 100 25e-15]
    near $time 167.3e-12 2e-3
} 1

test tdac-cdec-shape {settling is slowest at a moderate Cdec} {
    set lsb [expr {1.6/1024}]
    set small  [::refsettle::tdac 1.6 $lsb 200 1e-15 100 25e-15]
    set middle [::refsettle::tdac 1.6 $lsb 200 0.5e-12 100 25e-15]
    set large  [::refsettle::tdac 1.6 $lsb 200 1e-6 100 25e-15]
    expr {$small > 0 && $large > 0 && $middle > $small && $middle > $large}
} 1

# Section IV.A: Cdec 0.5 pF, Ron 100 ohm, DAC of 0.2 pF at 10 bits and
# 0.8 pF at 11 bits (C is one eighth of it). At TDAC = 2 ns one more bit
# needs more than 2.3 times the buffer power, power going as 1/Rout.
proc rout_for {bits time} {
    set c [expr {25e-15*4**($bits - 10)}]
    set lsb [expr {1.6/2**$bits}]
    set low 1.0; set high 1e5
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        if {[::refsettle::tdac 1.6 $lsb $middle 0.5e-12 100 $c] > $time} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $low
}
test extra-bit-power {one more bit at 2 ns costs more than 2.3 times the power} {
    expr {[rout_for 10 2e-9]/[rout_for 11 2e-9] > 2.3}
} 1

# class-A limit: 0.17 pC from 20 pF is 8.5 mV; at 2 uA and 1 kOhm the knee
# is 2 mV, reached after 6.5 mV * 20 pF / 2 uA = 65 ns.
test slew-phase {error while slewing} {
    near [::refsettle::slew_error 0.17e-12 20e-12 1e3 2e-6 30e-9] 5.5e-3 1e-6
} 1

test slew-tail {error on the linear tail} {
    near [::refsettle::slew_error 0.17e-12 20e-12 1e3 2e-6 85e-9] \
        [expr {2e-3*exp(-1)}] 1e-6
} 1

test slew-linear {small charge never slews} {
    near [::refsettle::slew_error 0.01e-12 20e-12 1e3 2e-6 20e-9] \
        [expr {0.5e-3*exp(-1)}] 1e-6
} 1

test net-current-inverse {net current that gives the tail value back} {
    near [::refsettle::net_current 0.17e-12 20e-12 1e3 85e-9 \
        [expr {2e-3*exp(-1)}]] 2e-6 1e-4
} 1

test charge {charge of 128 units of 2.65 fF stepped by 0.5 V} {
    near [::refsettle::charge 128 2.65e-15 0.5] 0.1696e-12 1e-3
} 1

# First three switchings of the critical transition at 3.46 fF: 256 units
# across 0.2 V, then 128 units across 0.3 V plus 256 units pulled by 0.1 V,
# then 64 across 0.35 V less 128 by 0.05 V plus 256 by 0.05 V (in units*V:
# 51.2, 64.0 and 28.8).
test critical-charges {charge from each rail at the first three switchings} {
    set result {}
    foreach pair [::refsettle::switching_charges {1 0 0 0} 3.46e-15] {
        lassign $pair qp qn
        lappend result [format %.4f [expr {$qp*1e12}]] [format %.4f [expr {$qn*1e12}]]
    }
    set result
} {0.1772 0.1772 0.2214 0.2214 0.0996 0.0996}

test critical-charges-mirror {decisions 0 1 draw the same charges} {
    expr {[::refsettle::switching_charges {0 1 1 1} 2.65e-15] eq
          [::refsettle::switching_charges {1 0 0 0} 2.65e-15]}
} 1

test rail-error-single {one packet follows the closed form of the slew model} {
    set traced [::refsettle::rail_error {0.17e-12} {0} 20e-12 1e3 2e-6 85e-9 20000]
    near $traced [::refsettle::slew_error 0.17e-12 20e-12 1e3 2e-6 85e-9] 2e-3
} 1

test bad-decision {a decision that is not a bit fails} -body {
    ::refsettle::switching_charges {1 2 0} 2.65e-15
} -returnCodes error -match glob -result {*is not 0 or 1*}

# garbled and missing inputs
test garbled-input {a word where a resistance belongs fails} -body {
    ::refsettle::tau 25ohm 3e-12 200 96e-15
} -returnCodes error -match glob -result {*rout is not a number*}

test missing-input {a missing argument fails} -body {
    ::refsettle::tau 25 3e-12 200
} -returnCodes error -match glob -result {*wrong # args*}

test negative-input {a negative capacitance fails} -body {
    ::refsettle::tau 25 -3e-12 200 96e-15
} -returnCodes error -match glob -result {*cdec must be positive*}

test unreachable-target {a target below the linear tail fails} -body {
    ::refsettle::net_current 0.17e-12 20e-12 1e6 10e-9 1e-9
} -returnCodes error -match glob -result {*out of reach*}

cleanupTests
