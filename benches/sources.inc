* Bench supplies, clock and enable

* Supplies: vdda first, then vddl
vvdda vdda 0 pwl(0 0 {t_vdda} 0 {t_vdda + t_ramp} {vdd})
vvddl vddl 0 pwl(0 0 {t_vddl} 0 {t_vddl + t_ramp} {vddl})

* Set a time point every 10 ns through the first 400 ns of the vdda ramp
* Without these vertices the solver took long steps while the drivers' latches
* and the keeper resolved, and two of the 25 extraction runs stopped with
* "timestep too small" at iref. The source sits on its own node. Each vertex
* costs about four points, so the vertices cover only the stretch where the
* runs stopped.
.include step.inc
rstep step 0 1meg

* Common mode behind 1 kohm
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k

* Clock 2 MHz and enable, 1 ns edges behind 100 ohm
* The clock stops after clock_cycles and en falls at t_stop.
vclk clk_src 0 pulse(0 {vddl} 0.25u 1n 1n 249n 500n {clock_cycles})
rclk clk_src clk 100
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vddl} {t_stop} {vddl} {t_stop + 1n} 0)
ren en_src en 100
