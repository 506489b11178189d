# Tests of the unequal-input records table

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools core_unequal.tcl]

proc case_text {} {
    strobe::read_log [file join $::here cases core_unequal_run.log]
}

# Write a signoff sim folder holding one run log per corner
proc make_runs {folder logs} {
    file delete -force $folder
    foreach {corner text} $logs {
        set path [file join $folder spec subtractor $corner]
        file mkdir $path
        set channel [open [file join $path run.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc rounded {rows} {
    set result {}
    foreach row [lrange $rows 0 1] {
        lassign $row name fast slow vgs1 ideal
        lappend result $name [format %.4f $fast] [format %.4f $slow] [format %.2f $vgs1] [format %.2f $ideal]
    }
    return $result
}

set work [makeDirectory unequal_runs]

test unequal-1.1 {levels step from 0.4 V so that VGS2 ends at 1.0 V} -body {
    set result {}
    foreach level [core::sweep 0.3] {
        lappend result [format %.3f $level]
    }
    set result
} -result {0.400 0.450 0.500 0.550 0.600 0.650 0.700}

test unequal-1.2 {errors are taken against 2 VGS1 - VGS2} -body {
    rounded [core::errors [strobe::read_figures [file join $here cases core_unequal_run.log]]]
} -result {0p40 -0.0003 0.0027 0.40 0.28 0p48 -0.0008 0.0019 0.48 0.36}

test unequal-1.3 {VGS2 that did not step by VGS2 - VGS1 fails} -body {
    core::errors [dict replace [strobe::read_figures [file join $here cases core_unequal_run.log]] vg2_slow_s3 0.56]
} -returnCodes error -result "core: strobe 3 saw VGS2 = 0.56 V (slow) against VGS1 = 0.559999 V and a step of 0.12 V"

test unequal-2.1 {the table has a line for every level} -body {
    set folder [make_runs [file join $work one] [list tt_dvgs_0.12 [case_text]]]
    set lines [unequal::table [list $folder]]
    list [llength $lines] [lindex $lines 1]
} -result {8 {tt_dvgs_0.12                  0.120  0.400  0.520   0.2800   -0.3469   +2.6850}}

test unequal-2.2 {slopes come from each two neighbouring steps} -body {
    unequal::slopes {tt_vgs1_0p40 {{0.3 0.0028} {0.12 0.001} {0 0.0004}} ff_hot_vgs1_0p40 {{0.12 0.002}}}
} -result {{slope_tt_vgs1_0p40_0p00_0p12_mv_per_v = 5.000} {slope_tt_vgs1_0p40_0p12_0p30_mv_per_v = 10.000}}

test unequal-2.3 {two runs of one step at a corner fail} -body {
    set folder [make_runs [file join $work twice] [list tt_dvgs_0.12 [case_text]]]
    unequal::table [list $folder $folder]
} -returnCodes error -result "core_unequal: the runs at tt_vgs1_0p40 share one VGS2 - VGS1 of 0.12 V"

test unequal-3.1 {a missing run folder fails} -body {
    unequal::table [list [file join $work absent]]
} -returnCodes error -match glob -result "core_unequal: no run folder *absent"

test unequal-3.2 {a folder with no runs fails} -body {
    file mkdir [file join $work empty]
    unequal::table [list [file join $work empty]]
} -returnCodes error -match glob -result "core_unequal: no subtractor runs under *empty"

test unequal-3.3 {a level missing from the run log fails} -body {
    regsub -line {^vout_fast_s4 = .*$} [case_text] "" text
    unequal::table [list [make_runs [file join $work missing] [list tt_dvgs_0.12 $text]]]
} -returnCodes error -result "strobe: the run printed no figure vout_fast_s4"

test unequal-3.4 {a garbled figure fails} -body {
    regsub -line {^vg2_fast_s5 = .*$} [case_text] "vg2_fast_s5 = 0.6x8" text
    unequal::table [list [make_runs [file join $work garbled] [list ss_cold_dvgs_0.12 $text]]]
} -returnCodes error -result "core: figure vg2_fast_s5 = '0.6x8' is not a number"

test unequal-3.5 {a run whose step disagrees with its levels fails} -body {
    regsub -line {^dvgs_v = .*$} [case_text] "dvgs_v = 0" text
    unequal::table [list [make_runs [file join $work equal] [list tt_dvgs_0 $text]]]
} -returnCodes error -result "core: strobe 1 (fast) printed an error of -0.3469 mV where vout - (2 VGS1 - VGS2) is -120.3490 mV"

test unequal-3.7 {a step that takes VGS2 past the sweep fails} -body {
    regsub -line {^v_low_v = .*$} [case_text] "v_low_v = 0.9" text
    unequal::table [list [make_runs [file join $work high] [list tt_dvgs_0.12 $text]]]
} -returnCodes error -result "core: VGS1 from 0.9 V with VGS2 - VGS1 of 0.12 V is outside the sweep"

test unequal-3.8 {a run that printed no lowest VGS1 fails} -body {
    regsub -line {^v_low_v = .*$} [case_text] "" text
    unequal::table [list [make_runs [file join $work nolow] [list tt_dvgs_0.12 $text]]]
} -returnCodes error -result "strobe: the run printed no figure v_low_v"

test unequal-3.6 {a folder without its run log fails} -body {
    file mkdir [file join $work nolog spec subtractor tt_dvgs_0.3]
    unequal::table [list [file join $work nolog]]
} -returnCodes error -match glob -result "core_unequal: no run.log in *tt_dvgs_0.3"

test unequal-4.1 {the script without arguments fails with its usage} -body {
    set code [catch {exec [info nameofexecutable] [file join $here .. tools core_unequal.tcl] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $code $output
} -result {1 {core_unequal: usage: tclsh tools/core_unequal.tcl OUTPUT FOLDER...}}

removeDirectory unequal_runs
cleanupTests
