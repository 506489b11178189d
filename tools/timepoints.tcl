#!/usr/bin/env tclsh
# Time points and analysis time of a sign-off's ngspice runs

namespace eval timepoints {}

proc timepoints::fail {message} {
    return -code error "timepoints: $message"
}

# Read one run's log: its time points (or, for a run without a transient,
# its frequency points) and ngspice's total analysis time, which 'rusage
# time' prints as a running sum, so the last one counts
proc timepoints::read_run {path} {
    if {![file isfile $path]} {
        fail "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set counts [dict create]
    foreach name {time_points frequency_points} {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*\$" $text]
        if {[llength $found] > 2} {
            fail "$path prints $name more than once"
        }
        if {[llength $found] == 2} {
            set value [lindex $found 1]
            if {![string is double -strict $value] || $value < 0 || $value != round($value)} {
                fail "$path gives $name '$value', not a whole number"
            }
            dict set counts $name [expr {round($value)}]
        }
    }
    if {[dict size $counts] == 0} {
        fail "$path prints no time_points"
    }

    set found [regexp -all -inline -line \
            {^\s*Total analysis time \(seconds\) = (\S*)\s*$} $text]
    if {[llength $found] == 0} {
        fail "$path prints no total analysis time"
    }
    set seconds [lindex $found end]
    if {![string is double -strict $seconds] || $seconds < 0} {
        fail "$path gives the analysis time '$seconds', not a number"
    }

    return [dict create \
        points [expr {[dict exists $counts time_points] ? [dict get $counts time_points] : 0}] \
        frequency [expr {[dict exists $counts frequency_points] ? [dict get $counts frequency_points] : 0}] \
        seconds $seconds]
}

# Find every ngspice run of one sign-off folder: a run.log beside a run.sp
# anywhere below it, named by the bench folder that holds it
proc timepoints::runs {folder} {
    if {![file isdirectory $folder]} {
        fail "no sign-off folder $folder"
    }
    set result {}
    set pending [list $folder]
    while {[llength $pending] > 0} {
        set pending [lassign $pending current]
        foreach path [lsort [glob -nocomplain -directory $current -types d *]] {
            lappend pending $path
        }
        if {[file isfile [file join $current run.sp]]} {
            lappend result [file join $current run.log]
        }
    }
    if {[llength $result] == 0} {
        fail "no ngspice run below $folder"
    }
    return [lsort $result]
}

# Name a run's bench: the folder under spec/ in the run's path, and for a
# planted fault's run (faults/NAME/run/spec/BENCH) the fault's name after it
proc timepoints::bench_name {folder path} {
    set parts [file split [string range $path [string length $folder] end]]
    set parts [lsearch -all -inline -not -exact [lrange $parts 0 end-1] /]
    set index [lsearch -exact $parts spec]
    if {$index < 0 || $index + 1 >= [llength $parts]} {
        fail "$path is not under a spec/BENCH folder"
    }
    set bench [lindex $parts [expr {$index + 1}]]
    set above [lrange $parts 0 [expr {$index - 1}]]
    if {[llength $above] == 0} {
        return $bench
    }
    if {[llength $above] == 3 && [lindex $above 0] eq "faults" && [lindex $above 2] eq "run"} {
        return "$bench, fault [lindex $above 1]"
    }
    fail "$path is neither a bench's run nor a planted fault's"
}

# Sum the runs of each bench: a dict of bench -> {runs points frequency seconds}
proc timepoints::sums {folder} {
    set result [dict create]
    foreach path [runs $folder] {
        set bench [bench_name $folder $path]
        set run [read_run $path]
        if {![dict exists $result $bench]} {
            dict set result $bench {runs 0 points 0 frequency 0 seconds 0.0}
        }
        set entry [dict get $result $bench]
        dict incr entry runs
        dict incr entry points [dict get $run points]
        dict incr entry frequency [dict get $run frequency]
        dict set entry seconds [expr {[dict get $entry seconds] + [dict get $run seconds]}]
        dict set result $bench $entry
    }
    return $result
}

# Write the table of one or more sign-off folders as reStructuredText
proc timepoints::table {folders} {
    set rows {}
    set total {runs 0 points 0 frequency 0 seconds 0.0}
    foreach folder $folders {
        set name [file tail [file normalize $folder]]
        set sums [sums $folder]
        foreach bench [lsort [dict keys $sums]] {
            set entry [dict get $sums $bench]
            lappend rows [list $name $bench {*}[dict values $entry]]
            foreach key {runs points frequency} {
                dict incr total $key [dict get $entry $key]
            }
            dict set total seconds [expr {[dict get $total seconds] + [dict get $entry seconds]}]
        }
    }
    lappend rows [list "all" "" {*}[dict values $total]]

    set header [list configuration bench runs "time points" "frequency points" "analysis s"]
    set cells {}
    foreach row $rows {
        lassign $row name bench runs points frequency seconds
        lappend cells [list $name $bench $runs [group $points] [group $frequency] [format %.1f $seconds]]
    }
    set widths {}
    for {set index 0} {$index < [llength $header]} {incr index} {
        set width [string length [lindex $header $index]]
        foreach row $cells {
            set width [expr {max($width, [string length [lindex $row $index]])}]
        }
        lappend widths $width
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [line $header $widths] $rule]
    foreach row $cells {
        if {[lindex $row 0] eq "all"} {
            lappend lines $rule
        }
        lappend lines [line $row $widths]
    }
    lappend lines $rule
    return [join $lines "\n"]
}

proc timepoints::line {row widths} {
    set words {}
    foreach cell $row width $widths {
        lappend words [format "%-*s" $width $cell]
    }
    return [string trimright [join $words "  "]]
}

# Write a whole number with thousands separators
proc timepoints::group {number} {
    set text [string reverse $number]
    regsub -all {(\d{3})(?=\d)} $text {\1,} text
    return [string reverse $text]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folders $argv
    if {[llength $folders] == 0} {
        set folders {build/signoff/vtmon build/signoff/vtmon_core}
    }
    if {[catch {puts [timepoints::table $folders]} message]} {
        puts stderr $message
        exit 1
    }
}
