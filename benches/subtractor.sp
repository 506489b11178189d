Subtractor error with VGS1 = VGS2 stepped from 0.4 to 1.0 V
.param vdd=3.3 vddl=1.2
.model vtmon_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vtmon_seq_pc2.vvp"]

* Levels above the leaf cells
.include ../spice/sequencer.spice
.include ../spice/drivers.spice

.option xtrtol=7

* Timing: ready comes 50 cycles after en, at 27.25 us. Each level is held for
* one frame after that and changes 100 ns into the gap that follows a strobe,
* when every SC switch is open. The run ends just after the seventh strobe.
.param t_vdda=0.2u t_vddl=1.2u t_ramp=0.5u t_en=2.1u
.param frame=6u t_step=33.6u t_edge=20n t_end=69.5u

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

* Sequencer and phase drivers, whole. The copier and steering lines are
* driven but go nowhere, because B1 and B2 are not in this bench.
xseq vddl 0 clk en l_scm l_free l_a1g l_a1o l_a2g l_a2o l_a3g l_a3o l_a4g l_a4o l_t1
+ l_d1 l_t4 l_d4 l_sa0 l_sa1 l_sa2 l_sa3 l_sa4 l_sa5 l_sb0 l_sb1 l_sb2 l_sb3 l_sb4 l_sb5
+ l_sc0 l_sc1 l_sc2 l_sc3 l_sc4 l_sc5 l_sd0 l_sd1 l_sd2 l_sd3 l_sd4 l_sd5 l_run l_kp
+ valid ready sequencer
xdrv vdda vddl 0 l_scm l_free l_a1g l_a1o l_a2g l_a2o l_a3g l_a3o l_a4g l_a4o l_t1
+ l_d1 l_t4 l_d4 l_sa0 l_sa1 l_sa2 l_sa3 l_sa4 l_sa5 l_sb0 l_sb1 l_sb2 l_sb3 l_sb4 l_sb5
+ l_sc0 l_sc1 l_sc2 l_sc3 l_sc4 l_sc5 l_sd0 l_sd1 l_sd2 l_sd3 l_sd4 l_sd5 l_run l_kp scm
+ scm_b free free_b a1g a1g_b a1o a1o_b a2g a2g_b a2o a2o_b a3g a3g_b a3o a3o_b a4g
+ a4g_b a4o a4o_b t1 t1_b d1 d1_b t4 t4_b d4 d4_b sa0 sa0_b sa1 sa1_b sa2 sa2_b sa3
+ sa3_b sa4 sa4_b sa5 sa5_b sb0 sb0_b sb1 sb1_b sb2 sb2_b sb3 sb3_b sb4 sb4_b sb5 sb5_b
+ sc0 sc0_b sc1 sc1_b sc2 sc2_b sc3 sc3_b sc4 sc4_b sc5 sc5_b sd0 sd0_b sd1 sd1_b sd2
+ sd2_b sd3 sd3_b sd4 sd4_b sd5 sd5_b run run_b kp kp_b drivers

* B3 SC network and B4 amplifier, drawn as one cell; ao and vout join here
xcore vdda 0 vg vcm vcm vcas vout vout inn sum scm scm_b free free_b a1g a1g_b a1o a1o_b
+ a2g a2g_b a2o a2o_b a3g a3g_b a3o a3o_b a4g a4g_b a4o a4o_b sc_core

* Next stage: 2 pF sampling load
xcload vout 0 cap_cmim w=36.5u l=36.5u

* Copier cascode gates on vcas, outputs of valid and ready
cgates vcas 0 60f
cvalid valid 0 10f
cready ready 0 10f

* Wire loads as at the top level, vg with the DUT stage's share
xcw_vg vg 0 cparasitic c=40f
xcw_inn inn 0 cparasitic c=10f
xcw_vout vout 0 cparasitic c=40f
xcw_vcas vcas 0 cparasitic c=50f
xcw_vcm vcm 0 cparasitic c=40f

.tran 5n {t_end} 0 50n uic
.control
set num_threads=1
save v(vout) v(vg) v(vg_src) v(valid) v(ready) v(vddl)
echo "subtractor: figures from sc_core as configured (extracted layout in the sign-off, schematic with --schematic) and the schematic of B5 and the sequencer"
run
rusage time

* Find ready, then strobe at the next seven falls of valid
meas tran vddl_run find v(vddl) at=30u
let half = vddl_run / 2
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
if t_ready < 0
  echo "subtractor: ready never rose, no strobes taken"
else
  let t_from = t_ready + 1u
  let count = 7
  let k = 1
  while k <= count
    let t_strobe = -1
    let vout_strobe = 1e9
    let vg_strobe = 1e9
    let level_strobe = 1e9
    meas tran t_strobe when v(valid)=$&half fall=$&k td=$&t_from
    if t_strobe > 0
      meas tran vout_strobe find v(vout) at=$&t_strobe
      meas tran vg_strobe find v(vg) at=$&t_strobe
      meas tran level_strobe find v(vg_src) at=$&t_strobe
    end
    let frames = (t_strobe - t_ready) / 6u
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
    end
    let k = k + 1
  end
  echo "strobe_count = $&count"

  * Check the output range over the swept frames
  let vout_min_v = -1e9
  let vout_max_v = -1e9
  meas tran vout_min_v min v(vout) from=$&t_from
  meas tran vout_max_v max v(vout) from=$&t_from
  echo "vout_min_v = $&vout_min_v"
  echo "vout_max_v = $&vout_max_v"
end
.endc
.end
