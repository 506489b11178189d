* Whole-circuit extraction run, shared by the extract benches

* Levels above the leaf cells
.include ../spice/sequencer.spice
.include ../spice/drivers.spice
.include ../spice/copier.spice
.include ../spice/dut_stage.spice
.include ../spice/scnet.spice
.include ../spice/vtmon.spice

.option xtrtol=7

* Timing: supplies, enable, end of the run and the reference sweep
.param t_vdda=0.2u t_vddl=1.2u t_ramp=0.5u t_en=2.1u
.param t_stop={t_en + run_cycles * 0.5u}
.param t_sweep={t_stop + 1u} t_end={t_sweep + 20u}

* Supplies: vdda first, then vddl
vvdda vdda 0 pwl(0 0 {t_vdda} 0 {t_vdda + t_ramp} {vdd})
vvddl vddl 0 pwl(0 0 {t_vddl} 0 {t_vddl + t_ramp} {vddl})

* ID sink: 2 uA with 10 Mohm and 0.5 pF across it, on once vdda is up.
* vmeter reads the current that the bench delivers.
vmeter iref isink 0
iref isink 0 pwl(0 0 {t_vdda + t_ramp} 0 {t_vdda + t_ramp + 0.2u} 2u)
rsink isink 0 10meg
csink isink 0 0.5p

* Common mode behind 1 kohm
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k

* Clock 2 MHz and enable, 1 ns edges behind 100 ohm; the clock stops with the run
vclk clk_src 0 pulse(0 {vddl} 0.25u 1n 1n 249n 500n {run_cycles + 8})
rclk clk_src clk 100
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vddl} {t_stop} {vddl} {t_stop + 1n} 0)
ren en_src en 100

* Next stage: 2 pF sampling load
xcload vout 0 cap_cmim w=36.5u l=36.5u

* Output loads of valid and ready
cvalid valid 0 10f
cready ready 0 10f

* The IP
xip vdda vddl 0 iref vcm clk en vout valid ready vtmon dut_w={dut_w} dut_l={dut_l}

* Reference sweep on the same DUT with the IP disabled: a slow current ramp
* from 1.6 uA to 10 uA into the DUT node, 0 A while the IP runs
isweep 0 sweep pwl(0 0 {t_sweep} 0 {t_sweep + 1u} 1.6u {t_end} 10u)
vsweepmeter sweep xip.vg 0
