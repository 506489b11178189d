#!/usr/bin/env tclsh
# SC line loads of the extracted core

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval line_load {
    variable lines {scm free a1g a1o a2g a2o a3g a3o a4g a4o}

    # Gate capacitance per unit area of sg13_hv_nmos, from the kit's typical
    # model card: epsroxo 3.9 over toxo 7.4256 nm, in F/m2. The overlap adds
    # lov (53.9 nm with pre_layout=0) on each side of the gate, under toxovo,
    # which equals toxo.
    variable gate_per_area [expr {3.9 * 8.8542e-12 / 7.4256e-9}]
    variable overlap 53.866e-9
}

proc line_load::fail {message} {
    return -code error "line_load: $message"
}

# A SPICE number with an optional scale suffix, in SI units
proc line_load::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        fail "'$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales $suffix]}]
}

# Each line's gate area, gate count, capacitors and coupling, from the text of
# the flat extracted subcircuit
proc line_load::parse {text} {
    variable lines
    set nets {}
    foreach line $lines {
        lappend nets $line ${line}_b
    }

    # Join continuation lines
    set cards {}
    foreach raw [split $text \n] {
        set raw [string trim $raw]
        if {$raw eq "" || [string index $raw 0] eq "*"} continue
        if {[string index $raw 0] eq "+"} {
            if {[llength $cards] == 0} {
                fail "continuation line with nothing before it"
            }
            lset cards end "[lindex $cards end] [string range $raw 1 end]"
            continue
        }
        lappend cards $raw
    }

    set result {}
    foreach net $nets {
        dict set result $net {gate_area 0.0 gate_width 0.0 gates 0 ground 0.0 coupling 0.0 other 0.0}
    }
    set ports {}
    set ended 0
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        set kind [string tolower [string index [lindex $words 0] 0]]
        switch -- $kind {
            . {
                set keyword [string tolower [lindex $words 0]]
                if {$keyword eq ".subckt"} {
                    set ports [lrange $words 2 end]
                } elseif {$keyword eq ".ends"} {
                    set ended 1
                }
            }
            c {
                if {[llength $words] != 4} {
                    fail "capacitor card not understood: $card"
                }
                lassign $words name first second value
                set value [number $value]
                foreach {net other} [list $first $second $second $first] {
                    if {![dict exists $result $net]} continue
                    set base [regsub {_b$} $net ""]
                    set complement [expr {$net eq $base ? "${base}_b" : $base}]
                    if {$other eq $complement} {
                        set part coupling
                    } elseif {$other in {vss 0}} {
                        set part ground
                    } else {
                        set part other
                    }
                    dict set result $net $part [expr {[dict get $result $net $part] + $value}]
                }
            }
            x {
                set model_index [lsearch -regexp $words {^sg13_(hv|lv)_(nmos|pmos)$}]
                if {$model_index < 0} continue
                if {$model_index != 5} {
                    fail "transistor card not understood: $card"
                }
                set gate [lindex $words 2]
                if {![dict exists $result $gate]} continue
                set width ""
                set length ""
                foreach word [lrange $words 6 end] {
                    if {[regexp {^w=(.+)$} $word -> value]} {
                        set width [number $value]
                    } elseif {[regexp {^l=(.+)$} $word -> value]} {
                        set length [number $value]
                    }
                }
                if {$width eq "" || $length eq ""} {
                    fail "transistor card has no w or l: $card"
                }
                if {[lindex $words $model_index] ne "sg13_hv_nmos"} {
                    fail "line $gate drives a gate other than sg13_hv_nmos: $card"
                }
                dict set result $gate gate_area [expr {[dict get $result $gate gate_area] + $width * $length}]
                dict set result $gate gate_width [expr {[dict get $result $gate gate_width] + $width}]
                dict set result $gate gates [expr {[dict get $result $gate gates] + 1}]
            }
            r - d - m {
            }
            default {
                fail "card not understood: $card"
            }
        }
    }
    if {[llength $ports] == 0} {
        fail "no .subckt line"
    }
    if {!$ended} {
        fail "no .ends line"
    }
    foreach net $nets {
        if {$net ni $ports} {
            fail "line $net is not a port of the subcircuit"
        }
        if {[dict get $result $net gates] == 0} {
            fail "line $net drives no gate"
        }
    }
    return $result
}

# Each line's capacitances in farads: gate, wire (to ground and every net but
# its complement), coupling to its complement, and the total of the three
proc line_load::totals {parsed} {
    variable gate_per_area
    variable overlap
    set totals {}
    dict for {net entry} $parsed {
        set width [dict get $entry gate_width]
        set gate [expr {$gate_per_area * ([dict get $entry gate_area] + 2 * $overlap * $width)}]
        set wire [expr {[dict get $entry ground] + [dict get $entry other]}]
        set coupling [dict get $entry coupling]
        dict set totals $net [dict create gates [dict get $entry gates] gate $gate \
            wire $wire coupling $coupling total [expr {$gate + $wire + $coupling}]]
    }
    return $totals
}

proc line_load::largest {totals} {
    set best ""
    dict for {net entry} $totals {
        if {$best eq "" || [dict get $entry total] > [dict get $totals $best total]} {
            set best $net
        }
    }
    return $best
}

proc line_load::femto {value} {
    return [format %.2f [expr {$value * 1e15}]]
}

proc line_load::table {totals} {
    set rows [list [format "%-8s %5s %8s %8s %11s %8s" line gates gate_fF wire_fF coupling_fF total_fF]]
    dict for {net entry} $totals {
        lappend rows [format "%-8s %5d %8s %8s %11s %8s" $net [dict get $entry gates] \
            [femto [dict get $entry gate]] [femto [dict get $entry wire]] \
            [femto [dict get $entry coupling]] [femto [dict get $entry total]]]
    }
    return [join $rows \n]
}

# The drivers bench's load: the largest line's gate and wire capacitance on
# ph and on phb, and its coupling between them
proc line_load::include {totals net source} {
    set entry [dict get $totals $net]
    set ground [femto [expr {[dict get $entry gate] + [dict get $entry wire]}]]
    set coupling [femto [dict get $entry coupling]]
    return [join [list \
        "* Largest SC line load of the drawn core" \
        "* Generated by 'make line-load' (tools/line_load.tcl) from $source;" \
        "* rerun it after the core's layout changes, not edited by hand." \
        "* Largest line $net: gate [femto [dict get $entry gate]] fF on [dict get $entry gates] gate(s), wire [femto [dict get $entry wire]] fF," \
        "* coupling to its complement $coupling fF, total [femto [dict get $entry total]] fF" \
        "cline_ph ph 0 ${ground}f" \
        "cline_phb phb 0 ${ground}f" \
        "cline_pair ph phb ${coupling}f" \
        ""] \n]
}

proc line_load::main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        fail "usage: line_load.tcl EXTRACTED_NETLIST ?INCLUDE_FILE?"
    }
    lassign $argv netlist output
    puts "line_load: reading $netlist"
    set totals [totals [parse [figures::read_file $netlist line_load]]]
    puts [table $totals]
    set net [largest $totals]
    puts "line_load: largest line $net, [femto [dict get $totals $net total]] fF"
    if {$output ne ""} {
        set channel [open $output w]
        puts -nonewline $channel [include $totals $net $netlist]
        close $channel
        puts "line_load: wrote $output"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "line_load.tcl"} {
    if {[catch {line_load::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
