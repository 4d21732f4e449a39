#------------------------------------------------------------------------------
# refsettle.tcl   Closed-form reference settling model with class-A limit
#------------------------------------------------------------------------------
# Second-order model of buffer Rout, decoupling Cdec, switch Ron and unit C
# from "Analysis of Reference Error in High-Speed SAR ADCs With Capacitive
# DAC" (Li, Chan, Zhu, Martins), Section III.C and III.D, equations 8 to 15.
# Units are SI throughout (ohm, F, V, s, A, C).

package provide refsettle 1.0

namespace eval ::refsettle {
    namespace export tau pole2 amplitude droop dac_error tdac count \
        charge slew_error net_current
}

# argument checks
proc ::refsettle::Positive {args} {
    foreach {name value} $args {
        if {![string is double -strict $value]} {
            error "refsettle: $name is not a number: '$value'"
        }
        if {$value <= 0} {
            error "refsettle: $name must be positive, got $value"
        }
    }
}

# S and D of equations 9 to 15
proc ::refsettle::Terms {rout cdec ron c} {
    Positive rout $rout cdec $cdec ron $ron c $c
    set sum [expr {$rout*$cdec + 4.0*$ron*$c + 5.5*$rout*$c}]
    set radicand [expr {$sum*$sum - 16.0*$rout*$ron*$cdec*$c}]
    if {$radicand <= 0} {
        error "refsettle: poles are not real for these values"
    }
    return [list $sum [expr {sqrt($radicand)}]]
}

# dominant time constant, equation 14
proc ::refsettle::tau {rout cdec ron c} {
    lassign [Terms $rout $cdec $ron $c] sum root
    return [expr {0.5*($sum + $root)}]
}

# non-dominant time constant, the second pole of equation 9
proc ::refsettle::pole2 {rout cdec ron c} {
    lassign [Terms $rout $cdec $ron $c] sum root
    return [expr {0.5*($sum - $root)}]
}

# bracketed amplitude factor of equations 10, 11 and 15
proc ::refsettle::amplitude {rout cdec ron c} {
    lassign [Terms $rout $cdec $ron $c] sum root
    return [expr {2.5*$rout*$c/$root}]
}

# reference droop Vrefp - VP(t), equation 10
proc ::refsettle::droop {vrefp vrefn rout cdec ron c t} {
    set tau [tau $rout $cdec $ron $c]
    set gain [amplitude $rout $cdec $ron $c]
    return [expr {0.5*($vrefp - $vrefn)*$gain*exp(-$t/$tau)}]
}

# single-ended DAC output error at t, equation 11
proc ::refsettle::dac_error {vrefp vrefn rout cdec ron c t} {
    return [expr {0.25*[droop $vrefp $vrefn $rout $cdec $ron $c $t]}]
}

# settling time to half an LSB, equation 12
# With a large Cdec the ripple of the dominant pole starts below half an LSB
# and equation 12 turns negative. The DAC then settles on the remaining pole
# of the switch and unit capacitor, which carries the rest of the step, so
# the longer of the two terms is returned.
proc ::refsettle::tdac {vref lsb rout cdec ron c} {
    Positive vref $vref lsb $lsb
    set gain [amplitude $rout $cdec $ron $c]
    set ratio [expr {$vref/(4.0*$lsb)}]
    set dominant 0.0
    if {$ratio*$gain > 1.0} {
        set dominant [expr {[tau $rout $cdec $ron $c]*log($ratio*$gain)}]
    }
    set remaining 0.0
    if {$gain < 1.0 && $ratio*(1.0 - $gain) > 1.0} {
        set remaining [expr {[pole2 $rout $cdec $ron $c]*log($ratio*(1.0 - $gain))}]
    }
    return [expr {max($dominant, $remaining)}]
}

# time constants needed for n bits with Vref equal to full scale, equation 15
proc ::refsettle::count {bits rout cdec ron c} {
    Positive bits $bits
    set lsb [expr {1.0/2**$bits}]
    return [expr {[tdac 1.0 $lsb $rout $cdec $ron $c]/[tau $rout $cdec $ron $c]}]
}

#------------------------------------------------------------------------------
# class-A current limit
#------------------------------------------------------------------------------
# The closed-form model assumes a linear buffer. A class-A follower can only
# source its net bias, so a droop larger than inet*rout first recovers at the
# slew rate inet/cdec and then follows the linear tail rout*cdec.

# charge drawn from one rail by a bottom-plate step of units unit capacitors
proc ::refsettle::charge {units unit step} {
    Positive units $units unit $unit step $step
    return [expr {$units*$unit*$step}]
}

