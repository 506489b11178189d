#!/usr/bin/env tclsh
# Block benches at the range crossings

namespace eval crossings {
    variable config benches/crossings.toml
    variable corners {ss_cold_high ss_hot ff_hot_low ss_bcs ff_wcs ss_cold_split ff_cold}
    variable line_load benches/line_load.inc

    # Each row of the block benches, with its block and bench
    variable rows {
        driver_turn_off_ph   {B5 drivers drivers}
        driver_turn_off_phb  {B5 drivers drivers}
        driver_edge_skew     {B5 drivers drivers}
        driver_static        {B5 drivers drivers}
        driver_swing         {B5 drivers drivers}
        lsh_static           {B5 drivers drivers}
        switch_resistance    {B5 drivers drivers}
        amp_phase_margin     {B4 amplifier amp_loop}
        amp_startup          {B4 amplifier amp_startup}
        copier_ratio_error   {B1 copier copier}
        stretch_copier_ratio {B1 copier copier}
        subtractor_error     {B3 SC network subtractor}
    }
    variable begin_mark ".. crossings table begin"
    variable end_mark ".. crossings table end"
}

proc crossings::fail {message} {
    return -code error "crossings: $message"
}

proc crossings::benches {} {
    variable rows
    set names {}
    dict for {row entry} $rows {
        set bench [lindex $entry end]
        if {$bench ni $names} {
            lappend names $bench
        }
    }
    return $names
}

# Limits of a row from signoff's own line: "(at least 3, at most 10)"
proc crossings::parse_limits {text} {
    set limits {}
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> value] && [string is double -strict $value]} {
            dict set limits min $value
        } elseif {[regexp {^at most (\S+)$} $part -> value] && [string is double -strict $value]} {
            dict set limits max $value
        } else {
            fail "limit '$part' is not understood"
        }
    }
    if {[dict size $limits] == 0} {
        fail "no limit in '$text'"
    }
    return $limits
}

# Every "row NAME, STATUS: VALUE UNIT (LIMITS) at CORNER" line, as NAME -> limits
proc crossings::parse_rows {text} {
    set found {}
    foreach line [split $text \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {![regexp {^row (\S+), ([^:]+): .*? \(([^)]*)\) at } $line -> name status limit_text]} {
            fail "row line not understood: $line"
        }
        if {![regexp {^(met|missed)( |$)} $status]} {
            fail "row $name has no figure ($status)"
        }
        dict set found $name [parse_limits $limit_text]
    }
    return $found
}

# values.csv as (row corner) -> {value unit netlist}
proc crossings::parse_values {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "values.csv has an unknown header '[lindex $lines 0]'"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "values.csv line not understood: $line"
        }
        lassign $fields row corner value unit netlist
        if {![string is double -strict $value]} {
            fail "value '$value' of $row at $corner is not a number"
        }
        dict set values [list $row $corner] [list $value $unit $netlist]
    }
    return $values
}

proc crossings::limit_text {limits unit} {
    set parts {}
    if {[dict exists $limits min]} {
        lappend parts ">= [dict get $limits min] $unit"
    }
    if {[dict exists $limits max]} {
        lappend parts "<= [dict get $limits max] $unit"
    }
    return [join $parts ", "]
}

proc crossings::holds {limits value} {
    if {[dict exists $limits min] && $value < [dict get $limits min]} {
        return 0
    }
    if {[dict exists $limits max] && $value > [dict get $limits max]} {
        return 0
    }
    return 1
}

# Table rows {block crossing row figure limit status}; a missing value is a
# failed run and is reported as one
proc crossings::judge {row_limits values} {
    variable rows
    variable corners
    set table {}
    set failures 0
    dict for {row entry} $rows {
        set block [lrange $entry 0 end-1]
        foreach corner $corners {
            if {![dict exists $row_limits $row]} {
                lappend table [list $block $corner $row "no figure" "-" "run failed"]
                incr failures
                continue
            }
            set limits [dict get $row_limits $row]
            if {![dict exists $values [list $row $corner]]} {
                lappend table [list $block $corner $row "no figure" [limit_text $limits ""] "run failed"]
                incr failures
                continue
            }
            lassign [dict get $values [list $row $corner]] value unit netlist
            set status [expr {[holds $limits $value] ? "met" : "missed"}]
            lappend table [list $block $corner $row "$value $unit" \
                [limit_text $limits $unit] $status]
        }
    }
    return [list $table $failures]
}

