Whole circuit, product DUT 0.5/0.35 um
.param vdd=3.3 vddl=1.2
* Ends two frames after ready: three strobes, the last calibration frame's and two more
.param dut_w=0.5u dut_l=0.35u run_cycles=64 strobes=3 supply_frames=2
.model vtmon_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vtmon_level_pc2.vvp"]
.include extract_body.inc
.end
