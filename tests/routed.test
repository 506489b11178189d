# Tests of the routed line delays

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools line_delays.tcl]

set cases [file join $here cases]

proc level_text {} {
    set channel [open [file join $::here .. spice sequencer.spice]]
    set text [read $channel]
    close $channel
    return $text
}

test routed-1.1 {every line gets its rise and fall delay} -body {
    set delays [line_delays::from_file [file join $cases line_delays_run.txt]]
    list [dict size $delays] [dict get $delays scm] [dict get $delays kp] [dict get $delays sb2]
} -result {41 {1.1861 1.1215} {1.0678 1.0038} {1.0744 1.0144}}

test routed-1.2 {a missing line fails} -body {
    line_delays::from_file [file join $cases line_delays_missing.txt]
} -returnCodes error -match glob -result "line_delays: */line_delays_missing.txt holds 40 of 41 lines"

test routed-1.3 {a garbled delay fails} -body {
    line_delays::from_file [file join $cases line_delays_garbled.txt]
} -returnCodes error -result "line_delays: delay 1.2e of sb\[2\] is not a routed delay in ns"

test routed-1.4 {a missing file fails} -body {
    line_delays::from_file [file join $cases no_such.txt]
} -returnCodes error -match glob -result "line_delays: */no_such.txt is missing; run tclsh flow/run.tcl first"

test routed-1.5 {a delay given in seconds fails} -body {
    set path [makeFile "park 1.0e-9 1.0e-9\n" seconds.txt]
    line_delays::from_file $path
} -cleanup {
    removeFile seconds.txt
} -returnCodes error -result "line_delays: delay 1.0e-9 of park is not a routed delay in ns"

test routed-2.1 {the bridge takes every line from its delay, the status pins stay direct} -body {
    set delays [line_delays::from_file [file join $cases line_delays_run.txt]]
    set level [line_delays::delay_level [level_text] $delays]
    set bridge [lindex [regexp -inline {aline_bridge \[[^\]]*\]} $level] 0]
    list [regexp -all {\md_} $bridge] [regexp -all {\mr_} $bridge] [regexp -all -line {^adelay_} $level]
} -result {3 41 41}

test routed-2.2 {a delay keeps its own rise and fall} -body {
    set delays [line_delays::from_file [file join $cases line_delays_run.txt]]
    set level [line_delays::delay_level [level_text] $delays]
    regexp -inline -line {^\.model delay_free .*$} $level
} -result {{.model delay_free d_buffer rise_delay=1.3729n fall_delay=1.3055n input_load=0}}

test routed-2.3 {the status pins keep their own bridge inputs} -body {
    set delays [line_delays::from_file [file join $cases line_delays_run.txt]]
    set level [line_delays::delay_level [level_text] $delays]
    regexp {d_valid d_ready d_gap \]} $level
} -result 1

test routed-2.4 {a level with no line bridge fails} -body {
    line_delays::delay_level "* empty\n.subckt sequencer a b\n.ends sequencer\n" {scm {1.0 1.0}}
} -returnCodes error -result "line_delays: the sequencer level has no aline_bridge"

cleanupTests
