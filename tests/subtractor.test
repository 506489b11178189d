# Tests of the subtractor post-processing

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools subtractor_post.tcl]

proc case_figures {name} {
    strobe::read_figures [file join $::here cases $name]
}

# Run the post script on a case log as signoff would, returning its output
proc run_post {name} {
    set folder [makeDirectory subtractor_run]
    file copy -force [file join $::here cases $name] [file join $folder run.log]
    set ::env(SIGNOFF_DIR) $folder
    set script [file join $::here .. tools subtractor_post.tcl]
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    removeDirectory subtractor_run
    list $code $output
}

test subtractor-1.1 {levels are named to 0.1 V} -body {
    list [subtractor::label 0.4] [subtractor::label 0.9996] [subtractor::label 0.7012]
} -result {0p4 1p0 0p7}

test subtractor-2.1 {errors are vout - vg in volts, with their sign} -body {
    set result {}
    foreach pair [subtractor::errors [case_figures subtractor_run.log]] {
        lappend result [lindex $pair 0] [format %.4f [lindex $pair 1]]
    }
    set result
} -result {0p4 0.0012 0p5 -0.0025 0p6 0.0003}

test subtractor-2.2 {worst takes the magnitude of a negative error} -body {
    format %.4f [subtractor::worst [subtractor::errors [case_figures subtractor_run.log]]]
} -result 0.0025

test subtractor-3.1 {worst picks the largest, listed first} -body {
    subtractor::worst {{0p4 0.0031} {0p5 0.0012} {0p6 -0.0007}}
} -result 0.0031

test subtractor-3.2 {worst picks the largest, listed last} -body {
    subtractor::worst {{0p4 -0.0007} {0p5 0.0012} {0p6 0.0031}}
} -result 0.0031

test subtractor-3.3 {worst picks a negative largest, listed first} -body {
    subtractor::worst {{0p4 -0.0031} {0p5 0.0012} {0p6 0.0007}}
} -result 0.0031

test subtractor-3.4 {worst picks a negative largest, listed last} -body {
    subtractor::worst {{0p4 0.0007} {0p5 0.0012} {0p6 -0.0031}}
} -result 0.0031

test subtractor-3.5 {no levels fail} -body {
    subtractor::worst {}
} -returnCodes error -result "subtractor: no levels to judge"

test subtractor-3.6 {a garbled error fails} -body {
    subtractor::worst {{0p4 0.0012} {0p5 x}}
} -returnCodes error -result "strobe: value 'x' is not a finite number"

test subtractor-4.1 {a garbled value fails as missing} -body {
    subtractor::errors [case_figures subtractor_garbled.log]
} -returnCodes error -result "strobe: the run printed no figure vout_s2"

test subtractor-4.2 {a missing count fails} -body {
    subtractor::errors [dict create vout_s1 0.4 vg_s1 0.4 level_s1 0.4 frames_s1 1]
} -returnCodes error -result "strobe: the run printed no figure strobe_count"

test subtractor-4.3 {a count of zero fails} -body {
    subtractor::errors [dict create strobe_count 0]
} -returnCodes error -result "subtractor: strobe_count 0 is not a positive whole number"

test subtractor-4.4 {vg away from the source level fails} -body {
    subtractor::errors [case_figures subtractor_vg_off.log]
} -returnCodes error -result "subtractor: strobe 3 saw vg = 0.5000 V against the level 0.6000 V"

test subtractor-4.5 {a strobe in the wrong frame fails} -body {
    subtractor::errors [case_figures subtractor_frame_skipped.log]
} -returnCodes error -result "subtractor: strobe 3 came 3.938 frames after the first calibration frame began, outside 2.9 to 3.0"

test subtractor-4.16 {a strobe at the start of phase 6 fails} -body {
    set figures [case_figures subtractor_run.log]
    dict set figures frames_s2 1.8750
    subtractor::errors $figures
} -returnCodes error -result "subtractor: strobe 2 came 1.875 frames after the first calibration frame began, outside 1.9 to 2.0"

test subtractor-4.17 {a first strobe before the calibration frames fails} -body {
    set figures [case_figures subtractor_run.log]
    dict set figures frames_s1 -0.0625
    subtractor::errors $figures
} -returnCodes error -result "subtractor: strobe 1 came -0.062 frames after the first calibration frame began, outside 0.9 to 1.0"

