#------------------------------------------------------------------------------
# layout.test   Placement orders, bus slots and netlist reading of the layout
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. layout place.tcl]

# centroid of every name in a grid, as {name row column}
proc centroids {grid} {
    set rows [llength $grid]
    foreach row $grid {
        set columns [llength $row]
    }
    set sums {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set name [lindex $grid $r $c]
            dict incr count $name
            if {![dict exists $sums $name]} {
                dict set sums $name {0 0}
            }
            lassign [dict get $sums $name] row column
            dict set sums $name [list [expr {$row + $r}] [expr {$column + $c}]]
        }
    }
    set result {}
    foreach name [lsort [dict keys $sums]] {
        lassign [dict get $sums $name] row column
        set n [dict get $count $name]
        lappend result [list $name \
            [format %.3f [expr {double($row)/$n - ($rows - 1)/2.0}]] \
            [format %.3f [expr {double($column)/$n - ($columns - 1)/2.0}]]]
    }
    return $result
}

proc tally {grid} {
    set count {}
    foreach row $grid {
        foreach name $row {
            dict incr count $name
        }
    }
    return [lsort -stride 2 $count]
}

#------------------------------------------------------------------------------
# interdigitated order
#------------------------------------------------------------------------------
test interdigitate-follower {four follower fingers to one replica finger} {
    ::place::interdigitate {F 8 R 2}
} {F F R F F F F R F F}

test interdigitate-either-order {the order of the counts does not matter} {
    list [::place::interdigitate {R 2 F 8}] [::place::interdigitate {F 8 R 2}]
} {{F F R F F F F R F F} {F F R F F F F R F F}}

test interdigitate-equal {equal counts alternate} {
    ::place::interdigitate {B 3 A 3}
} {A B A B A B}

test interdigitate-three {a single finger goes to the middle} {
    ::place::interdigitate {C 1 B 2 A 4}
} {A B A C A B A}

test interdigitate-zero {a zero count is refused} -body {
    ::place::interdigitate {F 8 R 0}
} -returnCodes error -match glob -result {*count of R is not a positive integer*}

test interdigitate-garbled {a count that is not a number is refused} -body {
    ::place::interdigitate {F eight R 2}
} -returnCodes error -match glob -result {*count of F is not a positive integer*}

test interdigitate-odd-list {a name without a count is refused} -body {
    ::place::interdigitate {F 8 R}
} -returnCodes error -match glob -result {*pairs of name and count*}

test interdigitate-twice {a name given twice is refused} -body {
    ::place::interdigitate {F 8 F 2}
} -returnCodes error -match glob -result {*F is given twice*}

#------------------------------------------------------------------------------
# common-centroid array
#------------------------------------------------------------------------------
test centroid-row {two pairs in one row} {
    ::place::centroid {A 2 B 2} 1 4
} {{A B B A}}

test centroid-either-order {the order of the counts does not matter} {
    expr {[::place::centroid {b 6 a 21 c 12} 3 13] eq [::place::centroid {c 12 a 21 b 6} 3 13]}
} 1

test centroid-exact {even counts sit exactly on the centre, the odd one in the middle cell} {
    set grid [::place::centroid {a 21 a0 14 a1 28 a2 56 a3 112} 11 21]
    list [tally $grid] [centroids $grid] [lindex $grid 5 10]
} {{a 21 a0 14 a1 28 a2 56 a3 112} {{a 0.000 0.000} {a0 0.000 0.000} {a1 0.000 0.000} {a2 0.000 0.000} {a3 0.000 0.000}} a}

test centroid-symmetric {every cell and its image through the centre agree, but for odd fingers} {
    set grid [::place::centroid {x 11 b0 3 b1 6 b2 12 b3 24 vg 3 r0 1 r1 2 r2 4 r3 8 dummy 2} 4 19]
    set odd {}
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 19} {incr c} {
            set here [lindex $grid $r $c]
            set image [lindex $grid [expr {3 - $r}] [expr {18 - $c}]]
            if {$here ne $image} {
                lappend odd $here
            }
        }
    }
    list [tally $grid] [lsort $odd]
} {{b0 3 b1 6 b2 12 b3 24 dummy 2 r0 1 r1 2 r2 4 r3 8 vg 3 x 11} {b0 r0 vg x}}

test centroid-odd-near-centre {the odd fingers take the pairs next to the centre} {
    set grid [::place::centroid {x 11 b0 3 b1 6 b2 12 b3 24 vg 3 r0 1 r1 2 r2 4 r3 8 dummy 2} 4 19]
    set worst 0.0
    foreach item [centroids $grid] {
        lassign $item name row column
        if {$name in {x b0 vg r0}} {
            set worst [expr {max($worst, abs($row), abs($column))}]
        } elseif {$row != 0 || $column != 0} {
            error "$name is off the centre"
        }
    }
    expr {$worst <= 0.5}
} 1

