#------------------------------------------------------------------------------
# place.tcl   Placement orders, bus slots and netlist reading for the layout
#------------------------------------------------------------------------------
package provide place 1.0

namespace eval ::place {}

proc ::place::Counts {counts} {
    if {[llength $counts] == 0 || [llength $counts] % 2} {
        error "place: counts must be pairs of name and count, got '$counts'"
    }
    set seen {}
    foreach {name count} $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "place: count of $name is not a positive integer: '$count'"
        }
        if {$name in $seen} {
            error "place: $name is given twice"
        }
        lappend seen $name
    }
}

# names by falling count, then by name, so the result is independent of order
proc ::place::Ranked {counts} {
    set pairs {}
    foreach {name count} $counts {
        lappend pairs [list $name $count]
    }
    set pairs [lsort -index 0 $pairs]
    return [lsort -integer -decreasing -index 1 $pairs]
}

#------------------------------------------------------------------------------
# interdigitated order
#------------------------------------------------------------------------------
# Each finger has an ideal place, (k + 0.5) n / count - 0.5, and every slot
# takes the name whose next finger is due first.
proc ::place::interdigitate {counts} {
    Counts $counts
    set total 0
    foreach {name count} $counts {
        incr total $count
    }

    set ranked [Ranked $counts]
    foreach pair $ranked {
        set placed([lindex $pair 0]) 0
    }
    set order {}
    for {set slot 0} {$slot < $total} {incr slot} {
        set best ""
        foreach pair $ranked {
            lassign $pair name count
            if {$placed($name) >= $count} {
                continue
            }
            set due [expr {($placed($name) + 0.5)*$total/double($count) - 0.5}]
            if {$best eq "" || $due < $best_due - 1e-9} {
                set best $name
                set best_due $due
            }
        }
        lappend order $best
        incr placed($best)
    }
    return $order
}

#------------------------------------------------------------------------------
# common-centroid array
#------------------------------------------------------------------------------
# Every cell and its image through the array centre hold the same name, so
# a name with an even count has its centroid exactly at the centre. The odd
# finger of each odd count goes to the middle cell, or else shares a pair
# near the centre with another odd finger, smallest counts nearest. Names in
# inner take, in their order, the free pairs nearest the middle column, so
# their row wiring stays short; the rest are spread in raster order.
proc ::place::centroid {counts rows columns {inner {}}} {
    Counts $counts
    foreach value [list $rows $columns] {
        if {![string is integer -strict $value] || $value < 1} {
            error "place::centroid: rows and columns must be positive integers"
        }
    }
    set cells [expr {$rows*$columns}]
    set total 0
    foreach {name count} $counts {
        incr total $count
        set left($name) $count
    }
    if {$total != $cells} {
        error "place::centroid: $total fingers do not fill $rows x $columns cells"
    }
    foreach name $inner {
        if {![info exists left($name)]} {
            error "place::centroid: inner name $name has no count"
        }
    }

    # pairs by nearness to the middle column, then to the middle row
    set halves {}
    for {set index 0} {$index < $cells/2} {incr index} {
        set row [expr {$index / $columns}]
        set column [expr {$index % $columns}]
        lappend halves [list $index [expr {abs($column - ($columns - 1)/2.0)}] \
            [expr {abs($row - ($rows - 1)/2.0)}]]
    }
    set near {}
    foreach item [lsort -real -index 1 [lsort -real -index 2 $halves]] {
        lappend near [lindex $item 0]
    }
    set grid [lrepeat $cells ""]

    # odd fingers, the smallest counts nearest
    set odd {}
    foreach pair [lreverse [Ranked $counts]] {
        lassign $pair name count
        if {$count % 2} {
            lappend odd $name
            incr left($name) -1
        }
    }
    if {$cells % 2} {
        lset grid [expr {($cells - 1)/2}] [lindex $odd 0]
        set odd [lrange $odd 1 end]
    }
    foreach {first second} $odd {
        set near [lassign $near index]
        lset grid $index $first
        lset grid [expr {$cells - 1 - $index}] $second
    }

    # inner names
    foreach name $inner {
        while {$left($name) > 0} {
            set near [lassign $near index]
            lset grid $index $name
            lset grid [expr {$cells - 1 - $index}] $name
            incr left($name) -2
        }
    }

    # the rest in raster order, spread as evenly as the names allow
    set wanted {}
    foreach {name count} $counts {
        if {$left($name) > 0} {
            lappend wanted $name [expr {$left($name)/2}]
        }
    }
    if {[llength $wanted]} {
        foreach index [lsort -integer $near] name [interdigitate $wanted] {
            lset grid $index $name
            lset grid [expr {$cells - 1 - $index}] $name
        }
    }

    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [lrange $grid [expr {$row*$columns}] [expr {($row + 1)*$columns - 1}]]
    }
    return $result
}

#------------------------------------------------------------------------------
# trunk tracks
#------------------------------------------------------------------------------
# spans: {name low high} each; returns {name track} each, lowest track first.
# Spans that lie apart by more than gap share a track.
proc ::place::tracks {spans {gap 0.0}} {
    set seen {}
    foreach span $spans {
        if {[llength $span] != 3} {
            error "place::tracks: a span must be {name low high}, got '$span'"
        }
        lassign $span name low high
        if {![string is double -strict $low] || ![string is double -strict $high] || $low > $high} {
            error "place::tracks: span of $name runs from '$low' to '$high'"
        }
        if {$name in $seen} {
            error "place::tracks: $name is given twice"
        }
        lappend seen $name
    }

    set ends {}
    set result {}
    foreach span [lsort -real -index 1 [lsort -index 0 $spans]] {
        lassign $span name low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $gap >= $low} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        lappend result [list $name $track]
    }
    return [lsort -index 0 $result]
}

#------------------------------------------------------------------------------
# bus slots
#------------------------------------------------------------------------------
# nets: the nets of a row in order of appearance; last: nets that take the
# slots farthest from the first, one free slot beyond the rest. Returns
# {net slot} each and the number of slots used.
proc ::place::slots {nets last} {
    set first {}
    set late {}
    foreach net $nets {
        if {$net in $first || $net in $late} {
            continue
        }
        if {$net in $last} {
            lappend late $net
        } else {
            lappend first $net
        }
    }
    set result {}
    set slot 0
    foreach net $first {
        lappend result [list $net $slot]
        incr slot
    }
    if {[llength $first] && [llength $late]} {
        incr slot
    }
    foreach net $late {
        lappend result [list $net $slot]
        incr slot
    }
    return [list $result $slot]
}

#------------------------------------------------------------------------------
# subcircuit reading
#------------------------------------------------------------------------------
# Returns a dict with ports and devices, each device a dict of name, model,
# nets and params (lower-case keys, values as written).
proc ::place::subckt {text cell} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "place::subckt: continuation before any line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set ports {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            return [dict create ports $ports devices $devices]
        }
        if {[string index $first 0] ne "x"} {
            error "place::subckt: $cell holds a line that is not an instance: '$line'"
        }
        set nets {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        if {[llength $nets] < 2} {
            error "place::subckt: instance [lindex $words 0] has no model"
        }
        lappend devices [dict create name [lindex $words 0] model [lindex $nets end] \
            nets [lrange $nets 0 end-1] params $params]
    }
    error "place::subckt: no subcircuit $cell"
}
