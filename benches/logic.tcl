#!/usr/bin/env tclsh
# Sequencer testbenches in Icarus

source [file join [file dirname [file normalize [info script]]] .. tools figures.tcl]

set sequencer {rtl/seq_line.sv rtl/seq_late_line.sv rtl/vtmon_seq.sv}

# Files and figures of each bench
set benches [dict create \
    logic [dict create top logic_tb \
        files [list {*}$sequencer rtl/vtmon_model.sv benches/logic_tb.sv] \
        params benches/logic_model.params \
        figures {failures checks ready_cycles}] \
    logic_reset [dict create top logic_reset_tb \
        files [list {*}$sequencer benches/logic_reset_tb.sv] \
        figures {unknown_outputs nonzero_outputs}]]

if {[llength $argv] != 1 || ![dict exists $benches [lindex $argv 0]]} {
    puts stderr "usage: tclsh benches/logic.tcl [join [dict keys $benches] |]"
    exit 2
}
set name [lindex $argv 0]
set bench [dict get $benches $name]

if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join build $name]
}
file mkdir $dir

# Compile
foreach path [dict get $bench files] {
    if {![file exists $path]} {
        puts stderr "$name: $path is missing"
        exit 1
    }
}
set image [file join $dir $name.vvp]
puts "$name: compiling [llength [dict get $bench files]] files"
if {[catch {exec iverilog -g2012 -o $image -s [dict get $bench top] {*}[dict get $bench files] 2>@1} message]} {
    puts stderr "$name: compile failed\n$message"
    exit 1
}

# The model reads model.params from the folder that it runs in
if {[dict exists $bench params]} {
    set params [dict get $bench params]
    if {![file exists $params]} {
        puts stderr "$name: $params is missing"
        exit 1
    }
    file copy -force $params [file join $dir model.params]
}

# Run
set log [file join $dir $name.log]
puts "$name: running"
set start [clock milliseconds]
set here [pwd]
cd $dir
set failed [catch {exec vvp -n [file tail $image] > [file tail $log] 2>@1} message]
cd $here
if {$failed} {
    puts stderr "$name: vvp failed: $message"
    if {![catch {figures::read_file $log $name} text]} {
        puts stderr [join [lrange [split $text \n] end-10 end] \n]
    }
    exit 1
}
puts "$name: ran in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s, log in $log"

# Print the failures and the figures
if {[catch {figures::read_file $log $name} text]} {
    puts stderr $text
    exit 1
}
foreach line [split $text \n] {
    if {[string match "FAIL*" $line] || [string match "  *" $line]} {puts $line}
}
if {[catch {figures::read $text [dict get $bench figures]} found]} {
    puts stderr "$name: $found"
    exit 1
}
dict for {figure value} $found {
    puts "$figure = $value"
}
