#------------------------------------------------------------------------------
# generated.test   Committed generated files against their generators
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test cdac-current {spice/cdac.spice is what scripts/gen_cdac.tcl writes} {
    set fresh [exec tclsh [file join $root scripts gen_cdac.tcl]]
    expr {[string trimright $fresh] eq [string trimright [read_text [file join $root spice cdac.spice]]]}
} 1

test cdac-units {each side has exactly 512 unit capacitors} {
    set text [read_text [file join $root spice cdac.spice]]
    list [regexp -all -line {^Xc_p\S+ topp } $text] [regexp -all -line {^Xc_n\S+ topn } $text]
} {512 512}

cleanupTests
