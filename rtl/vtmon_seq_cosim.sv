// Sequencer for d_cosim

`timescale 1ps / 1ps

// d_cosim takes its ports in declaration order. The ngspice 45 Icarus shim
// hangs on a port wider than 32 bits, so the lines leave in two vectors.
// They leave inverted, because each enters the analog side through a kit
// inverter, which costs half the transistors of a buffer in simulation.
module vtmon_seq_cosim #(
    parameter int PHASE_CYCLES = 2
) (
    input  logic [20:0] taps,
    output logic [21:0] lines_high,
    output logic [21:0] lines_low
);

    logic [43:0] lines;

    assign {lines_high, lines_low} = ~lines;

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

endmodule
