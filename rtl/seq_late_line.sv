// Sequencer control line with a late gap move

`timescale 1ps / 1ps

// A seq_line with a third toggle flop on a later gap slot, which moves the
// line to LATE_LEVEL in the gaps where late_target is high. The amplifier's
// reset and the vg-side lines of C3 and C4 need it, because at the end of
// phases 1 and 4 they open in a different order from every other gap. Each
// flop moves on its own tap edge, so one XOR input changes at a time, and all
// three hold once the first en tap is low.
module seq_late_line #(
    parameter int SET_SLOT   = 0,
    parameter int CLEAR_SLOT = 0,
    parameter int LATE_SLOT  = 0,
    parameter bit LATE_LEVEL = 1'b0
) (
    input  logic [9:0] gap_tap,
    input  logic [9:0] en_tap,
    input  logic       set_target,
    input  logic       clear_target,
    input  logic       late_target,
    output logic       line
);

    logic set_q;
    logic clear_q;
    logic late_q;
    logic enable;

    assign enable = en_tap[CLEAR_SLOT];
    assign line   = (set_q ^ clear_q ^ late_q) & enable;

    // Set flop, at the phase start
    always_ff @(negedge gap_tap[SET_SLOT] or negedge enable)
        if (!enable) set_q <= 1'b0;
        else if (set_target && en_tap[0]) set_q <= !(clear_q ^ late_q);

    // Clear flop, early in the gap
    always_ff @(posedge gap_tap[CLEAR_SLOT] or negedge enable)
        if (!enable) clear_q <= 1'b0;
        else if (!clear_target && en_tap[0]) clear_q <= set_q ^ late_q;

    // Late flop
    always_ff @(posedge gap_tap[LATE_SLOT] or negedge enable)
        if (!enable) late_q <= 1'b0;
        else if (late_target && en_tap[0]) late_q <= set_q ^ clear_q ^ LATE_LEVEL;

endmodule
