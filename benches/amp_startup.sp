Amplifier start-up in unity feedback
.param vdd=3.3

* Ramp the supply, hold the common mode behind 1 kohm
vsupply vdda 0 pwl(0 0 1u 0 6u {vdd})
vcm vcm 0 0.6
rcm vcm inp 1k

* Close the amplifier in unity feedback through the core's reset switch, with
* every other switch open and vg held at the common mode
xcore vdda 0 inp inp inp vcas out out inn sum 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda sc_core

* Load out with the next stage's 2 pF
xcload out 0 cap_cmim w=36.5u l=36.5u m=1

* Load vcas with six copier cascode gates and their wiring
cgates vcas 0 60f
xcw_vcas vcas 0 cparasitic c=30f

.control
set num_threads=1
echo "amp_startup: figures from sc_core as configured (extracted layout in the sign-off, schematic with --schematic), from 0 V (uic), supply ramp 1 us to 6 us, strobe at 16 us"
tran 5n 16.5u 0 100n uic
rusage time
let time_points = length(time)
echo "time_points = $&time_points"

* Preset every value so that a failed meas stays visible
let out_end = 1e9
let inp_end = 1e9
let vdda_end = 1e9
let vcas_end = 1e9
let supply_avg = 1e9
meas tran out_end find v(out) at=16u
meas tran inp_end find v(inp) at=16u
meas tran vdda_end find v(vdda) at=16u
meas tran vcas_end find v(vcas) at=16u
meas tran supply_avg avg i(vsupply) from=15u to=16u

* Count the missing values
let missing = 0
if out_end > 1e8
  let missing = missing + 1
end
if inp_end > 1e8
  let missing = missing + 1
end
if vdda_end > 1e8
  let missing = missing + 1
end
if vcas_end > 1e8
  let missing = missing + 1
end
if supply_avg > 1e8
  let missing = missing + 1
end

* Print the figures
if missing > 0
  echo "amp_startup: $&missing measurement(s) failed, no figures printed"
else
  let error_mv = 1000 * abs(out_end - inp_end)
  let supply_ua = -1e6 * supply_avg
  let vcas_drop_v = vdda_end - vcas_end
  echo "error_mv = $&error_mv"
  echo "supply_ua = $&supply_ua"
  echo "vcas_drop_v = $&vcas_drop_v"
end
.endc
.end
