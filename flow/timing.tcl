# Routed sequencer timing at the slow and fast corners

set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# Load the routed design with its extracted parasitics
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

# Unescape the SPEF's name map
# The flow writes the names of the tap clock buffers escaped (clkbuf_0_gap_tap\[9\])
# and the reader then finds neither the buffers nor their pins, so their wire
# loads are lost. A copy with plain brackets in the name map is read instead.
set channel [open $results/6_final.spef]
set text [read $channel]
close $channel
set names 0
set lines {}
foreach line [split $text \n] {
    if {[regexp {^\*[0-9]+ } $line] && [string first "\\\[" $line] >= 0} {
        set line [string map [list "\\\[" "\[" "\\\]" "\]"] $line]
        incr names
    }
    lappend lines $line
}
set channel [open $::env(FLOW_SPEF) w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "timing: $names escaped names in the SPEF's name map"
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Worst slack, derated
foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.4f" $corner [worst_slack -max -corner $corner]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [worst_slack -min -corner $corner]]
}

# Line skew
# Every tap clock is given the same edges here, so the arrival at a line
# output, taken modulo half a period, is its delay from its own tap edge
# through the tap's tree, its flop, the XOR and AND and the output buffer.
for {set tap 0} {$tap < 10} {incr tap} {
    create_clock -name gap_tap$tap -period 1000 -waveform {0 500} [get_ports "gap_tap\[$tap\]"]
}
set_propagated_clock [all_clocks]

set lines {}
foreach bus {sc_line steer_line sa sb sc sd} {
    foreach port [get_ports "$bus\[*\]"] {lappend lines $port}
}
foreach name {run keeper_off park} {lappend lines [get_ports $name]}

foreach corner {slow fast} {
    set latest -1.0
    set earliest 1e9
    set latest_line ""
    set earliest_line ""
    foreach port $lines {
        foreach {delay bound} {max late min early} {
            set ends [find_timing_paths -to $port -unconstrained -path_delay $delay -corner $corner]
            if {[llength $ends] == 0} {
                error "timing: no path to [get_full_name $port] at $corner"
            }
            set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
            set from_edge [expr {fmod($arrival, 500.0)}]
            if {$bound eq "late" && $from_edge > $latest} {
                set latest $from_edge
                set latest_line [get_full_name $port]
            }
            if {$bound eq "early" && $from_edge < $earliest} {
                set earliest $from_edge
                set earliest_line [get_full_name $port]
            }
        }
    }
    puts "timing: $corner, latest line $latest_line at $latest ns, earliest $earliest_line at $earliest ns"
    puts [format "line_skew_%s_ns = %.4f" $corner [expr {$latest - $earliest}]]
}

# Write each line's late rising and falling delay at the slow corner
if {[info exists ::env(FLOW_DELAYS)]} {
    set channel [open $::env(FLOW_DELAYS) w]
    puts $channel "# Routed line delays from the tap edge, slow corner, late, in ns; written by flow/timing.tcl"
    foreach port $lines {
        set delays {}
        foreach edge {-rise_to -fall_to} {
            set ends [find_timing_paths $edge $port -unconstrained -path_delay max -corner slow]
            if {[llength $ends] == 0} {
                error "timing: no path to [get_full_name $port] at slow"
            }
            set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
            lappend delays [format %.4f [expr {fmod($arrival, 500.0)}]]
        }
        puts $channel "[get_full_name $port] [join $delays]"
    }
    close $channel
}
