Long settling, en rising during the 100 us supply ramps
.param vdd=3.3 vddl=1.2
.param dut_w=0.5u dut_l=0.35u t_en=50.2u t_end=212u
.model vtmon_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vtmon_level_pc2.vvp"]
.include settling.inc
.end
