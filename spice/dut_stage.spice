* DUT stage

.subckt dut_stage vdda out1 out4 vg vss t1 t1_b d1 d1_b t4 t4_b d4 d4_b park
+ w=0.5u l=0.35u
xdut vg vss dut w={w} l={l}

* out1 and out4 routing
xsteer1 vss out1 vg t1 t1_b d1 d1_b steer
xsteer4 vss out4 vg t4 t4_b d4 d4_b steer

* Park current into vg before the first steering closure
xpark vdda vss vg park park

* Wire load of vg, out to the core
xcw_vg vg vss cparasitic c=20f
.ends dut_stage
