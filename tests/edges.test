# Tests of the switch edge order measurements

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools edges.tcl]

proc case_figures {name} {
    strobe::read_figures [file join $::here cases $name]
}

test edges-1.1 {the least spacing is found in the second gap} -body {
    format %.2f [expr {1e9 * [edges::spacing_min [case_figures edges_run.log]]}]
} -result 3.10

test edges-1.2 {the least spacing is found in the first gap} -body {
    set figures [case_figures edges_run.log]
    dict set figures edge2_g1 2.6120e-07
    format %.2f [expr {1e9 * [edges::spacing_min $figures]}]
} -result 0.20

test edges-1.3 {the least spacing is the last one} -body {
    set figures [case_figures edges_run.log]
    dict set figures edge5_g2 2.7220e-07
    format %.2f [expr {1e9 * [edges::spacing_min $figures]}]
} -result 0.90

test edges-1.4 {two swapped edges give a negative spacing} -body {
    set figures [case_figures edges_run.log]
    dict set figures edge3_g1 2.6450e-07
    dict set figures edge2_g1 2.6820e-07
    format %.2f [expr {1e9 * [edges::spacing_min $figures]}]
} -result -3.70

test edges-1.5 {a garbled edge fails as missing} -body {
    edges::spacing_min [case_figures edges_garbled.log]
} -returnCodes error -result "strobe: the run printed no figure edge4_g2"

test edges-1.6 {a missing edge fails} -body {
    set figures [case_figures edges_run.log]
    dict unset figures edge1_g1
    edges::spacing_min $figures
} -returnCodes error -result "strobe: the run printed no figure edge1_g1"

test edges-2.1 {the vg step keeps the larger change with its sign} -body {
    edges::vg_step [case_figures edges_run.log]
} -result -0.00031

test edges-2.2 {the larger vg change is a rise in the last gap} -body {
    set figures [case_figures edges_run.log]
    dict set figures vg_up_g2 0.0005
    edges::vg_step $figures
} -result 0.0005

test edges-2.3 {the larger vg change is a rise in the first gap} -body {
    set figures [case_figures edges_run.log]
    dict set figures vg_up_g1 0.0005
    edges::vg_step $figures
} -result 0.0005

test edges-2.4 {a missing vg change fails} -body {
    set figures [case_figures edges_run.log]
    dict unset figures vg_down_g2
    edges::vg_step $figures
} -returnCodes error -result "strobe: the run printed no figure vg_down_g2"

test edges-2.5 {a rise below vg at the opening fails} -body {
    set figures [case_figures edges_run.log]
    dict set figures vg_up_g1 -0.0001
    edges::vg_step $figures
} -returnCodes error -result "edges: gap 1 has a rise of -0.0001 V and a fall of -0.00031 V"

cleanupTests
