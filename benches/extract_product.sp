Whole circuit, product DUT 0.5/0.35 um
.param vdd=3.3 vddl=1.2
.param dut_w=0.5u dut_l=0.35u run_cycles=76
.model vtmon_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vtmon_seq_pc2.vvp"]
.include extract_body.inc
.tran 5n {t_end} 0 50n uic
.control
set num_threads=1
save v(vout) v(valid) v(ready) v(vddl) v(xip.vg) v(iref) i(vvdda) i(vvddl) i(vmeter) i(vsweepmeter)
echo "extract: whole circuit from the supply ramp, then the reference sweep"
run
rusage totaltime

* Strobes at the falling edges of valid: one in the last calibration frame, then four more
meas tran vddl_run find v(vddl) at=30u
let half = vddl_run / 2
let count = 5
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

* Supply current over the four whole frames after ready
let t_frames = t_ready + 0.5u
let t_frames_end = t_frames + 24u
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
.end
