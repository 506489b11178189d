Start-up with en tied to vddl, registers waking with ready high
.param vdd=3.3 vddl=1.2
.param dut_w=0.5u dut_l=0.35u
.model vtmon_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vtmon_level_wake_ready.vvp"]

* Levels above the leaf cells
.include ../spice/sequencer.spice
.include ../spice/drivers.spice
.include ../spice/copier.spice
.include ../spice/dut_stage.spice
.include ../spice/vtmon.spice

.option xtrtol=7
.option minbreak=0.3n

* Timing: both supplies ramp together over 10 us, and the run ends after the
* first strobe after ready, which comes near 40 us at every corner
.param t_vdda=0.2u t_ramp=10u t_end=46u

* Supplies
vvdda vdda 0 pwl(0 0 {t_vdda} 0 {t_vdda + t_ramp} {vdd})
vvddl vddl 0 pwl(0 0 {t_vdda} 0 {t_vdda + t_ramp} {vddl})

* Set time points through the start of the ramp, as the extract benches do
.include step.inc
rstep step 0 1meg

* Common mode behind 1 kohm
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k

* Clock from the start, 1 ns edges behind 100 ohm; en tied to vddl
vclk clk_src 0 pulse(0 {vddl} 0.25u 1n 1n 249n 500n)
rclk clk_src clk 100
ren vddl en 100

* ID sink: 2 uA with 10 Mohm and 0.5 pF across it, on once vdda is up
vmeter iref isink 0
iref isink 0 pwl(0 0 {t_vdda + t_ramp} 0 {t_vdda + t_ramp + 0.2u} 2u)
rsink isink 0 10meg
csink isink 0 0.5p

* Next stage: its sampler, as in the extract benches
xsample_drv vdda vddl 0 valid sample sample_b drv
xsample vout held sample sample_b 0 swn
xcload held 0 cap_cmim w=36.5u l=36.5u
xcw_sample sample 0 cparasitic c=20f
xcw_sample_b sample_b 0 cparasitic c=20f
cvalid valid 0 10f
cready ready 0 10f

* The IP
xip vdda vddl 0 iref vcm clk en vout valid ready vtmon dut_w={dut_w} dut_l={dut_l}

.tran 5n {t_end} 0 200n uic
.control
set num_threads=1
save v(xip.vg) v(en) v(vddl) v(vdda) v(vout) v(held) v(valid) v(ready) v(xip.xseq.por_n)
echo "startup_por: figures from sc_core as configured (extracted layout in the sign-off, schematic with --schematic) and the schematic of every other block, whole circuit with en tied to vddl and a 10 us ramp of both supplies"
run
rusage time
let time_points = length(time)
echo "time_points = $&time_points"

* Ready from vddl at 90%, then the first strobe after ready. valid falls on
* the clock edge that raises ready, so the search starts 100 ns later.
let t_up = -1
let t_release = -1
let t_ready = -1
let t_strobe = -1
let vddl_end = 1e9
meas tran vddl_end find v(vddl) at=30u
let v_up = 0.9 * vddl_end
let half = vddl_end / 2
meas tran t_up when v(vddl)=$&v_up rise=1
meas tran t_release when v(xip.xseq.por_n)=$&half rise=last
meas tran t_ready when v(ready)=$&half rise=1
if t_ready > 0
  let t_search = t_ready + 100n
  meas tran t_strobe when v(valid)=$&half fall=1 td=$&t_search
end
let dut_min_v = 1e9
let dut_max_v = 1e9
let vout_strobe = 1e9
if t_strobe > 0
  let t_held = t_strobe + 200n
  meas tran dut_min_v min v(xip.vg) from=0 to=$&t_held
  meas tran dut_max_v max v(xip.vg) from=0 to=$&t_held
  meas tran vout_strobe find v(held) at=$&t_held
end

* Print nothing that a row judges unless ready rose and was strobed
if t_up < 0 or t_ready < 0 or t_strobe < 0 or dut_min_v > 1e8 or dut_max_v > 1e8 or vout_strobe > 1e8
  echo "startup_por: ready never rose, no strobe followed it or a value is missing"
else
  let ready_cycles = (t_ready - t_up) / 500n
  let release_us = 1e6 * (t_release - t_up)
  echo "release_us = $&release_us"
  echo "ready_cycles = $&ready_cycles"
  echo "vout_strobe_v = $&vout_strobe"
  echo "dut_min_v = $&dut_min_v"
  echo "dut_max_v = $&dut_max_v"
end
.endc
.end
