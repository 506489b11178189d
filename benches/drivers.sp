Phase driver edges and switch on-resistance
.param vdd=3.3 vddl=1.2

* Supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* Drive one drv through a kit buffer, as the sequencer does
vsrc src 0 pulse(0 {vddl} 20n 1n 1n 980n 2u)
rsrc src a 100
xbuf in a vddl 0 sg13g2_buf_1
xdrv vdda vddl 0 in ph phb drv

* Load ph and phb with the largest SC line of the drawn core and the driver
* level's wire load of that line
.include line_load.inc
xcw_ph ph 0 cparasitic c=20f
xcw_phb phb 0 cparasitic c=20f

* Force 1 uA through closed switches at 0, 0.6 and 1.2 V
vnode_0 node_0 0 0
vnode_0p6 node_0p6 0 0.6
vnode_1p2 node_1p2 0 1.2
isw_0 0 out_0 1u
isw_0p6 0 out_0p6 1u
isw_1p2 0 out_1p2 1u
xsw_0 node_0 out_0 vdda 0 0 swn
xsw_0p6 node_0p6 out_0p6 vdda 0 0 swn
xsw_1p2 node_1p2 out_1p2 vdda 0 0 swn

* Plain level shifter of the routing lines, on its own supplies
vdda_plain vdda_plain 0 {vdd}
vddl_plain vddl_plain 0 {vddl}
xlsh vdda_plain vddl_plain 0 in plain plain_b lsh
xcw_plain plain 0 cparasitic c=30f
xcw_plain_b plain_b 0 cparasitic c=30f

* Set a time point at least every 100 ps for 20 ns after each input edge, so
* that the edges are resolved without a fine step through the flat stretches
.include edge_marks.inc
rmark_on mark_on 0 1meg
rmark_off mark_off 0 1meg

.control
set num_threads=1
echo "drivers: figures from the schematic, one drv on the largest SC line load of the extracted core (benches/line_load.inc) and one lsh with 30 fF loads, in high from 21 ns to 1 us"
save v(a) v(ph) v(phb) v(vdda) v(vddl) i(vdda) i(vddl) v(node_0) v(out_0) v(node_0p6) v(out_0p6) v(node_1p2) v(out_1p2)
save v(plain) v(plain_b) i(vdda_plain) i(vddl_plain)
tran 50p 2u 0 5n
rusage time
let time_points = length(time)
echo "time_points = $&time_points"

* Set the thresholds from the supplies
let vd = v(vdda)[0]
let vl = v(vddl)[0]
let low = 0.1*vd
let high = 0.9*vd
let mid = 0.5*vd
let mid_in = 0.5*vl

* Preset every value so that a failed meas stays visible
let ph_rise = 1
let phb_fall = 1
let ph_fall = 1
let phb_rise = 1
let t_ph_rise = 1
let t_phb_fall = 1
let t_ph_fall = 1
let t_phb_rise = 1
let t_in_rise = 1
let t_in_fall = 1
let i_high = 1
let i_low = 1
let v_0 = 1e9
let v_0p6 = 1e9
let v_1p2 = 1e9
let t_plain_rise = 1
let t_plain_fall = 1
let t_plain_b_fall = 1
let t_plain_b_rise = 1
let i_plain_high = 1
let i_plain_low = 1
let ph_high = -1
let ph_low = 1e9
let phb_high = -1
let phb_low = 1e9
let plain_high = -1
let plain_low = 1e9
let plain_b_high = -1
let plain_b_low = 1e9

* Measure the edges and the delays from the buffer input
meas tran ph_rise trig v(ph) val=$&low rise=1 targ v(ph) val=$&high rise=1
meas tran phb_fall trig v(phb) val=$&high fall=1 targ v(phb) val=$&low fall=1
meas tran ph_fall trig v(ph) val=$&high fall=1 targ v(ph) val=$&low fall=1
meas tran phb_rise trig v(phb) val=$&low rise=1 targ v(phb) val=$&high rise=1
meas tran t_ph_rise when v(ph)=$&mid rise=1
meas tran t_phb_fall when v(phb)=$&mid fall=1
meas tran t_ph_fall when v(ph)=$&mid fall=1
meas tran t_phb_rise when v(phb)=$&mid rise=1
meas tran t_in_rise when v(a)=$&mid_in rise=1
meas tran t_in_fall when v(a)=$&mid_in fall=1
meas tran t_plain_rise when v(plain)=$&mid rise=1
meas tran t_plain_fall when v(plain)=$&mid fall=1
meas tran t_plain_b_fall when v(plain_b)=$&mid fall=1
meas tran t_plain_b_rise when v(plain_b)=$&mid rise=1

* Measure the supply current late in each state
let supply = -(i(vdda)+i(vddl))
meas tran i_high avg supply from=0.7u to=0.99u
meas tran i_low avg supply from=1.7u to=1.99u
let supply_plain = -(i(vdda_plain)+i(vddl_plain))
meas tran i_plain_high avg supply_plain from=0.7u to=0.99u
meas tran i_plain_low avg supply_plain from=1.7u to=1.99u

* Measure the settled output levels late in each state
meas tran ph_high avg v(ph) from=0.7u to=0.99u
meas tran phb_low avg v(phb) from=0.7u to=0.99u
meas tran plain_high avg v(plain) from=0.7u to=0.99u
meas tran plain_b_low avg v(plain_b) from=0.7u to=0.99u
meas tran ph_low avg v(ph) from=1.7u to=1.99u
meas tran phb_high avg v(phb) from=1.7u to=1.99u
meas tran plain_low avg v(plain) from=1.7u to=1.99u
meas tran plain_b_high avg v(plain_b) from=1.7u to=1.99u

