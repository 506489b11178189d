#!/usr/bin/env tclsh
# Whole circuit with the routed line delays

proc fail {message} {
    puts stderr "routed_delays: $message"
    exit 1
}

proc run {args} {
    puts "routed_delays: $args"
    if {[catch {exec {*}$args >@stdout 2>@1} message]} {
        fail "'[join $args]' failed: $message"
    }
}

source [file join [file dirname [file normalize [info script]]] line_delays.tcl]

if {[llength $argv] != 1} {
    fail "usage: tclsh tools/routed_delays.tcl LINE_DELAYS"
}
if {[catch {line_delays::from_file [file normalize [lindex $argv 0]]} delays]} {
    fail $delays
}
puts "routed_delays: [dict size $delays] line delays"

# Copy the working tree, then delay the lines in the copy's sequencer level
set root [pwd]
set copy [file join $root build routed_delays]
file delete -force $copy
file mkdir $copy
foreach path [split [string trim [exec git ls-files -co --exclude-standard]] \n] {
    if {![file exists $path]} continue
    file mkdir [file join $copy [file dirname $path]]
    file copy $path [file join $copy $path]
}
cd $copy
set channel [open spice/sequencer.spice]
set text [read $channel]
close $channel
if {[catch {line_delays::delay_level $text $delays} level]} {
    fail $level
}
set channel [open spice/sequencer.spice w]
puts -nonewline $channel $level
close $channel

# Build the copy and run the product bench once at ss_cold
run make all
run signoff sim signoff/vtmon.toml extract_product --corner ss_cold --samples 0 --out build/signoff/routed
puts "routed_delays: done, extract_product at ss_cold in $copy"
