// Sequencer for d_cosim

`timescale 1ps / 1ps

`define WAKE_LINE(line) line.set_q = $random(seed); line.clear_q = $random(seed);
`define WAKE_LATE(line) `WAKE_LINE(line) line.late_q = $random(seed);

// d_cosim takes its ports in declaration order. The ngspice 45 Icarus shim
// hangs on a port wider than 32 bits, so the lines leave in two vectors.
// They leave uninverted, so that every bridge sits at 0 V in reset and none
// drives a kit cell whose supply is not up yet.
module vtmon_seq_cosim #(
    parameter int PHASE_CYCLES = 2,
    parameter int WAKE_SEED    = 0
) (
    input  logic [20:0] taps,
    output logic [21:0] lines_high,
    output logic [21:0] lines_low
);

    logic [43:0] lines;

    assign {lines_high, lines_low} = lines;

    vtmon_seq #(.PHASE_CYCLES(PHASE_CYCLES)) u_seq (
        .clk(taps[20]),
        .gap_tap(taps[9:0]),
        .en_tap(taps[19:10]),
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

    // Wake every register in a random state from WAKE_SEED at time 0, as
    // after power-up; zero leaves them unknown until en resets them
    if (WAKE_SEED != 0) begin : g_wake
        initial begin
            int seed;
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
        end
    end

    for (genvar i = 0; i < 4; i++) begin : g_wake_steer
        if (WAKE_SEED != 0) begin : g_on
            initial begin
                int seed;
                seed = WAKE_SEED * 16 + i + 1;
                `WAKE_LINE(u_seq.g_steer[i].u_line)
            end
        end
    end

    for (genvar i = 0; i < 6; i++) begin : g_wake_cell
        if (WAKE_SEED != 0) begin : g_on
            initial begin
                int seed;
                seed = WAKE_SEED * 16 + i + 5;
                `WAKE_LINE(u_seq.g_cell[i].u_sa)
                `WAKE_LINE(u_seq.g_cell[i].u_sb)
                `WAKE_LINE(u_seq.g_cell[i].u_sc)
                `WAKE_LINE(u_seq.g_cell[i].u_sd)
            end
        end
    end

endmodule
