# Tests of the datasheet plots' input readers

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Call one reader of tools/plots.py and return what it prints; a refused input is an error
proc reader {call} {
    set script "import sys\nsys.path.insert(0, sys.argv\[1\])\nimport plots\n"
    append script "try:\n    print($call)\nexcept plots.InputError as error:\n"
    append script "    print(error)\n    sys.exit(1)\n"
    if {[catch {exec /usr/bin/python3 -B -c $script [file join $::root tools]} output]} {
        return -code error [lindex [split $output \n] 0]
    }
    return $output
}

test plots-1.1 {values.csv: a value with its unit} -body {
    reader "plots.value(plots.read_values('$cases/plots_values.csv'), 'subtractor_error', 'ff_hot', 'mV')"
} -result 2.206

test plots-1.2 {values.csv: a missing file fails} -body {
    reader "plots.read_values('$cases/plots_no_such.csv')"
} -returnCodes error -result "missing input $cases/plots_no_such.csv"

test plots-1.3 {values.csv: a value that is no number fails} -body {
    reader "plots.read_values('$cases/plots_values_garbled.csv')"
} -returnCodes error -result "$cases/plots_values_garbled.csv line 2: value '0.659 mV' is not a number"

test plots-1.4 {values.csv: a short line fails} -body {
    reader "plots.read_values('$cases/plots_values_short.csv')"
} -returnCodes error -result "$cases/plots_values_short.csv line 2: expected 5 fields, got 3"

test plots-1.5 {values.csv: a row that is not there fails} -body {
    reader "plots.value(plots.read_values('$cases/plots_values.csv'), 'subtractor_error', 'ss_cold', 'mV')"
} -returnCodes error -result "values.csv has no row subtractor_error at ss_cold"

test plots-1.6 {values.csv: a row in another unit fails} -body {
    reader "plots.value(plots.read_values('$cases/plots_values.csv'), 'subtractor_error', 'tt', 'V')"
} -returnCodes error -result "values.csv row subtractor_error at tt is in mV, not V"

test plots-2.1 {log: figures of both signs} -body {
    reader "sorted(plots.read_figures('$cases/plots_post.log', ('error_0p4_mv', 'error_1p0_mv')).items())"
} -result {[('error_0p4_mv', 0.301), ('error_1p0_mv', -0.659)]}

test plots-2.2 {log: a missing file fails} -body {
    reader "plots.read_figures('$cases/plots_no_such.log', ('error_mv',))"
} -returnCodes error -result "missing input $cases/plots_no_such.log"

test plots-2.3 {log: a figure that is no number fails} -body {
    reader "plots.read_figures('$cases/plots_post_garbled.log', ('error_1p0_mv',))"
} -returnCodes error -result "$cases/plots_post_garbled.log: error_1p0_mv = '-0.65.90' is not a number"

test plots-2.4 {log: a figure that is not printed fails} -body {
    reader "plots.read_figures('$cases/plots_post.log', ('error_0p7_mv',))"
} -returnCodes error -result "$cases/plots_post.log: expected one line 'error_0p7_mv = number', found 0"

test plots-2.5 {log: a figure printed twice fails} -body {
    reader "plots.read_figures('$cases/plots_post_twice.log', ('error_0p4_mv',))"
} -returnCodes error -result "$cases/plots_post_twice.log: expected one line 'error_0p4_mv = number', found 2"

test plots-3.1 {wrdata: the phase of the first loop at the fifth point} -body {
    reader "plots.read_columns('$cases/plots_loop_gain.txt', 8)\[3\]\[4\]"
} -result -94.0

test plots-3.2 {wrdata: a missing file fails} -body {
    reader "plots.read_columns('$cases/plots_no_such.txt', 8)"
} -returnCodes error -result "missing input $cases/plots_no_such.txt"

test plots-3.3 {wrdata: a cut line fails} -body {
    reader "plots.read_columns('$cases/plots_loop_gain_garbled.txt', 8)"
} -returnCodes error -result "$cases/plots_loop_gain_garbled.txt line 6: expected 8 columns, got 7"

test plots-3.4 {wrdata: the wrong number of vectors fails} -body {
    reader "plots.read_columns('$cases/plots_loop_gain.txt', 10)"
} -returnCodes error -result "$cases/plots_loop_gain.txt line 1: expected 10 columns, got 8"

test plots-4.1 {a log that disagrees with values.csv fails} -body {
    reader "plots.check_close('subtractor', 0.70, 0.659, 0.002)"
} -returnCodes error -result "subtractor: the log gives 0.7000, values.csv 0.6590"

cleanupTests
