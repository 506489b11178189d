#!/usr/bin/env tclsh
# Model bench: block runs, the real-number model and the whole circuit

set here [file dirname [file normalize [info script]]]
source [file join $here strobe.tcl]
source [file join $here vtref.tcl]
source [file join $here model_params.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable rtl {rtl/vtmon_model.sv rtl/vtmon_seq.sv rtl/seq_line.sv rtl/seq_late_line.sv}
    variable running {}
}

proc model::fail {message} {
    return -code error "model: $message"
}

proc model::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Lines that open every deck: the corner's models and options, and the cells
proc model::deck_head {title} {
    return "$title\n.include [env SIGNOFF_HEADER]\n.include [env SIGNOFF_NETLIST]\n"
}

# Start one ngspice run in its own folder; the caller finishes it
proc model::start {name deck} {
    set folder [file join [env SIGNOFF_DIR] $name]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder run.sp] $deck
    puts "model: $name run started in $folder"
    flush stdout
    set command "cd [list $folder] && exec ngspice -b run.sp > run.log 2>&1"
    set channel [open [list | sh -c $command] r]
    variable running
    lappend running $channel
    return [list $name $folder $channel]
}

# Wait for a run, fail on a non-zero exit or an ngspice error, and print its points
proc model::finish {run} {
    lassign $run name folder channel
    variable running
    set running [lsearch -all -inline -not -exact $running $channel]
    read $channel
    if {[catch {close $channel} message]} {
        fail "the $name run failed: $message (see [file join $folder run.log])"
    }
    set log [file join $folder run.log]
    set text [strobe::read_log $log]
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR)\b} $line]} {
            fail "the $name run printed an error: $line"
        }
    }
    set figures [strobe::read_figures $log]
    set points [strobe::figure $figures time_points]
    set seconds [strobe::analysis_seconds $log]
    puts [format "%s_time_points = %d" $name [expr {round($points)}]]
    puts [format "%s_analysis_s = %.1f" $name $seconds]
    flush stdout
    return $log
}

# DUT sweep: ID from 1 to 12 uA into the product DUT, diode-connected
proc model::dut_deck {} {
    return "[deck_head {Product DUT ID-VGS sweep}]
xdut vg 0 dut w=0.5u l=0.35u
idut 0 vg 2u
.dc idut 1u 12u 0.05u
.control
set num_threads=1
set wr_singlescale
set numdgt=10
echo \"model_dut: figures from the schematic of the product DUT, a DC sweep\"
run
rusage time
echo \"time_points = 0\"
let sweep_points = length(v(vg))
echo \"sweep_points = \$&sweep_points\"
wrdata dut_sweep.txt v(vg)
.endc
.end
"
}

# Copier: the copier bench's deck through the corner's header, with the
# delivered current and the slot delay measured as well
proc model::copier_deck {} {
    variable root
    set text [strobe::read_log [file join $root benches copier.sp]]
    set lines [split $text \n]
    set title [lindex $lines 0]
    set body "\n[join [lrange $lines 1 end] \n]"
    set extra {
* Delivered current over the strobed rotation, and the slot delay of the taps
let t_rotation = t_gap + 6.25u
let t_rotation_end = t_rotation + 6u
let isink_avg = -1
let t_tap0 = -1
let t_tap9 = -1
meas tran isink_avg avg i(vmeter) from=$&t_rotation to=$&t_rotation_end
meas tran vddl_mid find v(vddl) at=3u
let half_l = vddl_mid / 2
meas tran t_tap0 when v(xseq.gap_tap0)=$&half_l rise=1 td=$&t_rotation
meas tran t_tap9 when v(xseq.gap_tap9)=$&half_l rise=1 td=$&t_rotation
if (isink_avg < 0) | (t_tap0 < 0) | (t_tap9 < t_tap0)
  echo "model_copier: the delivered current or the slot taps are missing"
else
  let isink_ua = 1e6 * isink_avg
  let slot_delay_s = (t_tap9 - t_tap0) / 9
  echo "isink_ua = $&isink_ua"
  echo "slot_delay_s = $&slot_delay_s"
end
.endc}
    foreach {from to} [list \
            "\n.param vdd=3.3 vddl=1.2\n" "\n" \
            "\$ROOT" $root \
            ".include ../spice/" ".include $root/spice/" \
            ".include step.inc" ".include $root/benches/step.inc" \
            "save i(vmeter1) i(vmeter4)" "save v(xseq.gap_tap0) v(xseq.gap_tap9) v(vddl)\nsave i(vmeter1) i(vmeter4)" \
            "\n.endc" $extra] {
        if {[string first $from $body] < 0} {
            fail "benches/copier.sp no longer holds '[string trim $from]'"
        }
        set body [string map [list $from $to] $body]
    }
    return "[deck_head $title]$body"
}

