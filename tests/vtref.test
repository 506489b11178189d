# Tests of the threshold-voltage reference

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools vtref.tcl]

# Build a sweep, with both bends on its grid, in which sqrt(I) is the line sqrt(k) (V - vt) from ID to
# 4 ID only, and bends to half that slope outside, so that a fit over any
# other range, or with the current off by a factor of 2, gives another vt.
proc bent_sweep {vt root_k id} {
    set v1 [expr {$vt + sqrt($id) / $root_k}]
    set v2 [expr {$vt + sqrt(4.0 * $id) / $root_k}]
    set vgs {}
    set current {}
    set grid [list $v1 $v2]
    for {set k 0} {$k <= 400} {incr k} {
        lappend grid [expr {$vt - 0.05 + 0.002 * $k}]
    }
    foreach v [lsort -real -unique $grid] {
        if {$v < $v1} {
            set root [expr {sqrt($id) - 0.5 * $root_k * ($v1 - $v)}]
        } elseif {$v > $v2} {
            set root [expr {sqrt(4.0 * $id) + 0.5 * $root_k * ($v - $v2)}]
        } else {
            set root [expr {$root_k * ($v - $vt)}]
        }
        if {$root < 0} {
            set root 0.0
        }
        lappend vgs $v
        lappend current [expr {$root * $root}]
    }
    return [list $vgs $current]
}

# Build a square-law sweep, sqrt(I) = sqrt(k) (V - vt), on a grid even in VGS
# from the current low to the current high, both ends set exactly
proc square_sweep {vt root_k low high} {
    set v_low [expr {$vt + sqrt($low) / $root_k}]
    set v_high [expr {$vt + sqrt($high) / $root_k}]
    set steps 200
    set vgs {}
    set current {}
    for {set k 0} {$k <= $steps} {incr k} {
        set v [expr {$v_low + ($v_high - $v_low) * $k / double($steps)}]
        set root [expr {$root_k * ($v - $vt)}]
        lappend vgs $v
        lappend current [expr {$root * $root}]
    }
    lset current 0 $low
    lset current end $high
    return [list $vgs $current]
}

test vtref-1.1 {square law gives its threshold} -body {
    lassign [bent_sweep 0.42 0.01 2.2e-6] vgs current
    format %.6f [dict get [vtref::fit $vgs $current 2.2e-6] vt]
} -result 0.420000

test vtref-1.2 {sweep in falling order gives the same threshold} -body {
    lassign [bent_sweep 0.42 0.01 2.2e-6] vgs current
    format %.6f [dict get [vtref::fit [lreverse $vgs] [lreverse $current] 2.2e-6] vt]
} -result 0.420000

test vtref-1.3 {half the delivered current moves the threshold} -body {
    lassign [bent_sweep 0.42 0.01 2.2e-6] vgs current
    set vt [dict get [vtref::fit $vgs $current 1.1e-6] vt]
    expr {abs($vt - 0.42) > 0.002}
} -result 1

test vtref-1.4 {twice the delivered current moves the threshold} -body {
    lassign [bent_sweep 0.42 0.01 2.2e-6] vgs current
    set vt [dict get [vtref::fit $vgs $current 4.4e-6] vt]
    expr {abs($vt - 0.42) > 0.002}
} -result 1

test vtref-1.5 {threshold keeps its sign} -body {
    lassign [bent_sweep -0.1 0.01 2.2e-6] vgs current
    format %.6f [dict get [vtref::fit $vgs $current 2.2e-6] vt]
} -result -0.100000

test vtref-1.6 {fit range is VGS at ID to VGS at 4 ID} -body {
    lassign [bent_sweep 0.42 0.01 2.2e-6] vgs current
    set fit [vtref::fit $vgs $current 2.2e-6]
    format "%.5f %.5f" [dict get $fit vgs1] [dict get $fit vgs2]
} -result "0.56832 0.71665"

