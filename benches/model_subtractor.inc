* Subtractor at the model's three vg pairs, shared by the model bench

* Levels above the leaf cells
.include ../spice/sequencer.spice

.option xtrtol=7
.option minbreak=0.3n

* Timing: the first calibration frame starts 14 cycles after en, at 9.75 us.
* vg moves 100 ns into the gaps after phases 1, 3 and 6, when every SC
* switch is open: VGS1 in phases 1 and 4 to 6, VGS2 in phases 2 and 3.
.param t_vdda=0.2u t_vddl=1.2u t_ramp=0.5u t_en=2.1u
.param frame=6u t_cal=9.75u t_move=0.85u t_edge=20n
.param t_end={t_cal + 3 * frame - 0.4u}
.param clock_cycles=70 t_stop={t_end + 1u}
.include sources.inc

* Frame levels: pair a, then b, then c
vvg vg_src 0 pwl(0 {a1}
+ {t_cal + t_move} {a1} {t_cal + t_move + t_edge} {a2}
+ {t_cal + 2u + t_move} {a2} {t_cal + 2u + t_move + t_edge} {a1}
+ {t_cal + 5u + t_move} {a1} {t_cal + 5u + t_move + t_edge} {b1}
+ {t_cal + frame + t_move} {b1} {t_cal + frame + t_move + t_edge} {b2}
+ {t_cal + frame + 2u + t_move} {b2} {t_cal + frame + 2u + t_move + t_edge} {b1}
+ {t_cal + frame + 5u + t_move} {b1} {t_cal + frame + 5u + t_move + t_edge} {c1}
+ {t_cal + 2 * frame + t_move} {c1} {t_cal + 2 * frame + t_move + t_edge} {c2}
+ {t_cal + 2 * frame + 2u + t_move} {c2} {t_cal + 2 * frame + 2u + t_move + t_edge} {c1})
rvg vg_src vg 35k

* Sequencer and the drivers of the SC lines, as in the subtractor bench
xseq vddl 0 clk en l_scm l_free l_a1g l_a1o l_a2g l_a2o l_a3g l_a3o l_a4g l_a4o l_t1
+ l_d1 l_t4 l_d4 l_sa0 l_sa1 l_sa2 l_sa3 l_sa4 l_sa5 l_sb0 l_sb1 l_sb2 l_sb3 l_sb4 l_sb5
+ l_sc0 l_sc1 l_sc2 l_sc3 l_sc4 l_sc5 l_sd0 l_sd1 l_sd2 l_sd3 l_sd4 l_sd5 l_run l_kp
+ l_park valid ready sequencer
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

* B3 SC network and B4 amplifier; ao and vout join here
xcore vdda 0 vg vcm vcm vcas vout vout inn sum scm scm_b free free_b a1g a1g_b a1o a1o_b
+ a2g a2g_b a2o a2o_b a3g a3g_b a3o a3o_b a4g a4g_b a4o a4o_b sc_core

* Next stage: its sampler holds vout on 2 pF while valid is high, as in the
* extract benches. A fixed 2 pF on vout, as in the subtractor bench, gave
* errors about 2.8 mV lower than the whole circuit at tt.
xsample_drv vdda vddl 0 valid sample sample_b drv
xsample vout held sample sample_b 0 swn
xcload held 0 cap_cmim w=36.5u l=36.5u
xcw_sample sample 0 cparasitic c=20f
xcw_sample_b sample_b 0 cparasitic c=20f

* Copier gates and status loads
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
set numdgt=10
save v(vout) v(vg) v(vcm) v(vddl) v(vdda) v(en) v(clk) v(a1o)
echo "model_subtractor: figures from sc_core as configured and the schematic of B5 and the sequencer"
run
rusage time
let time_points = length(time)
echo "time_points = $&time_points"

* Strobe each frame where the next stage samples: the clock edge that ends
* the first cycle of phase 6, found from a1o, which closes only in phase 6.
* VGS1 is taken with vout, because the phase-6 transfer and the sampler
* still move vg by up to 1 mV 300 ns earlier. VGS2 is taken late in phase 3.
meas tran vddl_run find v(vddl) at=8u
let half = vddl_run / 2
meas tran vdda_run find v(vdda) at=8u
let half_a = vdda_run / 2
let k = 1
while k <= 3
  let t_phase = -1
  let t_strobe = -1
  let vout_strobe = 1e9
  let vg1_strobe = 1e9
  let vg2_strobe = 1e9
  meas tran t_phase when v(a1o)=$&half_a rise=$&k
  if t_phase > 0
    let t_search = t_phase + 300n
    meas tran t_strobe when v(clk)=$&half rise=1 td=$&t_search
  end
  if t_strobe > 0
    let t_vg2 = t_strobe - 2.8u
    meas tran vout_strobe find v(vout) at=$&t_strobe
    meas tran vg1_strobe find v(vg) at=$&t_strobe
    meas tran vg2_strobe find v(vg) at=$&t_vg2
  end
  if t_strobe < 0 or vout_strobe > 1e8 or vg1_strobe > 1e8 or vg2_strobe > 1e8
    echo "model_subtractor: strobe $&k is missing"
  else
    let vout_s = vout_strobe
    let vg1_s = vg1_strobe
    let vg2_s = vg2_strobe
    let t_s = t_strobe
    echo "vout_s$&k = $&vout_s"
    echo "vg1_s$&k = $&vg1_s"
    echo "vg2_s$&k = $&vg2_s"
    echo "t_s$&k = $&t_s"
  end
  let k = k + 1
end

* Amplifier in its phase-4 reset, and its settling in phase 2 after the reset,
* both in the last frame
if t_strobe > 0
  let t_reset = t_strobe - 1.8u
  let t_settle = t_strobe - 4.5u + 40n
  let vout_reset = 1e9
  let vcm_reset = 1e9
  let v_settle1 = 1e9
  let v_settle2 = 1e9
  let v_settle3 = 1e9
  meas tran vout_reset find v(vout) at=$&t_reset
  meas tran vcm_reset find v(vcm) at=$&t_reset
  meas tran v_settle1 find v(vout) at=$&t_settle
  let t_settle = t_settle + 40n
  meas tran v_settle2 find v(vout) at=$&t_settle
  let t_settle = t_settle + 40n
  meas tran v_settle3 find v(vout) at=$&t_settle
  if vout_reset > 1e8 or vcm_reset > 1e8 or v_settle1 > 1e8 or v_settle2 > 1e8 or v_settle3 > 1e8
    echo "model_subtractor: the reset or settling samples are missing"
  else
    let amp_offset_v = vout_reset - vcm_reset
    echo "amp_offset_v = $&amp_offset_v"
    let settle_1 = v_settle1
    let settle_2 = v_settle2
    let settle_3 = v_settle3
    echo "settle_1 = $&settle_1"
    echo "settle_2 = $&settle_2"
    echo "settle_3 = $&settle_3"
  end
end
.endc
