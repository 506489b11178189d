Subtractor error of sc_core alone, VGS1 stepped from 0.4 V, VGS2 - VGS1 = dvgs
.param vdd=3.3 vddl=1.2
.model vtmon_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vtmon_seq_pc2.vvp"]

* Truncation tolerance as in the whole-circuit benches, where ngspice would
* drop it to 1 for the XSPICE devices
.option xtrtol=7

* Frame timing. en rises before the first clock edge, so CAL1's phase 6
* reaches the instant where valid falls in later frames at 13.25 us. Each
* level is held for one frame from CAL1 on and changes 100 ns into the gap
* that follows its strobe, when every SC switch is open. The run ends just
* after the seventh strobe.
.param t_en=0.1u frame=6u t_first=13.25u t_edge=20n
.param t_step={t_first + 0.35u} t_end={t_first + 6 * frame + 0.2u}

* Inputs: VGS1 at each level, VGS2 = VGS1 + dvgs in phases 2 and 3. The
* row runs with dvgs = 0 and VGS1 from 0.4 to 1.0 V. The unequal-input
* records (make core-unequal) set dvgs and may set v_low, and VGS1 then
* steps from v_low so that VGS2 ends at 1.0 V.
.param dvgs=0 v_low=0.4 v_step={(1.0 - dvgs - v_low) / 6}
.csparam dvgs={dvgs}
.csparam v_low={v_low}

* Slot spacing. The whole circuit spaces its gap edges by 3.17 ns at
* ff_hot, 4.55 ns at tt and 6.33 ns at ss_cold. Every corner takes the
* least, so that each switch still turns off while the next one starts to,
* the tightest order that the whole circuit makes at any corner.
.param t_slot=3.17n

* Line edges, 10 to 90%. A dac_bridge ramps linearly over its t_rise or
* t_fall, so the ramp is the edge over 0.8. Turn-off takes both ends of the
* drivers' 3 to 10 ns. Turn-on is the drivers bench at tt on 30 fF (ph
* rises in 0.77 ns, phb falls in 1.67 ns).
.param off_fast=3n off_slow=10n on_ph=0.77n on_phb=1.67n
.param ramp_off_fast={off_fast / 0.8} ramp_off_slow={off_slow / 0.8}
.param ramp_on_ph={on_ph / 0.8} ramp_on_phb={on_phb / 0.8}

* Every line reaches mid-swing t_mid after its sequencer edge, whatever its
* ramp, so the slots set the spacing at mid-swing as in the whole circuit
.param t_mid=6.5n

.csparam t_first={t_first}
.csparam frame={frame}
.csparam slot_ns={t_slot * 1e9}
.csparam half={vddl / 2}

* Supplies, common mode, clock and enable
vvdda vdda 0 {vdd}
vvcm vcm_src 0 0.6
vclk clk 0 pulse(0 {vddl} 0.25u 1n 1n 249n 500n)
ven en 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vddl})
ain_bridge [ clk en ] [ d_clk d_en ] in_bridge
.model in_bridge adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p

* Slot taps of the gap strobe and of en, one slot apart. Tap 0 of the gap
* takes the output bridge and input cell of the whole circuit as 0.1 ns.
agap_tap0 d_gap d_gap_tap0 cell_delay
agap_tap1 d_gap_tap0 d_gap_tap1 slot_delay
agap_tap2 d_gap_tap1 d_gap_tap2 slot_delay
agap_tap3 d_gap_tap2 d_gap_tap3 slot_delay
agap_tap4 d_gap_tap3 d_gap_tap4 slot_delay
agap_tap5 d_gap_tap4 d_gap_tap5 slot_delay
agap_tap6 d_gap_tap5 d_gap_tap6 slot_delay
agap_tap7 d_gap_tap6 d_gap_tap7 slot_delay
agap_tap8 d_gap_tap7 d_gap_tap8 slot_delay
agap_tap9 d_gap_tap8 d_gap_tap9 slot_delay
aen_tap0 d_en d_en_tap0 cell_delay
aen_tap1 d_en_tap0 d_en_tap1 slot_delay
aen_tap2 d_en_tap1 d_en_tap2 slot_delay
aen_tap3 d_en_tap2 d_en_tap3 slot_delay
aen_tap4 d_en_tap3 d_en_tap4 slot_delay
aen_tap5 d_en_tap4 d_en_tap5 slot_delay
aen_tap6 d_en_tap5 d_en_tap6 slot_delay
aen_tap7 d_en_tap6 d_en_tap7 slot_delay
aen_tap8 d_en_tap7 d_en_tap8 slot_delay
aen_tap9 d_en_tap8 d_en_tap9 slot_delay
.model cell_delay d_buffer rise_delay=0.1n fall_delay=0.1n
.model slot_delay d_buffer rise_delay={t_slot} fall_delay={t_slot}

