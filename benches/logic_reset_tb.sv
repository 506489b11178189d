// vtmon sequencer reset test

`timescale 1ps / 1ps

module logic_reset_tb;

    localparam longint CLK_PS  = 500_000;
    localparam longint SLOT_PS = 4_000;
    localparam int     OUTPUTS = 44;

    logic       clk = 1'b0;
    logic       en  = 1'b1;
    logic       por_pin = 1'b0;
    logic       por_n;
    bit         clk_run = 1'b1;
    logic [9:0] gap_tap;
    logic [9:0] en_tap;
    logic       gap;
    logic [9:0] sc_line;
    logic [3:0] steer_line;
    logic [5:0] sa, sb, sc, sd;
    logic       run, keeper_off, park, valid, ready;

    // Slot taps of the gap strobe and of en, and the power-on reset's input cell
    assign #(SLOT_PS) gap_tap[0] = gap;
    assign #(SLOT_PS) en_tap[0]  = en;
    assign #(SLOT_PS) por_n      = por_pin;
    for (genvar i = 1; i < 10; i++) begin : g_tap
        assign #(SLOT_PS) gap_tap[i] = gap_tap[i-1];
        assign #(SLOT_PS) en_tap[i]  = en_tap[i-1];
    end

    vtmon_seq seq (
        .clk(clk), .gap_tap(gap_tap), .en_tap(en_tap), .por_n(por_n), .gap(gap),
        .sc_line(sc_line), .steer_line(steer_line), .sa(sa), .sb(sb), .sc(sc), .sd(sd),
        .run(run), .keeper_off(keeper_off), .park(park), .valid(valid), .ready(ready)
    );

    wire [OUTPUTS-1:0] outputs = {gap, sc_line, steer_line, sa, sb, sc, sd, run, keeper_off, park, valid, ready};

    // Clock, which stops low
    always begin
        #(CLK_PS / 2);
        if (clk_run || clk) clk = ~clk;
    end

    logic [OUTPUTS-1:0] unknown = '0;
    logic [OUTPUTS-1:0] nonzero = '0;

    // Note every unknown or high output bit
    task automatic sample(input string where);
        for (int i = 0; i < OUTPUTS; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                if (!unknown[i]) $display("unknown: output bit %0d is %b %s", i, outputs[i], where);
                unknown[i] = 1'b1;
            end else if (outputs[i] !== 1'b0) begin
                if (!nonzero[i]) $display("not in reset: output bit %0d is %b %s", i, outputs[i], where);
                nonzero[i] = 1'b1;
            end
        end
    endtask

    // Hold the reset through a running and then a stopped clock
    task automatic hold(input string where);
        #(4 * CLK_PS);
        sample($sformatf("%s, clock running", where));
        repeat (8) begin
            #(CLK_PS / 3);
            sample($sformatf("%s, clock running", where));
        end
        clk_run = 1'b0;
        repeat (8) begin
            #(CLK_PS / 3);
            sample($sformatf("%s, clock stopped", where));
        end
        clk_run = 1'b1;
    endtask

    initial begin
        $display("logic_reset: power-up with en tied high and the power-on reset held");
        #1;
        if (!$isunknown(seq.running) || !$isunknown(seq.phase) || !$isunknown(seq.g_cell[0].u_sb.set_q))
            $display("logic_reset: registers did not start unknown");
        hold("with en high and the power-on reset held");

        $display("logic_reset: en low, then the power-on reset released");
        en = 1'b0;
        #(CLK_PS);
        por_pin = 1'b1;
        hold("with en low and the power-on reset released");

        $display("unknown_outputs = %0d", $countones(unknown));
        $display("nonzero_outputs = %0d", $countones(nonzero));
        $finish;
    end

endmodule
