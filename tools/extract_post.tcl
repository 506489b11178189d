#!/usr/bin/env tclsh
# Extract bench post-processing

set here [file dirname [file normalize [info script]]]
source [file join $here vtref.tcl]
source [file join $here strobe.tcl]
source [file join $here edges.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "extract_post: SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    set figures [strobe::read_figures [file join $folder run.log]]

    # Collect the trusted strobes: the last one is the final output
    set count [strobe::figure $figures strobe_count]
    set values {}
    set ready_values {}
    for {set k 1} {$k <= $count} {incr k} {
        set vout [strobe::figure $figures vout_s$k]
        lappend values $vout
        if {[strobe::figure $figures ready_s$k] > 0.5} {
            lappend ready_values $vout
        }
    }
    set final [lindex $values end]
    if {[llength $ready_values] == 0} {
        error "extract_post: ready was low at every strobe"
    }
    set ready_error [strobe::worst_deviation $ready_values $final]

    # Fit the reference on the same DUT at the delivered current
    set id [expr {[strobe::figure $figures id_ua] * 1e-6}]
    set t_sweep [strobe::figure $figures sweep_start_s]
    set sweep [vtref::read_sweep [file join $folder sweep.txt] $t_sweep]
    set fit [vtref::fit [dict get $sweep vgs] [dict get $sweep current] $id]
    set vt_ref [dict get $fit vt]
    set two_point [expr {2.0 * [dict get $fit vgs1] - [dict get $fit vgs2]}]
    set floor [expr {$two_point - $vt_ref}]

    # Print the figures, naming the view of the core
    puts "extract_post: figures from [strobe::core_view $folder]"
    puts [format "vt_ext_mv = %.4f" [expr {1000.0 * $final}]]
    puts [format "vt_ref_mv = %.4f" [expr {1000.0 * $vt_ref}]]
    puts [format "error_mv = %.4f" [expr {1000.0 * abs($final - $vt_ref)}]]
    puts [format "ready_error_mv = %.4f" [expr {1000.0 * $ready_error}]]
    puts [format "floor_mv = %.4f" [expr {1000.0 * $floor}]]

    # The circuit's own error, signed: the output against the ideal
    # two-point result of the same DUT at the delivered current
    puts [format "two_point_mv = %.4f" [expr {1000.0 * $two_point}]]
    puts [format "circuit_error_mv = %+.4f" [expr {1000.0 * ($final - $two_point)}]]

    # Print the edge order of the last strobed frame
    puts [format "edge_spacing_min_ns = %.2f" [expr {1e9 * [edges::spacing_min $figures]}]]
    puts [format "vg_gap_step_mv = %.4f" [expr {1000.0 * abs([edges::vg_step $figures])}]]

    # Print the run's analysis time; the deck prints its time points
    puts [format "analysis_s = %.1f" [strobe::analysis_seconds [file join $folder run.log]]]
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