* Taps into the RTL through a bridge pair, as through the whole circuit's
* input bridges. d_cosim cannot step back, and taps that reached it as
* digital events landed inside steps that ngspice then rejected: the Icarus
* shim stopped on a time reversal, and inputs were lost when d_cosim cut a
* step short. A tap that crosses an analog threshold reaches the RTL 10 ps
* after an accepted step instead.
aout_taps [ d_en_tap0 d_en_tap1 d_en_tap2 d_en_tap3 d_en_tap4 d_en_tap5 d_en_tap6 d_en_tap7
+ d_en_tap8 d_en_tap9 d_gap_tap0 d_gap_tap1 d_gap_tap2 d_gap_tap3 d_gap_tap4 d_gap_tap5
+ d_gap_tap6 d_gap_tap7 d_gap_tap8 d_gap_tap9 ] [ en_tap0 en_tap1 en_tap2 en_tap3
+ en_tap4 en_tap5 en_tap6 en_tap7 en_tap8 en_tap9 gap_tap0 gap_tap1 gap_tap2 gap_tap3
+ gap_tap4 gap_tap5 gap_tap6 gap_tap7 gap_tap8 gap_tap9 ] tap_out
ain_taps [ en_tap0 en_tap1 en_tap2 en_tap3 en_tap4 en_tap5 en_tap6 en_tap7 en_tap8 en_tap9
+ gap_tap0 gap_tap1 gap_tap2 gap_tap3 gap_tap4 gap_tap5 gap_tap6 gap_tap7 gap_tap8
+ gap_tap9 ] [ d_en_in0 d_en_in1 d_en_in2 d_en_in3 d_en_in4 d_en_in5 d_en_in6 d_en_in7
+ d_en_in8 d_en_in9 d_gap_in0 d_gap_in1 d_gap_in2 d_gap_in3 d_gap_in4 d_gap_in5
+ d_gap_in6 d_gap_in7 d_gap_in8 d_gap_in9 ] tap_in
.model tap_out dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=10p t_fall=10p
.model tap_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p

* Sequencer RTL, unchanged
aseq [ d_clk d_en_in9 d_en_in8 d_en_in7 d_en_in6 d_en_in5 d_en_in4 d_en_in3
+ d_en_in2 d_en_in1 d_en_in0 d_gap_in9 d_gap_in8 d_gap_in7 d_gap_in6 d_gap_in5
+ d_gap_in4 d_gap_in3 d_gap_in2 d_gap_in1 d_gap_in0 ] [ d_gap d_ready d_valid d_park
+ d_kp d_run d_sd5 d_sd4 d_sd3 d_sd2 d_sd1 d_sd0 d_sc5 d_sc4 d_sc3 d_sc2 d_sc1 d_sc0 d_sb5
+ d_sb4 d_sb3 d_sb2 d_sb1 d_sb0 d_sa5 d_sa4 d_sa3 d_sa2 d_sa1 d_sa0 d_d4 d_t4 d_d1 d_t1
+ d_a4o d_a4g d_a3o d_a3g d_a2o d_a2g d_a1o d_a1g d_free d_scm ] vtmon_seq_model

* Status outputs
astatus [ d_valid d_ready ] [ valid ready ] status_bridge
.model status_bridge dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=200p t_fall=200p

* One SC line pair as a phase driver gives it: the line's turn-off edge
* falls and its complement's rises, matched, and each turn-on edge is the
* driver's own. The complement carries the dummy, except on the reset, which
* is gated by free_b and so opens on phb's turn-on edge as in the whole circuit.
.subckt line_fast d_line ph phb
aph d_line d_ph ph_fast
aphb d_line d_phb phb_fast
abridge_ph [ d_ph ] [ ph ] bridge_ph_fast
abridge_phb [ d_phb ] [ phb ] bridge_phb_fast
cph ph 0 20f
cphb phb 0 20f
.ends line_fast

.subckt line_slow d_line ph phb
aph d_line d_ph ph_slow
aphb d_line d_phb phb_slow
abridge_ph [ d_ph ] [ ph ] bridge_ph_slow
abridge_phb [ d_phb ] [ phb ] bridge_phb_slow
cph ph 0 20f
cphb phb 0 20f
.ends line_slow

