#------------------------------------------------------------------------------
# refnet.tcl   Magic layout of the reference network refnet
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] place.tcl]

namespace eval ::refnet {
    variable output   build/layout/refnet.gds
    variable netlists build/xschem
    variable picked   {}

    # pitches and spaces in um
    variable bus_pitch   0.7
    variable track_pitch 0.8
    variable unit_space  0.3
    variable vt_space    1.0
    variable well_space  2.2
    variable row_space   1.0

    # nets whose wiring capacitance costs loop margin
    variable follower_drains {xp xn}

    # decoupling unit, as in the schematic
    variable cdec_side 24.85
}

#------------------------------------------------------------------------------
# drawing primitives
#------------------------------------------------------------------------------
proc ::refnet::grid {value} {
    return [format %.3f [expr {round($value*200.0)/200.0}]]
}

proc ::refnet::rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0,$x1)}]] [grid [expr {min($y0,$y1)}]] \
        [grid [expr {max($x0,$x1)}]] [grid [expr {max($y0,$y1)}]]
    paint $layer
}

proc ::refnet::square {layer x y size} {
    set half [expr {$size/2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 on a horizontal met1 strip
proc ::refnet::via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    square m2 $x $y 0.4
    square via1 $x $y 0.26
}

proc ::refnet::via2 {x y} {
    square m2 $x $y 0.4
    square m3 $x $y 0.4
    square via2 $x $y 0.28
}

proc ::refnet::via3 {x y} {
    square m3 $x $y 0.44
    square m4 $x $y 0.44
    square via3 $x $y 0.32
}

proc ::refnet::vline {layer x y0 y1 {width 0.4}} {
    set half [expr {$width/2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc ::refnet::hline {layer y x0 x1 {width 0.4}} {
    set half [expr {$width/2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

#------------------------------------------------------------------------------
# kit devices
#------------------------------------------------------------------------------
# A kit cell from its generator, which must run in internal units, and the
# bounding box of each of the given layers in it.
proc ::refnet::generate {device layers args} {
    variable top_cell
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    load $cell
    units microns
    select top cell
    set whole [box values]
    set result [dict create cell $cell whole $whole]
    foreach layer $layers {
        select clear
        box values {*}$whole
        select area $layer
        dict set result $layer [select bbox]
    }
    select clear
    load $top_cell
    return $result
}

# One transistor cell for each size, measured so that the wiring follows
# whatever the generator draws.
proc ::refnet::device {model w l nf} {
    variable devices
    set key [list $model $w $l $nf]
    if {[info exists devices($key)]} {
        return $devices($key)
    }
    if {$nf > 1 && $l < 0.185} {
        error "refnet: $model with L=$l must be drawn one finger at a time"
    }
    set polarity [expr {[string match *pfet* $model] ? "p" : "n"}]
    set diffusion [expr {$polarity eq "p" ? "pdiff" : "ndiff"}]
    set found [generate $model [list $diffusion polycont] w $w l $l nf $nf m 1 \
        guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]
    lassign [dict get $found $diffusion] left bottom right top
    lassign [dict get $found polycont] - low - high
    set devices($key) [dict create cell [dict get $found cell] polarity $polarity \
        left $left bottom $bottom right $right top $top gate [expr {($low + $high)/2.0}]]
    return $devices($key)
}

proc ::refnet::place {cell x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0 parent [grid $x] [grid $y]
}

#------------------------------------------------------------------------------
# netlists
#------------------------------------------------------------------------------
# Devices of one schematic instance, nets renamed to those of refnet:
# ports through the instance line, inner nets prefixed with the instance.
# A transistor has nets d g s b, a resistor a b and body b, a capacitor top
# and bottom.
proc ::refnet::instance {cell prefix connections} {
    variable netlists
    set file [open [file join $netlists $cell.spice]]
    set text [read $file]
    close $file
    set subckt [::place::subckt $text $cell]
    set ports [dict get $subckt ports]
    if {[llength $ports] != [llength $connections]} {
        error "refnet: $cell has ports $ports, connected to $connections"
    }
    foreach port $ports net $connections {
        set map($port) $net
    }

    set result {}
    foreach item [dict get $subckt devices] {
        set name [dict get $item name]
        set nets {}
        foreach net [dict get $item nets] {
            lappend nets [expr {[info exists map($net)] ? $map($net) : "$prefix.$net"}]
        }
        set params [dict get $item params]
        foreach key {mult m mf} {
            if {[dict exists $params $key] && [dict get $params $key] != 1} {
                error "refnet: $name has $key=[dict get $params $key]"
            }
        }
        set model [regsub {^sky130_fd_pr__} [dict get $item model] ""]
        set w [dict get $params w]
        set l [dict get $params l]
        switch -glob -- $model {
            *fet* {
                set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
                lassign $nets d g s b
                set unit [dict create kind mos model $model w [grid [expr {$w/double($nf)}]] \
                    l $l nf $nf d $d g $g s $s b $b]
            }
            res_high_po - res_xhigh_po {
                lassign $nets a z b
                set unit [dict create kind res model $model w $w l $l a $a z $z b $b]
            }
            cap_mim_m3_1 {
                lassign $nets top bottom
                set unit [dict create kind cap model $model w $w l $l top $top bottom $bottom]
            }
            default {
                error "refnet: $name is a $model, which the layout does not draw"
            }
        }
        dict set result $name $unit
    }
    return $result
}

# devices whose names match any of the patterns, in netlist order
proc ::refnet::pick {devices patterns} {
    variable picked
    set units {}
    dict for {name unit} $devices {
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                lappend units $unit
                lappend picked $name
                break
            }
        }
    }
    if {![llength $units]} {
        error "refnet: no device matches $patterns"
    }
    return $units
}

# Every device of a schematic must be drawn exactly once, so that a new
# device fails here rather than in LVS.
proc ::refnet::all_drawn {cell devices} {
    variable picked
    set wrong {}
    foreach name [dict keys $devices] {
        if {[llength [lsearch -all -exact $picked $name]] != 1} {
            lappend wrong $name
        }
    }
    set picked {}
    if {[llength $wrong]} {
        error "refnet: devices of $cell not drawn exactly once: $wrong"
    }
}

proc ::refnet::dummy {unit} {
    set body [dict get $unit b]
    return [dict merge $unit [dict create nf 1 d $body g $body s $body]]
}

# Fingers of a mirror counted by their drain and gate, all else equal.
proc ::refnet::fingers {units} {
    set first [lindex $units 0]
    set result {}
    foreach unit $units {
        foreach key {model w l s b} {
            if {[dict get $unit $key] ne [dict get $first $key]} {
                error "refnet: fingers differ in $key: [dict get $unit $key] and [dict get $first $key]"
            }
        }
        dict incr result "[dict get $unit d]/[dict get $unit g]" [dict get $unit nf]
    }
    return $result
}

#------------------------------------------------------------------------------
# rows and stacks
#------------------------------------------------------------------------------
# A stack is a column of rows around a spine of vertical met3 trunks. Each
# row is a line of devices split about the spine, over its own met2 buses,
# one a net, which cross the spine and meet its trunk there. Device stripes
# drop to the buses on met1, gate and tap strips on met3.
proc ::refnet::stack {name center half base} {
    variable stacks
    variable current $name
    set stacks($name) [dict create center $center half $half y $base reach 0.0 buses {} caps {}]
}

# The two halves of a row in order outward from the spine, left then
# right. where -1 or 1 puts the whole row on that side.
proc ::refnet::halves {units where} {
    switch -- $where {
        0 {
            set middle [expr {[llength $units]/2}]
            return [list [lreverse [lrange $units 0 $middle-1]] [lrange $units $middle end]]
        }
        -1 {
            return [list [lreverse $units] {}]
        }
        1 {
            return [list {} $units]
        }
    }
    error "refnet: a row lies on side -1, 0 or 1, not $where"
}

# A row of transistors; where is 0 to split it about the spine, -1 or 1 to
# keep it on that side.
proc ::refnet::row {units {where 0}} {
    variable current
    variable follower_drains
    variable stacks
    variable bus_pitch
    variable unit_space
    variable vt_space
    variable well_space
    variable row_space
    set center [dict get $stacks($current) center]
    set half [dict get $stacks($current) half]
    set base [dict get $stacks($current) y]

    # places along the row, each half outward from the spine
    set placed {}
    set wmax 0.0
    set polarity ""
    foreach side {-1 1} part [halves $units $where] {
        set cursor [expr {$center + $side*$half}]
        set previous ""
        foreach unit $part {
            set cell [device [dict get $unit model] [dict get $unit w] [dict get $unit l] [dict get $unit nf]]
            set width [expr {[dict get $cell right] - [dict get $cell left]}]
            if {$polarity ne "" && $polarity ne [dict get $cell polarity]} {
                error "refnet: a row mixes n and p devices"
            }
            set polarity [dict get $cell polarity]
            if {$previous ne ""} {
                set space $unit_space
                if {[dict get $previous model] ne [dict get $unit model]} {
                    set space $vt_space
                }
                if {$polarity eq "p" && [dict get $previous b] ne [dict get $unit b]} {
                    set space $well_space
                }
                set cursor [expr {$cursor + $side*$space}]
            }
            set low [expr {$side > 0 ? $cursor : $cursor - $width}]
            set cursor [expr {$cursor + $side*$width}]
            lappend placed [dict merge $unit $cell [dict create side $side \
                x [expr {$low - [dict get $cell left]}] low $low high [expr {$low + $width}]]]
            set wmax [expr {max($wmax, [dict get $unit w])}]
            set previous $unit
        }
        dict set stacks($current) reach [expr {max([dict get $stacks($current) reach], \
            abs($cursor - $center) - $half)}]
    }

    # Buses, one a net. A follower drain takes the bus nearest the devices,
    # one free slot above the rest, as its capacitance costs loop margin.
    set nets {}
    foreach unit $placed {
        foreach key {d s g b} {
            lappend nets [dict get $unit $key]
        }
    }
    lassign [::place::slots $nets $follower_drains] slots index
    foreach item $slots {
        lassign $item net slot
        set bus($net) [expr {$base + 0.5 + $slot*$bus_pitch}]
    }
    set top [expr {$base + 0.5 + ($index - 1)*$bus_pitch + 0.8 + $wmax}]
    set reached {}

    # devices and their stripes
    foreach unit $placed {
        set y [expr {$top - [dict get $unit top]}]
        place [dict get $unit cell] [dict get $unit x] $y
        set pitch [expr {[dict get $unit l] + 0.29}]
        for {set k 0} {$k <= [dict get $unit nf]} {incr k} {
            set x [expr {[dict get $unit low] + 0.145 + $k*$pitch}]
            set net [dict get $unit [expr {$k % 2 ? "s" : "d"}]]
            vline m1 $x $bus($net) [expr {$y + [dict get $unit bottom] + 0.1}] 0.23
            rect m1 [expr {$x - 0.13}] [expr {$bus($net) - 0.16}] [expr {$x + 0.13}] [expr {$bus($net) + 0.16}]
            square via1 $x $bus($net) 0.26
            dict lappend reached $net $x
        }
    }

    # gate strips, one for each run of equal gate nets
    set gate_y [expr {$top + [dict get $unit gate] - [dict get $unit top]}]
    set runs {}
    foreach unit $placed {
        set pitch [expr {[dict get $unit l] + 0.29}]
        set reach [expr {max([dict get $unit l] - 0.16, 0.17)/2.0 + 0.06}]
        set first [expr {[dict get $unit low] + 0.145 + 0.5*$pitch}]
        set last [expr {$first + ([dict get $unit nf] - 1)*$pitch}]
        set key [list [dict get $unit side] [dict get $unit g]]
        if {[llength $runs] && [lrange [lindex $runs end] 0 1] eq $key} {
            lset runs end 4 [expr {max([lindex $runs end 4], $last + $reach)}]
            lset runs end 3 [expr {min([lindex $runs end 3], $first - $reach)}]
        } else {
            lappend runs [list {*}$key $first [expr {$first - $reach}] [expr {$last + $reach}]]
        }
    }
    set drops {}
    foreach run $runs {
        lassign $run side net x x0 x1
        hline m1 $gate_y $x0 $x1 0.23
        drop $x $gate_y $bus($net)
        lappend drops $x
        dict lappend reached $net $x
    }

    # taps, one for each well; n devices share the substrate
    set tap_y [expr {$gate_y + 0.8}]
    set wells {}
    foreach unit $placed {
        set key [list [dict get $unit side] [expr {$polarity eq "p" ? [dict get $unit b] : "substrate"}]]
        if {[llength $wells] && [lrange [lindex $wells end] 0 1] eq $key} {
            lset wells end 2 [expr {min([lindex $wells end 2], [dict get $unit low])}]
            lset wells end 3 [expr {max([lindex $wells end 3], [dict get $unit high])}]
            lset wells end 4 [dict get $unit b]
        } else {
            lappend wells [list {*}$key [dict get $unit low] [dict get $unit high] [dict get $unit b]]
        }
    }
    foreach well $wells {
        lassign $well side - x0 x1 net
        if {$polarity eq "n" && $net ne [lindex $wells 0 4]} {
            error "refnet: n devices of one row sit on bodies $net and [lindex $wells 0 4]"
        }

        # a tap too crowded for its drop grows past the outer end of the row
        if {[catch {clear_of $drops [expr {$x0 + 0.4}] [expr {$x1 - 0.4}]} x]} {
            set outer [lsearch -all -index 0 $wells $side]
            if {$well ne [lindex $wells [lindex $outer end]]} {
                error $x
            }
            if {$side > 0} {
                set x1 [expr {$x1 + 1.2}]
            } else {
                set x0 [expr {$x0 - 1.2}]
            }
            set x [clear_of $drops [expr {$x0 + 0.4}] [expr {$x1 - 0.4}]]
        }
        tap $polarity [expr {$x0 + 0.2}] [expr {$x1 - 0.2}] $tap_y
        drop $x $tap_y $bus($net)
        dict lappend reached $net $x
        if {$polarity eq "p"} {
            rect nwell [expr {$x0 - 0.4}] [expr {$top - $wmax - 0.4}] [expr {$x1 + 0.4}] [expr {$tap_y + 0.6}]
        }
    }

    foreach {net xs} $reached {
        dict lappend stacks($current) buses [list $net $bus($net) [lsort -real $xs]]
    }
    dict set stacks($current) y [expr {$tap_y + 0.6 + $row_space}]
}

# Poly resistors, split about the spine like a row. One up to 35 um long is
# a single straight leg, whose upper end comes down beside it on met1. A
# longer one is an even number of legs joined in series at alternate ends
# on met1, so that both of its ends come out at its foot. Each leg adds the
# contact heads of a whole resistor, so legs are as few as the grid allows.
proc ::refnet::resistors {units {where 0}} {
    variable current
    variable stacks
    variable bus_pitch
    variable row_space
    variable resistor_cells
    set center [dict get $stacks($current) center]
    set half [dict get $stacks($current) half]
    set base [dict get $stacks($current) y]

    set nets {}
    set cells {}
    foreach unit $units {
        if {[dict get $unit b] ne "vssa"} {
            error "refnet: a resistor body on [dict get $unit b] needs its own well"
        }
        set length [dict get $unit l]
        set leg ""
        for {set legs 1} {$legs < 100} {incr legs [expr {$legs == 1 ? 1 : 2}]} {
            set try [expr {double($length)/$legs}]
            if {$try <= 35.0 && abs($try*200 - round($try*200)) < 1e-6} {
                set leg [grid $try]
                break
            }
        }
        if {$leg eq "" || $leg < 0.5} {
            error "refnet: no single leg or even number of legs on the grid makes L=$length"
        }
        if {[dict get $unit w] != 0.35} {
            error "refnet: a resistor is drawn 0.35 um wide, not [dict get $unit w]"
        }
        set key [list [dict get $unit model] $leg $legs]
        if {![info exists resistor_cells($key)]} {
            set resistor_cells($key) [dict merge [generate [dict get $unit model]_0p35 {xpolycontact} \
                w [dict get $unit w] l $leg nx $legs snake 0 guard 0] [dict create legs $legs]]
        }
        lappend cells $resistor_cells($key)
        foreach net [list [dict get $unit a] [dict get $unit z]] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    set index 0
    foreach net $nets {
        set bus($net) [expr {$base + 0.5 + $index*$bus_pitch}]
        incr index
    }
    set foot [expr {$base + 0.5 + ($index - 1)*$bus_pitch + 1.5}]

    set reached {}
    set height 0.0
    foreach side {-1 1} part [halves $units $where] shapes [halves $cells $where] {
        set cursor [expr {$center + $side*$half}]
        foreach unit $part shape $shapes {
            lassign [dict get $shape whole] left bottom right top
            set low [expr {$side > 0 ? $cursor : $cursor - ($right - $left)}]
            set cursor [expr {$cursor + $side*($right - $left + 2.0)}]
            set x [expr {$low - $left}]
            set y [expr {$foot - $bottom}]
            place [dict get $shape cell] $x $y
            set height [expr {max($height, $top - $bottom)}]

            # legs in series, then both ends down to their buses, the
            # second end of the schematic nearest the spine
            lassign [dict get $shape xpolycontact] x0 y0 x1 y1
            set legs [dict get $shape legs]
            set pitch [expr {$legs > 1 ? ($x1 - $x0 - 0.35)/($legs - 1) : 0.0}]
            for {set k 0} {$k < $legs - 1} {incr k} {
                set from [expr {$x + $x0 + 0.175 + $k*$pitch - 0.125}]
                set pad [expr {$k % 2 ? $y + $y0 + 0.03 : $y + $y1 - 2.1}]
                rect m1 $from $pad [expr {$from + $pitch + 0.25}] [expr {$pad + 2.07}]
            }
            set ends [list [dict get $unit a] [dict get $unit z]]
            if {$side > 0} {
                set ends [lreverse $ends]
            }
            set feet [list [expr {$x + $x0 + 0.175}] [expr {$x + $x1 - 0.175}]]
            if {$legs == 1} {
                set beside [expr {[lindex $feet 0] + $side*1.0}]
                set head [expr {$y + $y1 - 1.0}]
                rect m1 [lindex $feet 0] [expr {$head - 0.125}] $beside [expr {$head + 0.125}]
                vline m1 $beside [expr {$y + $y0 + 1.0}] [expr {$head + 0.125}] 0.25
                lset feet 1 $beside
            }
            foreach end $feet net $ends {
                vline m1 $end $bus($net) [expr {$y + $y0 + 1.0}] 0.25
                rect m1 [expr {$end - 0.13}] [expr {$bus($net) - 0.16}] [expr {$end + 0.13}] [expr {$bus($net) + 0.16}]
                square via1 $end $bus($net) 0.26
                dict lappend reached $net $end
            }
        }
        dict set stacks($current) reach [expr {max([dict get $stacks($current) reach], \
            abs($cursor - $center) - $half)}]
    }
    foreach {net xs} $reached {
        dict lappend stacks($current) buses [list $net $bus($net) [lsort -real $xs]]
    }
    dict set stacks($current) y [expr {$foot + $height + $row_space}]
}

# Capacitors on nodes of the follower, level with its rows on the other
# side of the spine, where no row reaches: over no transistor and under no
# plate. Each top plate is reached from below on met4 at a link height that
# its node's trunk spans, the lowest of the node's buses where the plate
# below leaves room. The stack grows past the plates.
proc ::refnet::node_caps {units side} {
    variable current
    variable stacks
    variable row_space
    variable node_cap_cells
    set center [dict get $stacks($current) center]
    set half [dict get $stacks($current) half]
    set buses [dict get $stacks($current) buses]

    set floor -1e9
    foreach unit $units {
        set key [list [dict get $unit w] [dict get $unit l]]
        if {![info exists node_cap_cells($key)]} {
            set node_cap_cells($key) [generate cap_mim_m3_1 {metal3 mimcc} \
                w [dict get $unit w] l [dict get $unit l] nx 1 ny 1]
        }
        set shape $node_cap_cells($key)
        lassign [dict get $shape metal3] left bottom right top
        lassign [dict get $shape mimcc] contact_left - contact_right

        set node [dict get $unit top]
        set low [tcl::mathfunc::min {*}[lmap bus $buses {
            expr {[lindex $bus 0] eq $node ? [lindex $bus 1] : 1e9}}]]
        if {$low == 1e9} {
            error "refnet: node $node of a capacitor has no bus in stack $current"
        }
        set link [expr {max($low, $floor)}]

        # The generator puts the bottom plate's met4 at the +x edge, so the
        # top plate is reached at the contact's edge nearest the spine on the
        # -1 side and at its far edge on the +1 side.
        set origin_y [expr {$link + 0.8 - $bottom}]
        set edge [expr {$center + $side*($half + 0.5)}]
        set origin_x [expr {$side > 0 ? $edge - $left : $edge - $right}]
        place [dict get $shape cell] $origin_x $origin_y
        set reach_x [expr {$origin_x + ($side > 0 ? $contact_left + 0.5 : $contact_right - 0.5)}]
        dict lappend stacks($current) caps [dict create node $node link $link \
            x $reach_x y [expr {$origin_y + $bottom + 1.0}] edge $edge \
            ground [expr {$origin_y + ($bottom + $top)/2.0}]]

        set floor [expr {$origin_y + $top + 0.8}]
        set outer [expr {$origin_x + ($side > 0 ? $right : $left)}]
        dict set stacks($current) reach [expr {max([dict get $stacks($current) reach], \
            abs($outer - $center) - $half)}]
    }
    dict set stacks($current) y [expr {max([dict get $stacks($current) y], $floor + $row_space)}]
}

# met3 drop from a strip at y down to its bus
proc ::refnet::drop {x y bus_y} {
    via1 $x $y
    via2 $x $y
    vline m3 $x $bus_y $y
    via2 $x $bus_y
}

# a place between low and high at least 0.75 um from every x in taken
proc ::refnet::clear_of {taken low high} {
    for {set x $low} {$x <= $high} {set x [expr {$x + 0.05}]} {
        set clear 1
        foreach other $taken {
            if {abs($other - $x) < 0.75} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
    }
    error "refnet: no room for a tap drop between $low and $high"
}

proc ::refnet::tap {polarity x0 x1 y} {
    set contact [expr {$polarity eq "p" ? "nsc" : "psc"}]
    set diffusion [expr {$polarity eq "p" ? "nsd" : "psd"}]
    rect $diffusion [expr {$x0 - 0.12}] [expr {$y - 0.205}] [expr {$x1 + 0.12}] [expr {$y + 0.205}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    rect $contact $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect mcon $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect m1 [expr {$x0 - 0.06}] [expr {$y - 0.115}] [expr {$x1 + 0.06}] [expr {$y + 0.115}]
}

# A row of fingers in a given order of drain/gate pairs, with dummies at
# its ends and, when the spine splits it, on both sides of the spine.
proc ::refnet::ordered {units order side} {
    set template [lindex $units 0]
    set end [dummy $template]
    set row {}
    foreach key $order {
        if {$key eq "dummy"} {
            lappend row $end
        } else {
            lassign [split $key /] d g
            lappend row [dict merge $template [dict create nf 1 d $d g $g]]
        }
    }
    if {$side == 0} {
        set middle [expr {[llength $row]/2}]
        set row [list {*}[lrange $row 0 $middle-1] $end $end {*}[lrange $row $middle end]]
    }
    row [list $end {*}$row $end] $side
}

# Mirror fingers as a common-centroid array of the given number of rows,
# with an even number of columns where the spine splits it in the middle.
# Fingers whose drains are in inner keep near the middle columns.
proc ::refnet::centroid_array {units rows {inner {}} {side 0}} {
    set counts [fingers $units]
    set total 0
    set keys {}
    foreach {key count} $counts {
        incr total $count
    }
    foreach net $inner {
        foreach {key count} $counts {
            if {[lindex [split $key /] 0] eq $net} {
                lappend keys $key
            }
        }
    }
    set columns [expr {($total + $rows - 1)/$rows}]
    if {$side == 0} {
        incr columns [expr {$columns % 2}]
    }
    set spare [expr {$rows*$columns - $total}]
    if {$spare} {
        lappend counts dummy $spare
    }
    foreach order [::place::centroid $counts $rows $columns $keys] {
        ordered $units $order $side
    }
}

# Follower and replica interdigitated, each finger its own device so that
# their wells can part where the bodies differ.
proc ::refnet::interdigitated {follower replica {side 0}} {
    set order [::place::interdigitate [list F [dict get $follower nf] R [dict get $replica nf]]]
    set row {}
    foreach name $order {
        set unit [expr {$name eq "F" ? $follower : $replica}]
        lappend row [dict merge $unit [dict create nf 1]]
    }
    if {$side == 0} {
        set middle [expr {[llength $row]/2}]
        set row [list {*}[lrange $row 0 $middle-1] [dummy [lindex $row $middle-1]] \
            [dummy [lindex $row $middle]] {*}[lrange $row $middle end]]
    }
    row [list [dummy [lindex $row 0]] {*}$row [dummy [lindex $row end]]] $side
}

# Trunks of a stack, each net's buses joined on one met3 track of the spine.
# extend: net {from to}, further reach of a trunk. near: net side, a track
# of its own at that edge of the spine, first named outermost. Returns net
# {x y0 y1}.
proc ::refnet::spine {name extend {near {}}} {
    variable stacks
    variable track_pitch
    set center [dict get $stacks($name) center]
    set half [dict get $stacks($name) half]

    set low {}
    set high {}
    foreach bus [dict get $stacks($name) buses] {
        lassign $bus net y
        dict set low $net [expr {[dict exists $low $net] ? min([dict get $low $net], $y) : $y}]
        dict set high $net [expr {[dict exists $high $net] ? max([dict get $high $net], $y) : $y}]
    }
    dict for {net ends} $extend {
        lassign $ends from to
        dict set low $net [expr {[dict exists $low $net] ? min([dict get $low $net], $from) : $from}]
        dict set high $net [expr {[dict exists $high $net] ? max([dict get $high $net], $to) : $to}]
    }

    # a net on a single bus needs no trunk
    set spans {}
    dict for {net y} $low {
        if {[dict exists $near $net]} {
            continue
        }
        if {$y != [dict get $high $net] || [dict exists $extend $net]} {
            lappend spans [list $net $y [dict get $high $net]]
        }
    }
    set assigned [::place::tracks $spans 1.0]
    set count [expr {[tcl::mathfunc::max -1 {*}[lmap item $assigned {lindex $item 1}]] + 1}]
    set lefts {}
    set rights {}
    dict for {net side} $near {
        if {[dict exists $low $net]} {
            if {$side < 0} {
                lappend lefts $net
            } else {
                set rights [linsert $rights 0 $net]
            }
        }
    }
    set shift [llength $lefts]
    set assigned [lmap item $assigned {list [lindex $item 0] [expr {[lindex $item 1] + $shift}]}]
    foreach net $lefts track [lsearch -all $lefts *] {
        lappend assigned [list $net $track]
    }
    foreach net $rights track [lsearch -all $rights *] {
        lappend assigned [list $net [expr {$shift + $count + $track}]]
    }
    incr count [expr {$shift + [llength $rights]}]
    dict set stacks($name) tracks $count
    set trunks {}
    foreach item $assigned {
        lassign $item net track
        set x [expr {$center + ($track - ($count - 1)/2.0)*$track_pitch}]
        set y0 [expr {[dict get $low $net] - 0.2}]
        set y1 [expr {[dict get $high $net] + 0.2}]
        vline m3 $x $y0 $y1
        dict set trunks $net [list $x $y0 $y1]
    }

    foreach bus [dict get $stacks($name) buses] {
        lassign $bus net y xs
        if {[dict exists $trunks $net]} {
            set x [lindex [dict get $trunks $net] 0]
            lappend xs $x
            via2 $x $y
        }
        hline m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    }
    return $trunks
}

#------------------------------------------------------------------------------
# reference buffers
#------------------------------------------------------------------------------
# The rows on node X and the follower gate keep to one side of the spine,
# next to their own tracks, to hold their wiring capacitance down; the
# capacitors of those nodes face them across the spine.
proc ::refnet::refbuf_p {} {
    set devices [instance refbuf_p bufp {vdda vssa vbn vbp trim3 trim2 trim1 trim0 vrefp_in vrefp xp sgp}]

    # trim inverters and drain switches of the class-A sources
    row [pick $devices {XMTI*n}]
    row [pick $devices {XMTI*p XMSW*}]

    # shunt, follower and replica, their bias mirror, the resistor of node X,
    # the capacitors of the follower gate and of node X
    set shunt [pick $devices {XMSH}]
    row [list [dummy [lindex $shunt 0]] {*}$shunt [dummy [lindex $shunt 0]]]
    interdigitated [lindex [pick $devices XMFOL] 0] [lindex [pick $devices XMREP] 0] 1
    centroid_array [pick $devices {XMIB XMIR XMND}] 1 {xp bufp.vg bufp.vbpa} 1
    resistors [pick $devices {XRX}] 1

    # low-code resistor of node X and its bypass
    row [pick $devices {XMXS*}] 1
    resistors [pick $devices {XRXL XRXM}] 1
    node_caps [pick $devices {XCVG XCX}] -1

    # class-A sources with their mirror
    centroid_array [pick $devices {XMIA* XMPD}] 4
    all_drawn refbuf_p $devices
}

proc ::refnet::refbuf_n {} {
    set devices [instance refbuf_n bufn {vdda vssa vbn vbp trim3 trim2 trim1 trim0 vrefn_in vrefn xn sgn}]

    # drain switches of the class-A sources, trim inverters
    row [pick $devices {XMSW* XMTI*n}]

    # shunt with its source resistor, follower and replica, their bias
    # mirror, the resistor of node X, the capacitors of the follower gate
    # and of node X
    set shunt [pick $devices {XMSH}]
    row [list [dummy [lindex $shunt 0]] {*}$shunt [dummy [lindex $shunt 0]]]
    resistors [pick $devices {XRS}]
    interdigitated [lindex [pick $devices XMFOL] 0] [lindex [pick $devices XMREP] 0] -1
    centroid_array [pick $devices {XMIB XMIR XMPD}] 1 {xn bufn.vg bufn.vbna} -1
    resistors [pick $devices {XRX}] -1

    # low-code resistor of node X and its bypass
    row [pick $devices {XMTI*p}] -1
    row [pick $devices {XMXS*}] -1
    row [pick $devices {XMXT*}] -1
    resistors [pick $devices {XRXL XRXM}] -1
    node_caps [pick $devices {XCVG XCX}] 1

    # class-A sources with their mirror
    centroid_array [pick $devices {XMIA* XMND}] 4
    all_drawn refbuf_n $devices
}

#------------------------------------------------------------------------------
# MSB bottom-plate switch
#------------------------------------------------------------------------------
proc ::refnet::msb_switch {prefix up down bottom} {
    set devices [instance cdac_sw_b8 $prefix [list vdda vssa vrefp vcm vrefn $up $down $bottom]]
    row [pick $devices {XM3 XM4 XM6 XM9 XM10 XM12 XM15 XM16 XM18 XM19}]
    row [pick $devices {XM1 XM2 XM5 XM7 XM8 XM11 XM13 XM14 XM17 XM20}]
    all_drawn cdac_sw_b8 $devices
}

#------------------------------------------------------------------------------
# decoupling bank
#------------------------------------------------------------------------------
# Sixteen units with their bottom plates on one met3 strip along the lower
# edge and their top plates on one met4 bar below it. x is the bank's edge
# toward the middle, y its lower edge. Returns the bar's centre line and the
# height up to which a ground trunk reaches the strip.
proc ::refnet::decap {side x y} {
    variable cdec_side
    variable decap
    if {![info exists decap]} {
        set decap [generate cap_mim_m3_1 {metal3 metal4 mimcap} \
            w $cdec_side l $cdec_side nx 4 ny 4 bconnect 1 tconnect 1]
    }
    lassign [dict get $decap metal4] left bottom right
    lassign [dict get $decap mimcap] plate_left - plate_right
    set plate_bottom [lindex [dict get $decap metal3] 1]
    set origin_x [expr {$side > 0 ? $x - $left : $x - $right}]
    set origin_y [expr {$y + 3.0 - $bottom}]
    place [dict get $decap cell] $origin_x $origin_y

    # The generator joins the top plates of a column with a met4 strip down
    # the middle, beside the strip of the bottom plates; only the former
    # runs on to the bar.
    set pitch [expr {($right - $left + 1.2)/4.0}]
    set plate [expr {$plate_right - $plate_left - 3*$pitch}]
    set end [expr {$origin_y + $bottom}]
    set bar [expr {$end - 1.25}]
    for {set column 0} {$column < 4} {incr column} {
        vline m4 [expr {$origin_x + $plate_left + $column*$pitch + $plate/2.0}] $bar $end 0.52
    }
    hline m4 $bar [expr {$origin_x + $left}] [expr {$origin_x + $right}] 1.5
    set strip [expr {$origin_y + $plate_bottom}]
    rect m3 [expr {$origin_x + $left}] [expr {$strip - 0.8}] [expr {$origin_x + $right}] [expr {$strip + 0.1}]
    return [list $bar [expr {$strip - 0.4}]]
}

#------------------------------------------------------------------------------
# refnet
#------------------------------------------------------------------------------
# Everything in one cell. sizes: stack {half reach}, the half width of its
# spine and the reach of its rows beyond it. Returns the same for what was
# drawn, with the spine as narrow as its tracks allow.
proc ::refnet::draw {cell sizes} {
    variable stacks
    variable track_pitch
    variable top_cell $cell
    cellname create $cell
    load $cell

    # two stacks side by side, switches at the lower edge toward the CDAC
    lassign [dict get $sizes p] half_p reach_p
    lassign [dict get $sizes n] half_n reach_n
    stack p [expr {-1.5 - $half_p - $reach_p}] $half_p 12.0
    msb_switch swp swp8 swn8 botp8
    refbuf_p
    stack n [expr {1.5 + $half_n + $reach_n}] $half_n 12.0
    msb_switch swn swn8 swp8 botn8
    refbuf_n

    # decoupling above each stack
    set rows_top [expr {max([dict get $stacks(p) y], [dict get $stacks(n) y])}]
    set top [expr {$rows_top + 4.0}]
    foreach name {p n} side {-1 1} {
        lassign [decap $side [expr {$side*1.0}] $top] bar_$name plate_$name
    }

    # shared nets cross in a channel below the stacks
    set ports {vdda vssa vbn vbp trim3 trim2 trim1 trim0 vrefp_in vrefn_in
               vcm swp8 swn8 vrefp vrefn botp8 botn8 xp sgp xn sgn}
    set nets_p [lsort -unique [lmap bus [dict get $stacks(p) buses] {lindex $bus 0}]]
    set nets_n [lsort -unique [lmap bus [dict get $stacks(n) buses] {lindex $bus 0}]]
    set channel {}
    set y 9.0
    foreach net $nets_p {
        if {$net in $nets_n} {
            dict set channel $net $y
            set y [expr {$y - 0.7}]
        }
    }
    set bottom [expr {$y - 2.0}]

    # Trunks: ports to the lower edge, rails up to their bars, ground up to
    # the bottom plates. The follower drain and shunt gate stay short, to
    # keep capacitance off the node that sets the second pole.
    foreach name {p n} bar [list $bar_p $bar_n] plate [list $plate_p $plate_n] rail {vrefp vrefn} {
        set extend {}
        foreach net [set nets_$name] {
            if {$net in {xp sgp xn sgn}} {
                set first [tcl::mathfunc::min {*}[lmap bus [dict get $stacks($name) buses] {
                    expr {[lindex $bus 0] eq $net ? [lindex $bus 1] : 1e9}}]]
                dict set extend $net [list [expr {$first - 1.0}] $first]
            } elseif {$net in $ports || [dict exists $channel $net]} {
                dict set extend $net [list $bottom $bottom]
            }
        }
        dict set extend $rail [list $bottom $bar]
        dict set extend vssa [list $bottom $plate]
        foreach cap [dict get $stacks($name) caps] {
            dict set extend [dict get $cap node] [list [dict get $cap link] [dict get $cap link]]
        }
        set trunks_$name [spine $name $extend [dict get {
            p {xp 1 sgp 1 bufp.vg 1 vssa -1} n {xn -1 sgn -1 bufn.vg -1 vssa 1}} $name]]
        set trunks [set trunks_$name]
        via3 [lindex [dict get $trunks $rail] 0] $bar

        # The ground track meets the bank's strip through a pad over 3 um
        # wide, outside the spine, so that it joins as large metal wherever
        # a gap between the bank's columns falls (met3.3c).
        set x [lindex [dict get $trunks vssa] 0]
        set out [expr {$name eq "p" ? -1 : 1}]
        rect m3 [expr {$x - $out*0.2}] [expr {$plate - 3.6}] [expr {$x + $out*3.4}] $plate

        # Capacitors of the follower: top plates over met4 across the spine,
        # bottom plates on met3 to the ground track at their edge of it.
        foreach cap [dict get $stacks($name) caps] {
            set x [lindex [dict get $trunks [dict get $cap node]] 0]
            set link [dict get $cap link]
            via3 $x $link
            hline m4 $link $x [dict get $cap x] 0.6
            vline m4 [dict get $cap x] [expr {$link - 0.3}] [dict get $cap y] 0.6
            set ground [dict get $cap ground]
            rect m3 [lindex [dict get $trunks vssa] 0] [expr {$ground - 0.5}] \
                [dict get $cap edge] [expr {$ground + 0.5}]
        }
    }
    dict for {net y} $channel {
        set x0 [lindex [dict get $trunks_p $net] 0]
        set x1 [lindex [dict get $trunks_n $net] 0]
        hline m2 $y [expr {$x0 - 0.2}] [expr {$x1 + 0.2}]
        via2 $x0 $y
        via2 $x1 $y
    }

    # labels on the lower ends of the trunks
    foreach net $ports {
        lassign [dict get [expr {[dict exists $trunks_p $net] ? $trunks_p : $trunks_n}] $net] x y
        box values [grid [expr {$x - 0.2}]] [grid $y] [grid [expr {$x + 0.2}]] [grid [expr {$y + 0.4}]]
        label $net c m3
    }

    set result {}
    foreach name {p n} {
        dict set result $name [list [expr {[dict get $stacks($name) tracks]*$track_pitch/2.0 + 1.0}] \
            [dict get $stacks($name) reach]]
    }
    return $result
}

# A first drawing with a wide spine measures the tracks and rows, so that
# the second can size each spine to its tracks.
proc ::refnet::build {} {
    variable output
    drc off
    snap internal
    units microns
    set sizes [draw plan {p {40.0 0.0} n {40.0 0.0}}]
    draw refnet $sizes
    cellname delete plan

    select top cell
    puts "refnet: [box width] x [box height] um"
    file mkdir [file dirname $output]
    gds write $output
}

if {[catch {::refnet::build} problem]} {
    puts stderr "refnet: $problem\n$::errorInfo"
    exit 1
}
quit -noprompt
