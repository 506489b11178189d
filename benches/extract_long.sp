Whole circuit, check DUT 2/1 um
.param vdd=3.3 vddl=1.2
.param dut_w=2u dut_l=1u run_cycles=100
.model vtmon_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vtmon_seq_pc2.vvp"]
.include extract_body.inc
.end