.model ph_fast d_buffer rise_delay={t_mid - ramp_on_ph / 2} fall_delay={t_mid - ramp_off_fast / 2}
.model phb_fast d_inverter rise_delay={t_mid - ramp_off_fast / 2} fall_delay={t_mid - ramp_on_phb / 2}
.model ph_slow d_buffer rise_delay={t_mid - ramp_on_ph / 2} fall_delay={t_mid - ramp_off_slow / 2}
.model phb_slow d_inverter rise_delay={t_mid - ramp_off_slow / 2} fall_delay={t_mid - ramp_on_phb / 2}
.model bridge_ph_fast dac_bridge out_low=0 out_high={vdd} out_undef=0
+ t_rise={ramp_on_ph} t_fall={ramp_off_fast}
.model bridge_phb_fast dac_bridge out_low=0 out_high={vdd} out_undef={vdd}
+ t_rise={ramp_off_fast} t_fall={ramp_on_phb}
.model bridge_ph_slow dac_bridge out_low=0 out_high={vdd} out_undef=0
+ t_rise={ramp_on_ph} t_fall={ramp_off_slow}
.model bridge_phb_slow dac_bridge out_low=0 out_high={vdd} out_undef={vdd}
+ t_rise={ramp_off_slow} t_fall={ramp_on_phb}

* SC lines of the core with 3 ns turn-off edges
xline_scm_fast d_scm scm_fast scm_b_fast line_fast
xline_free_fast d_free free_fast free_b_fast line_fast
xline_a1g_fast d_a1g a1g_fast a1g_b_fast line_fast
xline_a1o_fast d_a1o a1o_fast a1o_b_fast line_fast
xline_a2g_fast d_a2g a2g_fast a2g_b_fast line_fast
xline_a2o_fast d_a2o a2o_fast a2o_b_fast line_fast
xline_a3g_fast d_a3g a3g_fast a3g_b_fast line_fast
xline_a3o_fast d_a3o a3o_fast a3o_b_fast line_fast
xline_a4g_fast d_a4g a4g_fast a4g_b_fast line_fast
xline_a4o_fast d_a4o a4o_fast a4o_b_fast line_fast

* SC lines of the core with 10 ns turn-off edges
xline_scm_slow d_scm scm_slow scm_b_slow line_slow
xline_free_slow d_free free_slow free_b_slow line_slow
xline_a1g_slow d_a1g a1g_slow a1g_b_slow line_slow
xline_a1o_slow d_a1o a1o_slow a1o_b_slow line_slow
xline_a2g_slow d_a2g a2g_slow a2g_b_slow line_slow
xline_a2o_slow d_a2o a2o_slow a2o_b_slow line_slow
xline_a3g_slow d_a3g a3g_slow a3g_b_slow line_slow
xline_a3o_slow d_a3o a3o_slow a3o_b_slow line_slow
xline_a4g_slow d_a4g a4g_slow a4g_b_slow line_slow
xline_a4o_slow d_a4o a4o_slow a4o_b_slow line_slow

* vg at VGS1 from v_low in seven steps, behind the DUT's 1/gm at ff_hot
vvg vg_level 0 pwl(0 {v_low}
+ {t_step} {v_low} {t_step + t_edge} {v_low + v_step}
+ {t_step + frame} {v_low + v_step} {t_step + frame + t_edge} {v_low + 2 * v_step}
+ {t_step + 2 * frame} {v_low + 2 * v_step} {t_step + 2 * frame + t_edge} {v_low + 3 * v_step}
+ {t_step + 3 * frame} {v_low + 3 * v_step} {t_step + 3 * frame + t_edge} {v_low + 4 * v_step}
+ {t_step + 4 * frame} {v_low + 4 * v_step} {t_step + 4 * frame + t_edge} {v_low + 5 * v_step}
+ {t_step + 5 * frame} {v_low + 5 * v_step} {t_step + 5 * frame + t_edge} {v_low + 6 * v_step})

* VGS2 - VGS1 on top in phases 2 and 3, moved 100 ns into the gaps after
* phases 1 and 3 as in the model bench's subtractor frames
.param t_frame_start={t_first - 5.5u}
vdiff vg_src vg_level pulse(0 {dvgs} {t_frame_start + 0.85u} {t_edge} {t_edge} {2u - t_edge} {frame})
rvg_fast vg_src vg_fast 35k
rvg_slow vg_src vg_slow 35k
rvcm_fast vcm_src vcm_fast 1k
rvcm_slow vcm_src vcm_slow 1k