test centroid-inner {inner names keep to the middle columns and to the centre} {
    set grid [::place::centroid {x 11 b0 3 b1 6 b2 12 b3 24 vg 3 r0 1 r1 2 r2 4 r3 8 dummy 2} 4 19 {x b0}]
    set columns {}
    foreach row $grid {
        set column 0
        foreach name $row {
            if {$name eq "x"} {
                lappend columns $column
            }
            incr column
        }
    }
    set exact {}
    foreach item [centroids $grid] {
        lassign $item name row column
        if {$name ni {x b0 vg r0} && ($row != 0 || $column != 0)} {
            lappend exact $name
        }
    }
    list [tcl::mathfunc::min {*}$columns] [tcl::mathfunc::max {*}$columns] [llength $columns] $exact
} {7 11 11 {}}

test centroid-unknown-inner {an inner name without a count is refused} -body {
    ::place::centroid {A 2 B 2} 1 4 {C}
} -returnCodes error -match glob -result {*inner name C has no count*}

test centroid-short {fingers that do not fill the array are refused} -body {
    ::place::centroid {A 2 B 1} 1 4
} -returnCodes error -match glob -result {*3 fingers do not fill 1 x 4 cells*}

test centroid-bad-size {a size that is not a positive integer is refused} -body {
    ::place::centroid {A 2 B 2} 0 4
} -returnCodes error -match glob -result {*positive integers*}

#------------------------------------------------------------------------------
# trunk tracks
#------------------------------------------------------------------------------
test tracks-known {spans apart share a track, overlapping ones do not} {
    ::place::tracks {{a 0 5} {b 1 3} {c 6 9} {d 4 7}} 0.5
} {{a 0} {b 1} {c 0} {d 1}}

test tracks-either-order {the order of the spans does not matter} {
    list [::place::tracks {{d 4 7} {c 6 9} {b 1 3} {a 0 5}} 0.5] \
        [::place::tracks {{a 0 5} {b 1 3} {c 6 9} {d 4 7}} 0.5]
} {{{a 0} {b 1} {c 0} {d 1}} {{a 0} {b 1} {c 0} {d 1}}}

test tracks-gap {spans closer than the gap do not share} {
    ::place::tracks {{a 0 5} {c 5.4 9}} 0.5
} {{a 0} {c 1}}

test tracks-reversed {a span that runs backwards is refused} -body {
    ::place::tracks {{a 5 0}}
} -returnCodes error -match glob -result {*span of a runs from '5' to '0'*}

#------------------------------------------------------------------------------
# bus slots
#------------------------------------------------------------------------------
test slots-plain {nets take slots in order of appearance, once each} {
    ::place::slots {x a b a x b} {}
} {{{x 0} {a 1} {b 2}} 3}

test slots-last {a last net goes one free slot beyond the rest} {
    ::place::slots {vrefp xp vg vrefp xp vrefp_in} {xp}
} {{{vrefp 0} {vg 1} {vrefp_in 2} {xp 4}} 5}

test slots-only-last {a row of last nets alone leaves no free slot} {
    ::place::slots {xp xp} {xp}
} {{{xp 0}} 1}

#------------------------------------------------------------------------------
# subcircuit reading
#------------------------------------------------------------------------------
set text {
** a comment
.subckt other a b
XM1 a b a a sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends
.subckt pair vdd vss in out
XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 m=1
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15
+ W=0.84 nf=2
.ends
}

test subckt-known {ports, nets, models and joined parameters} {
    set cell [::place::subckt $text pair]
    set devices [dict get $cell devices]
    list [dict get $cell ports] [llength $devices] \
        [dict get [lindex $devices 0] nets] [dict get [lindex $devices 1] model] \
        [dict get [lindex $devices 1] params]
} {{vdd vss in out} 2 {out in vss vss} sky130_fd_pr__pfet_01v8 {l 0.15 w 0.84 nf 2}}

test subckt-missing {a subcircuit that is not there is refused} -body {
    ::place::subckt $text nothing
} -returnCodes error -match glob -result {*no subcircuit nothing*}

test subckt-element {an element that is not an instance is refused} -body {
    ::place::subckt ".subckt bad a b\nR1 a b 10\n.ends" bad
} -returnCodes error -match glob -result {*not an instance*}

cleanupTests
