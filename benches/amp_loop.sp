Amplifier loop gain in the phase-3 and phase-6 transfer configurations
.param vdd=3.3 vddl=1.2

* B3 and B4 with their own sources and loads, one copy per configuration.
* The amplifier output is brought out on ao and the network side on vout, so
* that the bench can break the loop between them. Each core line is held by
* its own drv, whose input comes from a kit tie cell.
.subckt held vdda vddl vss ao vout
+ in_scm in_free in_a1g in_a1o in_a2g in_a2o in_a3g in_a3o in_a4g in_a4o

* Common mode behind 1 kohm, vg behind the DUT's 1/gm at ff_hot
vvcm vcm_src vss 0.6
rvcm vcm_src vcm 1k
vvg vg_src vss 0.5
rvg vg_src vg 35k

* Phase drivers
xdrv_scm vdda vddl vss in_scm scm scm_b drv
xdrv_free vdda vddl vss in_free free free_b drv
xdrv_a1g vdda vddl vss in_a1g a1g a1g_b drv
xdrv_a1o vdda vddl vss in_a1o a1o a1o_b drv
xdrv_a2g vdda vddl vss in_a2g a2g a2g_b drv
xdrv_a2o vdda vddl vss in_a2o a2o a2o_b drv
xdrv_a3g vdda vddl vss in_a3g a3g a3g_b drv
xdrv_a3o vdda vddl vss in_a3o a3o a3o_b drv
xdrv_a4g vdda vddl vss in_a4g a4g a4g_b drv
xdrv_a4o vdda vddl vss in_a4o a4o a4o_b drv

* B3 and B4, with the amplifier output ao apart from the network's vout
xcore vdda vss vg vcm vcm vcas ao vout inn sum scm scm_b free free_b a1g a1g_b a1o a1o_b
+ a2g a2g_b a2o a2o_b a3g a3g_b a3o a3o_b a4g a4g_b a4o a4o_b sc_core

* Next stage: 2 pF sampling load
xcload vout vss cap_cmim w=36.5u l=36.5u

* Copier cascode gates on vcas
cgates vcas vss 60f

* Wire loads as at the top level, vg as in the DUT stage
xcw_vg vg vss cparasitic c=20f
xcw_vout vout vss cparasitic c=40f
xcw_vcas vcas vss cparasitic c=50f
xcw_vcm vcm vss cparasitic c=40f

* Set the DC point that the charge left by phases 1 and 2 would give:
* inn at vout (the reset's end state) and the summing node at vcm. The
* network's feedback is capacitive only, so without these the operating point
* would hang on switch leakage. Both are open above 1 Hz.
lbias_inn vout inn 1e15
lbias_sum vcm sum 1e15
.ends held

* Supplies
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}

* Tie cells, one pair per configuration
xhi3 high3 vddl 0 sg13g2_tiehi
xlo3 low3 vddl 0 sg13g2_tielo
xhi6 high6 vddl 0 sg13g2_tiehi
xlo6 low6 vddl 0 sg13g2_tielo

* Phase 3: reset open, C1 on vg, C2 on vout
xp3 vdda vddl 0 ao3 vout3 low3 high3 high3 low3 low3 high3 low3 low3 low3 low3 held

* Phase 6: reset open, C2 on vg, C1 on vout
xp6 vdda vddl 0 ao6 vout6 low6 high6 low6 high6 high6 low6 low6 low6 low6 low6 held

* Break each loop at the amplifier output: a series voltage and a shunt
* current, injected in turn. Double injection keeps the network and the 2 pF
* on the amplifier while the loop gain is read, which a plain L/C break would not.
vi3 ao3 vout3 dc 0 ac 0
ii3 0 ao3 dc 0 ac 0
vi6 ao6 vout6 dc 0 ac 0
ii6 0 ao6 dc 0 ac 0

.control
set num_threads=1
echo "amp_loop: figures from sc_core as configured (extracted layout in the sign-off, schematic with --schematic) and the schematic of drv, B3 and B4 held by drv cells"
op

* Check the held state: drivers at their rails, amplifier biased and in range
let vd = v(vdda)
let on_low = 0.9 * vd
let off_high = 0.1 * vd
let bad = 0
foreach node xp3.free xp3.a1g xp3.a2o xp3.scm_b xp3.a1o_b xp3.a2g_b xp3.a3g_b xp3.a3o_b xp3.a4g_b xp3.a4o_b xp6.free xp6.a2g xp6.a1o xp6.scm_b xp6.a1g_b xp6.a2o_b xp6.a3g_b xp6.a3o_b xp6.a4g_b xp6.a4o_b
  if v($node) < on_low
    echo "amp_loop: $node is low at the operating point"
    let bad = bad + 1
  end