proc model::subtractor_deck {pairs} {
    variable root
    lassign $pairs a b c
    set levels [format ".param a1=%.6f a2=%.6f b1=%.6f b2=%.6f c1=%.6f c2=%.6f" \
            {*}$a {*}$b {*}$c]
    return "[deck_head {Subtractor at the model's vg pairs}]$levels
.model vtmon_seq_model d_cosim simulation=\"ivlng\" sim_args=\[\"$root/build/rtl/vtmon_level_pc2.vvp\"\]
.include $root/benches/model_subtractor.inc
.end
"
}

proc model::whole_deck {} {
    variable root
    return "[deck_head {Whole circuit, product DUT 0.5/0.35 um}].param dut_w=0.5u dut_l=0.35u run_cycles=64 strobes=3 supply_frames=2
.model vtmon_seq_model d_cosim simulation=\"ivlng\" sim_args=\[\"$root/build/rtl/vtmon_level_pc2.vvp\"\]
.include $root/benches/extract_body.inc
.control
* VGS1 at the last strobe and VGS2 late in phase 3 of its frame
let vgs1_whole = 1e9
let vgs2_whole = 1e9
let t_vgs2 = t_strobe - 2.8u
meas tran vgs1_whole find v(xip.vg) at=\$&t_strobe
meas tran vgs2_whole find v(xip.vg) at=\$&t_vgs2
echo \"vgs1_whole = \$&vgs1_whole\"
echo \"vgs2_whole = \$&vgs2_whole\"
.endc
.end
"
}

# Build and run the model's bench in Icarus, in a folder with its parameters
proc model::run_model {parameters} {
    variable root
    variable rtl
    set folder [file join [env SIGNOFF_DIR] model]
    file delete -force $folder
    file mkdir $folder
    model_params::write [file join $folder model.params] $parameters [list \
        "Generated by tools/model.tcl from the block runs of corner [env SIGNOFF_CORNER]" \
        "in [env SIGNOFF_DIR]; not edited by hand."]
    set sources {}
    foreach path [concat benches/model_tb.sv $rtl] {
        lappend sources [file join $root $path]
    }
    set iref [dict get $parameters iref_a]
    puts "model: running the real-number model in Icarus"
    exec iverilog -g2012 -s model_tb -o [file join $folder model.vvp] \
        -P model_tb.VDDA=[env SIGNOFF_VDD] -P model_tb.VDDL=[env SIGNOFF_VDDL] \
        -P model_tb.IREF=$iref {*}$sources 2>@1
    set command "cd [list $folder] && exec vvp -n model.vvp > run.log 2>&1"
    if {[catch {exec sh -c $command} message]} {
        fail "the model run failed: $message (see [file join $folder run.log])"
    }
    return [file join $folder run.log]
}

# The last strobe of a run, checking that ready was high there
proc model::last_strobe {what figures} {
    set count [strobe::figure $figures strobe_count]
    if {$count < 1 || $count != round($count)} {
        fail "the $what run gave strobe_count $count"
    }
    set count [expr {round($count)}]
    set ready [strobe::figure $figures ready_s$count]
    if {$ready < 0.5} {
        fail "ready was low at the $what run's last strobe"
    }
    return [list $count [strobe::figure $figures vout_s$count]]
}