* Print the worst distance from either rail first, so a latch that never flips still gives a figure
let levels_missing = 0
if ph_high < -0.5 | phb_high < -0.5 | plain_high < -0.5 | plain_b_high < -0.5
  let levels_missing = 1
end
if ph_low > 1e8 | phb_low > 1e8 | plain_low > 1e8 | plain_b_low > 1e8
  let levels_missing = 1
end
if levels_missing > 0
  echo "drivers: an output level was not measured, no swing figure printed"
else
  let swing_short = 0
  foreach level ph_high phb_high plain_high plain_b_high
    let short = vd - $level
    if short > swing_short
      let swing_short = short
    end
  end
  foreach level ph_low phb_low plain_low plain_b_low
    let short = $level
    if short > swing_short
      let swing_short = short
    end
  end
  let swing_short_mv = 1e3*swing_short
  echo "swing_short_mv = $&swing_short_mv"
end

* Measure the switch drops
let drop_0 = v(out_0)-v(node_0)
let drop_0p6 = v(out_0p6)-v(node_0p6)
let drop_1p2 = v(out_1p2)-v(node_1p2)
meas tran v_0 avg drop_0 from=1.7u to=1.99u
meas tran v_0p6 avg drop_0p6 from=1.7u to=1.99u
meas tran v_1p2 avg drop_1p2 from=1.7u to=1.99u

* Count the missing values
let missing = 0
if ph_rise > 0.5
  let missing = missing + 1
end
if phb_fall > 0.5
  let missing = missing + 1
end
if ph_fall > 0.5
  let missing = missing + 1
end
if phb_rise > 0.5
  let missing = missing + 1
end
if t_ph_rise > 0.5
  let missing = missing + 1
end
if t_phb_fall > 0.5
  let missing = missing + 1
end
if t_ph_fall > 0.5
  let missing = missing + 1
end
if t_phb_rise > 0.5
  let missing = missing + 1
end
if t_in_rise > 0.5
  let missing = missing + 1
end
if t_in_fall > 0.5
  let missing = missing + 1
end
if i_high > 0.5
  let missing = missing + 1
end
if i_low > 0.5
  let missing = missing + 1
end
if v_0 > 1e8
  let missing = missing + 1
end
if v_0p6 > 1e8
  let missing = missing + 1
end
if v_1p2 > 1e8
  let missing = missing + 1
end
if t_plain_rise > 0.5
  let missing = missing + 1
end
if t_plain_fall > 0.5
  let missing = missing + 1
end
if t_plain_b_fall > 0.5
  let missing = missing + 1
end
if t_plain_b_rise > 0.5
  let missing = missing + 1
end
if i_plain_high > 0.5
  let missing = missing + 1
end
if i_plain_low > 0.5
  let missing = missing + 1
end

* Print the figures
if missing > 0
  echo "drivers: $&missing measurement(s) failed, no figures printed"
else
  let ph_fall_ns = 1e9*ph_fall
  let phb_rise_ns = 1e9*phb_rise
  let edge_skew_ns = 1e9*abs(t_ph_fall-t_phb_rise)
  let ph_rise_ns = 1e9*ph_rise
  let phb_fall_ns = 1e9*phb_fall
  let on_skew_ns = 1e9*abs(t_ph_rise-t_phb_fall)
  let delay_rise_ns = 1e9*(t_ph_rise-t_in_rise)
  let delay_fall_ns = 1e9*(t_ph_fall-t_in_fall)
  let static_na = 1e9*max(abs(i_high), abs(i_low))
  let ron_0v_kohm = v_0/1e-6/1e3
  let ron_0p6v_kohm = v_0p6/1e-6/1e3
  let ron_1p2v_kohm = v_1p2/1e-6/1e3
  echo "ph_fall_ns = $&ph_fall_ns"
  echo "phb_rise_ns = $&phb_rise_ns"
  echo "edge_skew_ns = $&edge_skew_ns"
  echo "ph_rise_ns = $&ph_rise_ns"
  echo "phb_fall_ns = $&phb_fall_ns"
  echo "on_skew_ns = $&on_skew_ns"
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
  echo "static_na = $&static_na"
  echo "ron_0v_kohm = $&ron_0v_kohm"
  echo "ron_0p6v_kohm = $&ron_0p6v_kohm"
  echo "ron_1p2v_kohm = $&ron_1p2v_kohm"

  * Plain level shifter: delays from the buffer input, mid-swing
  let lsh_on_ns = 1e9*(t_plain_rise-t_in_rise)
  let lsh_on_b_ns = 1e9*(t_plain_b_fall-t_in_rise)
  let lsh_off_ns = 1e9*(t_plain_fall-t_in_fall)
  let lsh_off_b_ns = 1e9*(t_plain_b_rise-t_in_fall)
  let lsh_static_na = 1e9*max(abs(i_plain_high), abs(i_plain_low))
  echo "lsh_on_ns = $&lsh_on_ns"
  echo "lsh_on_b_ns = $&lsh_on_b_ns"
  echo "lsh_off_ns = $&lsh_off_ns"
  echo "lsh_off_b_ns = $&lsh_off_b_ns"
  echo "lsh_static_na = $&lsh_static_na"
end
.endc
.end
