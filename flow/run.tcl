#!/usr/bin/env tclsh
# Sequencer through the stock OpenROAD flow

source [file join [file dirname [file normalize [info script]]] .. tools flow_reports.tcl]

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    set work [file normalize build/flow]
}
if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/Makefile]} {
    puts stderr "flow: FLOW_HOME does not hold the stock flow"
    exit 1
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "flow: $tool is not on the PATH"
        exit 1
    }
}

# Start from an empty build folder, so no stale result is read
file delete -force $work
file mkdir $work
set results [file join $work results ihp-sg13g2 vtmon_seq base]
set logs [file join $work logs ihp-sg13g2 vtmon_seq base]

# Run the flow on two cores
# Yosys's abc hangs where TMPDIR is long, so it is set to /tmp.
puts "flow: stock flow in $work"
set start [clock milliseconds]
set command [list env TMPDIR=/tmp NUM_CORES=2 make -f $env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work]
if {[catch {exec {*}$command > [file join $work make.log] 2>@1} message]} {
    puts stderr "flow: the stock flow failed, see [file join $work make.log]"
    exit 1
}
set minutes [expr {([clock milliseconds] - $start) / 60000.0}]
puts [format "flow: stock flow took %.1f min" $minutes]

# Time the routed design at both corners
puts "flow: timing at slow and fast"
set timing_log [file join $work timing.log]
set env(FLOW_RESULTS) $results
set env(FLOW_SDC) [file join $root flow constraint.sdc]
set env(FLOW_DELAYS) [file join $work line_delays.txt]
set env(FLOW_SPEF) [file join $work 6_final_names.spef]
if {[catch {exec openroad -no_init -exit [file join $root flow timing.tcl] > $timing_log 2>@1} message]} {
    puts stderr "flow: timing failed, see $timing_log"
    exit 1
}

# Read the reports
# A SPEF object that the timer cannot find leaves its net without wire load.
if {[catch {
    flow_reports::spef_complete [figures::read_file $timing_log flow_reports]
    set violations [flow_reports::route_violations [figures::read_file [file join $logs 5_2_route.log] flow_reports]]
    set timing [flow_reports::timing [figures::read_file $timing_log flow_reports]]
    set power [flow_reports::power [figures::read_file [file join $work reports ihp-sg13g2 vtmon_seq base 6_finish.rpt] flow_reports]]
} message]} {
    puts stderr "flow: $message"
    exit 1
}
puts [format "flow_minutes = %.1f" $minutes]
puts "route_violations = $violations"
dict for {name value} $timing {
    puts "$name = $value"
}

# Power at the flow's default switching activity
puts "power_slow_uw = [dict get $power slow]"
puts "power_fast_uw = [dict get $power fast]"
