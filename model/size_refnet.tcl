#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# size_refnet.tcl   Cdec, base current and trim step of refnet
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] refsettle.tcl]

# design values
set lsb        1.5625e-3
set period     125e-9
set window     55e-9
set cdecs      {10e-12 20e-12 30e-12}
# The FVF's output resistance falls as its current rises, Rout = knee/inet,
# with knee = n Vt / loop gain for a follower in weak inversion.
set knee       2.0e-3
# The placement leaves the watched residue this far below its threshold.
set placement  1.5

# unit capacitor at each corner: 2 fF/um2 on (1 + 0.15 um)^2, cap high +30%
set corners {
    tt      2.65e-15
    ss_cold 3.46e-15
    ff_hot  2.12e-15
}

# decisions 1 0 0 0 at an input just below +64 LSB
proc strobe_errors {unit cdec inet} {
    global period window knee
    set charges [::refsettle::switching_charges {1 0 0 0} $unit]
    set times {}
    set packets {}
    set index 0
    foreach pair $charges {
        lappend times [expr {$index*$period}]
        lappend packets [lindex $pair 0]
        incr index
    }
    set rout [expr {$knee/$inet}]

    # critical transition: strobe after the second switching
    set third [::refsettle::rail_error [lrange $packets 0 1] [lrange $times 0 1] \
        $cdec $rout $inet [expr {$period + $window}]]
    # watched decision: strobe after the third switching
    set fourth [::refsettle::rail_error $packets [lrange $times 0 2] \
        $cdec $rout $inet [expr {2*$period + $window}]]

    # Both rails err alike, so the differential error is (dp + dn)/4 at the
    # third decision and (dp + dn)/8 at the fourth.
    return [list [expr {2*$third/4}] [expr {2*$fourth/8}]]
}

# least net current meeting a limit on one of the two errors
proc least_current {unit cdec which limit} {
    set low 0.05e-6
    set high 50e-6
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        if {[lindex [strobe_errors $unit $cdec $middle] $which] > $limit} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

puts [format "%-8s %6s %10s %10s %10s %10s" corner cdec_pf q2_pc pass_ua \
    settle_ua step_ua]
foreach {corner unit} $corners {
    set q2 [lindex [lindex [::refsettle::switching_charges {1 0 0 0} $unit] 1] 0]
    foreach cdec $cdecs {
        set pass [least_current $unit $cdec 1 [expr {$placement*$lsb}]]
        set settle [least_current $unit $cdec 0 [expr {0.5*$lsb}]]
        puts [format "%-8s %6.0f %10.3f %10.2f %10.2f %10.2f" $corner \
            [expr {$cdec*1e12}] [expr {$q2*1e12}] [expr {$pass*1e6}] \
            [expr {$settle*1e6}] [expr {($settle - $pass)*1e6}]]
    }
}
