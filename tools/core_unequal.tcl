#!/usr/bin/env tclsh
# Core bench with unequal inputs: records table

source [file join [file dirname [file normalize [info script]]] core_post.tcl]

namespace eval unequal {}

proc unequal::fail {message} {
    return -code error "core_unequal: $message"
}

# Find the run log of every corner under one signoff sim folder, as a list
# of {corner path}
proc unequal::runs {folder} {
    if {![file isdirectory $folder]} {
        fail "no run folder $folder"
    }
    set result {}
    foreach path [lsort [glob -nocomplain -directory $folder -type d spec/subtractor/*]] {
        set log [file join $path run.log]
        if {![file isfile $log]} {
            fail "no run.log in $path"
        }
        lappend result [list [file tail $path] $log]
    }
    if {[llength $result] == 0} {
        fail "no subtractor runs under $folder"
    }
    return $result
}

# Read one run: its VGS2 - VGS1, its lowest VGS1 and its rows
# {label fast slow vgs1 ideal}
proc unequal::read_run {path} {
    core::check_garbled $path
    set figures [strobe::read_figures $path]
    lassign [core::inputs $figures] dvgs low
    return [list $dvgs $low [core::errors $figures]]
}

# Table of every level of every run, and the change of the error (the mean
# of both edge settings) with VGS2 - VGS1 at the lowest VGS1, between runs
# of one corner that start from the same VGS1
proc unequal::table {folders} {
    set lines {}
    lappend lines [format "%-28s %6s %6s %6s %8s %9s %9s" run dvgs_v vgs1_v vgs2_v ideal_v fast_mv slow_mv]
    set lowest [dict create]
    foreach folder $folders {
        foreach run [runs $folder] {
            lassign $run name path
            lassign [read_run $path] dvgs low rows
            foreach row $rows {
                lassign $row label fast slow vgs1 ideal
                lappend lines [format "%-28s %6.3f %6.3f %6.3f %8.4f %+9.4f %+9.4f" $name $dvgs \
                        $vgs1 [expr {$vgs1 + $dvgs}] $ideal [expr {1000.0 * $fast}] [expr {1000.0 * $slow}]]
            }
            lassign [lindex $rows 0] label fast slow
            regsub {_(dvgs|v_low)_.*$} $name {} corner
            dict lappend lowest "${corner}_vgs1_[core::label $low 2]" \
                    [list $dvgs [expr {($fast + $slow) / 2.0}]]
        }
    }
    return [concat $lines [slopes $lowest]]
}

# The change of the error with VGS2 - VGS1 at one VGS1, between each two
# neighbouring steps, given as a dict of corner and VGS1 to a list of
# {dvgs error} in volts
proc unequal::slopes {lowest} {
    set lines {}
    dict for {corner points} $lowest {
        set points [lsort -real -index 0 $points]
        foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
            lassign $low d0 e0
            lassign $high d1 e1
            if {$d1 - $d0 < 0.01} {
                fail "the runs at $corner share one VGS2 - VGS1 of $d0 V"
            }
            lappend lines [format "slope_%s_%s_%s_mv_per_v = %.3f" $corner [core::label $d0 2] \
                    [core::label $d1 2] [expr {1000.0 * ($e1 - $e0) / ($d1 - $d0)}]]
        }
    }
    return $lines
}

proc unequal::main {arguments} {
    if {[llength $arguments] < 2} {
        fail "usage: tclsh tools/core_unequal.tcl OUTPUT FOLDER..."
    }
    set lines [table [lrange $arguments 1 end]]
    set channel [open [lindex $arguments 0] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    puts "core_unequal: wrote [lindex $arguments 0]"
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {unequal::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
