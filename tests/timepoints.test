# Tests of the time-point table

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools timepoints.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases timepoints]

test timepoints-1.1 {a transient run gives its points and the last analysis time} -body {
    timepoints::read_run [file join $cases run spec extract_product tt run.log]
} -result {points 12000 frequency 0 seconds 280.5}

test timepoints-1.2 {an AC run gives frequency points and no time points} -body {
    timepoints::read_run [file join $cases run spec amp_loop tt run.log]
} -result {points 0 frequency 562 seconds 2.25}

test timepoints-1.3 {runs add up by bench, a fault's runs apart} -body {
    set sums [timepoints::sums [file join $cases run]]
    list [dict get $sums extract_product] [dict get $sums amp_loop] \
        [dict get $sums {amp_startup, fault short_c}] [lsort [dict keys $sums]]
} -result {{runs 2 points 13000 frequency 0 seconds 300.0} {runs 1 points 0 frequency 562 seconds 2.25} {runs 1 points 300 frequency 0 seconds 3.0} {amp_loop {amp_startup, fault short_c} extract_product}}

test timepoints-1.4 {the table ends with the sums over every run} -body {
    set table [timepoints::table [list [file join $cases run]]]
    regexp -line {^all\s+4\s+13,300\s+562\s+305.2$} $table
} -result 1

test timepoints-1.5 {thousands are grouped} -body {
    list [timepoints::group 7] [timepoints::group 1000] [timepoints::group 1234567]
} -result {7 1,000 1,234,567}

test timepoints-2.1 {a log without time points fails} -body {
    timepoints::read_run [file join $cases no_points.log]
} -returnCodes error -match glob -result {timepoints: *no_points.log prints no time_points}

test timepoints-2.2 {garbled time points fail} -body {
    timepoints::read_run [file join $cases garbled_points.log]
} -returnCodes error -match glob -result {timepoints: *garbled_points.log gives time_points '12,3O0', not a whole number}

test timepoints-2.3 {time points printed twice fail} -body {
    timepoints::read_run [file join $cases twice_points.log]
} -returnCodes error -match glob -result {timepoints: *twice_points.log prints time_points more than once}

test timepoints-2.4 {a fraction of a time point fails} -body {
    timepoints::read_run [file join $cases fraction_points.log]
} -returnCodes error -match glob -result {timepoints: *fraction_points.log gives time_points '120.5', not a whole number}

test timepoints-2.5 {a log without the analysis time fails} -body {
    timepoints::read_run [file join $cases no_analysis.log]
} -returnCodes error -match glob -result {timepoints: *no_analysis.log prints no total analysis time}

test timepoints-2.6 {a garbled analysis time fails} -body {
    timepoints::read_run [file join $cases garbled_analysis.log]
} -returnCodes error -match glob -result {timepoints: *garbled_analysis.log gives the analysis time 'n/a', not a number}

test timepoints-2.7 {a missing log fails} -body {
    timepoints::read_run [file join $cases no_such.log]
} -returnCodes error -match glob -result {timepoints: no log *no_such.log}

test timepoints-2.8 {a folder without runs fails} -body {
    timepoints::sums [file join $cases run spec amp_loop tt no_such]
} -returnCodes error -match glob -result {timepoints: no sign-off folder *}

test timepoints-2.9 {a run beside a run.sp without its log fails} -body {
    set folder [makeDirectory timepoints_empty]
    file mkdir [file join $folder spec copier tt]
    close [open [file join $folder spec copier tt run.sp] w]
    timepoints::sums $folder
} -returnCodes error -match glob -result {timepoints: no log *copier/tt/run.log}

cleanupTests
