# Tests of the figure reader of the logic benches

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools figures.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set names {failures checks ready_cycles}

test logic-1.1 {a whole run gives its figures} -body {
    set found [figures::from_file [file join $cases logic_run.log] $names]
    list [dict get $found failures] [dict get $found checks] [dict get $found ready_cycles]
} -result {86 1188883 39}

test logic-1.2 {a FAIL line is not read as a figure} -body {
    dict size [figures::from_file [file join $cases logic_run.log] $names]
} -result 3

test logic-2.1 {a missing failures line fails} -body {
    figures::from_file [file join $cases logic_missing.log] $names
} -returnCodes error -result "figures: the log has no line failures"

test logic-2.2 {a garbled failures line fails} -body {
    figures::from_file [file join $cases logic_garbled.log] $names
} -returnCodes error -result "figures: failures = '8x6' is not a number"

test logic-2.3 {a missing log fails} -body {
    figures::from_file [file join $cases no_such.log] $names
} -returnCodes error -match glob -result "figures: */no_such.log is missing"

test logic-2.4 {a figure printed twice fails} -body {
    figures::read "failures = 0\nchecks = 4\nfailures = 1\n" {failures checks}
} -returnCodes error -result "figures: failures is printed more than once"

test logic-2.5 {an empty log fails} -body {
    figures::read "" {unknown_outputs}
} -returnCodes error -result "figures: the log has no line unknown_outputs"

cleanupTests
