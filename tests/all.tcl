#!/usr/bin/env tclsh
# Test runner for the tools

package require tcltest
set here [file dirname [file normalize [info script]]]

# Run each test file in a child interpreter and add up its counts
set passed 0
set failed 0
foreach path [lsort [glob -directory $here *.test]] {
    puts "tests: [file tail $path]"
    set output [exec [info nameofexecutable] $path 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "tests: [file tail $path] printed no totals"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "tests: [file tail $path] skipped $skip"
        incr failed $skip
    }
    incr passed $pass
    incr failed $fail
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
