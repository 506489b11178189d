# Figures of one bench run, as the bench printed them

namespace eval sim_figures {}

# Pick the post script's log where the bench has one, else the run's log
proc sim_figures::log_of {run_dir} {
    if {![file isdirectory $run_dir]} {
        error "sim_figures: run folder $run_dir is missing"
    }
    foreach name {post.log run.log} {
        set path [file join $run_dir $name]
        if {[file isfile $path]} {
            return $path
        }
    }
    error "sim_figures: $run_dir holds neither post.log nor run.log"
}

# Every "name = number" line in the order printed; a figure line whose value
# is no number fails, as does a log with no figure at all
proc sim_figures::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^([a-z][a-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "sim_figures: $path gives $name = '$value', not a number"
        }
        lappend figures $name $value
    }
    if {[llength $figures] == 0} {
        error "sim_figures: $path prints no figure"
    }
    return $figures
}

# Print them under the log's name
proc sim_figures::show {run_dir} {
    set path [sim_figures::log_of $run_dir]
    set lines [list "figures of $path:"]
    foreach {name value} [sim_figures::read $path] {
        lappend lines [format "  %-24s %s" $name $value]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/sim_figures.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {puts [sim_figures::show [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
