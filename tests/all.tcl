#------------------------------------------------------------------------------
# all.tcl   Runs every tcltest file of the project
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] {*}$argv
# A failure in any file must fail the run.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {$::failed + $numTests(Failed)}]
}
set ::failed 0
runAllTests
if {$::failed > 0} {
    exit 1
}
