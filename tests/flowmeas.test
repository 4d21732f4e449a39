#------------------------------------------------------------------------------
# flowmeas.test   Slack, routing, area and power from flow reports
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts flowmeas.tcl]

proc case_text {name} {
    ::flowmeas::read_report [file join [file dirname [info script]] cases $name]
}

#------------------------------------------------------------------------------
# slack
#------------------------------------------------------------------------------
test slack-setup-hold {setup and hold slack are told apart} {
    set text [case_text flow_sta_slow.rpt]
    list [::flowmeas::slack $text max] [::flowmeas::slack $text min]
} {4.43 0.54}

test slack-negative {a violated report keeps its sign} {
    set text [case_text flow_sta_violated.rpt]
    list [::flowmeas::slack $text max] [::flowmeas::slack $text min]
} {-1.75 -0.21}

test worst-slow-first {the lower slack wins, slow corner listed first} {
    set reports [dict create slow [case_text flow_sta_slow.rpt] fast [case_text flow_sta_fast.rpt]]
    list [::flowmeas::worst_slack $reports max] [::flowmeas::worst_slack $reports min]
} {{4.43 slow} {0.15 fast}}

test worst-fast-first {the lower slack wins, fast corner listed first} {
    set reports [dict create fast [case_text flow_sta_fast.rpt] slow [case_text flow_sta_slow.rpt]]
    list [::flowmeas::worst_slack $reports max] [::flowmeas::worst_slack $reports min]
} {{4.43 slow} {0.15 fast}}

test worst-negative {a negative slack beats a positive one} {
    set reports [dict create slow [case_text flow_sta_violated.rpt] fast [case_text flow_sta_fast.rpt]]
    ::flowmeas::worst_slack $reports min
} {-0.21 slow}

test slack-missing {a report without hold slack fails} -body {
    ::flowmeas::slack "worst slack max 4.43\n" min
} -returnCodes error -match glob -result {*no 'worst slack min' line*}

test slack-garbled {a garbled slack fails} -body {
    ::flowmeas::slack "worst slack max 4.4x\nworst slack min 0.5\n" max
} -returnCodes error -match glob -result {*reads '4.4x'*}

test worst-missing-corner {a corner without its report line fails} -body {
    ::flowmeas::worst_slack [dict create slow [case_text flow_sta_slow.rpt] fast ""] max
} -returnCodes error -match glob -result {*fast: *no 'worst slack max' line*}

test report-missing {a missing report fails} -body {
    case_text no_such.rpt
} -returnCodes error -match glob -result {*no report at*}

#------------------------------------------------------------------------------
# routing
#------------------------------------------------------------------------------
test drc-last {the count after the last iteration stands} {
    ::flowmeas::drc_violations [case_text flow_route.log]
} 0

test drc-left {violations left after routing are counted} {
    ::flowmeas::drc_violations [case_text flow_route_left.log]
} 3

test drc-unfinished {a route log cut before completion fails} -body {
    set text [case_text flow_route.log]
    ::flowmeas::drc_violations [string map {{Complete detail routing} {}} $text]
} -returnCodes error -match glob -result {*did not complete*}

test drc-missing {a log without a count fails} -body {
    ::flowmeas::drc_violations "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -match glob -result {*no 'Number of violations' line*}

#------------------------------------------------------------------------------
# area and power
#------------------------------------------------------------------------------
test area-final {the area of the last report stands} {
    ::flowmeas::cell_area [case_text flow_report.log]
} 6641

test area-missing {a log without the area fails} -body {
    ::flowmeas::cell_area "Report metrics stage 6, finish...\n"
} -returnCodes error -match glob -result {*no 'Design area' line*}

test power-total {the total column of the Total row} {
    ::flowmeas::total_power [case_text flow_power.rpt]
} 4.34e-06

test power-two-corners {two Total rows fail} -body {
    set text [case_text flow_power.rpt]
    ::flowmeas::total_power "$text\n$text"
} -returnCodes error -match glob -result {*no single 'Total' line*}

test power-garbled {a garbled total fails} -body {
    ::flowmeas::total_power [string map {4.34e-06 4.34e-0x} [case_text flow_power.rpt]]
} -returnCodes error -match glob -result {*reads '4.34e-0x'*}

cleanupTests
