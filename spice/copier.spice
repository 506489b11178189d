* Six-cell current copier

.subckt copier vdda vss vcas iref out1 out4
+ sa0 sa0_b sb0 sb0_b sc0 sc0_b sd0 sd0_b
+ sa1 sa1_b sb1 sb1_b sc1 sc1_b sd1 sd1_b
+ sa2 sa2_b sb2 sb2_b sc2 sc2_b sd2 sd2_b
+ sa3 sa3_b sb3 sb3_b sc3 sc3_b sd3 sd3_b
+ sa4 sa4_b sb4 sb4_b sc4 sc4_b sd4 sd4_b
+ sa5 sa5_b sb5 sb5_b sc5 sc5_b sd5 sd5_b
+ sr sr_b kp kp_b

* cells, one instance each so that every cell draws its own mismatch
x0 vdda vss vcas iref out1 out4 sa0 sa0_b sb0 sb0_b sr sr_b sc0 sc0_b sd0 sd0_b copier_cell
x1 vdda vss vcas iref out1 out4 sa1 sa1_b sb1 sb1_b sr sr_b sc1 sc1_b sd1 sd1_b copier_cell
x2 vdda vss vcas iref out1 out4 sa2 sa2_b sb2 sb2_b sr sr_b sc2 sc2_b sd2 sd2_b copier_cell
x3 vdda vss vcas iref out1 out4 sa3 sa3_b sb3 sb3_b sr sr_b sc3 sc3_b sd3 sd3_b copier_cell
x4 vdda vss vcas iref out1 out4 sa4 sa4_b sb4 sb4_b sr sr_b sc4 sc4_b sd4 sd4_b copier_cell
x5 vdda vss vcas iref out1 out4 sa5 sa5_b sb5 sb5_b sr sr_b sc5 sc5_b sd5 sd5_b copier_cell

* iref keeper
xkeeper vdda iref kp kp_b keeper

* Wire loads of the outputs, along the six cells and out to the DUT stage
xcw_out1 out1 vss cparasitic c=30f
xcw_out4 out4 vss cparasitic c=40f
.ends copier
