Copier ratio over one rotation, product DUT 0.5/0.35 um
.param vdd=3.3 vddl=1.2
.model vtmon_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vtmon_level_pc2.vvp"]

* Levels above the leaf cells
.include ../spice/sequencer.spice
.include ../spice/drivers.spice
.include ../spice/copier.spice
.include ../spice/dut_stage.spice

.option xtrtol=7

* Merge breakpoints less than 0.3 ns apart, as the extract benches do
.option minbreak=0.3n

* Timing: supplies, enable and the end of the second calibration frame
.param t_vdda=0.2u t_vddl=1.2u t_ramp=0.5u t_en=2.1u t_stop=22u

* Supplies: vdda first, then vddl
vvdda vdda 0 pwl(0 0 {t_vdda} 0 {t_vdda + t_ramp} {vdd})
vvddl vddl 0 pwl(0 0 {t_vddl} 0 {t_vddl + t_ramp} {vddl})

* Set time points through the vdda ramp, as the extract benches do. With
* the sign-off's charge tolerance the ramp stopped with "timestep too small" at
* iref at ff_hot and at the ff_wcs crossing.
.include step.inc
rstep step 0 1meg

* ID sink: 2 uA with 10 Mohm and 0.5 pF across it, on once vdda is up
vmeter iref isink 0
iref isink 0 pwl(0 0 {t_vdda + t_ramp} 0 {t_vdda + t_ramp + 0.2u} 2u)
rsink isink 0 10meg
csink isink 0 0.5p

* Common mode behind 1 kohm
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k

* Cascode bias: the core's amplifier in unity feedback through its reset
* switch, at vcm with 2 pF on its output
xcore vdda 0 vcm vcm vcm vcas amp_out amp_out amp_inn amp_sum 0 vdda 0 vdda 0 vdda 0 vdda
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda sc_core
xcload amp_out 0 cap_cmim w=36.5u l=36.5u

* Clock 2 MHz and enable, 1 ns edges behind 100 ohm
vclk clk_src 0 pulse(0 {vddl} 0.25u 1n 1n 249n 500n)
rclk clk_src clk 100
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vddl})
ren en_src en 100

* Output loads of valid and ready
cvalid valid 0 10f
cready ready 0 10f

* Sequencer and the drivers of the routing lines. The SC lines' drivers are
* left out, because the core here is held in one configuration and nothing
* else meets those lines.
xseq vddl 0 clk en l_scm l_free l_a1g l_a1o l_a2g l_a2o l_a3g l_a3o l_a4g l_a4o l_t1
+ l_d1 l_t4 l_d4 l_sa0 l_sa1 l_sa2 l_sa3 l_sa4 l_sa5 l_sb0 l_sb1 l_sb2 l_sb3 l_sb4 l_sb5
+ l_sc0 l_sc1 l_sc2 l_sc3 l_sc4 l_sc5 l_sd0 l_sd1 l_sd2 l_sd3 l_sd4 l_sd5 l_run l_kp
+ l_park valid ready sequencer
xdrv vdda vddl 0 l_t1 l_d1 l_t4 l_d4 l_sa0 l_sa1 l_sa2 l_sa3 l_sa4 l_sa5 l_sb0 l_sb1
+ l_sb2 l_sb3 l_sb4 l_sb5 l_sc0 l_sc1 l_sc2 l_sc3 l_sc4 l_sc5 l_sd0 l_sd1 l_sd2 l_sd3
+ l_sd4 l_sd5 l_run l_kp l_park t1 t1_b d1 d1_b t4 t4_b d4 d4_b sa0 sa0_b sa1 sa1_b sa2
+ sa2_b sa3 sa3_b sa4 sa4_b sa5 sa5_b sb0 sb0_b sb1 sb1_b sb2 sb2_b sb3 sb3_b sb4 sb4_b
+ sb5 sb5_b sc0 sc0_b sc1 sc1_b sc2 sc2_b sc3 sc3_b sc4 sc4_b sc5 sc5_b sd0 sd0_b sd1
+ sd1_b sd2 sd2_b sd3 sd3_b sd4 sd4_b sd5 sd5_b run run_b kp kp_b park park_b
+ routing_drivers

