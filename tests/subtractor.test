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
} -returnCodes error -result "subtractor: strobe 3 came 4.00 frames after ready, not 3"

test subtractor-4.6 {a level strobed twice fails} -body {
    set figures [case_figures subtractor_run.log]
    dict set figures level_s2 0.4
    dict set figures vg_s2 0.4
    subtractor::errors $figures
} -returnCodes error -result "subtractor: level 0p4 V was strobed twice"

test subtractor-5.1 {the script prints every level and the worst} -body {
    run_post subtractor_run.log
} -result {0 {subtractor_post: figures from the schematic, vout - vg at each level
error_0p4_mv = 1.2000
error_0p5_mv = -2.5000
error_0p6_mv = 0.3000
error_mv = 2.5000}}

test subtractor-5.2 {the script fails on a garbled log} -body {
    run_post subtractor_garbled.log
} -result {1 {strobe: the run printed no figure vout_s2
child process exited abnormally}}

test subtractor-5.3 {the script fails without its folder} -body {
    subtractor::main
} -returnCodes error -result "subtractor: SIGNOFF_DIR is not set"

cleanupTests
