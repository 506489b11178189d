Subtractor error with VGS1 = VGS2 stepped from 0.4 to 1.0 V
.param vdd=3.3 vddl=1.2
.model vtmon_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vtmon_level_pc2.vvp"]

* Levels above the leaf cells
.include ../spice/sequencer.spice

.option xtrtol=7

* Keep the default charge tolerance here. The sign-off's tenfold chgtol moved
* this bench's error by 0.8 mV at tt, the extract benches' VT by 0.3 mV.
.option chgtol=1e-14

* Merge breakpoints under 0.3 ns, as in the extract benches. The step
* ceiling stays at 50 ns, because their 200 ns moved the first level by
* 0.6 mV at tt.
.option minbreak=0.3n

* Timing: the SC network starts its first calibration frame 14 cycles after
* en, at 9.75 us, and the phase 6 strobe of that frame comes at 15.25 us.
* Each level is held for one frame and changes 100 ns into the gap that
* follows a strobe, when every SC switch is open. The run ends just after
* the seventh strobe.
.param t_vdda=0.2u t_vddl=1.2u t_ramp=0.5u t_en=2.1u
.param frame=6u t_step=15.6u t_edge=20n t_end=51.5u

.param clock_cycles=200 t_stop={t_end + 1u}
.include sources.inc

* vg from 0.4 to 1.0 V in 0.1 V steps, behind the DUT's 1/gm at ff_hot
vvg vg_src 0 pwl(0 0.4
+ {t_step} 0.4 {t_step + t_edge} 0.5
+ {t_step + frame} 0.5 {t_step + frame + t_edge} 0.6
+ {t_step + 2 * frame} 0.6 {t_step + 2 * frame + t_edge} 0.7
+ {t_step + 3 * frame} 0.7 {t_step + 3 * frame + t_edge} 0.8
+ {t_step + 4 * frame} 0.8 {t_step + 4 * frame + t_edge} 0.9
+ {t_step + 5 * frame} 0.9 {t_step + 5 * frame + t_edge} 1.0)
rvg vg_src vg 35k

* Sequencer, whole. Only the SC lines have drivers here, because the copier,
* steering and park lines would go nowhere without B1 and B2.
xseq vddl 0 clk en l_scm l_free l_a1g l_a1o l_a2g l_a2o l_a3g l_a3o l_a4g l_a4o l_t1
+ l_d1 l_t4 l_d4 l_sa0 l_sa1 l_sa2 l_sa3 l_sa4 l_sa5 l_sb0 l_sb1 l_sb2 l_sb3 l_sb4 l_sb5
+ l_sc0 l_sc1 l_sc2 l_sc3 l_sc4 l_sc5 l_sd0 l_sd1 l_sd2 l_sd3 l_sd4 l_sd5 l_run l_kp
+ l_park valid ready sequencer

* Phase drivers of the SC lines, with the line loads of the driver level
xdrv_scm vdda vddl 0 l_scm scm scm_b drv
xdrv_free vdda vddl 0 l_free free free_b drv
xdrv_a1g vdda vddl 0 l_a1g a1g a1g_b drv
xdrv_a1o vdda vddl 0 l_a1o a1o a1o_b drv
xdrv_a2g vdda vddl 0 l_a2g a2g a2g_b drv
xdrv_a2o vdda vddl 0 l_a2o a2o a2o_b drv
xdrv_a3g vdda vddl 0 l_a3g a3g a3g_b drv
xdrv_a3o vdda vddl 0 l_a3o a3o a3o_b drv
xdrv_a4g vdda vddl 0 l_a4g a4g a4g_b drv
xdrv_a4o vdda vddl 0 l_a4o a4o a4o_b drv
xcw_scm scm 0 cparasitic c=20f
xcw_scm_b scm_b 0 cparasitic c=20f
xcw_free free 0 cparasitic c=20f
xcw_free_b free_b 0 cparasitic c=20f
xcw_a1g a1g 0 cparasitic c=20f
xcw_a1g_b a1g_b 0 cparasitic c=20f
xcw_a1o a1o 0 cparasitic c=20f
xcw_a1o_b a1o_b 0 cparasitic c=20f
xcw_a2g a2g 0 cparasitic c=20f
xcw_a2g_b a2g_b 0 cparasitic c=20f
xcw_a2o a2o 0 cparasitic c=20f
xcw_a2o_b a2o_b 0 cparasitic c=20f
xcw_a3g a3g 0 cparasitic c=20f
xcw_a3g_b a3g_b 0 cparasitic c=20f
xcw_a3o a3o 0 cparasitic c=20f
xcw_a3o_b a3o_b 0 cparasitic c=20f
xcw_a4g a4g 0 cparasitic c=20f
xcw_a4g_b a4g_b 0 cparasitic c=20f
xcw_a4o a4o 0 cparasitic c=20f
xcw_a4o_b a4o_b 0 cparasitic c=20f

* B3 SC network and B4 amplifier, drawn as one cell; ao and vout join here
xcore vdda 0 vg vcm vcm vcas vout vout inn sum scm scm_b free free_b a1g a1g_b a1o a1o_b
+ a2g a2g_b a2o a2o_b a3g a3g_b a3o a3o_b a4g a4g_b a4o a4o_b sc_core

* Next stage: 2 pF fixed on vout at every instant, where the extract benches
* hold it behind a sampler closed while valid is high
xcload vout 0 cap_cmim w=36.5u l=36.5u

