#!/usr/bin/env tclsh
# Model parameters from the block runs

source [file join [file dirname [file normalize [info script]]] strobe.tcl]

namespace eval model_params {
    # Design values of the sampling capacitors
    variable capacitors {c1_f 0.5e-12 c2_f 0.5e-12 c3_f 0.5e-12 c4_f 0.5e-12}

    # Phases of the copier bench that carry I1 and I2
    variable i1_phases {1 4 5 6}
    variable i2_phases {2 3}
}

proc model_params::fail {message} {
    return -code error "model_params: $message"
}

proc model_params::number {what value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        fail "$what '$value' is not a finite number"
    }
    return [expr {double($value)}]
}

# Read the DUT sweep: rows of current and VGS, rising in both
proc model_params::read_dut {path} {
    set text [strobe::read_log $path]
    set currents {}
    set voltages {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            fail "$path line $line_number is not a current and a voltage: $line"
        }
        lassign $line current voltage
        set current [number "$path line $line_number current" $current]
        set voltage [number "$path line $line_number voltage" $voltage]
        if {[llength $currents] > 0
            && ($current <= [lindex $currents end] || $voltage <= [lindex $voltages end])} {
            fail "$path line $line_number does not rise: $line"
        }
        lappend currents $current
        lappend voltages $voltage
    }
    if {[llength $currents] < 2} {
        fail "$path holds fewer than two points"
    }
    return [list $currents $voltages]
}

# VGS at one current, linear in sqrt(I) between the swept points
proc model_params::vgs_at {dut current} {
    lassign $dut currents voltages
    if {$current < [lindex $currents 0] || $current > [lindex $currents end]} {
        fail "current $current A is outside the DUT sweep"
    }
    set k 1
    while {$k < [llength $currents] - 1 && [lindex $currents $k] < $current} {
        incr k
    }
    set x0 [expr {sqrt([lindex $currents [expr {$k - 1}]])}]
    set x1 [expr {sqrt([lindex $currents $k])}]
    set v0 [lindex $voltages [expr {$k - 1}]]
    set v1 [lindex $voltages $k]
    return [expr {$v0 + ($v1 - $v0) * (sqrt($current) - $x0) / ($x1 - $x0)}]
}

# Copier: the gain from the delivered iref to I1, the ratio error of the
# mean I2 against four mean I1, and the slot delay of the sequencer's taps
proc model_params::copier {figures} {
    variable i1_phases
    variable i2_phases
    set sums {0.0 0.0}
    foreach phases [list $i1_phases $i2_phases] index {0 1} {
        set sum 0.0
        foreach phase $phases {
            set name [expr {$index == 0 ? "i1_p${phase}_ua" : "i2_p${phase}_ua"}]
            set value [number $name [strobe::figure $figures $name]]
            if {$value <= 0} {
                fail "$name is $value, not a positive current"
            }
            set sum [expr {$sum + $value}]
        }
        lset sums $index [expr {$sum / [llength $phases]}]
    }
    lassign $sums i1 i2
    set sink [number isink_ua [strobe::figure $figures isink_ua]]
    set slot [number slot_delay_s [strobe::figure $figures slot_delay_s]]
    if {$sink <= 0 || $slot <= 0} {
        fail "the delivered current ($sink uA) and the slot delay ($slot s) must be positive"
    }
    return [dict create \
        iref_a [expr {1e-6 * $sink}] \
        copier_gain [expr {$i1 / $sink}] \
        copier_ratio_error [expr {($i2 - 4.0 * $i1) / $i2}] \
        i1_a [expr {1e-6 * $i1}] \
        i2_a [expr {1e-6 * $i2}] \
        slot_delay_s $slot]
}

# Subtractor: the error at each pair, and the plane through the three in
# VGS1 and VGS2 - VGS1, taken about the last pair (the operating point)
proc model_params::subtractor {figures} {
    set points {}
    foreach k {1 2 3} {
        set vout [number vout_s$k [strobe::figure $figures vout_s$k]]
        set vgs1 [number vg1_s$k [strobe::figure $figures vg1_s$k]]
        set vgs2 [number vg2_s$k [strobe::figure $figures vg2_s$k]]
        lappend points [list $vgs1 $vgs2 [expr {$vout - (2.0 * $vgs1 - $vgs2)}]]
    }
    lassign [lindex $points 2] ref1 ref2 error
    set rows {}
    foreach point [lrange $points 0 1] {
        lassign $point vgs1 vgs2 value
        lappend rows [list [expr {$vgs1 - $ref1}] [expr {($vgs2 - $vgs1) - ($ref2 - $ref1)}] \
                [expr {$value - $error}]]
    }
    lassign [lindex $rows 0] xa ya ea
    lassign [lindex $rows 1] xb yb eb
    set determinant [expr {$xa * $yb - $xb * $ya}]
    if {abs($determinant) < 1e-6} {
        fail "the three vg pairs do not span VGS1 and VGS2 - VGS1"
    }
    return [dict create \
        sub_error_v $error sub_vgs1_v $ref1 sub_vgs2_v $ref2 \
        sub_slope_common [expr {($ea * $yb - $eb * $ya) / $determinant}] \
        sub_slope_diff [expr {($xa * $eb - $xb * $ea) / $determinant}] \
        sub_pairs $points]
}

# Amplifier: its output in the reset, less vcm, and a time constant from
# three samples 40 ns apart in phase 2, where it settles from the reset
proc model_params::amplifier {figures} {
    set offset [number amp_offset_v [strobe::figure $figures amp_offset_v]]
    foreach k {1 2 3} {
        set v$k [number settle_$k [strobe::figure $figures settle_$k]]
    }
    set first [expr {$v2 - $v1}]
    set second [expr {$v3 - $v2}]
    if {$first == 0 || $second / $first <= 0 || abs($second) >= abs($first)} {
        fail "phase 2 does not settle: steps of $first V and $second V"
    }
    return [dict create amp_offset_v $offset \
        amp_tau_s [expr {40e-9 / log($first / $second)}]]
}

# Gather every parameter of the model from the three runs
proc model_params::collect {dut_path copier_log subtractor_log} {
    variable capacitors
    set dut [read_dut $dut_path]
    set result [copier [strobe::read_figures $copier_log]]
    set result [dict merge $result [subtractor [strobe::read_figures $subtractor_log]]]
    set result [dict merge $result [amplifier [strobe::read_figures $subtractor_log]]]
    lassign $dut currents voltages
    dict set result dut_points [llength $currents]
    set k 0
    foreach current $currents voltage $voltages {
        dict set result dut_current_$k $current
        dict set result dut_vgs_$k $voltage
        incr k
    }
    return [dict merge $result $capacitors]
}

# Write the 'name = value' file that the model reads
proc model_params::write {path parameters header} {
    set channel [open $path w]
    foreach line $header {
        puts $channel "# $line"
    }
    dict for {name value} $parameters {
        if {$name eq "sub_pairs"} {
            continue
        }
        puts $channel [format "%s = %.12g" $name $value]
    }
    close $channel
}
