# Switch edge order measurements

source [file join [file dirname [file normalize [info script]]] strobe.tcl]

namespace eval edges {
    # Gaps and ordered edges a gap that the extract deck measures
    variable gap_count 2
    variable edge_count 5
}

proc edges::fail {message} {
    return -code error "edges: $message"
}

# Least time from one ordered edge to the next over every gap, in seconds.
# An edge that comes before its predecessor gives a negative spacing.
proc edges::spacing_min {figures} {
    variable gap_count
    variable edge_count
    set spacings {}
    for {set g 1} {$g <= $gap_count} {incr g} {
        set previous [strobe::figure $figures edge1_g$g]
        for {set n 2} {$n <= $edge_count} {incr n} {
            set edge [strobe::figure $figures edge${n}_g$g]
            lappend spacings [expr {$edge - $previous}]
            set previous $edge
        }
    }
    set least [lindex $spacings 0]
    foreach spacing [lrange $spacings 1 end] {
        if {$spacing < $least} {
            set least $spacing
        }
    }
    return $least
}

# Largest change of vg from the summing switch opening to the first copier
# edge over every gap, in volts, with its sign
proc edges::vg_step {figures} {
    variable gap_count
    set steps {}
    for {set g 1} {$g <= $gap_count} {incr g} {
        set up [strobe::figure $figures vg_up_g$g]
        set down [strobe::figure $figures vg_down_g$g]
        if {$up < 0 || $down > 0} {
            fail "gap $g has a rise of $up V and a fall of $down V"
        }
        lappend steps $up $down
    }
    set worst [lindex $steps 0]
    foreach step [lrange $steps 1 end] {
        if {abs($step) > abs($worst)} {
            set worst $step
        }
    }
    return $worst
}