proc model::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VDDL} {
        env $name
    }
    set folder [env SIGNOFF_DIR]
    set blocks_only [expr {[info exists ::env(MODEL_BLOCKS_ONLY)] && $::env(MODEL_BLOCKS_ONLY) eq "1"}]
    puts [format "model: corner %s, temp = %s C, vdd = %s V, in %s" \
            [env SIGNOFF_CORNER] [env SIGNOFF_TEMP] [env SIGNOFF_VDD] $folder]

    # Start the whole circuit beside the block runs, unless only the model is recorded
    if {$blocks_only} {
        puts "model: block runs and the model only (MODEL_BLOCKS_ONLY=1), no whole-circuit run"
    } else {
        set whole [start whole [whole_deck]]
    }

    # Run the DUT sweep and the copier
    set dut_log [finish [start dut [dut_deck]]]
    set dut_path [file join $folder dut dut_sweep.txt]
    set copier_log [finish [start copier [copier_deck]]]
    set dut [model_params::read_dut $dut_path]
    set copier [model_params::copier [strobe::read_figures $copier_log]]

    # Run the subtractor at VGS1 = VGS2 at both currents, then at the pair
    set vgs1 [model_params::vgs_at $dut [dict get $copier i1_a]]
    set vgs2 [model_params::vgs_at $dut [dict get $copier i2_a]]
    puts [format "model: VGS1 = %.6f V at %.4f uA, VGS2 = %.6f V at %.4f uA" \
            $vgs1 [expr {1e6 * [dict get $copier i1_a]}] $vgs2 [expr {1e6 * [dict get $copier i2_a]}]]
    set pairs [list [list $vgs1 $vgs1] [list $vgs2 $vgs2] [list $vgs1 $vgs2]]
    set subtractor_log [finish [start subtractor [subtractor_deck $pairs]]]

    # Write the parameters and run the model
    set parameters [model_params::collect $dut_path $copier_log $subtractor_log]
    set model_log [run_model $parameters]
    lassign [last_strobe model [strobe::read_figures $model_log]] model_count vt_model

    # Print the model's parameters
    puts "model: model parameters in [file join $folder model model.params]"
    foreach pair [dict get $parameters sub_pairs] {
        lassign $pair pair_vgs1 pair_vgs2 pair_error
        puts [format "model: subtractor error %.4f mV at VGS1 = %.4f V, VGS2 = %.4f V" \
                [expr {1000.0 * $pair_error}] $pair_vgs1 $pair_vgs2]
    }
    puts [format "copier_ratio_ppm = %.2f" [expr {1e6 * [dict get $parameters copier_ratio_error]}]]
    puts [format "copier_gain = %.6f" [dict get $parameters copier_gain]]
    puts [format "sub_error_mv = %.4f" [expr {1000.0 * [dict get $parameters sub_error_v]}]]
    puts [format "amp_offset_mv = %.4f" [expr {1000.0 * [dict get $parameters amp_offset_v]}]]
    puts [format "amp_tau_ns = %.2f" [expr {1e9 * [dict get $parameters amp_tau_s]}]]
    puts [format "slot_delay_ns = %.3f" [expr {1e9 * [dict get $parameters slot_delay_s]}]]
    puts [format "vt_model_mv = %.4f" [expr {1000.0 * $vt_model}]]
    puts [format "vt_two_point_mv = %.4f" [expr {1000.0 * (2.0 * $vgs1 - $vgs2)}]]
    if {$blocks_only} {
        return
    }

    # Take the transistors' VT as extract_post does: the held value at the last strobe
    set whole_log [finish $whole]
    set whole_figures [strobe::read_figures $whole_log]
    lassign [last_strobe whole $whole_figures] whole_count vt_transistor
    if {$model_count != $whole_count} {
        fail "the model strobed $model_count times and the transistors $whole_count"
    }
    set id [expr {1e-6 * [strobe::figure $whole_figures id_ua]}]
    set sweep [vtref::read_sweep [file join $folder whole sweep.txt] \
            [strobe::figure $whole_figures sweep_start_s]]
    set vt_ref [dict get [vtref::fit [dict get $sweep vgs] [dict get $sweep current] $id] vt]

    puts "model: vt_model_mv from the model, vt_transistor_mv from the whole circuit (sc_core as configured, the schematic of every other block), vt_ref_mv from the regression in the same run"
    puts [format "vt_transistor_mv = %.4f" [expr {1000.0 * $vt_transistor}]]
    puts [format "vt_ref_mv = %.4f" [expr {1000.0 * $vt_ref}]]
    set vgs1_whole [strobe::figure $whole_figures vgs1_whole]
    set vgs2_whole [strobe::figure $whole_figures vgs2_whole]
    puts [format "vgs1_whole_mv = %.4f" [expr {1000.0 * $vgs1_whole}]]
    puts [format "vgs2_whole_mv = %.4f" [expr {1000.0 * $vgs2_whole}]]
    puts [format "two_point_whole_mv = %.4f" [expr {1000.0 * (2.0 * $vgs1_whole - $vgs2_whole)}]]
    puts [format "vout_fall_whole_mv = %.4f" [expr {1000.0 * [strobe::figure $whole_figures vout_f$whole_count]}]]
    puts [format "vt_error_mv = %.4f" [expr {1000.0 * abs($vt_model - $vt_transistor)}]]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        puts stderr $message
        # Stop the runs still going, by their own process ids
        foreach channel $model::running {
            catch {exec kill {*}[pid $channel]}
        }
        exit 1
    }
}