* Copier cascode gates on vcas, outputs of valid and ready
cgates vcas 0 60f
cvalid valid 0 10f
cready ready 0 10f

* Wire loads as at the top level, vg as in the DUT stage
xcw_vg vg 0 cparasitic c=20f
xcw_vout vout 0 cparasitic c=40f
xcw_vcas vcas 0 cparasitic c=50f
xcw_vcm vcm 0 cparasitic c=40f

.tran 5n {t_end} 0 50n uic
.control
set num_threads=1
save v(vout) v(vg) v(vg_src) v(valid) v(vddl) v(vdda) v(en) v(clk) v(free) v(scm) v(a1o)
echo "subtractor: figures from sc_core as configured (extracted layout in the sign-off, schematic with --schematic) and the schematic of B5 and the sequencer"
run
rusage time
let time_points = length(time)
echo "time_points = $&time_points"

* Find the first calibration frame from the first closing of the summing
* switch after en, then strobe phase 6 of it and of the six frames after it
meas tran vddl_run find v(vddl) at=30u
let half = vddl_run / 2
meas tran vdda_run find v(vdda) at=30u
let half_a = vdda_run / 2
let gap_count = 0
let t_en_rise = -1
let t_cal = -1
meas tran t_en_rise when v(en)=$&half rise=1
if t_en_rise > 0
  meas tran t_cal when v(scm)=$&half_a rise=1 td=$&t_en_rise
end
if t_cal < 0
  echo "subtractor: the SC network never started, no strobes taken"
else
  let count = 7
  let k = 1
  while k <= count
    * Take the clock edge that ends phase 6's first cycle, found from a1o,
    * which closes only in phase 6, about 15 ns after it starts. The next
    * stage samples at the fall of valid, which follows that edge by about
    * 1 ns in the frames that have valid.
    let t_phase = -1
    let t_clock = -1
    let t_valid = -1
    let t_strobe = -1
    let from_valid = 0
    let vout_strobe = 1e9
    let vg_strobe = 1e9
    let level_strobe = 1e9
    meas tran t_phase when v(a1o)=$&half_a rise=$&k td=$&t_cal
    if t_phase > 0
      let t_search = t_phase + 300n
      meas tran t_clock when v(clk)=$&half rise=1 td=$&t_search
    end
    if t_clock > 0
      let t_strobe = t_clock
      let t_search = t_clock - 100n
      meas tran t_valid when v(valid)=$&half fall=1 td=$&t_search
      if t_valid > 0 and t_valid < t_clock + 100n
        let t_strobe = t_valid
        let from_valid = 1
      end
    end
    if t_strobe > 0
      meas tran vout_strobe find v(vout) at=$&t_strobe
      meas tran vg_strobe find v(vg) at=$&t_strobe
      meas tran level_strobe find v(vg_src) at=$&t_strobe
    end
    let frames = (t_strobe - t_cal) / 6u
    if t_strobe < 0 or vout_strobe > 1e8 or vg_strobe > 1e8 or level_strobe > 1e8
      echo "subtractor: strobe $&k is missing"
    else
      let vout_s = vout_strobe
      let vg_s = vg_strobe
      let level_s = level_strobe
      echo "vout_s$&k = $&vout_s"
      echo "vg_s$&k = $&vg_s"
      echo "level_s$&k = $&level_s"
      echo "frames_s$&k = $&frames"
      echo "valid_s$&k = $&from_valid"

      * Drift of vout through the strobed frame's two bottom-plate gaps, after
      * phases 1 and 4, from the reset opening to the summing switch closing
      let g = 1
      while g <= 2
        let t_search = t_strobe - 5u + 3u * (g - 1)
        let t_open = -1
        let t_close = -1
        let vout_open = 1e9
        let vout_high = 1e9
        let vout_low = 1e9
        meas tran t_open when v(free)=$&half_a rise=1 td=$&t_search
        if t_open > 0
          meas tran t_close when v(scm)=$&half_a rise=1 td=$&t_open
        end
        if t_close > 0
          meas tran vout_open find v(vout) at=$&t_open
          meas tran vout_high max v(vout) from=$&t_open to=$&t_close
          meas tran vout_low min v(vout) from=$&t_open to=$&t_close
        end
        let gap_count = gap_count + 1
        if t_close < 0 or vout_open > 1e8 or vout_high > 1e8 or vout_low > 1e8
          echo "subtractor: gap $&gap_count is missing"
        else
          * meas max and min take only time points inside the window, so
          * vout at the opening itself bounds both drifts
          let drift_up = vout_high - vout_open
          let drift_down = vout_low - vout_open
          if drift_up < 0
            let drift_up = 0
          end
          if drift_down > 0
            let drift_down = 0
          end
          let gap_span = t_close - t_open
          let gap_offset = t_open - t_search
          echo "gap_up_g$&gap_count = $&drift_up"
          echo "gap_down_g$&gap_count = $&drift_down"
          echo "gap_span_g$&gap_count = $&gap_span"
          echo "gap_offset_g$&gap_count = $&gap_offset"
        end
        let g = g + 1
      end
    end
    let k = k + 1
  end
  echo "strobe_count = $&count"
  echo "gap_count = $&gap_count"

  * Check the output range over the swept frames
  let vout_min_v = -1e9
  let vout_max_v = -1e9
  meas tran vout_min_v min v(vout) from=$&t_cal
  meas tran vout_max_v max v(vout) from=$&t_cal
  echo "vout_min_v = $&vout_min_v"
  echo "vout_max_v = $&vout_max_v"
end
.endc
.end