# rail error at t after charge q is taken from cdec
proc ::refsettle::slew_error {q cdec rout inet t} {
    Positive q $q cdec $cdec rout $rout inet $inet
    if {![string is double -strict $t] || $t < 0} {
        error "refsettle: t must be a time of zero or more, got '$t'"
    }
    set start [expr {$q/$cdec}]
    set knee [expr {$inet*$rout}]
    set linear [expr {$rout*$cdec}]
    if {$start <= $knee} {
        return [expr {$start*exp(-$t/$linear)}]
    }
    set slewing [expr {($start - $knee)*$cdec/$inet}]
    if {$t <= $slewing} {
        return [expr {$start - $inet*$t/$cdec}]
    }
    return [expr {$knee*exp(-($t - $slewing)/$linear)}]
}

# least net current that brings the rail error to target by time t
proc ::refsettle::net_current {q cdec rout t target} {
    Positive q $q cdec $cdec rout $rout t $t target $target
    if {[slew_error $q $cdec $rout 1e3 $t] > $target} {
        error "refsettle: target $target V is out of reach at this rout and cdec"
    }

    # bisection on a monotonic error, bounded by count
    set low 1e-12
    set high 1e3
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        if {[slew_error $q $cdec $rout $middle $t] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

#------------------------------------------------------------------------------
# critical transition of Vcm-based switching
#------------------------------------------------------------------------------

# Charge each rail gives at each switching of a conversion whose decisions
# are listed MSB first. A bottom plate moves from vcm to vrefp or vrefn, and
# every capacitor already on a rail is recharged by the top-plate step.
# Returns one {qp qn} pair for each switching, in coulomb, both positive
# when the rail gives charge (vrefp sourcing, vrefn sinking).
proc ::refsettle::switching_charges {decisions unit {vrefp 1.2} {vrefn 0.4}} {
    Positive unit $unit
    set vcm [expr {0.5*($vrefp + $vrefn)}]
    set half [expr {0.5*($vrefp - $vrefn)}]
    set total 512.0

    # bottom-plate level of each bit, -1 vrefn, 0 vcm, +1 vrefp, per side
    for {set bit 0} {$bit <= 8} {incr bit} {
        set levelp($bit) 0
        set leveln($bit) 0
    }
    set result {}
    set bit 8
    foreach decision [lrange $decisions 0 end-1] {
        if {$decision ni {0 1}} {
            error "refsettle: decision '$decision' is not 0 or 1"
        }
        set step [expr {$decision ? -1 : 1}]
        set weight [expr {2**$bit}]
        set moved [expr {$half*$weight/$total}]
        set qp 0.0
        set qn 0.0

        # the switched bit, one side to each rail
        foreach side {p n} sign [list $step [expr {-$step}]] {
            set topstep [expr {$sign*$moved}]
            set charge [expr {$weight*$unit*($half - abs($topstep))}]
            if {$sign > 0} {
                set qp [expr {$qp + $charge}]
            } else {
                set qn [expr {$qn + $charge}]
            }

            # recharge of the capacitors already on a rail of this side
            for {set other 8} {$other > $bit} {incr other -1} {
                set level [set level${side}($other)]
                set units [expr {2**$other}]
                if {$level > 0} {
                    set qp [expr {$qp - $units*$unit*$topstep}]
                } elseif {$level < 0} {
                    set qn [expr {$qn + $units*$unit*$topstep}]
                }
            }
            set level${side}($bit) $sign
        }
        lappend result [list $qp $qn]
        incr bit -1
    }
    return $result
}

# Rail error at a strobe after a train of charge packets, each recovered by
# a buffer of net class-A current inet and small-signal output resistance
# rout. Integrated by count of steps, so the answer does not depend on speed.
proc ::refsettle::rail_error {charges times cdec rout inet strobe {steps 4000}} {
    Positive cdec $cdec rout $rout inet $inet strobe $strobe
    if {[llength $charges] != [llength $times]} {
        error "refsettle: one time is needed for each charge"
    }
    set delta [expr {$strobe/$steps}]
    set error 0.0
    set next 0
    for {set step 0} {$step < $steps} {incr step} {
        set now [expr {$step*$delta}]
        while {$next < [llength $times] && [lindex $times $next] <= $now} {
            set error [expr {$error + [lindex $charges $next]/$cdec}]
            incr next
        }
        set current [expr {min($error/$rout, $inet)}]
        set error [expr {$error - $current*$delta/$cdec}]
    }
    return $error
}
