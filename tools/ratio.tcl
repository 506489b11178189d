#!/usr/bin/env tclsh
# Copier ratio measurement

set here [file dirname [file normalize [info script]]]
source [file join $here strobe.tcl]

namespace eval ratio {
    variable i1_phases {1 4 5 6}
    variable i2_phases {2 3}
}

proc ratio::fail {message} {
    return -code error "ratio: $message"
}

# Every current must be a positive number, in any one unit
proc ratio::check_currents {what values} {
    if {[llength $values] == 0} {
        fail "no $what currents"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            fail "$what current '$value' is not a number"
        }
        if {$value <= 0} {
            fail "$what current $value is not positive"
        }
    }
}

# Worst |(I2 - 4 I1) / I2| in ppm over every pair of an I2 and an I1
proc ratio::worst_ppm {i1_values i2_values} {
    check_currents I1 $i1_values
    check_currents I2 $i2_values
    set errors {}
    foreach i2 $i2_values {
        foreach i1 $i1_values {
            lappend errors [expr {1e6 * (($i2 - 4.0 * $i1) / $i2)}]
        }
    }
    return [strobe::largest_magnitude $errors]
}

# Collect the per-phase DUT currents that the copier bench printed
proc ratio::phase_currents {figures} {
    variable i1_phases
    variable i2_phases
    set i1_values {}
    set i2_values {}
    foreach phase $i1_phases {
        lappend i1_values [strobe::figure $figures i1_p${phase}_ua]
    }
    foreach phase $i2_phases {
        lappend i2_values [strobe::figure $figures i2_p${phase}_ua]
    }
    return [list $i1_values $i2_values]
}

# Worst ratio error of one run's log
proc ratio::from_log {path} {
    lassign [phase_currents [strobe::read_figures $path]] i1_values i2_values
    return [worst_ppm $i1_values $i2_values]
}

proc ratio::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set"
    }
    set log [file join $::env(SIGNOFF_DIR) run.log]
    puts "ratio: reading $log"
    set worst [from_log $log]
    puts "ratio: figures from the schematic"
    puts [format "ratio_ppm = %.2f" $worst]
}

# Run main only as a script, so that the tests can source this file
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch ratio::main message]} {
        puts stderr $message
        exit 1
    }
}
