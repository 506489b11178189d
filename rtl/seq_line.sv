// Sequencer control line

`timescale 1ps / 1ps

// One switch line driven from two toggle flops through one XOR. The set flop
// moves only on its set slot and the clear flop only on its clear slot, so at
// most one XOR input changes at a time and the line cannot glitch. The clear
// slot's enable tap also masks the line, which opens it in slot order as soon
// as en falls, whatever the clock is doing. Both flops hold once the first en
// tap is low, so a gap that is still running when en falls moves no line
// ahead of its own en slot.
//
// Slots are taps of the gap strobe: its rising edges order the openings at the
// start of a gap, its falling edges the closings at the start of a phase.
module seq_line #(
    parameter bit SET_AT_PHASE = 1'b0,
    parameter int SET_SLOT     = 0,
    parameter int CLEAR_SLOT   = 0
) (
    input  logic [9:0] gap_tap,
    input  logic [9:0] en_tap,
    input  logic       set_target,
    input  logic       clear_target,
    output logic       line
);

    logic set_q;
    logic clear_q;
    logic enable;

    assign enable = en_tap[CLEAR_SLOT];
    assign line   = (set_q ^ clear_q) & enable;

    // Set flop
    if (SET_AT_PHASE) begin : g_set_phase
        always_ff @(negedge gap_tap[SET_SLOT] or negedge enable)
            if (!enable) set_q <= 1'b0;
            else if (set_target && en_tap[0]) set_q <= !clear_q;
    end else begin : g_set_gap
        always_ff @(posedge gap_tap[SET_SLOT] or negedge enable)
            if (!enable) set_q <= 1'b0;
            else if (set_target && en_tap[0]) set_q <= !clear_q;
    end

    // Clear flop
    always_ff @(posedge gap_tap[CLEAR_SLOT] or negedge enable)
        if (!enable) clear_q <= 1'b0;
        else if (!clear_target && en_tap[0]) clear_q <= set_q;

endmodule