* Drawn cores, one for each edge setting; ao and vout join as at the top level
xcore_fast vdda 0 vg_fast vcm_fast vcm_fast vcas_fast vout_fast vout_fast inn_fast sum_fast
+ scm_fast scm_b_fast free_fast free_b_fast a1g_fast a1g_b_fast a1o_fast a1o_b_fast
+ a2g_fast a2g_b_fast a2o_fast a2o_b_fast a3g_fast a3g_b_fast a3o_fast a3o_b_fast
+ a4g_fast a4g_b_fast a4o_fast a4o_b_fast sc_core
xcore_slow vdda 0 vg_slow vcm_slow vcm_slow vcas_slow vout_slow vout_slow inn_slow sum_slow
+ scm_slow scm_b_slow free_slow free_b_slow a1g_slow a1g_b_slow a1o_slow a1o_b_slow
+ a2g_slow a2g_b_slow a2o_slow a2o_b_slow a3g_slow a3g_b_slow a3o_slow a3o_b_slow
+ a4g_slow a4g_b_slow a4o_slow a4o_b_slow sc_core

* Next stage's 2 pF, copier cascode gates on vcas, wire loads of the top level
cload_fast vout_fast 0 2p
cgates_fast vcas_fast 0 60f
cw_vg_fast vg_fast 0 20f
cw_vout_fast vout_fast 0 40f
cw_vcas_fast vcas_fast 0 50f
cw_vcm_fast vcm_fast 0 40f
cload_slow vout_slow 0 2p
cgates_slow vcas_slow 0 60f
cw_vg_slow vg_slow 0 20f
cw_vout_slow vout_slow 0 40f
cw_vcas_slow vcas_slow 0 50f
cw_vcm_slow vcm_slow 0 40f

.tran 5n {t_end} 0 50n
.control
set num_threads=1
save v(vout_fast) v(vout_slow) v(vg_fast) v(vg_slow) v(vg_src) v(vcm_fast) v(valid) v(ready) v(vdda)
save v(scm_fast) v(a1g_fast) v(a2g_fast) v(free_b_fast) v(a3g_fast) v(a4g_fast)
save v(scm_slow) v(a1g_slow) v(a2g_slow) v(free_b_slow) v(a3g_slow) v(a4g_slow)
echo "core: figures from sc_core as configured (extracted layout in the sign-off, schematic with --schematic), lines from the sequencer RTL through XSPICE delays and bridges"
run
rusage time
let time_points = length(time)
echo "time_points = $&time_points"
echo "slot_ns = $&slot_ns"
echo "dvgs_v = $&dvgs"
echo "v_low_v = $&v_low"

* Check that both amplifiers hold vcm in reset before CAL1. ngspice reaches
* the operating point only through its transient fallback, because the
* XSPICE part has no DC solution of its own (without the cores it fails too).
let idle_fast = -1
let idle_slow = -1
let idle_vcm = -1
meas tran idle_fast find v(vout_fast) at=7u
meas tran idle_slow find v(vout_slow) at=7u
meas tran idle_vcm find v(vcm_fast) at=7u
if idle_fast < 0 or idle_slow < 0 or idle_vcm < 0
  echo "core: vout or vcm before CAL1 is missing"
else
  echo "vout_idle_fast_v = $&idle_fast"
  echo "vout_idle_slow_v = $&idle_slow"
  echo "vcm_idle_v = $&idle_vcm"
end

* Find the first fall of valid and the frame it comes in, counted from
* CAL1. The sequencer decides how many calibration frames pass without
* valid, so the deck does not assume it.
let vdd_run = -1
meas tran vdd_run find v(vdda) at=1u
let half_a = vdd_run / 2
let count = 7
let t_valid = -1
let first = -1
meas tran t_valid when v(valid)=$&half fall=1
if t_valid > 0
  let first = floor((t_valid - t_first) / frame + 0.5)
end
if t_valid < 0 or vdd_run < 0 or first < 0 or first >= count
  echo "core: valid never fell in the swept frames, no strobes taken"
