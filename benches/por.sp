Power-on reset cell on vddl ramps of 1 us, 100 us and 1 ms
.param vddl=1.2

* One cell on each ramp, from 0 V at 1 us
vramp_1us vddl_1us 0 pwl(0 0 1u 0 2u {vddl})
vramp_100us vddl_100us 0 pwl(0 0 1u 0 101u {vddl})
vramp_1ms vddl_1ms 0 pwl(0 0 1u 0 1001u {vddl})
xpor_1us vddl_1us 0 por_n_1us por
xpor_100us vddl_100us 0 por_n_100us por
xpor_1ms vddl_1ms 0 por_n_1ms por

* Load each output with the sequencer's input cell
xload_1us load_1us por_n_1us vddl_1us 0 sg13g2_buf_1
xload_100us load_100us por_n_100us vddl_100us 0 sg13g2_buf_1
xload_1ms load_1ms por_n_1ms vddl_1ms 0 sg13g2_buf_1

* Distance of the detector and of the output from half the cell's supply
bdet_1us det_1us 0 v=v(xpor_1us.det_b)-v(vddl_1us)/2
bdet_100us det_100us 0 v=v(xpor_100us.det_b)-v(vddl_100us)/2
bdet_1ms det_1ms 0 v=v(xpor_1ms.det_b)-v(vddl_1ms)/2
bout_1us out_1us 0 v=v(por_n_1us)-v(vddl_1us)/2
bout_100us out_100us 0 v=v(por_n_100us)-v(vddl_100us)/2
bout_1ms out_1ms 0 v=v(por_n_1ms)-v(vddl_1ms)/2

* Keep a 50 ns step ceiling on the 1 ms ramp: at 250 ns the release delay
* read 17% short
.tran 5n 1004u 0 50n uic
.control
set num_threads=1
save v(vddl_1us) v(vddl_100us) v(vddl_1ms) v(por_n_1us) v(por_n_100us) v(por_n_1ms) i(vramp_1us)
save v(det_1us) v(det_100us) v(det_1ms) v(out_1us) v(out_100us) v(out_1ms)
echo "por: figures from the schematic, one cell on each ramp, from 0 V (uic)"
run
rusage time
let time_points = length(time)
echo "time_points = $&time_points"

* Trip (detector at half supply, last crossing) and release (output at half
* supply, last crossing) on each ramp
let missing = 0
let trip_min_v = 1e9
let trip_max_v = -1e9
let delay_min_us = 1e9
let delay_max_us = -1e9
let hold_max_v = -1e9
foreach ramp 1us 100us 1ms
  let t_trip = -1
  let t_release = -1
  let v_trip = 1e9
  let v_release = 1e9
  let v_hold = 1e9
  let v_end = 1e9
  let v_supply = 1e9
  meas tran t_trip when v(det_$ramp)=0 fall=last
  meas tran t_release when v(out_$ramp)=0 rise=last
  meas tran v_end find v(por_n_$ramp) at=1003.9u
  meas tran v_supply find v(vddl_$ramp) at=1003.9u
  if t_trip > 0 and t_release > t_trip
    meas tran v_trip find v(vddl_$ramp) at=$&t_trip
    meas tran v_release find v(vddl_$ramp) at=$&t_release
    meas tran v_hold max v(por_n_$ramp) from=0 to=$&t_trip
  end
  if t_trip < 0 or t_release < t_trip or v_trip > 1e8 or v_release > 1e8 or v_hold > 1e8 or v_end > 1e8 or v_supply > 1e8 or v_end < v_supply / 2
    echo "por: ramp $ramp has no trip, no release, a missing value or por_n low at the end"
    let missing = missing + 1
  else
    let delay_us = 1e6 * (t_release - t_trip)
    echo "trip_v_$ramp = $&v_trip"
    echo "release_v_$ramp = $&v_release"
    echo "delay_us_$ramp = $&delay_us"
    echo "hold_v_$ramp = $&v_hold"
    if v_trip < trip_min_v
      let trip_min_v = v_trip
    end
    if v_trip > trip_max_v
      let trip_max_v = v_trip
    end
    if delay_us < delay_min_us
      let delay_min_us = delay_us
    end
    if delay_us > delay_max_us
      let delay_max_us = delay_us
    end
    if v_hold > hold_max_v
      let hold_max_v = v_hold
    end
  end
end

* Supply current of the released cell on the 1 us ramp, with its load
let idle_avg = 1e9
meas tran idle_avg avg i(vramp_1us) from=1000u to=1003.9u
if idle_avg > 1e8
  let missing = missing + 1
end

* Print the worst figures only when every ramp was measured
if missing > 0
  echo "por: $&missing measurement(s) failed, no worst figures printed"
else
  let idle_na = -1e9 * idle_avg
  echo "trip_min_v = $&trip_min_v"
  echo "trip_max_v = $&trip_max_v"
  echo "delay_min_us = $&delay_min_us"
  echo "delay_max_us = $&delay_max_us"
  echo "hold_max_v = $&hold_max_v"
  echo "idle_na = $&idle_na"
end
.endc
.end
