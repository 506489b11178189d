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

# Total power of the finished design at each corner, in uW, from the
# report_power section of the finish report
proc flow_reports::power {text} {
    set start [string first "finish report_power" $text]
    if {$start < 0} {
        error "flow_reports: the finish report has no report_power section"
    }
    set found [dict create]
    set corner ""
    foreach line [split [string range $text $start end] \n] {
        if {[regexp {^Corner:\s+(\S+)} $line -> corner]} continue
        if {![string match "Total *" $line] || $corner eq ""} continue
        if {![regexp {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100} $line -> watts]
            || ![string is double -strict $watts]} {
            error "flow_reports: unreadable total power at $corner: [string trim $line]"
        }
        dict set found $corner [format %.1f [expr {$watts * 1e6}]]
        set corner ""
    }
    foreach corner {slow fast} {
        if {![dict exists $found $corner]} {
            error "flow_reports: the power report has no total at $corner"
        }
    }
    return $found
}
