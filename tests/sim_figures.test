# Tests of the figures that make sim prints

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools sim_figures.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases sim_figures]

test sim_figures-1.1 {the post script's log comes before the run's} -body {
    file tail [sim_figures::log_of [file join $cases post]]
} -result post.log

test sim_figures-1.2 {figures keep the order printed} -body {
    sim_figures::read [file join $cases post post.log]
} -result {vt_ext_mv 282.7720 vt_ref_mv 282.9057 error_mv 0.1337}

test sim_figures-1.3 {a bench without a post script shows its run log's figures} -body {
    sim_figures::show [file join $cases run]
} -match glob -result "figures of *run.log:\n  pm_deg                   6.81e+01\n  time_points              0"

test sim_figures-2.1 {a missing run folder fails} -body {
    sim_figures::show [file join $cases nothing]
} -returnCodes error -match glob -result {sim_figures: run folder *nothing is missing}

test sim_figures-2.2 {a folder without logs fails} -setup {
    set dir [makeDirectory no_logs]
} -body {
    sim_figures::log_of $dir
} -cleanup {
    removeDirectory no_logs
} -returnCodes error -match glob -result {sim_figures: *no_logs holds neither post.log nor run.log}

test sim_figures-2.3 {a garbled figure fails} -body {
    sim_figures::read [file join $cases garbled post.log]
} -returnCodes error -match glob -result {sim_figures: *post.log gives error_mv = 'failed', not a number}

test sim_figures-2.4 {a log with no figure fails} -body {
    sim_figures::read [file join $cases empty run.log]
} -returnCodes error -match glob -result {sim_figures: *run.log prints no figure}

cleanupTests
