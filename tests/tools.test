# Tests of the build tools on bad input

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set tclsh [info nameofexecutable]

# Run a command in the project's root; return its exit code and output
proc run {environment args} {
    global root
    set command [list exec env {*}$environment {*}$args 2>@1]
    set code [catch {cd $root; {*}$command} output]
    return [list $code $output]
}

test tools-1.1 {netlister stops on an unknown kit} -body {
    run {KIT=nokit} $tclsh tools/netlist_cell.tcl dut [temporaryDirectory]
} -match glob -result {1 {netlist_cell: kit nokit not found*}}

test tools-1.2 {netlister stops on a missing schematic} -body {
    run {KIT=ihp-sg13g2} $tclsh tools/netlist_cell.tcl no_such_cell [temporaryDirectory]
} -match glob -result {1 {netlist_cell: no xschem/no_such_cell.sch*}}

test tools-1.3 {make stops on an unknown kit} -body {
    lassign [run {} make KIT=nokit netlists] code output
    list $code [string match "*kit nokit not found*" $output]
} -result {1 1}

test tools-1.4 {floor stops on an unknown kit} -body {
    run {KIT=nokit} $tclsh tools/floor.tcl [file join [temporaryDirectory] floor]
} -match glob -result {1 {floor: kit nokit not found*}}

test tools-1.5 {extraction post stops on a missing run log} -body {
    run [list SIGNOFF_DIR=[temporaryDirectory]] $tclsh tools/extract_post.tcl
} -match glob -result {1 {strobe: no log *run.log*}}

test tools-1.6 {netlister stops without PDK_ROOT} -body {
    run {-u PDK_ROOT KIT=ihp-sg13g2} $tclsh tools/netlist_cell.tcl dut [temporaryDirectory]
} -match glob -result {1 {netlist_cell: PDK_ROOT is not set*}}

cleanupTests
