Whole circuit, check DUT 2/1 um
.param vdd=3.3 vddl=1.2
* Ends one frame after ready: two strobes, the last calibration frame's and one more
.param dut_w=2u dut_l=1u run_cycles=52 strobes=2 supply_frames=1
.model vtmon_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vtmon_level_pc2.vvp"]
.include extract_body.inc
.end
