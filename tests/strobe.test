# Tests of the strobe measurements

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools strobe.tcl]

test strobe-1.1 {worst deviation picks the largest, listed first} -body {
    format %.4f [strobe::worst_deviation {0.3021 0.3004 0.3000} 0.3000]
} -result 0.0021

test strobe-1.2 {worst deviation picks the largest, listed last} -body {
    format %.4f [strobe::worst_deviation {0.3000 0.3004 0.3021} 0.3000]
} -result 0.0021

test strobe-1.3 {worst deviation counts a value below final} -body {
    format %.4f [strobe::worst_deviation {0.2950 0.3004 0.3000} 0.3000]
} -result 0.0050

test strobe-1.4 {no strobe fails} -body {
    strobe::worst_deviation {} 0.3
} -returnCodes error -result "strobe: no strobe values"

test strobe-1.5 {garbled strobe fails} -body {
    strobe::worst_deviation {0.3 x} 0.3
} -returnCodes error -result "strobe: strobe value 'x' is not a number"

test strobe-2.1 {figures are read from a log} -body {
    set figures [strobe::read_figures [file join [file dirname [info script]] cases run_figures.log]]
    list [strobe::figure $figures vout_s1] [strobe::figure $figures id_ua]
} -result {0.2841 2.2513}

test strobe-2.2 {a missing figure fails} -body {
    set figures [strobe::read_figures [file join [file dirname [info script]] cases run_figures.log]]
    strobe::figure $figures vout_s9
} -returnCodes error -result "strobe: the run printed no figure vout_s9"

test strobe-2.3 {a missing log fails} -body {
    strobe::read_figures [file join [temporaryDirectory] no_such_run.log]
} -returnCodes error -match glob -result "strobe: no log *"

test strobe-2.4 {a garbled value is not taken as a figure} -body {
    set figures [strobe::read_figures [file join [file dirname [info script]] cases run_figures.log]]
    dict exists $figures ready_s1
} -result 0

test strobe-3.1 {largest magnitude: the negative one, listed last} -body {
    strobe::largest_magnitude {1.0 -3.0}
} -result 3.0

test strobe-3.2 {largest magnitude: the negative one, listed first} -body {
    strobe::largest_magnitude {-3.0 1.0}
} -result 3.0

test strobe-3.3 {largest magnitude: the positive one, listed first} -body {
    strobe::largest_magnitude {3.0 -1.0}
} -result 3.0

test strobe-3.4 {largest magnitude: the positive one, listed last} -body {
    strobe::largest_magnitude {-1.0 3.0}
} -result 3.0

test strobe-3.5 {largest magnitude of negative values is positive} -body {
    strobe::largest_magnitude {-0.5 -2.5 -1.0}
} -result 2.5

test strobe-3.6 {largest magnitude of one value} -body {
    strobe::largest_magnitude {-0.0021}
} -result 0.0021

test strobe-3.7 {largest magnitude of no values fails} -body {
    strobe::largest_magnitude {}
} -returnCodes error -result "strobe: no values to take the largest magnitude of"

test strobe-3.8 {largest magnitude of a garbled value fails} -body {
    strobe::largest_magnitude {1.0 2.0x 3.0}
} -returnCodes error -result "strobe: value '2.0x' is not a finite number"

test strobe-3.9 {largest magnitude of NaN fails} -body {
    strobe::largest_magnitude {1.0 NaN}
} -returnCodes error -result "strobe: value 'NaN' is not a finite number"

test strobe-3.10 {largest magnitude of an infinite value fails} -body {
    strobe::largest_magnitude {-Inf 1.0}
} -returnCodes error -result "strobe: value '-Inf' is not a finite number"

# Analysis time
proc write_log {name text} {
    return [makeFile $text $name]
}

test strobe-4.1 {analysis time is read from the log} -body {
    strobe::analysis_seconds [write_log time.log "No. of Data Rows : 254\nTotal analysis time (seconds) = 512.25\ntime_points = 254"]
} -result 512.25

test strobe-4.2 {a log without the analysis time fails} -body {
    strobe::analysis_seconds [write_log notime.log "No. of Data Rows : 254\ntime_points = 254"]
} -returnCodes error -result "strobe: the run printed no total analysis time"

test strobe-4.3 {a garbled analysis time fails} -body {
    strobe::analysis_seconds [write_log garbled.log "Total analysis time (seconds) = 5x2"]
} -returnCodes error -result "strobe: total analysis time '5x2' is not a number"

test strobe-4.4 {a missing log fails} -body {
    strobe::analysis_seconds [file join [::tcltest::temporaryDirectory] none.log]
} -returnCodes error -match glob -result "strobe: no log *"

cleanupTests
