# Tests of the stock flow's report reader

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools flow_reports.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc route {name} {
    flow_reports::route_violations [figures::read_file [file join $::cases $name] flow_reports]
}

proc timing {name} {
    flow_reports::timing [figures::read_file [file join $::cases $name] flow_reports]
}

test flow-1.1 {the last pass of detailed routing counts} -body {
    route flow_route_run.log
} -result 0

test flow-1.2 {violations left at the end are returned} -body {
    flow_reports::route_violations "Number of violations = 0.\nNumber of violations = 5.\nComplete detail routing.\n"
} -result 5

test flow-1.3 {a routing run that did not complete fails} -body {
    route flow_route_unfinished.log
} -returnCodes error -result "flow_reports: detailed routing did not complete"

test flow-1.4 {a garbled violation count fails} -body {
    route flow_route_garbled.log
} -returnCodes error -result "flow_reports: unreadable violation count: \[INFO DRT-0199\]   Number of violations = many."

test flow-1.5 {a route log with no count fails} -body {
    flow_reports::route_violations "Complete detail routing.\n"
} -returnCodes error -result "flow_reports: the route log has no violation count"

test flow-1.6 {a missing route log fails} -body {
    route no_such.log
} -returnCodes error -match glob -result "flow_reports: */no_such.log is missing"

test flow-2.1 {slack and skew at both corners} -body {
    set found [timing flow_timing_run.log]
    list [dict get $found setup_slack_slow_ns] [dict get $found hold_slack_fast_ns] \
        [dict get $found line_skew_slow_ns] [dict get $found line_skew_fast_ns]
} -result {1.0961 0.1220 0.5962 0.2292}

test flow-2.2 {a missing hold slack fails} -body {
    timing flow_timing_missing.log
} -returnCodes error -result "figures: the log has no line hold_slack_fast_ns"

test flow-2.3 {a garbled slack fails} -body {
    timing flow_timing_garbled.log
} -returnCodes error -result "figures: hold_slack_slow_ns = '-INF' is not a number"

test flow-3.1 {a timing log with every SPEF object found passes} -body {
    flow_reports::spef_complete [figures::read_file [file join $cases flow_timing_run.log] flow_reports]
} -result 1

test flow-3.2 {SPEF nets and pins that the timer cannot find fail} -body {
    flow_reports::spef_complete [figures::read_file [file join $cases flow_timing_spef.log] flow_reports]
} -returnCodes error -result "flow_reports: the timer found 2 SPEF nets or pins missing from the design"

test flow-4.1 {total power at both corners, in uW} -body {
    flow_reports::power [figures::read_file [file join $cases flow_power_run.rpt] flow_reports]
} -result {slow 25.1 fast 37.6}

test flow-4.2 {a garbled total fails} -body {
    flow_reports::power [figures::read_file [file join $cases flow_power_garbled.rpt] flow_reports]
} -returnCodes error -match glob -result {flow_reports: unreadable total power at fast: Total *n/a 100.0%}

test flow-4.3 {a report without the power section fails} -body {
    flow_reports::power [figures::read_file [file join $cases flow_timing_run.log] flow_reports]
} -returnCodes error -result "flow_reports: the finish report has no report_power section"

test flow-4.4 {a missing finish report fails} -body {
    flow_reports::power [figures::read_file [file join $cases no_such.rpt] flow_reports]
} -returnCodes error -match glob -result "flow_reports: */no_such.rpt is missing"

test flow-4.5 {a corner without its total fails} -body {
    flow_reports::power "finish report_power\nCorner: slow\nTotal   1e-06 1e-06 1e-07 2.1e-06 100.0%\n"
} -returnCodes error -result "flow_reports: the power report has no total at fast"

cleanupTests
