#!/usr/bin/env tclsh
# Subtractor bench post-processing

source [file join [file dirname [file normalize [info script]]] strobe.tcl]

namespace eval subtractor {
    # Largest step between the source and vg at a strobe, in volts
    variable vg_tolerance 0.005

    # Strobe k must come late in phase 6 of the k-th frame from the first
    # calibration frame's start, in frames. The next stage samples 0.5 us
    # before the frame ends (0.917 frames), and the phase's first edge
    # would come at 0.833.
    variable strobe_earliest 0.9
    variable strobe_latest 1.0

    # A bottom-plate gap's window must open 150 to 300 ns after its search
    # starts (the gap itself starts 250 ns after it) and last 150 to 300 ns
    variable gap_least 150e-9
    variable gap_most 300e-9
}

proc subtractor::fail {message} {
    return -code error "subtractor: $message"
}

# Name a level by its value to 0.1 V, as in 0p4 for 0.4 V
proc subtractor::label {level} {
    return [string map {. p} [format %.1f $level]]
}

# Collect vout - vg at every strobe as a list of {label error} pairs.
# Strobe k must lie late in phase 6 of the k-th frame from the first
# calibration frame on, vg must have followed the source, and no level may
# appear twice.
proc subtractor::errors {figures} {
    variable vg_tolerance
    variable strobe_earliest
    variable strobe_latest
    set count [strobe::figure $figures strobe_count]
    if {$count != int($count) || $count < 1} {
        fail "strobe_count $count is not a positive whole number"
    }
    set result {}
    set seen {}
    for {set k 1} {$k <= int($count)} {incr k} {
        set vout [strobe::figure $figures vout_s$k]
        set vg [strobe::figure $figures vg_s$k]
        set level [strobe::figure $figures level_s$k]
        set frames [strobe::figure $figures frames_s$k]
        set place [expr {$frames - ($k - 1)}]
        if {$place <= $strobe_earliest || $place >= $strobe_latest} {
            fail [format "strobe %d came %.3f frames after the first calibration frame began, outside %.1f to %.1f" \
                    $k $frames [expr {$k - 1 + $strobe_earliest}] [expr {$k - 1 + $strobe_latest}]]
        }
        if {abs($vg - $level) > $vg_tolerance} {
            fail "strobe $k saw vg = $vg V against the level $level V"
        }
        set name [label $level]
        if {$name in $seen} {
            fail "level $name V was strobed twice"
        }
        lappend seen $name
        lappend result [list $name [expr {$vout - $vg}]]
    }
    return $result
}

# Collect vout's drift through every bottom-plate gap, in volts. Each gap
# gives its rise and fall from vout at the reset opening, and the one of
# larger magnitude is kept with its sign. The deck measures two gaps a strobe.
proc subtractor::gap_drifts {figures} {
    variable gap_least
    variable gap_most
    set strobes [strobe::figure $figures strobe_count]
    set count [strobe::figure $figures gap_count]
    if {$count != 2 * $strobes} {
        fail "gap_count $count is not two a strobe ($strobes strobes)"
    }
    set result {}
    for {set g 1} {$g <= int($count)} {incr g} {
        set up [strobe::figure $figures gap_up_g$g]
        set down [strobe::figure $figures gap_down_g$g]
        foreach name {offset span} what {"opens after" "lasts"} {
            set value [strobe::figure $figures gap_${name}_g$g]
            if {$value < $gap_least || $value > $gap_most} {
                fail [format "gap %d %s %.1f ns, outside %.0f to %.0f ns" \
                        $g $what [expr {1e9 * $value}] \
                        [expr {1e9 * $gap_least}] [expr {1e9 * $gap_most}]]
            }
        }
        if {$up < 0 || $down > 0} {
            fail "gap $g has a rise of $up V and a fall of $down V"
        }
        lappend result [expr {abs($down) > abs($up) ? $down : $up}]
    }
    return $result
}

# Pick the error of largest magnitude from a list of {label error} pairs
proc subtractor::worst {errors} {
    if {[llength $errors] == 0} {
        fail "no levels to judge"
    }
    set values {}
    foreach pair $errors {
        lappend values [lindex $pair 1]
    }
    return [strobe::largest_magnitude $values]
}

proc subtractor::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set"
    }
    set figures [strobe::read_figures [file join $::env(SIGNOFF_DIR) run.log]]
    set errors [errors $figures]
    set drifts [gap_drifts $figures]

    # Print the figures, naming the view of the core
    puts "subtractor_post: figures from [strobe::core_view $::env(SIGNOFF_DIR)], vout - vg at each level"
    foreach pair $errors {
        lassign $pair name error
        puts [format "error_%s_mv = %.4f" $name [expr {1000.0 * $error}]]
    }
    puts [format "error_mv = %.4f" [expr {1000.0 * [worst $errors]}]]
    puts [format "gap_drift_mv = %.4f" [expr {1000.0 * [strobe::largest_magnitude $drifts]}]]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch subtractor::main message]} {
        puts stderr $message
        exit 1
    }
}
