* Whole-circuit extraction run, shared by the extract benches

* Levels above the leaf cells
.include ../spice/sequencer.spice
.include ../spice/drivers.spice
.include ../spice/copier.spice
.include ../spice/dut_stage.spice
.include ../spice/vtmon.spice

.option xtrtol=7

* Merge breakpoints less than 0.3 ns apart
* Each line edge of a bridge set one at its start and one at its end 0.2 ns
* later, and each cut the next step to a tenth. The start stays a time point,
* so every edge keeps its time.
.option minbreak=0.3n

* Timing: supplies, enable, end of the run and the reference sweep
.param t_vdda=0.2u t_vddl=1.2u t_ramp=0.5u t_en=2.1u
.param t_stop={t_en + run_cycles * 0.5u}
.param t_sweep={t_stop + 1u} t_end={t_sweep + 20u}

.param clock_cycles={run_cycles + 8}
.include sources.inc
.csparam strobes={strobes} supply_frames={supply_frames}

* Phase and frame length for the sequencer built with PHASE_CYCLES = 2
.param phase_cycles=2
.csparam phase_s={phase_cycles * 0.5u} frame_s={6 * phase_cycles * 0.5u}

* ID sink: 2 uA with 10 Mohm and 0.5 pF across it, on once vdda is up.
* vmeter reads the current that the bench delivers.
vmeter iref isink 0
iref isink 0 pwl(0 0 {t_vdda + t_ramp} 0 {t_vdda + t_ramp + 0.2u} 2u)
rsink isink 0 10meg
csink isink 0 0.5p

* Next stage: its sampler, a switch with its dummy driven from valid through a
* phase driver, holds vout on 2 pF. The dummy sits on the held side.
xsample_drv vdda vddl 0 valid sample sample_b drv
xsample vout held sample sample_b 0 swn
xcload held 0 cap_cmim w=36.5u l=36.5u
xcw_sample sample 0 cparasitic c=20f
xcw_sample_b sample_b 0 cparasitic c=20f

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
* Keep the 50 ns step ceiling. With 200 ns the reference sweep's VGS at ID
* rose by 0.1 to 0.2 mV and moved the regression's VT by as much.
.tran 5n {t_end} 0 50n uic
.control
set num_threads=1
save v(vout) v(held) v(valid) v(ready) v(vddl) v(vdda) v(en) v(xip.vg) v(iref) i(vvdda) i(vvddl) i(vmeter) i(vsweepmeter)
save v(xip.scm) v(xip.free_b) v(xip.a1g) v(xip.a3g) v(xip.a4o) v(xip.sa0) v(xip.sa1)
save v(xip.sc4) v(xip.sc5) v(xip.t4) v(xip.d1)
echo "extract: figures from sc_core as configured (extracted layout in the sign-off, schematic with --schematic) and the schematic of every other block, whole circuit from the supply ramp, then the reference sweep"
run
rusage time
let time_points = length(time)
echo "time_points = $&time_points"

* Strobes at the falling edges of valid: one in the last calibration frame,
* then one a frame. The sampler's held value is judged 200 ns after valid
* falls, once its switch has opened. Its tracking value 50 ns before the fall
* and vout at the fall are printed beside it.
meas tran vddl_run find v(vddl) at=30u
let half = vddl_run / 2
let count = strobes
let k = 1
while k <= count
  meas tran t_strobe when v(valid)=$&half fall=$&k
  let t_early = t_strobe - 50n
  let t_after = t_strobe + 2n
  let t_held = t_strobe + 200n
  meas tran vout_strobe find v(held) at=$&t_held
  meas tran vout_early find v(held) at=$&t_early
  meas tran vout_fall find v(vout) at=$&t_strobe
  meas tran ready_level find v(ready) at=$&t_after
  let vout_s = vout_strobe
  let vout_e = vout_early
  let ready_s = ready_level / vddl_run
  echo "vout_s$&k = $&vout_s"
  echo "vout_e$&k = $&vout_e"
  let vout_f = vout_fall
  echo "vout_f$&k = $&vout_f"
  echo "ready_s$&k = $&ready_s"
  let k = k + 1
end
echo "strobe_count = $&count"

