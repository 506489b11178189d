# Tests of the copier ratio measurement

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools ratio.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test ratio-1.1 {an exact copy gives zero} -body {
    format %.3f [ratio::worst_ppm {2.0 2.0 2.0 2.0} {8.0 8.0}]
} -result 0.000

test ratio-1.2 {I2 of 4.004 I1 gives 999 ppm} -body {
    format %.2f [ratio::worst_ppm {1.0} {4.004}]
} -result 999.00

test ratio-1.3 {a short I2 counts the same way} -body {
    format %.2f [ratio::worst_ppm {1.0} {3.996}]
} -result 1001.00

test ratio-1.4 {I1 and I2 swapped do not give the same answer} -body {
    format %.1f [ratio::worst_ppm {4.004} {1.0}]
} -result 15016000.0

test ratio-1.5 {a ratio of 2 is not taken for 4} -body {
    expr {[ratio::worst_ppm {1.0} {2.0}] > 900000}
} -result 1

test ratio-2.1 {worst I1 listed first} -body {
    format %.2f [ratio::worst_ppm {1.001 1.0 1.0 1.0} {4.0 4.0}]
} -result 1000.00

test ratio-2.2 {worst I1 listed last} -body {
    format %.2f [ratio::worst_ppm {1.0 1.0 1.0 1.001} {4.0 4.0}]
} -result 1000.00

test ratio-2.3 {worst I2 listed first} -body {
    format %.2f [ratio::worst_ppm {1.0 1.0 1.0 1.0} {4.004 4.002}]
} -result 999.00

test ratio-2.4 {worst I2 listed last} -body {
    format %.2f [ratio::worst_ppm {1.0 1.0 1.0 1.0} {4.002 4.004}]
} -result 999.00

test ratio-2.5 {errors of both signs: the larger magnitude wins} -body {
    format %.2f [ratio::worst_ppm {0.9998 1.0005} {4.0}]
} -result 500.00

test ratio-2.6 {errors of both signs, in the other order} -body {
    format %.2f [ratio::worst_ppm {1.0005 0.9998} {4.0}]
} -result 500.00

test ratio-3.1 {no I1 fails} -body {
    ratio::worst_ppm {} {8.0}
} -returnCodes error -result "ratio: no I1 currents"

test ratio-3.2 {no I2 fails} -body {
    ratio::worst_ppm {2.0} {}
} -returnCodes error -result "ratio: no I2 currents"

test ratio-3.3 {a garbled current fails} -body {
    ratio::worst_ppm {2.0 2.0x} {8.0}
} -returnCodes error -result "ratio: I1 current '2.0x' is not a number"

test ratio-3.4 {a zero I2 fails} -body {
    ratio::worst_ppm {2.0} {0.0}
} -returnCodes error -result "ratio: I2 current 0.0 is not positive"

test ratio-3.5 {a reversed meter fails} -body {
    ratio::worst_ppm {-2.0} {-8.0}
} -returnCodes error -result "ratio: I1 current -2.0 is not positive"

test ratio-4.1 {the worst pair is found in a log} -body {
    format %.2f [ratio::from_log [file join $cases ratio_run.log]]
} -result 999.00

test ratio-4.2 {a phase missing from the log fails} -body {
    ratio::from_log [file join $cases ratio_missing.log]
} -returnCodes error -result "strobe: the run printed no figure i1_p5_ua"

test ratio-4.3 {a garbled phase in the log fails} -body {
    ratio::from_log [file join $cases ratio_garbled.log]
} -returnCodes error -result "strobe: the run printed no figure i2_p3_ua"

test ratio-4.4 {a missing log fails} -body {
    ratio::from_log [file join [temporaryDirectory] no_such_run.log]
} -returnCodes error -match glob -result "strobe: no log *"

test ratio-5.1 {the script prints the figure from SIGNOFF_DIR} -body {
    set folder [makeDirectory ratio_run]
    file copy -force [file join $cases ratio_run.log] [file join $folder run.log]
    set env(SIGNOFF_DIR) $folder
    set output [exec [info nameofexecutable] [file join $cases .. .. tools ratio.tcl]]
    lindex [split $output \n] end
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    removeDirectory ratio_run
} -result "ratio_ppm = 999.00"

test ratio-5.2 {the script fails without SIGNOFF_DIR} -body {
    catch {unset env(SIGNOFF_DIR)}
    list [catch {exec [info nameofexecutable] [file join $cases .. .. tools ratio.tcl]} message] $message
} -result {1 {ratio: SIGNOFF_DIR is not set}}

cleanupTests
