* vtmon top level

.subckt vtmon vdda vddl vss iref vcm clk en vout valid ready dut_w=0.5u dut_l=0.35u

* sequencer and phase drivers
xseq vddl vss clk en l_scm l_free l_a1g l_a1o l_a2g l_a2o l_a3g l_a3o l_a4g l_a4o l_t1
+ l_d1 l_t4 l_d4 l_sa0 l_sa1 l_sa2 l_sa3 l_sa4 l_sa5 l_sb0 l_sb1 l_sb2 l_sb3 l_sb4 l_sb5
+ l_sc0 l_sc1 l_sc2 l_sc3 l_sc4 l_sc5 l_sd0 l_sd1 l_sd2 l_sd3 l_sd4 l_sd5 l_run l_kp
+ l_park valid ready sequencer
xdrv vdda vddl vss l_scm l_free l_a1g l_a1o l_a2g l_a2o l_a3g l_a3o l_a4g l_a4o l_t1 l_d1
+ l_t4 l_d4 l_sa0 l_sa1 l_sa2 l_sa3 l_sa4 l_sa5 l_sb0 l_sb1 l_sb2 l_sb3 l_sb4 l_sb5 l_sc0
+ l_sc1 l_sc2 l_sc3 l_sc4 l_sc5 l_sd0 l_sd1 l_sd2 l_sd3 l_sd4 l_sd5 l_run l_kp l_park scm
+ scm_b free free_b a1g a1g_b a1o a1o_b a2g a2g_b a2o a2o_b a3g a3g_b a3o a3o_b a4g a4g_b
+ a4o a4o_b t1 t1_b d1 d1_b t4 t4_b d4 d4_b sa0 sa0_b sa1 sa1_b sa2 sa2_b sa3 sa3_b sa4
+ sa4_b sa5 sa5_b sb0 sb0_b sb1 sb1_b sb2 sb2_b sb3 sb3_b sb4 sb4_b sb5 sb5_b sc0 sc0_b
+ sc1 sc1_b sc2 sc2_b sc3 sc3_b sc4 sc4_b sc5 sc5_b sd0 sd0_b sd1 sd1_b sd2 sd2_b sd3
+ sd3_b sd4 sd4_b sd5 sd5_b run run_b kp kp_b park park_b drivers

* B1 copier; Sr holds the cells off while run is low
xcopier vdda vss vcas iref out1 out4 sa0 sa0_b sb0 sb0_b sc0 sc0_b sd0 sd0_b sa1 sa1_b
+ sb1 sb1_b sc1 sc1_b sd1 sd1_b sa2 sa2_b sb2 sb2_b sc2 sc2_b sd2 sd2_b sa3 sa3_b sb3
+ sb3_b sc3 sc3_b sd3 sd3_b sa4 sa4_b sb4 sb4_b sc4 sc4_b sd4 sd4_b sa5 sa5_b sb5 sb5_b
+ sc5 sc5_b sd5 sd5_b run_b run kp kp_b copier

* B2 DUT stage
xstage vdda out1 out4 vg vss t1 t1_b d1 d1_b t4 t4_b d4 d4_b park dut_stage
+ w={dut_w} l={dut_l}

* B3 SC network and B4 amplifier, drawn as one cell; ao and vout join here
xcore vdda vss vg vcm vcm vcas vout vout inn sum scm scm_b free free_b a1g a1g_b a1o a1o_b
+ a2g a2g_b a2o a2o_b a3g a3g_b a3o a3o_b a4g a4g_b a4o a4o_b sc_core

* Wire loads of the pins and of the drawn core's outputs. Each other net
* between blocks takes its load in the level of the block that drives it.
xcw_vout vout vss cparasitic c=40f
xcw_vcas vcas vss cparasitic c=50f
xcw_iref iref vss cparasitic c=40f
xcw_vcm vcm vss cparasitic c=40f
.ends vtmon
