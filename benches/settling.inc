* Long settling run, shared by the settling decks

* Levels above the leaf cells
.include ../spice/sequencer.spice
.include ../spice/drivers.spice
.include ../spice/copier.spice
.include ../spice/dut_stage.spice
.include ../spice/vtmon.spice

.option xtrtol=7
.option minbreak=0.3n

* Supplies: both ramp together over 100 us
.param t_vdda=0.2u t_ramp=100u
vvdda vdda 0 pwl(0 0 {t_vdda} 0 {t_vdda + t_ramp} {vdd})
vvddl vddl 0 pwl(0 0 {t_vdda} 0 {t_vdda + t_ramp} {vddl})
.include step.inc
rstep step 0 1meg

* Common mode behind 1 kohm
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k

* Clock from the start and enable, 1 ns edges behind 100 ohm
vclk clk_src 0 pulse(0 {vddl} 0.25u 1n 1n 249n 500n)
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
xcw_sample sample 0 cparasitic c=20f
xcw_sample_b sample_b 0 cparasitic c=20f
cvalid valid 0 10f
cready ready 0 10f

* The IP
xip vdda vddl 0 iref vcm clk en vout valid ready vtmon dut_w={dut_w} dut_l={dut_l}

.tran 5n {t_end} 0 200n uic
.control
set num_threads=1
save v(xip.vg) v(en) v(vddl) v(vdda) v(vout) v(held) v(valid) v(ready)
echo "settling: figures from sc_core as configured and the schematic of every other block, whole circuit, 100 us ramps of both supplies"
run
rusage time
let time_points = length(time)
echo "time_points = $&time_points"

* Ready, then every strobe after it; the last one is taken as final. valid
* falls on the clock edge that raises ready, so the search starts 100 ns later.
* The held values must not be named held, which would hide the node.
meas tran vddl_end find v(vddl) at=110u
let half = vddl_end / 2
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
if t_ready < 0
  echo "settling: ready never rose"
else
  let ready_us = 1e6 * t_ready
  echo "ready_us = $&ready_us"
  let count = 0
  let k = 1
  let t_strobe = 0
  let t_search = t_ready + 100n
  let held_values = vector(64)
  while k <= 64 and t_strobe > -1
    let t_strobe = -1
    meas tran t_strobe when v(valid)=$&half fall=$&k td=$&t_search
    if t_strobe > 0
      let t_held = t_strobe + 200n
      let vout_held = 1e9
      meas tran vout_held find v(held) at=$&t_held
      if vout_held > 1e8
        echo "settling: strobe $&count was not measured"
        let count = -1000
        let t_strobe = -1
      end
    end
    if t_strobe > 0
      let held_values[count] = vout_held
      let strobe_us = 1e6 * t_strobe
      echo "strobe_us_s$&count = $&strobe_us"
      echo "held_v_s$&count = $&vout_held"
      let count = count + 1
    end
    let k = k + 1
  end
  echo "strobes_after_ready = $&count"
  if count < 2
    echo "settling: fewer than two strobes after ready"
  else
    let final = held_values[count - 1]
    let worst = 0
    let j = 0
    while j < count
      let distance = abs(held_values[j] - final)
      if distance > worst
        let worst = distance
      end
      let j = j + 1
    end
    let worst_mv = 1000 * worst
    let final_v = final
    echo "final_v = $&final_v"
    echo "settling_worst_mv = $&worst_mv"
  end
end
.endc
