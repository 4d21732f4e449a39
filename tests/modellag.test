#------------------------------------------------------------------------------
# modellag.test   Bias lag of the model after a trim change
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts modelsim.tcl]

set cases   [file normalize [file join [file dirname [info script]] cases]]
set typical [file join $cases model_typical.params]
set work    [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] modellag_test_[pid]]
set binary  [::modelsim::build $work]

# copy of the typical set with a trim_lag line added
proc with_lag {name line} {
    set channel [open $::typical r]
    set text [read $channel]
    close $channel
    set path [file join $::work $name.params]
    set channel [open $path w]
    puts -nonewline $channel "$text$line\n"
    close $channel
    return $path
}

proc chosen {params} {
    dict get [::modelsim::run $::binary calibrate $params 2] trim
}

#------------------------------------------------------------------------------
# calibration with a lag
#------------------------------------------------------------------------------
# The typical set settles from code 3 on. The search reaches code 2 from
# code 4, so a lag that is not applied leaves code 4, and a lag that holds
# more current than it should, or for longer, passes code 1 as well.
test lag-absent {without trim_lag the typical set calibrates to code 4} {
    chosen $typical
} 4

test lag-zero {trim_lag 0 keeps the code of the set without the key} {
    chosen [with_lag zero "trim_lag 0"]
} 4

test lag-short {a 1 us lag is caught by the slow conversion and keeps code 4} {
    chosen [with_lag short "trim_lag 1e-6"]
} 4

test lag-long {a 2 us lag passes code 2 falsely and gives code 3} {
    chosen [with_lag long "trim_lag 2e-6"]
} 3

#------------------------------------------------------------------------------
# bad inputs
#------------------------------------------------------------------------------
test lag-negative {a negative trim_lag fails} -body {
    chosen [with_lag negative "trim_lag -1e-6"]
} -returnCodes error -match glob -result {*trim_lag*}

test lag-garbled {a trim_lag without a number fails} -body {
    chosen [with_lag garbled "trim_lag slow"]
} -returnCodes error -match glob -result {*not a name and a number*}

file delete -force $work
cleanupTests
