# Routed line delays for the sequencer level

# Line names of the sequencer level, by RTL port
namespace eval line_delays {
    variable names {}
}

foreach name {scm free a1g a1o a2g a2o a3g a3o a4g a4o} index {0 1 2 3 4 5 6 7 8 9} {
    dict set line_delays::names "sc_line\[$index\]" $name
}
foreach name {t1 d1 t4 d4} index {0 1 2 3} {
    dict set line_delays::names "steer_line\[$index\]" $name
}
foreach bus {sa sb sc sd} {
    for {set cell 0} {$cell < 6} {incr cell} {
        dict set line_delays::names "$bus\[$cell\]" $bus$cell
    }
}
dict set line_delays::names run run
dict set line_delays::names keeper_off kp
dict set line_delays::names park park

# Read the delays that flow/timing.tcl wrote
proc line_delays::from_file {path} {
    variable names
    if {![file exists $path]} {
        error "line_delays: $path is missing; run tclsh flow/run.tcl first"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set delays {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} continue
        if {[llength $line] != 3 || ![dict exists $names [lindex $line 0]]} {
            error "line_delays: unreadable delay line: $line"
        }
        lassign $line port rise fall
        foreach value [list $rise $fall] {
            if {![string is double -strict $value] || $value < 0.01 || $value > 20} {
                error "line_delays: delay $value of $port is not a routed delay in ns"
            }
        }
        dict set delays [dict get $names $port] [list $rise $fall]
    }
    if {[dict size $delays] != [dict size $names]} {
        error "line_delays: $path holds [dict size $delays] of [dict size $names] lines"
    }
    return $delays
}

# Put a digital delay between the RTL and each line's bridge
proc line_delays::delay_level {text delays} {
    set lines [split $text \n]
    set start [lsearch -glob $lines "aline_bridge *"]
    if {$start < 0} {
        error "line_delays: the sequencer level has no aline_bridge"
    }
    set end $start
    while {[string match "+*" [lindex $lines [expr {$end + 1}]]]} {incr end}
    set bridge [join [lrange $lines $start $end] \n]
    dict for {name pair} $delays {
        if {![regsub "(\\\[\[^\]\]*\\m)d_$name\\M" $bridge "\\1r_$name" bridge]} {
            error "line_delays: line d_$name is not in the bridge"
        }
    }
    set added [list "* Routed line delays, slow corner"]
    dict for {name pair} $delays {
        lassign $pair rise fall
        lappend added "adelay_$name d_$name r_$name delay_$name"
        lappend added ".model delay_$name d_buffer rise_delay=${rise}n fall_delay=${fall}n input_load=0"
    }
    set ends [lsearch -exact $lines ".ends sequencer"]
    set result [concat [lrange $lines 0 [expr {$start - 1}]] [list $bridge] \
        [lrange $lines [expr {$end + 1}] [expr {$ends - 1}]] $added [lrange $lines $ends end]]
    return [join $result \n]
}
