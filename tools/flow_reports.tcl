# Reports of the stock flow

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval flow_reports {
    variable timing_figures {
        setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
        line_skew_slow_ns line_skew_fast_ns
    }
}

# Violations left by the last pass of detailed routing
proc flow_reports::route_violations {text} {
    set count ""
    foreach line [split $text \n] {
        if {![string match "*Number of violations*" $line]} continue
        if {![regexp {Number of violations = (\d+)\.?\s*$} $line -> count]} {
            error "flow_reports: unreadable violation count: [string trim $line]"
        }
    }
    if {$count eq ""} {
        error "flow_reports: the route log has no violation count"
    }
    if {![regexp {Complete detail routing} $text]} {
        error "flow_reports: detailed routing did not complete"
    }
    return $count
}

# Every SPEF object found by the timer
proc flow_reports::spef_complete {text} {
    set missing [regexp -all -line {STA-16(48|50)} $text]
    if {$missing > 0} {
        error "flow_reports: the timer found $missing SPEF nets or pins missing from the design"
    }
    return 1
}

# Slack and skew printed by flow/timing.tcl
proc flow_reports::timing {text} {
    variable timing_figures
    return [figures::read $text $timing_figures]
}
