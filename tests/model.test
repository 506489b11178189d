# Tests of the model's parameters from the block runs

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools model_params.tcl]
source [file join [file dirname [file normalize [info script]]] .. tools model_records.tcl]
source [file join [file dirname [file normalize [info script]]] .. tools model_noise.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc round6 {value} {
    format %.6f $value
}

# A square law with VT = 0.3 V and 1e-4 A/V2 is a straight line in sqrt(I)
test model-1.1 {VGS at 2.25 uA on a square law} -body {
    round6 [model_params::vgs_at [model_params::read_dut [file join $cases model_dut_sweep.txt]] 2.25e-6]
} -result 0.450000

test model-1.2 {VGS at four times the current} -body {
    round6 [model_params::vgs_at [model_params::read_dut [file join $cases model_dut_sweep.txt]] 9e-6]
} -result 0.600000

test model-1.3 {two-point VT of the square law} -body {
    set dut [model_params::read_dut [file join $cases model_dut_sweep.txt]]
    round6 [expr {2 * [model_params::vgs_at $dut 2.5e-6] - [model_params::vgs_at $dut 10e-6]}]
} -result 0.300000

test model-1.4 {a current outside the sweep fails} -body {
    model_params::vgs_at [model_params::read_dut [file join $cases model_dut_sweep.txt]] 20e-6
} -returnCodes error -result "model_params: current 20e-6 A is outside the DUT sweep"

test model-1.5 {a missing sweep fails} -body {
    model_params::read_dut [file join $cases model_dut_none.txt]
} -returnCodes error -match glob -result "strobe: no log *model_dut_none.txt"

test model-1.6 {a garbled sweep fails} -body {
    model_params::read_dut [file join $cases model_dut_garbled.txt]
} -returnCodes error -match glob -result "*line 2 voltage '5.0x00000000e-01' is not a finite number"

test model-1.7 {a sweep that falls fails} -body {
    model_params::read_dut [file join $cases model_dut_falling.txt]
} -returnCodes error -match glob -result "*line 2 does not rise*"

# I2 of 4.002 I1 on average, I1 of 0.8 iref
test model-2.1 {copier ratio error} -body {
    set copier [model_params::copier [strobe::read_figures [file join $cases model_copier_run.log]]]
    format %.2f [expr {1e6 * [dict get $copier copier_ratio_error]}]
} -result 499.75

test model-2.2 {copier gain and delivered current} -body {
    set copier [model_params::copier [strobe::read_figures [file join $cases model_copier_run.log]]]
    list [round6 [dict get $copier copier_gain]] [format %.3e [dict get $copier iref_a]] \
        [format %.3e [dict get $copier i2_a]]
} -result {0.800000 2.500e-06 8.004e-06}

test model-2.3 {a short I2 gives a negative error} -body {
    set figures [strobe::read_figures [file join $cases model_copier_run.log]]
    dict set figures i2_p2_ua 7.996
    dict set figures i2_p3_ua 7.996
    format %.2f [expr {1e6 * [dict get [model_params::copier $figures] copier_ratio_error]}]
} -result -500.25

test model-2.4 {a missing delivered current fails} -body {
    model_params::copier [strobe::read_figures [file join $cases model_copier_missing.log]]
} -returnCodes error -result "strobe: the run printed no figure isink_ua"

test model-2.5 {a garbled slot delay fails} -body {
    model_params::copier [strobe::read_figures [file join $cases model_copier_garbled.log]]
} -returnCodes error -result "strobe: the run printed no figure slot_delay_s"

test model-2.6 {a reversed meter fails} -body {
    set figures [strobe::read_figures [file join $cases model_copier_run.log]]
    dict set figures i1_p4_ua -2.0
    model_params::copier $figures
} -returnCodes error -result "model_params: i1_p4_ua is -2.0, not a positive current"

# The case's errors lie on 1 mV + 0.01 (VGS1 - 0.45) + 0.02 ((VGS2 - VGS1) - 0.15)
test model-3.1 {subtractor plane at the operating pair} -body {
    set sub [model_params::subtractor [strobe::read_figures [file join $cases model_subtractor_run.log]]]
    list [format %.4f [expr {1000 * [dict get $sub sub_error_v]}]] \
        [round6 [dict get $sub sub_vgs1_v]] [round6 [dict get $sub sub_vgs2_v]]
} -result {1.0000 0.450000 0.600000}

test model-3.2 {subtractor slopes in VGS1 and in VGS2 - VGS1} -body {
    set sub [model_params::subtractor [strobe::read_figures [file join $cases model_subtractor_run.log]]]
    list [round6 [dict get $sub sub_slope_common]] [round6 [dict get $sub sub_slope_diff]]
} -result {0.010000 0.020000}

test model-3.3 {the first two pairs swapped give the same plane} -body {
    set figures [strobe::read_figures [file join $cases model_subtractor_run.log]]
    set swapped $figures
    foreach name {vout vg1 vg2} {
        dict set swapped ${name}_s1 [dict get $figures ${name}_s2]
        dict set swapped ${name}_s2 [dict get $figures ${name}_s1]
    }
    set sub [model_params::subtractor $swapped]
    list [round6 [dict get $sub sub_slope_common]] [round6 [dict get $sub sub_slope_diff]]
} -result {0.010000 0.020000}

test model-3.4 {pairs that do not span the plane fail} -body {
    set figures [strobe::read_figures [file join $cases model_subtractor_run.log]]
    dict set figures vg2_s2 0.6
    dict set figures vg1_s2 0.45
    model_params::subtractor $figures
} -returnCodes error -result "model_params: the three vg pairs do not span VGS1 and VGS2 - VGS1"

test model-3.5 {a missing vg sample fails} -body {
    model_params::subtractor [strobe::read_figures [file join $cases model_subtractor_missing.log]]
} -returnCodes error -result "strobe: the run printed no figure vg2_s2"

test model-3.6 {a garbled strobe fails} -body {
    model_params::subtractor [strobe::read_figures [file join $cases model_subtractor_garbled.log]]
} -returnCodes error -result "strobe: the run printed no figure vout_s3"

# The case settles as 0.3 V + 0.3 V exp(-t / 20 ns)
test model-4.1 {amplifier time constant and offset} -body {
    set amp [model_params::amplifier [strobe::read_figures [file join $cases model_subtractor_run.log]]]
    list [format %.2f [expr {1e9 * [dict get $amp amp_tau_s]}]] [dict get $amp amp_offset_v]
} -result {20.00 0.0005}

test model-4.2 {an output that moves away fails} -body {
    set figures [strobe::read_figures [file join $cases model_subtractor_run.log]]
    dict set figures settle_3 0.2
    model_params::amplifier $figures
} -returnCodes error -match glob -result "model_params: phase 2 does not settle*"

# Whole parameter file
test model-5.1 {every parameter is written as name = value} -body {
    set parameters [model_params::collect [file join $cases model_dut_sweep.txt] \
        [file join $cases model_copier_run.log] [file join $cases model_subtractor_run.log]]
    set path [file join [temporaryDirectory] model.params]
    model_params::write $path $parameters {{Generated by a test}}
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $path
    set names {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "bad line: $line"
        }
        lappend names $name
    }
    list [lindex $lines 0] [llength $names] [lsearch -inline $lines dut_vgs_3*] \
        [expr {"copier_gain" in $names && "sub_slope_diff" in $names && "amp_tau_s" in $names}]
} -result {{# Generated by a test} 26 {dut_vgs_3 = 0.7} 1}

test model-5.2 {a missing block log fails} -body {
    model_params::collect [file join $cases model_dut_sweep.txt] \
        [file join $cases model_copier_none.log] [file join $cases model_subtractor_run.log]
} -returnCodes error -match glob -result "strobe: no log *model_copier_none.log"

# Records against temperature and supply
test model-6.1 {a record point gives its temperature, supply and VT} -body {
    set point [model_records::read_point [file join $cases model_records_run.log]]
    list [dict get $point temp_c] [dict get $point vdd_v] [dict get $point vt_model_mv] \
        [dict get $point sub_error_mv]
} -result {-20 3.3 376.1234 2.3400}

test model-6.2 {a missing log fails} -body {
    model_records::read_point [file join $cases model_records_none.log]
} -returnCodes error -match glob -result "strobe: no log *model_records_none.log"

test model-6.3 {a garbled VT fails} -body {
    model_records::read_point [file join $cases model_records_garbled.log]
} -returnCodes error -result "strobe: the run printed no figure vt_model_mv"

test model-6.4 {a log that names no temperature fails} -body {
    model_records::read_point [file join $cases model_records_unnamed.log]
} -returnCodes error -match glob -result "model_records: *names no temperature and supply"

test model-6.5 {points are written sorted by supply, then temperature} -body {
    set top [file join [temporaryDirectory] records]
    foreach {name temp vdd vt} {a 85 3.3 200.0 b -20 3.3 376.0 c 27 3.0 281.0} {
        file mkdir [file join $top x spec model $name]
        set channel [open [file join $top x spec model $name command.log] w]
        puts $channel "model: corner tt, temp = $temp C, vdd = $vdd V, in here"
        foreach figure {copier_ratio_ppm sub_error_mv amp_offset_mv vt_two_point_mv} {
            puts $channel "$figure = 1.0"
        }
        puts $channel "vt_model_mv = $vt"
        close $channel
    }
    set output [file join $top out.csv]
    model_records::write_csv [list $top] $output
    set channel [open $output]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete -force $top
    lrange $lines 2 end
} -result {27,3.0,281.0,1.0,1.0,1.0,1.0 -20,3.3,376.0,1.0,1.0,1.0,1.0 85,3.3,200.0,1.0,1.0,1.0,1.0}

test model-6.6 {a folder with no log fails} -body {
    set top [file join [temporaryDirectory] empty_records]
    file mkdir $top
    set result [catch {model_records::write_csv [list $top] [file join $top out.csv]} message]
    file delete -force $top
    list $result $message
} -match glob -result {1 {model_records: no model bench log below *}}

# Spread over frames
test model-6.7 {spread of three strobes} -body {
    lassign [model_records::spread [file join $cases model_spread_run.log]] count mean range
    list $count [format %.7f $mean] [format %.2f [expr {1e6 * $range}]]
} -result {3 0.2830003 3.00}

test model-6.8 {a missing model log fails} -body {
    model_records::spread [file join $cases model_spread_none.log]
} -returnCodes error -match glob -result "strobe: no log *model_spread_none.log"

test model-6.9 {a garbled strobe fails} -body {
    model_records::spread [file join $cases model_spread_garbled.log]
} -returnCodes error -result "strobe: the run printed no figure vout_s2"

# Noise estimate
test model-7.1 {kT/C of the frame's sampling events at 27 C} -body {
    format %.2f [expr {1e6 * [model_noise::ktc 27]}]
} -result 203.57

test model-7.2 {kT/C grows with temperature} -body {
    expr {[model_noise::ktc 85] > [model_noise::ktc -20]}
} -result 1

test model-7.3 {output noise read from a run} -body {
    format %.1f [expr {1e6 * [model_noise::read_noise [file join $cases model_noise_run.log]]}]
} -result 329.4

test model-7.4 {a missing noise log fails} -body {
    model_noise::read_noise [file join $cases model_noise_none.log]
} -returnCodes error -match glob -result "strobe: no log *model_noise_none.log"

test model-7.5 {a garbled noise figure fails} -body {
    model_noise::read_noise [file join $cases model_noise_garbled.log]
} -returnCodes error -result "strobe: the run printed no figure onoise_uv"

# The model itself in Icarus: a square law with VT = 0.3 V gives 0.3 V plus
# the subtractor's 1 mV at every strobe after ready
set root [file normalize [file join [file dirname [info script]] ..]]
set model_vvp [file join [temporaryDirectory] model_test.vvp]
exec iverilog -g2012 -s model_tb -o $model_vvp \
    {*}[lmap path {benches/model_tb.sv rtl/vtmon_model.sv rtl/vtmon_seq.sv rtl/seq_line.sv rtl/seq_late_line.sv} {
        file join $root $path
    }]

proc run_model {name text} {
    set folder [file join [temporaryDirectory] model_$name]
    file mkdir $folder
    if {$text ne ""} {
        set channel [open [file join $folder model.params] w]
        puts -nonewline $channel $text
        close $channel
    }
    set status [catch {exec sh -c "cd [list $folder] && exec vvp -n [list $::model_vvp]"} output]
    file delete -force $folder
    return [list $status $output]
}

proc square_law {} {
    set channel [open [file join $::cases model_square_law.params]]
    set text [read $channel]
    close $channel
    return $text
}

test model-8.1 {the model gives VT plus the subtractor error} -body {
    lassign [run_model good [square_law]] status output
    regexp -line {^vout_s3 = (\S+)} $output -> vout
    list $status [format %.6f $vout]
} -result {0 0.301000}

test model-8.2 {a copier ratio error of 1% moves VT as the square law says} -body {
    lassign [run_model ratio [string map {"copier_ratio_error = 0" "copier_ratio_error = 0.01"} [square_law]]] status output
    regexp -line {^vout_s3 = (\S+)} $output -> vout
    set expected [expr {0.3 + 2 * sqrt(2e-6 / 1e-4) - sqrt(8e-6 / 0.99 / 1e-4) + 0.001}]
    list $status [expr {abs($vout - $expected) < 2e-6}]
} -result {0 1}

test model-8.3 {a missing parameter file stops the model} -body {
    run_model none ""
} -match glob -result {1 *cannot open model.params*}

test model-8.4 {a missing parameter stops the model} -body {
    run_model missing [regsub -line {^amp_tau_s = .*$} [square_law] ""]
} -match glob -result {1 *parameter amp_tau_s is missing*}

test model-8.5 {a garbled parameter stops the model} -body {
    run_model garbled [string map {"copier_gain = 1" "copier_gain = 1x"} [square_law]]
} -match glob -result {1 *line 11 is not 'name = value'*}

file delete $model_vvp

cleanupTests