else
  echo "valid_frame = $&first"

  * Strobe at each fall of valid, and in the frames before the first one at
  * the same instant of phase 6, whole frames earlier
  let missing = 0
  let worst = 0
  let t_last = -1
  let k = 1
  while k <= count
    let t_strobe = -1
    if k - 1 < first
      let t_strobe = t_valid - (first - k + 1) * frame
    else
      let fall = k - first
      meas tran t_strobe when v(valid)=$&half fall=$&fall
    end
    let t_last = t_strobe
    let vout_fast_at = 1e9
    let vout_slow_at = 1e9
    let vg_fast_at = 1e9
    let vg_slow_at = 1e9
    let vg2_fast_at = 1e9
    let vg2_slow_at = 1e9
    let level_at = 1e9
    if t_strobe > 0
      let t_vg2 = t_strobe - 2.8u
      meas tran vg2_fast_at find v(vg_fast) at=$&t_vg2
      meas tran vg2_slow_at find v(vg_slow) at=$&t_vg2
      meas tran vout_fast_at find v(vout_fast) at=$&t_strobe
      meas tran vout_slow_at find v(vout_slow) at=$&t_strobe
      meas tran vg_fast_at find v(vg_fast) at=$&t_strobe
      meas tran vg_slow_at find v(vg_slow) at=$&t_strobe
      meas tran level_at find v(vg_src) at=$&t_strobe
    end
    if t_strobe < 0 or vout_fast_at > 1e8 or vout_slow_at > 1e8 or vg_fast_at > 1e8 or vg_slow_at > 1e8 or vg2_fast_at > 1e8 or vg2_slow_at > 1e8 or level_at > 1e8
      echo "core: strobe $&k is missing"
      let missing = missing + 1
    else
      let frames = (t_strobe - t_first) / frame
      echo "level_s$&k = $&level_at"
      echo "frames_s$&k = $&frames"
      echo "vout_fast_s$&k = $&vout_fast_at"
      echo "vg_fast_s$&k = $&vg_fast_at"
      echo "vout_slow_s$&k = $&vout_slow_at"
      echo "vg_slow_s$&k = $&vg_slow_at"
      echo "vg2_fast_s$&k = $&vg2_fast_at"
      echo "vg2_slow_s$&k = $&vg2_slow_at"

      * Print each error in mV as well, where six digits keep the microvolts.
      * The ideal output is 2 VGS1 - VGS2, which is vg itself with equal inputs.
      let unequal = dvgs ne 0
      let ideal_fast = vg_fast_at + unequal * (vg_fast_at - vg2_fast_at)
      let ideal_slow = vg_slow_at + unequal * (vg_slow_at - vg2_slow_at)
      let error_fast = 1e3 * (vout_fast_at - ideal_fast)
      let error_slow = 1e3 * (vout_slow_at - ideal_slow)
      echo "error_fast_s{$&k}_mv = $&error_fast"
      echo "error_slow_s{$&k}_mv = $&error_slow"
      let worst = max(worst, abs(error_fast))
      let worst = max(worst, abs(error_slow))
    end
    let k = k + 1
  end
  echo "strobe_count = $&count"
  if missing = 0
    let error_mv = worst
    echo "error_mv = $&error_mv"
  end

  * Edges of the bottom-plate gap after phase 1 of the last frame, at
  * mid-swing, from the summing side's opening
  let t_search = t_last - 4.8u
  foreach edge fast slow
    let t_scm = -1
    let t_a1g = -1
    let t_a2g = -1
    let t_free_b = -1
    let t_a3g = -1
    let t_a4g = -1
    meas tran t_scm when v(scm_{$edge})=$&half_a fall=1 td=$&t_search
    meas tran t_a1g when v(a1g_{$edge})=$&half_a fall=1 td=$&t_search
    meas tran t_a2g when v(a2g_{$edge})=$&half_a fall=1 td=$&t_search
    meas tran t_free_b when v(free_b_{$edge})=$&half_a fall=1 td=$&t_search
    meas tran t_a3g when v(a3g_{$edge})=$&half_a fall=1 td=$&t_search
    meas tran t_a4g when v(a4g_{$edge})=$&half_a fall=1 td=$&t_search
    if t_last < 0 or t_scm < 0 or t_a1g < 0 or t_a2g < 0 or t_free_b < 0 or t_a3g < 0 or t_a4g < 0
      echo "core: an edge of the $edge gap is missing"
    else
      let scm_ns = 1e9 * (t_scm - t_search)
      let a1g_ns = 1e9 * (t_a1g - t_scm)
      let a2g_ns = 1e9 * (t_a2g - t_scm)
      let free_b_ns = 1e9 * (t_free_b - t_scm)
      let a3g_ns = 1e9 * (t_a3g - t_scm)
      let a4g_ns = 1e9 * (t_a4g - t_scm)
      echo "gap_scm_{$edge}_ns = $&scm_ns"
      echo "gap_a1g_{$edge}_ns = $&a1g_ns"
      echo "gap_a2g_{$edge}_ns = $&a2g_ns"
      echo "gap_free_b_{$edge}_ns = $&free_b_ns"
      echo "gap_a3g_{$edge}_ns = $&a3g_ns"
      echo "gap_a4g_{$edge}_ns = $&a4g_ns"
    end
  end
end
.endc
.end
