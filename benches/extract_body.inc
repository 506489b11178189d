* Whole-circuit extraction run, shared by the extract benches

* Levels above the leaf cells
.include ../spice/sequencer.spice
.include ../spice/drivers.spice
.include ../spice/copier.spice
.include ../spice/dut_stage.spice
.include ../spice/vtmon.spice

.option xtrtol=7

* Timing: supplies, enable, end of the run and the reference sweep
.param t_vdda=0.2u t_vddl=1.2u t_ramp=0.5u t_en=2.1u
.param t_stop={t_en + run_cycles * 0.5u}
.param t_sweep={t_stop + 1u} t_end={t_sweep + 20u}

.param clock_cycles={run_cycles + 8}
.include sources.inc
.csparam strobes={strobes} supply_frames={supply_frames}

* ID sink: 2 uA with 10 Mohm and 0.5 pF across it, on once vdda is up.
* vmeter reads the current that the bench delivers.
vmeter iref isink 0
iref isink 0 pwl(0 0 {t_vdda + t_ramp} 0 {t_vdda + t_ramp + 0.2u} 2u)
rsink isink 0 10meg
csink isink 0 0.5p

* Next stage: 2 pF sampling load
xcload vout 0 cap_cmim w=36.5u l=36.5u

* Output loads of valid and ready
cvalid valid 0 10f
cready ready 0 10f

* The IP
xip vdda vddl 0 iref vcm clk en vout valid ready vtmon dut_w={dut_w} dut_l={dut_l}

* Reference sweep on the same DUT with the IP disabled: a slow current ramp
* from 1.2 uA to 17 uA into the DUT node, 0 A while the IP runs. It spans
* ID to 4 ID for any delivered ID from 1.5 to 4 uA.
isweep 0 sweep pwl(0 0 {t_sweep} 0 {t_sweep + 1u} 1.2u {t_end} 17u)
vsweepmeter sweep xip.vg 0

* Run, strobes and figures
.tran 5n {t_end} 0 50n uic
.control
set num_threads=1
save v(vout) v(valid) v(ready) v(vddl) v(en) v(xip.vg) v(iref) i(vvdda) i(vvddl) i(vmeter) i(vsweepmeter)
echo "extract: figures from sc_core as configured (extracted layout in the sign-off, schematic with --schematic) and the schematic of every other block, whole circuit from the supply ramp, then the reference sweep"
run
rusage time
let time_points = length(time)
echo "time_points = $&time_points"

* Strobes at the falling edges of valid: one in the last calibration frame, then one a frame
meas tran vddl_run find v(vddl) at=30u
let half = vddl_run / 2
let count = strobes
let k = 1
while k <= count
  meas tran t_strobe when v(valid)=$&half fall=$&k
  let t_early = t_strobe - 50n
  let t_after = t_strobe + 2n
  meas tran vout_strobe find v(vout) at=$&t_strobe
  meas tran vout_early find v(vout) at=$&t_early
  meas tran ready_level find v(ready) at=$&t_after
  let vout_s = vout_strobe
  let vout_e = vout_early
  let ready_s = ready_level / vddl_run
  echo "vout_s$&k = $&vout_s"
  echo "vout_e$&k = $&vout_e"
  echo "ready_s$&k = $&ready_s"
  let k = k + 1
end
echo "strobe_count = $&count"

* Ready time from the enable edge
meas tran t_en_rise when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
let ready_cycles = (t_ready - t_en_rise) / 500n
echo "ready_cycles = $&ready_cycles"

* Supply current over the whole frames after ready
let t_frames = t_ready + 0.5u
let t_frames_end = t_frames + supply_frames * 6u
meas tran idd_a avg i(vvdda) from=$&t_frames to=$&t_frames_end
meas tran idd_l avg i(vvddl) from=$&t_frames to=$&t_frames_end
let supply_ua = -1e6 * (idd_a + idd_l)
echo "supply_ua = $&supply_ua"

* Delivered ID over the last whole frame that ran
let t_last = t_frames_end - 6u
meas tran id_avg avg i(vmeter) from=$&t_last to=$&t_frames_end
let id_ua = 1e6 * id_avg
echo "id_ua = $&id_ua"

* DUT node and iref range, from the ramp to the end of the run
meas tran t_disable when v(en)=$&half fall=1
meas tran dut_min_v min v(xip.vg) from=0 to=$&t_disable
meas tran dut_max_v max v(xip.vg) from=0 to=$&t_disable
meas tran iref_min_v min v(iref) from=0 to=$&t_disable
meas tran iref_max_v max v(iref) from=0 to=$&t_disable

* Reference sweep data, from 1 us into the current ramp
let sweep_start_s = t_disable + 2u
echo "sweep_start_s = $&sweep_start_s"
wrdata sweep.txt v(xip.vg) i(vsweepmeter)
.endc
