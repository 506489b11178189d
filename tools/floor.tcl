#!/usr/bin/env tclsh
# Extraction floor of the two-point method

# For each geometry and corner, sweep the DUT alone and print the ideal
# two-point result 2 VGS(ID) - VGS(4 ID) minus the regression threshold.
set here [file dirname [file normalize [info script]]]
source [file join $here vtref.tcl]

proc fail {message} {
    puts stderr "floor: $message"
    exit 1
}

# Check the kit
foreach name {PDK_ROOT KIT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set kit [file join $::env(PDK_ROOT) $::env(KIT)]
set models [file join $kit libs.tech ngspice models]
if {![file isdir $models]} {
    fail "kit $::env(KIT) not found: no $models"
}
set netlist [file normalize [file join $here .. build xschem dut.spice]]
if {![file isfile $netlist]} {
    fail "no netlist $netlist: run make netlists first"
}

# Corners, with the delivered ID: 2 uA plus V(iref) over the sink's 10 Mohm
set corners {
    tt      mos_tt 27  2.25e-6
    ss_cold mos_ss -20 2.21e-6
    ff_hot  mos_ff 85  2.28e-6
}
set geometries {
    product 0.5u 0.35u
    long    2u   1u
    short   0.3u 0.13u
}

set folder [file normalize [lindex $argv 0]]
if {$folder eq ""} {
    fail "usage: tclsh tools/floor.tcl RUN_FOLDER"
}
file mkdir $folder
file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $folder .spiceinit]

puts [format "%-8s %-8s %8s %9s %9s %9s" geometry corner id_ua vt_ref_mv two_pt_mv floor_mv]
foreach {geometry w l} $geometries {
    foreach {corner section temp id} $corners {
        set name ${geometry}_$corner
        set deck [file join $folder $name.sp]
        set channel [open $deck w]
        puts $channel "Floor, $geometry DUT at $corner"
        puts $channel ".lib $models/cornerMOSlv.lib $section"
        puts $channel ".include $netlist"
        puts $channel ".temp $temp"
        puts $channel "xdut vg 0 dut w=$w l=$l"
        puts $channel "idut 0 vg 1u"
        puts $channel ".control"
        puts $channel "set num_threads=1"
        puts $channel "dc idut 0.5u [expr {5.0 * $id}] 10n"
        puts $channel "wrdata $name.txt v(vg) v(vg)"
        puts $channel ".endc"
        puts $channel ".end"
        close $channel

        # Run it; the sweep file holds (I, VGS) pairs
        if {[catch {cd $folder; exec env PDK=$::env(KIT) ngspice -b $deck >> [file join $folder $name.log] 2>@1} message]} {
            if {![file isfile [file join $folder $name.txt]]} {
                fail "ngspice failed on $deck: $message"
            }
        }
        set channel [open [file join $folder $name.txt]]
        set vgs {}
        set current {}
        foreach line [split [read $channel] \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] == 0} {
                continue
            }
            if {[llength $fields] != 4} {
                fail "$name.txt: unexpected line '$line'"
            }
            lappend current [lindex $fields 0]
            lappend vgs [lindex $fields 1]
        }
        close $channel
        set fit [vtref::fit $vgs $current $id]
        set vt [dict get $fit vt]
        set two_point [expr {2.0 * [dict get $fit vgs1] - [dict get $fit vgs2]}]
        puts [format "%-8s %-8s %8.3f %9.2f %9.2f %9.2f" $geometry $corner \
                  [expr {$id * 1e6}] [expr {$vt * 1000}] [expr {$two_point * 1000}] \
                  [expr {($two_point - $vt) * 1000}]]
    }
}
