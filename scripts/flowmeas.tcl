#------------------------------------------------------------------------------
# flowmeas.tcl   Figures of the logic flow from its reports
#------------------------------------------------------------------------------
package provide flowmeas 1.0

namespace eval ::flowmeas {}

proc ::flowmeas::read_report {path} {
    if {![file readable $path]} {
        error "flowmeas: no report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::flowmeas::number {what text} {
    if {![string is double -strict $text]} {
        error "flowmeas: $what reads '$text', not a number"
    }
    return $text
}

#------------------------------------------------------------------------------
# timing
#------------------------------------------------------------------------------
# report_worst_slack of OpenSTA, kind max (setup) or min (hold)
proc ::flowmeas::slack {text kind} {
    if {$kind ni {max min}} {
        error "flowmeas: slack kind '$kind' is not max or min"
    }
    set found [regexp -all -inline -line "^\\s*worst slack $kind\\s+(\\S+)\\s*$" $text]
    if {[llength $found] == 0} {
        error "flowmeas: no 'worst slack $kind' line"
    }
    if {[llength $found] > 2} {
        error "flowmeas: more than one 'worst slack $kind' line"
    }
    return [number "worst slack $kind" [lindex $found 1]]
}

# The worst of several corner reports, each a dict of name and text.
proc ::flowmeas::worst_slack {reports kind} {
    if {[dict size $reports] == 0} {
        error "flowmeas: no corner reports"
    }
    set worst {}
    set where {}
    dict for {corner text} $reports {
        if {[catch {slack $text $kind} value]} {
            error "flowmeas: $corner: $value"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
            set where $corner
        }
    }
    return [list $worst $where]
}

#------------------------------------------------------------------------------
# routing
#------------------------------------------------------------------------------
# The detailed router logs a count after every iteration, and the last one
# stands.
proc ::flowmeas::drc_violations {text} {
    set found [regexp -all -inline -line \
        {\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$} $text]
    if {[llength $found] == 0} {
        error "flowmeas: no 'Number of violations' line in the route log"
    }
    set value [lindex $found end]
    if {![string is integer -strict $value] || $value < 0} {
        error "flowmeas: route violations read '$value'"
    }
    if {![regexp {\[INFO DRT-0198\] Complete detail routing} $text]} {
        error "flowmeas: detailed routing did not complete"
    }
    return $value
}

#------------------------------------------------------------------------------
# area and power
#------------------------------------------------------------------------------
# report_design_area of the final step, the last one in the log
proc ::flowmeas::cell_area {text} {
    set found [regexp -all -inline -line \
        {^Design area (\S+) um\^2 (\S+)% utilization\.\s*$} $text]
    if {[llength $found] == 0} {
        error "flowmeas: no 'Design area' line"
    }
    return [number "design area" [lindex $found end-1]]
}

# total of report_power, W
proc ::flowmeas::total_power {text} {
    set found [regexp -all -inline -line \
        {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$} $text]
    if {[llength $found] != 5} {
        error "flowmeas: no single 'Total' line in the power report"
    }
    return [number "total power" [lindex $found 4]]
}
