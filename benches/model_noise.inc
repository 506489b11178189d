* Output noise of the phase-6 transfer, shared by the model's noise estimate

* Common mode behind 1 kohm; vg set by the product DUT at I1
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k
idrive 0 vg dc {id} ac 1
xdut vg 0 dut w=0.5u l=0.35u

* Phase 6 held by drv cells from tie cells: reset open, C2 on vg, C1 on vout
xhi high vddl 0 sg13g2_tiehi
xlo low vddl 0 sg13g2_tielo
xdrv_scm vdda vddl 0 low scm scm_b drv
xdrv_free vdda vddl 0 high free free_b drv
xdrv_a1g vdda vddl 0 low a1g a1g_b drv
xdrv_a1o vdda vddl 0 high a1o a1o_b drv
xdrv_a2g vdda vddl 0 high a2g a2g_b drv
xdrv_a2o vdda vddl 0 low a2o a2o_b drv
xdrv_a3g vdda vddl 0 low a3g a3g_b drv
xdrv_a3o vdda vddl 0 low a3o a3o_b drv
xdrv_a4g vdda vddl 0 low a4g a4g_b drv
xdrv_a4o vdda vddl 0 low a4o a4o_b drv

xcore vdda 0 vg vcm vcm vcas vout vout inn sum scm scm_b free free_b a1g a1g_b a1o a1o_b
+ a2g a2g_b a2o a2o_b a3g a3g_b a3o a3o_b a4g a4g_b a4o a4o_b sc_core

* Next stage's 2 pF, copier gates, wire loads as at the top level
xcload vout 0 cap_cmim w=36.5u l=36.5u
cgates vcas 0 60f
xcw_vg vg 0 cparasitic c=20f
xcw_vout vout 0 cparasitic c=40f
xcw_vcas vcas 0 cparasitic c=50f
xcw_vcm vcm 0 cparasitic c=40f

* DC point that the earlier phases leave, as in the amp_loop bench
lbias_inn vout inn 1e15
lbias_sum vcm sum 1e15

* Supplies
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}

.noise v(vout) idrive dec 20 1 1g
.control
set num_threads=1
echo "model_noise: estimate from .noise of the schematic of sc_core, drv and the product DUT, phase 6 held"
run
rusage time
echo "time_points = 0"
setplot noise2
let onoise_uv = 1e6 * onoise_total
echo "onoise_uv = $&onoise_uv"
setplot noise1
let frequency_points = length(frequency)
echo "frequency_points = $&frequency_points"
.endc
