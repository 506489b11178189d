# Tests of the extract bench post-processing

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set case [file join $here cases extract_run]

# Copy the case run into a folder, change its log and sweep, run the post
# script there and return its exit code and output
proc run_case {{log_map {}} {sweep_map {}} {drop {}}} {
    set folder [makeDirectory extract_run]
    foreach name {run.log sweep.txt} map [list $log_map $sweep_map] {
        if {$name eq $drop} {
            continue
        }
        set channel [open [file join $::case $name]]
        set text [string map $map [read $channel]]
        close $channel
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] [file join $::here .. tools extract_post.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    removeDirectory extract_run
    regsub {\nchild process exited abnormally$} $output "" output
    list $code $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

test extract-1.1 {the circuit error is the output against the two-point value, signed} -body {
    lassign [run_case] code output
    list $code [figure $output two_point_mv] [figure $output circuit_error_mv]
} -result {0 280.8424 +1.9466}

test extract-1.2 {the circuit error is the error less the floor} -body {
    lassign [run_case] code output
    set signed [expr {[figure $output vt_ext_mv] - [figure $output vt_ref_mv]}]
    expr {abs($signed - [figure $output floor_mv] - [figure $output circuit_error_mv]) < 2e-4}
} -result 1

test extract-1.3 {an output below the two-point value gives a negative circuit error} -body {
    lassign [run_case {{vout_s3 = 0.282789} {vout_s3 = 0.279789}}] code output
    list $code [figure $output circuit_error_mv]
} -result {0 -1.0534}

test extract-2.1 {a missing sweep fails} -body {
    run_case {} {} sweep.txt
} -match glob -result {1 {vtref: no sweep file *sweep.txt}}

test extract-2.2 {a garbled sweep line fails} -body {
    lassign [run_case {} {e-05 e-0x5}] code output
    list $code [string match "vtref: *sweep.txt line 1 *" $output]
} -result {1 1}

test extract-2.3 {a missing strobe fails} -body {
    run_case {{vout_s2 = } {vout_x2 = }}
} -result {1 {strobe: the run printed no figure vout_s2}}

cleanupTests