test vtref-2.1 {empty sweep fails} -body {
    vtref::fit {} {} 2e-6
} -returnCodes error -match glob -result "vtref: sweep has 0 points*"

test vtref-2.2 {garbled value fails} -body {
    vtref::fit {0.1 0.2 0.3 abc 0.5 0.6} {1 2 3 4 5 6} 2e-6
} -returnCodes error -match glob -result "*not a finite number: 'abc'"

test vtref-2.3 {unequal lists fail} -body {
    vtref::fit {0.1 0.2 0.3 0.4 0.5} {1 2 3} 2e-6
} -returnCodes error -match glob -result "*5 voltages but 3 currents"

test vtref-2.4 {sweep that never reaches 4 ID fails} -body {
    lassign [bent_sweep 0.42 0.01 2.2e-6] vgs current
    vtref::fit $vgs $current 2e-4
} -returnCodes error -match glob -result "*outside the table*"

test vtref-2.5 {missing sweep file fails} -body {
    vtref::read_sweep [file join [temporaryDirectory] no_such_sweep.txt]
} -returnCodes error -match glob -result "vtref: no sweep file*"

test vtref-2.6 {garbled sweep file fails} -body {
    vtref::read_sweep [file join [file dirname [info script]] cases sweep_garbled.txt]
} -returnCodes error -match glob -result "*line 3: expected 4 columns, found 3"

test vtref-2.7 {sweep file keeps rows from tmin on} -body {
    set sweep [vtref::read_sweep [file join [file dirname [info script]] cases sweep_short.txt] 2e-6]
    dict get $sweep vgs
} -result {0.5 0.6}

test vtref-2.8 {NaN in the sweep fails} -body {
    vtref::fit {0.1 0.2 0.3 0.4 0.5} {1 2 NaN 4 5} 2e-6
} -returnCodes error -match glob -result "*not a finite number: 'NaN'"

test vtref-3.1 {a sweep from 1.5 to 17 uA fits ID = 1.5 uA, at its low end} -body {
    lassign [square_sweep 0.42 0.01 1.5e-6 17e-6] vgs current
    expr {abs([dict get [vtref::fit $vgs $current 1.5e-6] vt] - 0.42) < 1e-6}
} -result 1

test vtref-3.2 {a sweep from 1.5 to 17 uA fits ID = 2.5 uA} -body {
    lassign [square_sweep 0.42 0.01 1.5e-6 17e-6] vgs current
    expr {abs([dict get [vtref::fit $vgs $current 2.5e-6] vt] - 0.42) < 1e-6}
} -result 1

test vtref-3.3 {a sweep from 1.5 to 17 uA fits ID = 4 uA} -body {
    lassign [square_sweep 0.42 0.01 1.5e-6 17e-6] vgs current
    expr {abs([dict get [vtref::fit $vgs $current 4e-6] vt] - 0.42) < 1e-6}
} -result 1

test vtref-3.4 {a sweep that stops at exactly 4 ID fits} -body {
    lassign [square_sweep 0.42 0.01 1.5e-6 10e-6] vgs current
    expr {abs([dict get [vtref::fit $vgs $current 2.5e-6] vt] - 0.42) < 1e-6}
} -result 1

test vtref-3.5 {a sweep that stops at 10 uA fails for ID = 2.6 uA} -body {
    lassign [square_sweep 0.42 0.01 1.5e-6 10e-6] vgs current
    vtref::fit $vgs $current 2.6e-6
} -returnCodes error -result "vtref: the sweep reaches 10.000 uA, below 4 ID = 10.400 uA;\
    4 ID lies outside the table"

test vtref-3.6 {a sweep that starts at 2 uA fails for ID = 1.5 uA} -body {
    lassign [square_sweep 0.42 0.01 2e-6 17e-6] vgs current
    vtref::fit $vgs $current 1.5e-6
} -returnCodes error -result "vtref: the sweep starts at 2.000 uA, above ID = 1.500 uA;\
    ID lies outside the table"

cleanupTests
