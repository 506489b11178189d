Start-up with the clock stopped, registers waking in a random state
.param vdd=3.3 vddl=1.2
.param dut_w=0.5u dut_l=0.35u
.model vtmon_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vtmon_level_wake.vvp"]

* Levels above the leaf cells
.include ../spice/sequencer.spice
.include ../spice/drivers.spice
.include ../spice/copier.spice
.include ../spice/dut_stage.spice
.include ../spice/vtmon.spice

.option xtrtol=7

* Merge breakpoints less than 0.3 ns apart, as the extract benches do
.option minbreak=0.3n

* Timing: supplies, then en rises with clk held low, and the run ends 2 us later
.param t_vdda=0.2u t_vddl=1.2u t_ramp=0.5u t_en=2.1u t_end=4.1u

* Supplies: vdda first, then vddl
vvdda vdda 0 pwl(0 0 {t_vdda} 0 {t_vdda + t_ramp} {vdd})
vvddl vddl 0 pwl(0 0 {t_vddl} 0 {t_vddl + t_ramp} {vddl})

* Set time points through the vdda ramp, as the extract benches do
.include step.inc
rstep step 0 1meg

* Common mode behind 1 kohm
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k

* Clock held low and enable, behind 100 ohm
vclk clk_src 0 0
rclk clk_src clk 100
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vddl})
ren en_src en 100

* ID sink: 2 uA with 10 Mohm and 0.5 pF across it, on once vdda is up
vmeter iref isink 0
iref isink 0 pwl(0 0 {t_vdda + t_ramp} 0 {t_vdda + t_ramp + 0.2u} 2u)
rsink isink 0 10meg
csink isink 0 0.5p

* Next stage: its sampler, as in the extract benches
xsample_drv vdda vddl 0 valid sample sample_b drv
xsample vout held sample sample_b 0 swn
xcload held 0 cap_cmim w=36.5u l=36.5u
cvalid valid 0 10f
cready ready 0 10f

* The IP
xip vdda vddl 0 iref vcm clk en vout valid ready vtmon dut_w={dut_w} dut_l={dut_l}

.tran 5n {t_end} 0 200n uic
.control
set num_threads=1
save v(xip.vg) v(en) v(vddl) v(vdda) v(vout) v(iref)
save v(xip.scm) v(xip.free) v(xip.a1g) v(xip.a1o) v(xip.a2g) v(xip.a2o) v(xip.a3g) v(xip.a3o)
save v(xip.a4g) v(xip.a4o) v(xip.t1) v(xip.d1) v(xip.t4) v(xip.d4) v(xip.run) v(xip.kp)
echo "startup_stopped: figures from the schematic, whole circuit with clk held low"
run
rusage time
let time_points = length(time)
echo "time_points = $&time_points"

* DUT node with en low, with en high, and over the whole run
meas tran vddl_run find v(vddl) at=2u
let half = vddl_run / 2
let t_en_rise = -1
let dut_min_en_low_v = 1e9
let dut_max_en_low_v = 1e9
let dut_min_en_high_v = 1e9
let dut_max_en_high_v = 1e9
meas tran t_en_rise when v(en)=$&half rise=1
if t_en_rise > 0
  meas tran dut_min_en_low_v min v(xip.vg) from=0 to=$&t_en_rise
  meas tran dut_max_en_low_v max v(xip.vg) from=0 to=$&t_en_rise
  meas tran dut_min_en_high_v min v(xip.vg) from=$&t_en_rise
  meas tran dut_max_en_high_v max v(xip.vg) from=$&t_en_rise
end
if t_en_rise < 0 or dut_min_en_low_v > 1e8 or dut_max_en_low_v > 1e8 or dut_min_en_high_v > 1e8 or dut_max_en_high_v > 1e8
  echo "startup_stopped: en never rose or the DUT node was not measured"
else
  let dut_min_v = dut_min_en_low_v
  if dut_min_en_high_v < dut_min_v
    let dut_min_v = dut_min_en_high_v
  end
  let dut_max_v = dut_max_en_low_v
  if dut_max_en_high_v > dut_max_v
    let dut_max_v = dut_max_en_high_v
  end
  echo "dut_min_en_low_v = $&dut_min_en_low_v"
  echo "dut_max_en_low_v = $&dut_max_en_low_v"
  echo "dut_min_en_high_v = $&dut_min_en_high_v"
  echo "dut_max_en_high_v = $&dut_max_en_high_v"
  echo "dut_min_v = $&dut_min_v"
  echo "dut_max_v = $&dut_max_v"
end

* Count the SC, steering, run and keeper lines that stand high at the end
meas tran vdda_run find v(vdda) at=2u
let lines_high = 0
foreach line scm free a1g a1o a2g a2o a3g a3o a4g a4o t1 d1 t4 d4 run kp
  let level = 1e9
  meas tran level find v(xip.$line) at=4u
  if level > 1e8
    echo "startup_stopped: line $line was not measured"
    let lines_high = 1e9
  else
    if level > vdda_run / 2
      let lines_high = lines_high + 1
      echo "startup_stopped: line $line is high"
    end
  end
end
if lines_high < 1e8
  echo "lines_high = $&lines_high"
end
.endc
.end
