#!/usr/bin/env tclsh
# Leaf cell netlister

proc fail {message} {
    puts stderr "netlist_cell: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh tools/netlist_cell.tcl CELL OUTPUT_DIR"
}
lassign $argv cell outdir

# Check the kit
foreach name {PDK_ROOT KIT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set kitdir [file join $::env(PDK_ROOT) $::env(KIT)]
set kitrc [file join $kitdir libs.tech xschem xschemrc]
if {![file isfile $kitrc]} {
    fail "kit $::env(KIT) not found: no $kitrc"
}

# Check the sources
set here [file normalize [file join [file dirname [info script]] .. xschem]]
foreach view {sch sym} {
    if {![file isfile [file join $here $cell.$view]]} {
        fail "no xschem/$cell.$view"
    }
}

# Write a one-instance wrapper, so that xschem puts the symbol's
# parameters on the .subckt line of the cell
file mkdir $outdir
set outdir [file normalize $outdir]
set wrapper [file join $outdir ${cell}__wrap.sch]
set channel [open $wrapper w]
puts $channel "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
puts $channel "C {$cell.sym} 0 0 0 0 {name=x1}"
close $channel

# Netlist it; xschem needs a ~/.xschem folder in batch mode
if {[info exists ::env(HOME)]} {
    file mkdir [file join $::env(HOME) .xschem]
}
set output [file join $outdir $cell.spice]
file delete -force $output
set status [catch {
    exec xschem -n -s -q -x --rcfile [file join $here xschemrc] \
        --tcl "set undo_type memory" -o $outdir -N $cell.spice $wrapper 2>@1
} log]
if {![file isfile $output]} {
    fail "xschem wrote no netlist for $cell:\n$log"
}

# Reject a netlist without the cell or with a missing symbol
set channel [open $output]
set text [read $channel]
close $channel
if {![regexp -line "^\\.subckt ${cell}( |\$)" $text]} {
    fail "netlist of $cell has no .subckt $cell"
}
if {[regexp {IS MISSING|\?[0-9]+} $text]} {
    fail "netlist of $cell has unresolved parts, see $output"
}

# Keep the subcircuits alone, so that a deck can include the file as it is
set kept {}
set inside 0
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s} $line]} {
        set inside 1
    }
    if {$inside} {
        lappend kept $line
    }
    if {[regexp -nocase {^\.ends} $line]} {
        set inside 0
    }
}
set channel [open $output w]
puts $channel "* $cell, netlisted by xschem through tools/netlist_cell.tcl"
puts $channel [join $kept \n]
close $channel
puts "netlist_cell: $cell -> $output"
