// Sequencer for d_cosim

`timescale 1ps / 1ps

`define WAKE_LINE(line) line.set_q = $random(seed); line.clear_q = $random(seed);
`define WAKE_LATE(line) `WAKE_LINE(line) line.late_q = $random(seed);

// d_cosim takes its ports in declaration order. The ngspice 45 Icarus shim
// hangs on a port wider than 32 bits, so the taps stay within 32 bits and
// the lines leave in two vectors. They leave uninverted, so that every bridge sits at 0 V in reset and none
// drives a kit cell whose supply is not up yet.
module vtmon_seq_cosim #(
    parameter int PHASE_CYCLES = 2,
    parameter int WAKE_SEED    = 0,
    parameter int TAP_BITS     = 23
) (
    input  logic [TAP_BITS-1:0] taps,
    output logic [21:0] lines_high,
    output logic [21:0] lines_low
);

    logic [43:0] lines;
    logic        awake = 1'b0;
    logic        clk_seen;
    logic [9:0]  gap_tap_seen;
    logic [9:0]  en_tap_seen;
    logic        por_n_seen;

    assign {lines_high, lines_low} = lines;

    // Power-up. Flops on vddl hold no state until vddl is up, and a fixed
    // bridge threshold would read a tap tied to vddl as low while vddl is
    // still under it, which resets the registers as no real flop would see.
    // So the registers see a released reset and no clock until the bridge
    // of vddl reads high (taps[22]). They then wake, in a random state from
    // WAKE_SEED if it is set, and see en and por_n as bridged from the same
    // step on. A reset that is low then clears them as a held asynchronous
    // reset does, and one that is high, such as a stuck power-on reset,
    // leaves them as they woke. Keep the switch in the wake's step: with a
    // 1 ps delay the Icarus shim left every output low when no reset came.
    //
    // With TAP_BITS = 21 the taps carry no power-on reset and no vddl, as in
    // the core bench, which drives the RTL's taps from its own sources: the
    // registers are awake from time 0 and the power-on reset is released.
    logic por_tap;

    if (TAP_BITS == 23) begin : g_level
        assign por_tap = taps[21];
        always @(posedge taps[22]) begin
            if (!awake) begin
                wake();
                awake = 1'b1;
            end
        end
    end else if (TAP_BITS == 21) begin : g_taps_only
        assign por_tap = 1'b1;
        initial begin
            wake();
            awake = 1'b1;
        end
    end else begin : g_bad_taps
        $error("TAP_BITS must be 21 or 23");
    end

    assign clk_seen     = awake ? taps[20] : 1'b0;
    assign gap_tap_seen = awake ? taps[9:0] : '0;
    assign en_tap_seen  = awake ? taps[19:10] : '1;
    assign por_n_seen   = awake ? por_tap : 1'b1;

    vtmon_seq #(.PHASE_CYCLES(PHASE_CYCLES)) u_seq (
        .clk(clk_seen),
        .gap_tap(gap_tap_seen),
        .en_tap(en_tap_seen),
        .por_n(por_n_seen),
        .gap(lines[43]),
        .sc_line(lines[9:0]),
        .steer_line(lines[13:10]),
        .sa(lines[19:14]),
        .sb(lines[25:20]),
        .sc(lines[31:26]),
        .sd(lines[37:32]),
        .run(lines[38]),
        .keeper_off(lines[39]),
        .park(lines[40]),
        .valid(lines[41]),
        .ready(lines[42])
    );

    // Wake every register in a random state from WAKE_SEED; zero leaves
    // them unknown until a reset clears them
    task automatic wake();
        int seed;
        if (WAKE_SEED == 0) return;
        seed = WAKE_SEED;
        u_seq.en_sync        = $random(seed);
        u_seq.running        = $random(seed);
        u_seq.cycle          = $random(seed);
        u_seq.phase          = $random(seed);
        u_seq.frame          = u_seq.frame.first();
        repeat ($unsigned($random(seed)) % u_seq.frame.num()) u_seq.frame = u_seq.frame.next();
        u_seq.gap_sc         = $random(seed);
        u_seq.gap_late       = $random(seed);
        u_seq.gap_steer      = $random(seed);
        u_seq.gap_sa         = $random(seed);
        u_seq.gap_sb         = $random(seed);
        u_seq.gap_sc_cell    = $random(seed);
        u_seq.gap_sd         = $random(seed);
        u_seq.gap_run        = $random(seed);
        u_seq.gap_keeper_off = $random(seed);
        u_seq.gap_park       = $random(seed);
        u_seq.phase_sc       = $random(seed);
        u_seq.valid_rise_q   = $random(seed);
        u_seq.valid_fall_q   = $random(seed);
        u_seq.gap_rise_q     = $random(seed);
        u_seq.gap_fall_q     = $random(seed);
        u_seq.ready          = $random(seed);
        `WAKE_LINE(u_seq.g_sc[0].g_plain.u_line)
        `WAKE_LATE(u_seq.g_sc[1].g_reset.u_line)
        `WAKE_LINE(u_seq.g_sc[2].g_plain.u_line)
        `WAKE_LINE(u_seq.g_sc[3].g_plain.u_line)
        `WAKE_LINE(u_seq.g_sc[4].g_plain.u_line)
        `WAKE_LINE(u_seq.g_sc[5].g_plain.u_line)
        `WAKE_LATE(u_seq.g_sc[6].g_inn_side.u_line)
        `WAKE_LINE(u_seq.g_sc[7].g_plain.u_line)
        `WAKE_LATE(u_seq.g_sc[8].g_inn_side.u_line)
        `WAKE_LINE(u_seq.g_sc[9].g_plain.u_line)
        `WAKE_LINE(u_seq.u_run)
        `WAKE_LINE(u_seq.u_keeper)
        `WAKE_LINE(u_seq.u_park)
        seed = WAKE_SEED * 16 + 1;
        `WAKE_LINE(u_seq.g_steer[0].u_line)
        seed = WAKE_SEED * 16 + 2;
        `WAKE_LINE(u_seq.g_steer[1].u_line)
        seed = WAKE_SEED * 16 + 3;
        `WAKE_LINE(u_seq.g_steer[2].u_line)
        seed = WAKE_SEED * 16 + 4;
        `WAKE_LINE(u_seq.g_steer[3].u_line)
        seed = WAKE_SEED * 16 + 5;
        `WAKE_LINE(u_seq.g_cell[0].u_sa)
        `WAKE_LINE(u_seq.g_cell[0].u_sb)
        `WAKE_LINE(u_seq.g_cell[0].u_sc)
        `WAKE_LINE(u_seq.g_cell[0].u_sd)
        seed = WAKE_SEED * 16 + 6;
        `WAKE_LINE(u_seq.g_cell[1].u_sa)
        `WAKE_LINE(u_seq.g_cell[1].u_sb)
        `WAKE_LINE(u_seq.g_cell[1].u_sc)
        `WAKE_LINE(u_seq.g_cell[1].u_sd)
        seed = WAKE_SEED * 16 + 7;
        `WAKE_LINE(u_seq.g_cell[2].u_sa)
        `WAKE_LINE(u_seq.g_cell[2].u_sb)
        `WAKE_LINE(u_seq.g_cell[2].u_sc)
        `WAKE_LINE(u_seq.g_cell[2].u_sd)
        seed = WAKE_SEED * 16 + 8;
        `WAKE_LINE(u_seq.g_cell[3].u_sa)
        `WAKE_LINE(u_seq.g_cell[3].u_sb)
        `WAKE_LINE(u_seq.g_cell[3].u_sc)
        `WAKE_LINE(u_seq.g_cell[3].u_sd)
        seed = WAKE_SEED * 16 + 9;
        `WAKE_LINE(u_seq.g_cell[4].u_sa)
        `WAKE_LINE(u_seq.g_cell[4].u_sb)
        `WAKE_LINE(u_seq.g_cell[4].u_sc)
        `WAKE_LINE(u_seq.g_cell[4].u_sd)
        seed = WAKE_SEED * 16 + 10;
        `WAKE_LINE(u_seq.g_cell[5].u_sa)
        `WAKE_LINE(u_seq.g_cell[5].u_sb)
        `WAKE_LINE(u_seq.g_cell[5].u_sc)
        `WAKE_LINE(u_seq.g_cell[5].u_sd)
    endtask

endmodule
