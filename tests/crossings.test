# Tests of the crossings table

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools crossings.tcl]

test crossings-1.1 {limits with both bounds} -body {
    crossings::parse_limits "at least 3, at most 10"
} -result {min 3 max 10}

test crossings-1.2 {an unknown limit stops the table} -body {
    crossings::parse_limits "within 3"
} -returnCodes error -result {crossings: limit 'within 3' is not understood}

test crossings-1.3 {row lines give each row's limits} -body {
    crossings::parse_rows [join {
        "drivers ss_hot: ph_fall_ns=6.1"
        "row driver_static, met on the schematic: 0.13 nA (at most 100) at tt; 2 values from 0.007 to 0.13"
        "row amp_phase_margin, missed on the schematic: 50.1 deg (at least 55) at ss_hot"
    } \n]
} -result {driver_static {max 100} amp_phase_margin {min 55}}

test crossings-1.4 {a row with no figure is a failed run} -body {
    crossings::parse_rows "row copier_ratio_error, failed: no value (at most 2000) at ss_hot"
} -returnCodes error -result {crossings: row copier_ratio_error has no figure (failed)}

test crossings-1.5 {a garbled value stops the table} -body {
    crossings::parse_values "row,where,value,unit,netlist\ncopier_ratio_error,ss_hot,nan?,ppm,schematic"
} -returnCodes error -result {crossings: value 'nan?' of copier_ratio_error at ss_hot is not a number}

test crossings-1.6 {judging marks misses and lists missing runs} -body {
    set crossings::corners {ss_hot ff_wcs}
    set crossings::rows {amp_phase_margin {B4 amplifier amp_loop}}
    set values [crossings::parse_values "row,where,value,unit,netlist\namp_phase_margin,ss_hot,50.1,deg,schematic"]
    lassign [crossings::judge {amp_phase_margin {min 55}} $values] table failures
    list [lindex $table 0 end] [lindex $table 1 end] $failures
} -result {missed {run failed} 1}

test crossings-1.7 {the notes block is replaced, not repeated} -setup {
    set notes [makeFile "Notes\n=====\n" notes.rst]
} -body {
    crossings::write_notes $notes "first"
    crossings::write_notes $notes "second"
    set channel [open $notes]
    set text [read $channel]
    close $channel
    list [regexp -all {crossings table begin} $text] [string match "*second*" $text] [string match "*first*" $text]
} -cleanup {
    removeFile notes.rst
} -result {1 1 0}

test crossings-1.8 {the line load is read from its include} -setup {
    set path [makeFile "* Largest SC line load\n* Largest line a4o: gate 1.97 fF on 1 gate(s), wire 26.43 fF,\n* coupling to its complement 21.59 fF, total 50.00 fF\ncline_ph ph 0 28.41f" load.inc]
} -body {
    crossings::line_load_text $path
} -cleanup {
    removeFile load.inc
} -result {a4o (gate 1.97 fF on 1 gate(s), wire 26.43 fF, coupling to its complement 21.59 fF, total 50.00 fF)}

test crossings-1.9 {a missing line load fails} -body {
    crossings::line_load_text [file join [temporaryDirectory] none.inc]
} -returnCodes error -match glob -result {crossings: no line load *none.inc}

test crossings-1.10 {a garbled line load fails} -setup {
    set path [makeFile "* Largest SC line load\n* Largest line a4o: gate 1.97 fF\n* total fifty fF" load.inc]
} -body {
    crossings::line_load_text $path
} -cleanup {
    removeFile load.inc
} -returnCodes error -match glob -result {crossings: *load.inc gives no total for line a4o}

cleanupTests
