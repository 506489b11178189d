#!/usr/bin/env tclsh
# Subtractor bench post-processing

source [file join [file dirname [file normalize [info script]]] strobe.tcl]

namespace eval subtractor {
    # Largest step between the source and vg at a strobe, in volts
    variable vg_tolerance 0.005
}

proc subtractor::fail {message} {
    return -code error "subtractor: $message"
}

# Name a level by its value to 0.1 V, as in 0p4 for 0.4 V
proc subtractor::label {level} {
    return [string map {. p} [format %.1f $level]]
}

# Collect vout - vg at every strobe as a list of {label error} pairs.
# Each strobe must lie in its own frame after ready, vg must have followed
# the source, and no level may appear twice.
proc subtractor::errors {figures} {
    variable vg_tolerance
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
        if {abs($frames - $k) > 0.1} {
            fail "strobe $k came [format %.2f $frames] frames after ready, not $k"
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

    # Print the figures, naming the view of the core
    puts "subtractor_post: figures from [strobe::core_view $::env(SIGNOFF_DIR)], vout - vg at each level"
    foreach pair $errors {
        lassign $pair name error
        puts [format "error_%s_mv = %.4f" $name [expr {1000.0 * $error}]]
    }
    puts [format "error_mv = %.4f" [expr {1000.0 * [worst $errors]}]]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch subtractor::main message]} {
        puts stderr $message
        exit 1
    }
}