* Edges of the last strobed frame's gaps after phases 1 and 2, at mid-swing
* of the phase lines, in the order in which they must come: summing side,
* vg side, reset (opening after phase 1) or feedback plate, vg side of C3 and
* C4 or reset (closing after phase 2), then the first routing edge of slot 4.
* The reset is taken on free_b, the gate of its NMOS.
* That is the earliest of the refreshing cell's Sa opening, the next out1
* cell's Sc closing and, after phase 1, the steering to 4 ID closing. They
* are printed from the start of each search, to keep their resolution.
meas tran vdda_run find v(vdda) at=30u
let half_a = vdda_run / 2
let g = 1
while g <= 2
  let t_search = t_strobe - frame_s + g * phase_s
  let edge_1 = -1
  let edge_2 = -1
  let edge_3 = -1
  let edge_4 = -1
  let edge_5 = -1
  let route_sa = -1
  let route_sc = -1
  let route_t4 = 1
  let route_d1 = 1
  meas tran edge_1 when v(xip.scm)=$&half_a fall=1 td=$&t_search
  if g eq 1
    meas tran edge_2 when v(xip.a1g)=$&half_a fall=1 td=$&t_search
    meas tran edge_3 when v(xip.free_b)=$&half_a fall=1 td=$&t_search
    meas tran edge_4 when v(xip.a3g)=$&half_a fall=1 td=$&t_search
    meas tran route_sa when v(xip.sa0)=$&half_a fall=1 td=$&t_search
    meas tran route_sc when v(xip.sc4)=$&half_a rise=1 td=$&t_search
    let route_t4 = -1
    let route_d1 = -1
    meas tran route_t4 when v(xip.t4)=$&half_a rise=1 td=$&t_search
    meas tran route_d1 when v(xip.d1)=$&half_a rise=1 td=$&t_search
  else
    meas tran edge_2 when v(xip.a3g)=$&half_a fall=1 td=$&t_search
    meas tran edge_3 when v(xip.a4o)=$&half_a fall=1 td=$&t_search
    meas tran edge_4 when v(xip.free_b)=$&half_a rise=1 td=$&t_search
    meas tran route_sa when v(xip.sa1)=$&half_a fall=1 td=$&t_search
    meas tran route_sc when v(xip.sc5)=$&half_a rise=1 td=$&t_search
  end
  if route_sa > 0 and route_sc > 0 and route_t4 > 0 and route_d1 > 0
    let edge_5 = route_sa
    if route_sc < edge_5
      let edge_5 = route_sc
    end
    if g eq 1
      if route_t4 < edge_5
        let edge_5 = route_t4
      end
      if route_d1 < edge_5
        let edge_5 = route_d1
      end
    end
  end
  let vg_open = 1e9
  let vg_high = 1e9
  let vg_low = 1e9
  if edge_1 > 0 and edge_5 > edge_1
    meas tran vg_open find v(xip.vg) at=$&edge_1
    meas tran vg_high max v(xip.vg) from=$&edge_1 to=$&edge_5
    meas tran vg_low min v(xip.vg) from=$&edge_1 to=$&edge_5
  end
  if edge_1 < 0 or edge_2 < 0 or edge_3 < 0 or edge_4 < 0 or edge_5 < 0 or vg_open > 1e8 or vg_high > 1e8 or vg_low > 1e8
    echo "extract: an edge of gap $&g is missing"
  else
    let edge_1 = edge_1 - t_search
    let edge_2 = edge_2 - t_search
    let edge_3 = edge_3 - t_search
    let edge_4 = edge_4 - t_search
    let edge_5 = edge_5 - t_search
    echo "edge1_g$&g = $&edge_1"
    echo "edge2_g$&g = $&edge_2"
    echo "edge3_g$&g = $&edge_3"
    echo "edge4_g$&g = $&edge_4"
    echo "edge5_g$&g = $&edge_5"
    let vg_up = vg_high - vg_open
    let vg_down = vg_low - vg_open
    echo "vg_up_g$&g = $&vg_up"
    echo "vg_down_g$&g = $&vg_down"
  end
  let g = g + 1
end

* Ready time from the enable edge
meas tran t_en_rise when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
let ready_cycles = (t_ready - t_en_rise) / 500n
echo "ready_cycles = $&ready_cycles"

* Supply current over the whole frames after ready
let t_frames = t_ready + 0.5u
let t_frames_end = t_frames + supply_frames * frame_s
meas tran idd_a avg i(vvdda) from=$&t_frames to=$&t_frames_end
meas tran idd_l avg i(vvddl) from=$&t_frames to=$&t_frames_end
let supply_ua = -1e6 * (idd_a + idd_l)
echo "supply_ua = $&supply_ua"

* Delivered ID over the last whole frame that ran
let t_last = t_frames_end - frame_s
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

* Keep the output, valid and ready for the datasheet's start-up plot
wrdata startup.txt v(vout) v(held) v(valid) v(ready) v(en)
.endc
