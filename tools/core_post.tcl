#!/usr/bin/env tclsh
# Core bench post-processing

source [file join [file dirname [file normalize [info script]]] strobe.tcl]

namespace eval core {
    # The sweep: seven levels of VGS1 a frame from the first calibration
    # frame, from the row's 0.4 V or the deck's v_low, up to 1.0 V less
    # VGS2 - VGS1
    variable count 7
    variable level_row 0.4
    variable level_least 0.1
    variable level_high 1.0
    variable level_tolerance 0.001
    variable edges {fast slow}

    # Largest step between the source and vg at a strobe, in volts
    variable vg_tolerance 0.005

    # A strobe may sit this far from its frame, in frames (60 ns)
    variable frame_tolerance 0.01

    # Each step of the bottom-plate gap must lie this close to the bench's
    # slot, and never under the 2 ns that the frame timing asks for, in ns
    variable step_tolerance 0.25
    variable step_least 2.0

    # Before CAL1 each amplifier sits in reset, vout at vcm within this, in volts
    variable idle_tolerance 0.02

    # The deck prints vout and vg to six digits, so vout - vg from them may
    # miss the error it prints in mV by this much, in volts
    variable print_tolerance 1.1e-5

    # The deck's own worst may differ from the printed levels by rounding, in mV
    variable worst_tolerance 0.002
}

proc core::fail {message} {
    return -code error "core: $message"
}

# Fail on a line of a wanted figure whose value is not a number, which
# strobe::read_figures would pass over as if it were missing
proc core::check_garbled {path} {
    set text [strobe::read_log $path]
    set wanted {^(level_s|frames_s|vout_(fast|slow)_s|vg2?_(fast|slow)_s|error_(fast|slow)_s|vout_idle_|vcm_idle_v$|gap_|error_mv$|strobe_count$|slot_ns$|dvgs_v$|v_low_v$|time_points$)}
    foreach {whole name value} [regexp -all -inline -line \
            {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $text] {
        set name [string tolower $name]
        if {[regexp $wanted $name] && ![string is double -strict $value]} {
            fail "figure $name = '$value' is not a number"
        }
    }
}

# Check that both amplifiers hold vcm in reset before the first transfer
proc core::check_idle {figures} {
    variable edges
    variable idle_tolerance
    set vcm [strobe::figure $figures vcm_idle_v]
    foreach edge $edges {
        set vout [strobe::figure $figures vout_idle_${edge}_v]
        if {abs($vout - $vcm) > $idle_tolerance} {
            fail "vout ($edge) sat at $vout V in reset before CAL1, against vcm at $vcm V"
        }
    }
}

# Name a level by its value to 0.1 V, as in 0p4 for 0.4 V, or to 0.01 V
# off the row's sweep, as in 0p48
proc core::label {level {digits 1}} {
    return [string map {. p} [format %.${digits}f $level]]
}

# The sweep's VGS1 levels from low for a VGS2 - VGS1 of dvgs, in volts
proc core::sweep {dvgs {low 0.4}} {
    variable count
    variable level_high
    set step [expr {($level_high - $dvgs - $low) / ($count - 1)}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$low + $k * $step}]
    }
    return $result
}

# VGS2 - VGS1 and the lowest VGS1 of the run, as {dvgs low}; VGS2 must stay
# below the top of the sweep
proc core::inputs {figures} {
    variable level_least
    variable level_high
    set dvgs [strobe::figure $figures dvgs_v]
    set low [strobe::figure $figures v_low_v]
    if {$low < $level_least || $dvgs < 0 || $low + $dvgs >= $level_high} {
        fail "VGS1 from $low V with VGS2 - VGS1 of $dvgs V is outside the sweep"
    }
    return [list $dvgs $low]
}

# Whether the run is the row's own sweep
proc core::row_sweep {dvgs low} {
    variable level_row
    return [expr {$dvgs == 0 && abs($low - $level_row) < 1e-9}]
}

# Collect vout - (2 VGS1 - VGS2) at every strobe as a list of
# {label fast slow vgs1 ideal}, in volts, from the errors that the deck
# prints in mV. VGS1 is vg at the strobe and VGS2 is vg late in phase 3, and
# with equal inputs the ideal output is vg itself. Each strobe must lie in
# its own frame from CAL1 on, vg must have followed the source in both
# copies, each error must agree with the printed vout and vg, and the levels
# must be the sweep's.
proc core::errors {figures} {
    variable count
    variable vg_tolerance
    variable frame_tolerance
    variable print_tolerance
    variable level_tolerance
    lassign [inputs $figures] dvgs low
    set digits [expr {[row_sweep $dvgs $low] ? 1 : 2}]
    set strobes [strobe::figure $figures strobe_count]
    if {$strobes != $count} {
        fail "strobe_count $strobes is not the $count levels of the sweep"
    }
    set result {}
    set k 0
    foreach expected [sweep $dvgs $low] {
        incr k
        set level [strobe::figure $figures level_s$k]
        set frames [strobe::figure $figures frames_s$k]
        if {abs($frames - ($k - 1)) > $frame_tolerance} {
            fail "strobe $k came [format %.3f $frames] frames after CAL1's, not [expr {$k - 1}]"
        }
        set name [label $level $digits]
        if {abs($level - $expected) > $level_tolerance} {
            fail "strobe $k saw the level $name V, not [label $expected $digits] V"
        }
        set pair {}
        foreach edge {fast slow} {
            set vout [strobe::figure $figures vout_${edge}_s$k]
            set vg [strobe::figure $figures vg_${edge}_s$k]
            set error [expr {[strobe::figure $figures error_${edge}_s${k}_mv] / 1000.0}]
            if {abs($vg - $level) > $vg_tolerance} {
                fail "strobe $k saw vg = $vg V ($edge) against the level $level V"
            }
            set ideal $vg
            if {$dvgs != 0} {
                set vg2 [strobe::figure $figures vg2_${edge}_s$k]
                if {abs($vg2 - $vg - $dvgs) > $vg_tolerance} {
                    fail "strobe $k saw VGS2 = $vg2 V ($edge) against VGS1 = $vg V and a step of $dvgs V"
                }
                set ideal [expr {2.0 * $vg - $vg2}]
            }
            if {abs($error - ($vout - $ideal)) > $print_tolerance} {
                fail [format "strobe %d (%s) printed an error of %.4f mV where vout - (2 VGS1 - VGS2) is %.4f mV" \
                        $k $edge [expr {1000.0 * $error}] [expr {1000.0 * ($vout - $ideal)}]]
            }
            lappend pair $error
        }
        lappend result [list $name {*}$pair $level [expr {2.0 * $level - ($level + $dvgs)}]]
    }
    return $result
}

