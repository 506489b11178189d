// vtmon model testbench

`timescale 1ps / 1ps

module model_tb #(
    parameter real   VDDA       = 3.3,
    parameter real   VDDL       = 1.2,
    parameter real   IREF       = 2e-6,
    parameter real   VCM        = 0.6,
    parameter int    RUN_CYCLES = 64
);

    localparam real PERIOD_PS = 500e3;
    localparam real EN_PS     = 2.1e6;

    // vddl comes up one clock period after the start, as in a power-up
    real  vddl = 0.0;
    initial #(PERIOD_PS) vddl = VDDL;

    logic clk = 1'b0;
    logic en  = 1'b0;
    real  vout;
    logic valid, ready;
    int   strobes = 0;

    // The parameter file is read from the folder that the run starts in.
    // Icarus 13 cannot bind a string parameter to another parameter, so the
    // name is given as a literal.
    vtmon_model #(.PHASE_CYCLES(2), .PARAMS("model.params")) dut (
        .vdda(VDDA), .vddl(vddl), .vss(0.0), .iref(IREF), .vcm(VCM),
        .clk(clk), .en(en), .vout(vout), .valid(valid), .ready(ready)
    );

    // Clock 2 MHz, first rising edge at 250 ns as in the ngspice benches
    initial begin
        #(PERIOD_PS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_PS / 2);
            clk = 1'b0;
            #(PERIOD_PS / 2);
        end
    end

    // Sample vout as the next stage does, at the falling edge of valid.
    // Only a fall from 1 counts, not valid leaving x at power-up.
    logic valid_before = 1'b0;

    always @(valid) begin
        if (valid_before === 1'b1 && valid === 1'b0) begin
            strobes++;
            $display("vout_s%0d = %.9f", strobes, vout);
            $display("ready_s%0d = %0d", strobes, ready);
        end
        valid_before = valid;
    end

    // vout every 10 ns into model_vout.txt (seconds, volts), beside the whole
    // run's startup.txt, for the datasheet's plot of the model against the
    // transistors
    integer trace;
    initial begin
        trace = $fopen("model_vout.txt", "w");
        if (trace == 0) $fatal(1, "model_tb: cannot open model_vout.txt");
        forever begin
            $fwrite(trace, "%.6e %.6f\n", $realtime * 1e-12, vout);
            #10_000;
        end
    end

    // Enable, run, then print the last strobe as the model's VT
    initial begin
        #(EN_PS);
        en = 1'b1;
        $display("model_tb: en high at %.3f us", $realtime / 1e6);
        #(RUN_CYCLES * PERIOD_PS);
        if (strobes == 0) $fatal(1, "model_tb: valid never fell");
        $display("strobe_count = %0d", strobes);
        $finish;
    end

endmodule
