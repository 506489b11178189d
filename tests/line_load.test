# Tests of the SC line loads

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools line_load.tcl]

proc case_text {name} {
    figures::read_file [file join $::here cases $name] test
}

proc case_totals {name} {
    line_load::totals [line_load::parse [case_text $name]]
}

test line_load-1.1 {scale suffixes and plain exponents read alike} -body {
    lmap text {11f 1.0e-14 0.6u 2MEG} {format %g [line_load::number $text]}
} -result {1.1e-14 1e-14 6e-07 2e+06}

test line_load-1.2 {gate, wire and coupling of one line, in fF} -body {
    set entry [dict get [case_totals line_load_run.spice] a4o]
    lmap part {gates gate wire coupling total} {
        format %.2f [expr {[dict get $entry $part] * ($part eq "gates" ? 1 : 1e15)}]
    }
} -result {1.00 1.97 10.50 20.00 32.47}

test line_load-1.3 {the complement's coupling is counted on both lines} -body {
    set totals [case_totals line_load_run.spice]
    expr {[dict get $totals a2o coupling] == [dict get $totals a2o_b coupling]}
} -result 1

test line_load-1.4 {the largest line is found} -body {
    line_load::largest [case_totals line_load_run.spice]
} -result a4o

test line_load-1.5 {the include file carries ground and pair capacitors} -body {
    set totals [case_totals line_load_run.spice]
    lsearch -all -inline -regexp [split [line_load::include $totals a4o case] \n] {^c}
} -result {{cline_ph ph 0 12.47f} {cline_phb phb 0 12.47f} {cline_pair ph phb 20.00f}}

test line_load-2.1 {a missing netlist fails} -body {
    line_load::main [list [file join $here cases line_load_none.spice]]
} -returnCodes error -match glob -result {line_load: *line_load_none.spice is missing}

test line_load-2.2 {a garbled capacitor value fails} -body {
    case_totals line_load_garbled.spice
} -returnCodes error -result {line_load: 'fifteen' is not a number}

test line_load-2.3 {a netlist cut off before .ends fails} -body {
    set text [case_text line_load_run.spice]
    line_load::parse [string range $text 0 [string first ".ends" $text]-1]
} -returnCodes error -result {line_load: no .ends line}

test line_load-2.4 {a line that drives no gate fails} -body {
    set text [case_text line_load_run.spice]
    line_load::parse [regsub -line {^X\S+ vg scm .*$} $text ""]
} -returnCodes error -result {line_load: line scm drives no gate}

test line_load-2.5 {a line missing from the ports fails} -body {
    set text [case_text line_load_run.spice]
    line_load::parse [string map {" a4o_b\n" "\n"} $text]
} -returnCodes error -result {line_load: line a4o_b is not a port of the subcircuit}

test line_load-2.6 {an unknown card fails} -body {
    set text [case_text line_load_run.spice]
    line_load::parse [string map {".ends" "L1 a b 1n\n.ends"} $text]
} -returnCodes error -result {line_load: card not understood: L1 a b 1n}

cleanupTests
