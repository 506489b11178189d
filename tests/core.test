# Tests of the core bench post-processing

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools core_post.tcl]

proc case_figures {name} {
    strobe::read_figures [file join $::here cases $name]
}

# Run the post script as signoff would on a log of the given text, or on
# no log at all, returning its exit code and output
proc run_text {text {write 1}} {
    set folder [makeDirectory core_run]
    if {$write} {
        set channel [open [file join $folder run.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    set ::env(SIGNOFF_DIR) $folder
    set script [file join $::here .. tools core_post.tcl]
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    removeDirectory core_run
    regsub {\nchild process exited abnormally$} $output "" output
    list $code $output
}

proc case_text {name} {
    strobe::read_log [file join $::here cases $name]
}

proc run_post {name} {
    run_text [case_text $name]
}

proc formatted {errors} {
    set result {}
    foreach row $errors {
        lassign $row name fast slow
        lappend result $name [format %.4f $fast] [format %.4f $slow]
    }
    return $result
}

test core-0.1 {both amplifiers in reset at vcm pass} -body {
    core::check_idle [case_figures core_run.log]
} -result {}

test core-0.2 {an amplifier away from vcm in reset fails} -body {
    core::check_idle [dict replace [case_figures core_run.log] vout_idle_slow_v 0.35]
} -returnCodes error -result "core: vout (slow) sat at 0.35 V in reset before CAL1, against vcm at 0.6 V"

test core-1.1 {levels are named to 0.1 V} -body {
    list [core::label 0.4] [core::label 0.9996] [core::label 0.7012]
} -result {0p4 1p0 0p7}

test core-2.1 {errors are vout - vg in volts for both edges, with their sign} -body {
    formatted [core::errors [case_figures core_run.log]]
} -result {0p4 0.0005 0.0012 0p5 -0.0010 0.0008 0p6 0.0002 -0.0025 0p7 0.0000 0.0006 0p8 0.0003 0.0004 0p9 -0.0004 0.0002 1p0 0.0001 0.0010}

test core-2.2 {worst takes the magnitude of a negative error over both edges} -body {
    format %.4f [core::worst [core::errors [case_figures core_run.log]]]
} -result 0.0025

test core-2.3 {worst of one edge setting} -body {
    set errors [core::errors [case_figures core_run.log]]
    list [format %.4f [core::worst $errors 1]] [format %.4f [core::worst $errors 2]]
} -result {0.0010 0.0025}

test core-3.1 {worst picks the largest, listed first} -body {
    core::worst {{0p4 0.0031 0.0012} {0p5 -0.0007 0.0001}}
} -result 0.0031

test core-3.2 {worst picks the largest, listed last} -body {
    core::worst {{0p4 0.0001 -0.0007} {0p5 0.0012 0.0031}}
} -result 0.0031

test core-3.3 {worst picks a negative largest, listed first} -body {
    core::worst {{0p4 -0.0031 0.0012} {0p5 0.0007 0.0001}}
} -result 0.0031

test core-3.4 {worst picks a negative largest, listed last} -body {
    core::worst {{0p4 0.0001 0.0007} {0p5 0.0012 -0.0031}}
} -result 0.0031

test core-3.5 {no levels fail} -body {
    core::worst {}
} -returnCodes error -result "core: no levels to judge"

test core-4.1 {a strobe outside its frame fails} -body {
    core::errors [dict replace [case_figures core_run.log] frames_s3 2.5]
} -returnCodes error -result "core: strobe 3 came 2.500 frames after CAL1's, not 2"

test core-4.2 {a level out of the sweep's order fails} -body {
    core::errors [dict replace [case_figures core_run.log] level_s2 0.6 vg_fast_s2 0.6 vg_slow_s2 0.6]
} -returnCodes error -result "core: strobe 2 saw the level 0p6 V, not 0p5 V"

test core-4.3 {vg away from its level fails} -body {
    core::errors [dict replace [case_figures core_run.log] vg_slow_s5 0.79]
} -returnCodes error -result "core: strobe 5 saw vg = 0.79 V (slow) against the level 0.8 V"

test core-4.4 {an error that disagrees with vout and vg fails} -body {
    core::errors [dict replace [case_figures core_run.log] error_fast_s6_mv -0.45]
} -returnCodes error -result "core: strobe 6 (fast) printed an error of -0.4500 mV where vout - (2 VGS1 - VGS2) is -0.4000 mV"

test core-4.5 {a short sweep fails} -body {
    core::errors [dict replace [case_figures core_run.log] strobe_count 6]
} -returnCodes error -result "core: strobe_count 6 is not the 7 levels of the sweep"

test core-5.1 {the least step of a gap} -body {
    list [format %.2f [core::gap_steps [case_figures core_run.log] fast]] \
        [format %.2f [core::gap_steps [case_figures core_run.log] slow]]
} -result {3.17 3.10}

test core-5.2 {a reset opening before the vg side of C1 and C2 fails} -body {
    core::gap_steps [dict replace [case_figures core_run.log] gap_free_b_fast_ns 3.0] fast
} -returnCodes error -result "core: fast edges: vg side of C1 and C2 to the reset took -0.17 ns against the 3.17 ns slot"

test core-5.3 {a step far from the slot fails} -body {
    core::gap_steps [dict replace [case_figures core_run.log] gap_a3g_slow_ns 10.0 gap_a4g_slow_ns 10.0] slow
} -returnCodes error -result "core: slow edges: reset to the vg side of C3 and C4 took 3.60 ns against the 3.17 ns slot"

test core-6.1 {the post script prints the figures of a whole run} -body {
    lassign [run_post core_run.log] code output
    list $code [regexp -all -line {^error_(fast|slow)_[01]p[0-9]_mv = } $output] \
        [regexp -inline -line {^error_slow_0p6_mv = .*$} $output] \
        [regexp -inline -line {^error_fast_mv = .*$} $output] \
        [regexp -inline -line {^error_slow_mv = .*$} $output] \
        [regexp -inline -line {^edge_step_min_ns = .*$} $output] \
        [regexp -inline -line {^analysis_s = .*$} $output]
} -result {0 14 {{error_slow_0p6_mv = -2.5000}} {{error_fast_mv = 1.0000}} {{error_slow_mv = 2.5000}} {{edge_step_min_ns = 3.10}} {{analysis_s = 30.3}}}

test core-6.2 {a missing level fails} -body {
    run_post core_missing.log
} -result {1 {strobe: the run printed no figure vout_slow_s4}}

test core-6.3 {a garbled level fails} -body {
    run_post core_garbled.log
} -result {1 {core: figure vout_fast_s2 = '0.49x90' is not a number}}

test core-6.4 {a missing log fails} -match glob -body {
    run_text "" 0
} -result {1 {strobe: no log */run.log}}

test core-6.5 {a deck worst that disagrees with its levels fails} -body {
    run_text [string map {"error_mv = 2.5" "error_mv = 1.2"} [case_text core_run.log]]
} -result {1 {core: the deck's error_mv 1.2000 disagrees with its levels' worst 2.5000}}

test core-6.6 {a run without its analysis time fails} -body {
    run_text [regsub -line {^Total analysis time.*$} [case_text core_run.log] ""]
} -result {1 {strobe: the run printed no total analysis time}}

test core-6.7 {a missing error of one level fails} -body {
    run_text [regsub -line {^error_slow_s7_mv = .*$} [case_text core_run.log] ""]
} -result {1 {strobe: the run printed no figure error_slow_s7_mv}}

test core-6.8 {a run without its time points fails} -body {
    run_text [regsub -line {^time_points = .*$} [case_text core_run.log] ""]
} -result {1 {strobe: the run printed no figure time_points}}

cleanupTests