end
foreach node xp3.free_b xp3.a1g_b xp3.a2o_b xp3.scm xp3.a1o xp3.a2g xp3.a3g xp3.a3o xp3.a4g xp3.a4o xp6.free_b xp6.a2g_b xp6.a1o_b xp6.scm xp6.a1g xp6.a2o xp6.a3g xp6.a3o xp6.a4g xp6.a4o
  if v($node) > off_high
    echo "amp_loop: $node is high at the operating point"
    let bad = bad + 1
  end
end
let supply_ua = -1e6 * i(vvdda) / 2
let vout3_v = v(vout3)
let vout6_v = v(vout6)
echo "amp_loop: vout at the operating point $&vout3_v V (phase 3), $&vout6_v V (phase 6)"
echo "amp_loop: amplifier supply $&supply_ua uA each"
if supply_ua < 50
  echo "amp_loop: the amplifier bias did not start"
  let bad = bad + 1
end
if vout3_v < 0.3 or vout3_v > 0.9 or vout6_v < 0.3 or vout6_v > 0.9
  echo "amp_loop: vout is not near vcm at the operating point"
  let bad = bad + 1
end

* Inject the series voltage, then the shunt current
alter vi3 ac = 1
alter vi6 ac = 1
ac dec 40 100 1g
let tv3 = -v(ao3) / v(vout3)
let tv6 = -v(ao6) / v(vout6)
alter vi3 ac = 0
alter vi6 ac = 0
alter ii3 ac = 1
alter ii6 ac = 1
ac dec 40 100 1g
rusage time
let frequency_points = length(ac1.frequency) + length(frequency)
echo "frequency_points = $&frequency_points"
let bad = op1.bad
let ti3 = (1 - i(vi3)) / i(vi3)
let ti6 = (1 - i(vi6)) / i(vi6)

* Combine the two injections into the loop gain
let t3 = (ac1.tv3 * ti3 - 1) / (ac1.tv3 + ti3 + 2)
let t6 = (ac1.tv6 * ti6 - 1) / (ac1.tv6 + ti6 + 2)
let t3_db = db(t3)
let t6_db = db(t6)
let t3_deg = 180 / pi * cph(t3)
let t6_deg = 180 / pi * cph(t6)

* Keep the loop gain for the datasheet's plot
wrdata loop_gain.txt t3_db t3_deg t6_db t6_deg

* Preset the crossings so that a failed meas stays visible
let fu3 = -1
let fu6 = -1
let phase3 = 1e9
let phase6 = 1e9
meas ac fu3 when t3_db=0 fall=1
meas ac fu6 when t6_db=0 fall=1
meas ac phase3 find t3_deg at=$&fu3
meas ac phase6 find t6_deg at=$&fu6
if fu3 < 0 or fu6 < 0 or phase3 > 1e8 or phase6 > 1e8
  echo "amp_loop: no unity-gain crossing found"
  let bad = bad + 1
end

* A negative-feedback loop starts near 0 degrees
let start3 = t3_deg[0]
let start6 = t6_deg[0]
if abs(start3) > 30 or abs(start6) > 30
  echo "amp_loop: the loop gain does not start near 0 degrees ($&start3, $&start6)"
  let bad = bad + 1
end

* Print the figures
if bad > 0
  echo "amp_loop: $&bad check(s) failed, no figures printed"
else
  let pm_p3_deg = 180 + phase3
  let pm_p6_deg = 180 + phase6
  let fu_p3_mhz = fu3 / 1e6
  let fu_p6_mhz = fu6 / 1e6
  let gain_p3_db = t3_db[0]
  let gain_p6_db = t6_db[0]
  let pm_deg = pm_p3_deg
  if pm_p6_deg < pm_p3_deg
    let pm_deg = pm_p6_deg
  end
  echo "pm_p3_deg = $&pm_p3_deg"
  echo "fu_p3_mhz = $&fu_p3_mhz"
  echo "gain_p3_db = $&gain_p3_db"
  echo "pm_p6_deg = $&pm_p6_deg"
  echo "fu_p6_mhz = $&fu_p6_mhz"
  echo "gain_p6_db = $&gain_p6_db"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