# Pick the error of largest magnitude from a list of {label fast slow},
# over the columns given by index (1 fast, 2 slow)
proc core::worst {errors {columns {1 2}}} {
    if {[llength $errors] == 0} {
        fail "no levels to judge"
    }
    set values {}
    foreach row $errors {
        foreach column $columns {
            lappend values [lindex $row $column]
        }
    }
    return [strobe::largest_magnitude $values]
}

# Check the opening order of the bottom-plate gap of one edge setting and
# return its least step, in ns: the summing side, then the vg side of C1 and
# C2, then the reset, then the vg side of C3 and C4
proc core::gap_steps {figures edge} {
    variable step_tolerance
    variable step_least
    set slot [strobe::figure $figures slot_ns]
    foreach line {a1g a2g free_b a3g a4g} {
        set at($line) [strobe::figure $figures gap_${line}_${edge}_ns]
    }
    set steps [list \
        [list "summing side to a1g" $at(a1g)] \
        [list "summing side to a2g" $at(a2g)] \
        [list "vg side of C1 and C2 to the reset" \
            [expr {$at(free_b) - max($at(a1g), $at(a2g))}]] \
        [list "reset to the vg side of C3 and C4" \
            [expr {min($at(a3g), $at(a4g)) - $at(free_b)}]]]
    set least {}
    foreach step $steps {
        lassign $step what value
        if {$value < $step_least || abs($value - $slot) > $step_tolerance} {
            fail [format "%s edges: %s took %.2f ns against the %.2f ns slot" \
                    $edge $what $value $slot]
        }
        if {$least eq {} || $value < $least} {
            set least $value
        }
    }
    return $least
}

proc core::main {} {
    variable edges
    variable worst_tolerance
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set"
    }
    set path [file join $::env(SIGNOFF_DIR) run.log]
    check_garbled $path
    set figures [strobe::read_figures $path]
    check_idle $figures
    set errors [errors $figures]
    set least {}
    foreach edge $edges {
        set step [gap_steps $figures $edge]
        if {$least eq {} || $step < $least} {
            set least $step
        }
    }
    set worst_mv [expr {1000.0 * [worst $errors]}]
    set deck_mv [strobe::figure $figures error_mv]
    if {abs($deck_mv - $worst_mv) > $worst_tolerance} {
        fail [format "the deck's error_mv %.4f disagrees with its levels' worst %.4f" \
                $deck_mv $worst_mv]
    }
    strobe::figure $figures time_points
    set seconds [strobe::analysis_seconds $path]

    # Print the figures, naming the view of the core, the bench's only cell
    set view [strobe::core_view $::env(SIGNOFF_DIR)]
    if {[string match "the extracted*" $view]} {
        set view "the extracted sc_core layout"
    }
    lassign [core::inputs $figures] dvgs low
    if {[row_sweep $dvgs $low]} {
        puts "core_post: figures from $view, vout - vg at each level and turn-off edge"
    } else {
        puts "core_post: figures from $view, vout - (2 VGS1 - VGS2) at each VGS1 and turn-off edge, VGS2 - VGS1 = $dvgs V"
        puts [format "dvgs_v = %.4f" $dvgs]
        puts [format "v_low_v = %.4f" $low]
        foreach row $errors {
            puts [format "ideal_%s_v = %.4f" [lindex $row 0] [lindex $row 4]]
        }
    }
    foreach row $errors {
        set name [lindex $row 0]
        foreach edge $edges column {1 2} {
            puts [format "error_%s_%s_mv = %.4f" $edge $name \
                    [expr {1000.0 * [lindex $row $column]}]]
        }
    }
    foreach edge $edges column {1 2} {
        puts [format "error_%s_mv = %.4f" $edge \
                [expr {1000.0 * [worst $errors $column]}]]
    }
    puts [format "edge_step_min_ns = %.2f" $least]
    puts [format "analysis_s = %.1f" $seconds]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch core::main message]} {
        puts stderr $message
        exit 1
    }
}
