# Output strobe measurements

namespace eval strobe {}

proc strobe::fail {message} {
    return -code error "strobe: $message"
}

# Largest |v| over a non-empty list of finite numbers, as a double
proc strobe::largest_magnitude {values} {
    if {[llength $values] == 0} {
        fail "no values to take the largest magnitude of"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value
            || abs($value) == Inf} {
            fail "value '$value' is not a finite number"
        }
    }
    set largest [expr {abs(double([lindex $values 0]))}]
    foreach value [lrange $values 1 end] {
        set magnitude [expr {abs(double($value))}]
        if {$magnitude > $largest} {
            set largest $magnitude
        }
    }
    return $largest
}

# Worst |value - final| over the values; both must be finite numbers
proc strobe::worst_deviation {values final} {
    if {[llength $values] == 0} {
        fail "no strobe values"
    }
    foreach value [concat $values [list $final]] {
        if {![string is double -strict $value]} {
            fail "strobe value '$value' is not a number"
        }
    }
    set deviations {}
    foreach value $values {
        lappend deviations [expr {$value - $final}]
    }
    return [largest_magnitude $deviations]
}

# Read a whole log, failing clearly when it is missing
proc strobe::read_log {path} {
    if {![file isfile $path]} {
        fail "no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read every 'name = number' line of an ngspice log into a dict. A name
# printed twice keeps its last value, as ngspice's own meas does.
proc strobe::read_figures {path} {
    set text [read_log $path]
    set figures [dict create]
    foreach {whole name value} [regexp -all -inline -line \
            {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $text] {
        if {[string is double -strict $value]} {
            dict set figures [string tolower $name] $value
        }
    }
    return $figures
}

# Take one figure, failing clearly when the deck did not print it
proc strobe::figure {figures name} {
    if {![dict exists $figures $name]} {
        fail "the run printed no figure $name"
    }
    return [dict get $figures $name]
}

# Read ngspice's total analysis time, which 'rusage time' prints once a run
proc strobe::analysis_seconds {path} {
    set text [read_log $path]
    set found [regexp -all -inline -line \
            {^\s*Total analysis time \(seconds\) = (\S+)\s*$} $text]
    if {[llength $found] == 0} {
        fail "the run printed no total analysis time"
    }
    set seconds [lindex $found end]
    if {![string is double -strict $seconds] || $seconds < 0} {
        fail "total analysis time '$seconds' is not a number"
    }
    return $seconds
}

# Name the view of sc_core that a run simulated, from the cells that
# signoff wrote beside its log
proc strobe::core_view {folder} {
    set path [file join $folder cells.spice]
    if {![file isfile $path]} {
        return "the schematic"
    }
    if {[regexp -line {^\* sc_core, extracted by Magic} [read_log $path]]} {
        return "the extracted sc_core layout and the schematic of every other block"
    }
    return "the schematic"
}