proc crossings::rst_table {table} {
    set header {block crossing row figure limit status}
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach line $table {
        set index 0
        foreach cell $line {
            set width [string length $cell]
            if {$width > [lindex $widths $index]} {
                lset widths $index $width
            }
            incr index
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set out [list $rule]
    foreach line [concat [list $header] [list {}] $table] {
        if {$line eq {}} {
            lappend out $rule
            continue
        }
        set cells {}
        foreach cell $line width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend out [string trimright [join $cells "  "]]
    }
    lappend out $rule
    return [join $out \n]
}

# The drivers bench's line load, from the comment lines of its generated include
proc crossings::line_load_text {path} {
    if {![file isfile $path]} {
        fail "no line load $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\n\* Largest line (\S+): ([^\n]*)\n\* ([^\n]*)} $text -> line first second]} {
        fail "$path names no largest line"
    }
    if {![regexp {total (\S+) fF} $second -> total] || ![string is double -strict $total]} {
        fail "$path gives no total for line $line"
    }
    return "$line ([string trimright $first ,], $second)"
}

# Replace the marked block of the notes, or add it at the end
proc crossings::write_notes {path block} {
    variable begin_mark
    variable end_mark
    set channel [open $path]
    set text [read $channel]
    close $channel
    set first [string first $begin_mark $text]
    set last [string first $end_mark $text]
    set marked "$begin_mark\n\n$block\n\n$end_mark"
    if {$first >= 0 && $last > $first} {
        set text [string replace $text $first [expr {$last + [string length $end_mark] - 1}] $marked]
    } elseif {$first >= 0 || $last >= 0} {
        fail "$path has one crossings mark without the other"
    } else {
        set title "Block benches at the range crossings"
        append text "\n$title\n[string repeat - [string length $title]]\n\n$marked\n"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc crossings::main {argv} {
    variable config
    variable corners
    set jobs 4
    set out build/crossings
    set notes doc/design_notes.rst
    set reuse 0
    foreach {option value} $argv {
        switch -- $option {
            -jobs  { set jobs $value }
            -out   { set out $value }
            -notes { set notes $value }
            -reuse { set reuse $value }
            -corners { set corners [split $value ,] }
            default { fail "unknown option '$option' (use -jobs N, -out DIR, -notes FILE, -reuse 0|1, -corners A,B)" }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "-jobs must be a whole number of 1 or more, not '$jobs'"
    }
    if {![file isfile $notes]} {
        fail "no notes file $notes"
    }

    # Run every block bench at every crossing in one sign-off simulation, or
    # judge the last run again from its log
    if {$reuse} {
        if {![file isfile $out.log]} {
            fail "no log $out.log of an earlier run"
        }
        set channel [open $out.log]
        set output [read $channel]
        close $channel
        set code [regexp {crossings: signoff sim exited non-zero} $output]
        puts "crossings: judging the run logged in $out.log again"
    } else {
        set command [list signoff sim $config {*}[benches] --corner [join $corners ,] \
            --samples 0 -j $jobs --out $out]
        puts "crossings: $command"
        set code [catch {exec {*}$command 2>@1} output]
        if {$code} {
            append output "\ncrossings: signoff sim exited non-zero"
        }
        file mkdir [file dirname $out]
        set channel [open $out.log w]
        puts $channel $output
        close $channel
        puts $output
    }

    # Judge each row at each crossing from signoff's own values
    set csv [file join $out spec values.csv]
    if {![file isfile $csv]} {
        fail "signoff sim wrote no $csv (exit [expr {$code ? "non-zero" : 0}]); see $out.log"
    }
    set channel [open $csv]
    set values [parse_values [read $channel]]
    close $channel
    lassign [judge [parse_rows $output] $values] table failures

    # Name the core's view from the netlists that the run used; signoff sim
    # labels every value "schematic" in values.csv
    if {[file isfile [file join $out netlists sc_core.spice]]} {
        set view "the extracted layout of sc_core and the schematic of every other block"
    } elseif {[file isfile [file join $out netlists sc_core.schematic.spice]]} {
        set view "the schematic of every block"
    } else {
        fail "no netlist of sc_core in [file join $out netlists]"
    }
    variable line_load
    set load [line_load_text $line_load]
    set block "Written by ``make crossings`` (tools/crossings.tcl), from signoff sim of\nbenches/crossings.toml on $view.\nThe drivers bench loads ph and phb with the largest SC line of the\nextracted core, $load, and 20 fF of wire each.\n\n"
    append block [rst_table $table]
    write_notes $notes $block
    puts "crossings: table written to $notes"

    set missed 0
    foreach line $table {
        if {[string match "missed*" [lindex $line end]]} {
            incr missed
        }
    }
    puts "crossings: [llength $table] figures, $missed missed, $failures without a figure"
    if {$code || $failures} {
        fail "a run failed; the table lists it and $out.log has the output"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "crossings.tcl"} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
