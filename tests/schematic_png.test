# Tests of the schematic cropper

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools schematic_png.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set region {-100 -200 2300 480}

# Names of the instances and the anchors of the wires and texts that a crop keeps
proc kept {text} {
    set names {}
    foreach element [schematic_png::elements $text] {
        switch -- [string index $element 0] {
            C { regexp {name=(\S+)} $element -> name; lappend names $name }
            N { lappend names "wire [lrange $element 1 2]" }
            T { lappend names "text [lrange $element 2 3]" }
            default { lappend names [string index $element 0] }
        }
    }
    return $names
}

test schematic_png-1.1 {a crop keeps what lies inside the region and the header} -body {
    kept [schematic_png::crop [schematic_png::read_sheet $cases/sheet_small.sch] $region]
} -result {v G K V S E {text 0 -100} Mkept {wire 20 -30}}

test schematic_png-1.2 {a multi-line instance is kept whole} -body {
    set text [schematic_png::crop [schematic_png::read_sheet $cases/sheet_small.sch] $region]
    regexp {name=Mkept\nl=1u\nw=1u\nng=1\nm=1\nmodel=sg13_hv_nmos\nspiceprefix=X\n\}} $text
} -result 1

test schematic_png-1.3 {a wire whose first end lies outside is dropped} -body {
    set text [schematic_png::crop [schematic_png::read_sheet $cases/sheet_small.sch] $region]
    string match "*N 20 630*" $text
} -result 0

test schematic_png-2.1 {a missing schematic fails} -body {
    schematic_png::read_sheet $cases/sheet_no_such.sch
} -returnCodes error -result "schematic_png: no schematic $cases/sheet_no_such.sch"

test schematic_png-2.2 {unbalanced braces fail} -body {
    schematic_png::crop [schematic_png::read_sheet $cases/sheet_garbled.sch] $region
} -returnCodes error -match glob -result "schematic_png: unbalanced braces near: C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0*"

test schematic_png-2.3 {an instance without coordinates fails} -body {
    schematic_png::crop [schematic_png::read_sheet $cases/sheet_no_coordinates.sch] $region
} -returnCodes error -result "schematic_png: no coordinates in: C {sg13g2_pr/sg13_hv_nmos.sym} left 0 0 0"

test schematic_png-2.4 {a region with no instance fails} -body {
    schematic_png::crop [schematic_png::read_sheet $cases/sheet_small.sch] {5000 5000 6000 6000}
} -returnCodes error -result "schematic_png: no instance inside the region 5000 5000 6000 6000"

cleanupTests