test subtractor-4.18 {a missing strobe fails} -body {
    set figures [case_figures subtractor_run.log]
    foreach name {vout vg level frames valid} {
        dict unset figures ${name}_s2
    }
    subtractor::errors $figures
} -returnCodes error -result "strobe: the run printed no figure vout_s2"

test subtractor-4.6 {a level strobed twice fails} -body {
    set figures [case_figures subtractor_run.log]
    dict set figures level_s2 0.4
    dict set figures vg_s2 0.4
    subtractor::errors $figures
} -returnCodes error -result "subtractor: level 0p4 V was strobed twice"

test subtractor-4.7 {each gap keeps its larger drift with its sign} -body {
    lmap drift [subtractor::gap_drifts [case_figures subtractor_run.log]] {format %.4f $drift}
} -result {0.0120 -0.0180 0.0090 0.0021 0.0030 -0.0070}

test subtractor-4.8 {a garbled gap figure fails as missing} -body {
    subtractor::gap_drifts [case_figures subtractor_garbled_gap.log]
} -returnCodes error -result "strobe: the run printed no figure gap_down_g4"

test subtractor-4.9 {a missing gap count fails} -body {
    set figures [case_figures subtractor_run.log]
    dict unset figures gap_count
    subtractor::gap_drifts $figures
} -returnCodes error -result "strobe: the run printed no figure gap_count"

test subtractor-4.10 {a gap count that is not two a strobe fails} -body {
    set figures [case_figures subtractor_run.log]
    dict set figures gap_count 5
    subtractor::gap_drifts $figures
} -returnCodes error -result "subtractor: gap_count 5 is not two a strobe (3 strobes)"

test subtractor-4.11 {a window that runs into the next phase fails} -body {
    set figures [case_figures subtractor_run.log]
    dict set figures gap_span_g2 1.245e-06
    subtractor::gap_drifts $figures
} -returnCodes error -result "subtractor: gap 2 lasts 1245.0 ns, outside 150 to 300 ns"

test subtractor-4.12 {a window that opens outside the gap fails} -body {
    set figures [case_figures subtractor_run.log]
    dict set figures gap_offset_g5 1.01e-06
    subtractor::gap_drifts $figures
} -returnCodes error -result "subtractor: gap 5 opens after 1010.0 ns, outside 150 to 300 ns"

test subtractor-4.13 {a rise below vout at the opening fails} -body {
    set figures [case_figures subtractor_run.log]
    dict set figures gap_up_g3 -0.0090
    subtractor::gap_drifts $figures
} -returnCodes error -result "subtractor: gap 3 has a rise of -0.0090 V and a fall of 0 V"

test subtractor-4.14 {the worst drift is a fall, listed first} -body {
    set figures [case_figures subtractor_run.log]
    dict set figures gap_down_g1 -0.0250
    strobe::largest_magnitude [subtractor::gap_drifts $figures]
} -result 0.025

test subtractor-4.15 {the worst drift is a rise, listed last} -body {
    set figures [case_figures subtractor_run.log]
    dict set figures gap_up_g6 0.0250
    strobe::largest_magnitude [subtractor::gap_drifts $figures]
} -result 0.025

test subtractor-5.1 {the script prints every level, the worst and the gap drift} -body {
    run_post subtractor_run.log
} -result {0 {subtractor_post: figures from the schematic, vout - vg at each level
error_0p4_mv = 1.2000
error_0p5_mv = -2.5000
error_0p6_mv = 0.3000
error_mv = 2.5000
gap_drift_mv = 18.0000}}

test subtractor-5.2 {the script fails on a garbled log} -body {
    run_post subtractor_garbled.log
} -result {1 {strobe: the run printed no figure vout_s2
child process exited abnormally}}

test subtractor-5.4 {the script fails on a garbled gap figure} -body {
    run_post subtractor_garbled_gap.log
} -result {1 {strobe: the run printed no figure gap_down_g4
child process exited abnormally}}

test subtractor-5.3 {the script fails without its folder} -body {
    subtractor::main
} -returnCodes error -result "subtractor: SIGNOFF_DIR is not set"

cleanupTests