* B1 copier, wired as at the top: Sr holds the cells off while run is low
xcopier vdda 0 vcas iref cell_out1 cell_out4 sa0 sa0_b sb0 sb0_b sc0 sc0_b sd0 sd0_b
+ sa1 sa1_b sb1 sb1_b sc1 sc1_b sd1 sd1_b sa2 sa2_b sb2 sb2_b sc2 sc2_b sd2 sd2_b sa3
+ sa3_b sb3 sb3_b sc3 sc3_b sd3 sd3_b sa4 sa4_b sb4 sb4_b sc4 sc4_b sd4 sd4_b sa5 sa5_b
+ sb5 sb5_b sc5 sc5_b sd5 sd5_b run_b run kp kp_b copier

* Output meters. The DUT and both steering cells sit inside dut_stage, so a
* meter on its vg port would carry nothing: meter out1 and out4 instead.
vmeter1 cell_out1 out1 0
vmeter4 cell_out4 out4 0

* B2 DUT stage with the product DUT
xstage vdda out1 out4 vg 0 t1 t1_b d1 d1_b t4 t4_b d4 d4_b park dut_stage
+ w=0.5u l=0.35u

* Wire loads of the top level; vg, out1 and out4 carry theirs in their levels
xcw_vcas vcas 0 cparasitic c=50f
xcw_iref iref 0 cparasitic c=40f
xcw_vcm vcm 0 cparasitic c=40f

.tran 5n {t_stop} 0 200n uic
.control
set num_threads=1
set numdgt=10
save i(vmeter1) i(vmeter4) i(vmeter) v(iref) v(vdda) v(t1) v(t4)
echo "copier: figures from the schematic of B1 and B5, with sc_core as configured for the cascode bias, B1 from the supply ramp to the end of the second calibration frame"
run
rusage time
let time_points = length(time)
echo "time_points = $&time_points"

* Take the DUT current as what the closed steering switch passes into vg
meas tran vdda_run find v(vdda) at=3u
let half = vdda_run / 2
let dut_current = i(vmeter1) * (v(t1) gt half) + i(vmeter4) * (v(t4) gt half)

* Find the first calibration frame. Its gap opens on the clock's falling
* edge (0.5 us plus a whole number of half cycles) just before t1 first closes.
let t_t1 = 0
meas tran t_t1 when v(t1)=$&half rise=1
let gap_edges = floor((t_t1 - 0.5u) / 0.5u)
let t_gap = 0.5u + 0.5u * gap_edges
let frame_start_us = 1e6 * (t_gap + 6.25u)
echo "copier: rotation of the second calibration frame, from $&frame_start_us us"

* Sample each phase 1 ns before its gap opens, and the refresh 250 ns before
* that. meas keeps only 7 digits, so each value is taken again as an offset
* from its first reading to resolve a few ppm.
let missing = 0
let residual_ppm = 0
let p = 1
foreach name i1_p1_ua i2_p2_ua i2_p3_ua i1_p4_ua i1_p5_ua i1_p6_ua
  let t_end = t_gap + (6 + p) * 1u - 1n
  let t_early = t_end - 250n
  let dut_coarse = 0
  let dut_fine = 1
  let sink_coarse = 0
  let sink_late = 1
  let sink_early = 1
  meas tran dut_coarse find dut_current at=$&t_end
  let dut_offset = dut_current - dut_coarse
  meas tran dut_fine find dut_offset at=$&t_end
  meas tran sink_coarse find i(vmeter) at=$&t_end
  let sink_offset = i(vmeter) - sink_coarse
  meas tran sink_late find sink_offset at=$&t_end
  meas tran sink_early find sink_offset at=$&t_early
  if (dut_coarse = 0) | (dut_fine = 1) | (sink_coarse = 0) | (sink_late = 1) | (sink_early = 1)
    let missing = missing + 1
  else
    let $name = 1e6 * (dut_coarse + dut_fine)
    print $name
    let change = 1e6 * abs(sink_late - sink_early) / abs(sink_coarse + sink_late)
    if change > residual_ppm
      let residual_ppm = change
    end
  end
  let p = p + 1
end

* Range of the iref pin from the supply ramp on
let iref_min_v = 1e9
let iref_max_v = 1e9
meas tran iref_min_v min v(iref)
meas tran iref_max_v max v(iref)
if (iref_min_v = 1e9) | (iref_max_v = 1e9)
  let missing = missing + 1
end

* Print the rest, unless a measurement failed
if (t_t1 = 0) | (missing > 0)
  echo "copier: $&missing measurement(s) failed, figures incomplete"
else
  let refresh_residual_ppm = residual_ppm
  print refresh_residual_ppm
end
.endc
.end
