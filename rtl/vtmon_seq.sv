// vtmon start-up and frame sequencer

`timescale 1ps / 1ps

module vtmon_seq #(
    parameter int PHASE_CYCLES = 2
) (
    input  logic       clk,
    input  logic [9:0] gap_tap,
    input  logic [9:0] en_tap,
    input  logic       por_n,
    output logic       gap,
    output logic [9:0] sc_line,
    output logic [3:0] steer_line,
    output logic [5:0] sa,
    output logic [5:0] sb,
    output logic [5:0] sc,
    output logic [5:0] sd,
    output logic       run,
    output logic       keeper_off,
    output logic       park,
    output logic       valid,
    output logic       ready
);

    // Valid must rise after the output has settled and fall half a cycle
    // before the gap, so a phase needs at least two cycles.
    if (PHASE_CYCLES < 2) begin : g_bad_phase
        $error("PHASE_CYCLES must be 2 or more");
    end

    localparam int CW = $clog2(PHASE_CYCLES);

    // Frame counts
    typedef enum logic [2:0] {
        PRE   = 3'd0,
        LOAD  = 3'd1,
        CAL1  = 3'd2,
        CAL2  = 3'd3,
        STEADY = 3'd4
    } frame_t;

    // SC line bits
    localparam int SCM  = 0;
    localparam int FREE = 1;
    localparam int A1G  = 2;
    localparam int A1O  = 3;
    localparam int A2G  = 4;
    localparam int A2O  = 5;
    localparam int A3G  = 6;
    localparam int A3O  = 7;
    localparam int A4G  = 8;
    localparam int A4O  = 9;

    // Steering bits
    localparam int T1 = 0;
    localparam int D1 = 1;
    localparam int T4 = 2;
    localparam int D4 = 3;

    logic           reset_n;
    logic [9:0]     en_live;
    logic [1:0]     en_sync;
    logic           enabled;
    logic           running;
    logic [CW-1:0]  cycle;
    logic [2:0]     phase;
    frame_t         frame;

    logic [CW-1:0]  cycle_next;
    logic [2:0]     phase_next;
    frame_t         frame_next;
    logic           running_next;

    // Targets: gap_* hold from the last rising edge of a phase, phase_* from
    // the gap's falling edge, so each is stable when its slot flops sample it.
    // gap_sc holds the running phase's lines until that last rising edge, so
    // the falling edges inside a phase open nothing.
    logic [9:0]     gap_sc;
    logic [3:0]     gap_steer;
    logic [5:0]     gap_sa, gap_sb, gap_sc_cell, gap_sd;
    logic           gap_run, gap_keeper_off, gap_park;
    logic [9:0]     phase_sc;
    logic [9:0]     gap_late;

    logic           valid_rise_q;
    logic           valid_fall_q;
    logic           gap_rise_q;
    logic           gap_fall_q;

    // The power-on reset joins every en tap, so it clears the counters and
    // every line flop, and its release starts the load as an en edge does
    assign en_live = en_tap & {10{por_n}};
    assign enabled = en_sync[1];
    assign reset_n = en_live[0];

    // Cell rotation: cell p refreshes in phase p, the cell refreshed three
    // phases earlier drives out1 and the other four drive out4.
    function automatic logic [5:0] onehot(input logic [2:0] index);
        onehot = 6'b1 << index;
    endfunction

    function automatic logic [2:0] back3(input logic [2:0] p);
        back3 = (p >= 3'd3) ? p - 3'd3 : p + 3'd3;
    endfunction

    function automatic logic [9:0] sc_config(input logic [2:0] p, input frame_t f);
        logic [9:0] lines;
        lines = '0;
        if (f != PRE && f != LOAD) begin
            case (p)
                3'd0: begin lines[SCM] = 1; lines[A1G] = 1; lines[A2G] = 1; lines[A3G] = 1; lines[A4G] = 1; end
                3'd1: begin lines[FREE] = 1; lines[SCM] = 1; lines[A3G] = 1; lines[A4O] = 1; end
                3'd2: begin lines[FREE] = 1; lines[A1G] = 1; lines[A2O] = 1; end
                3'd3: begin lines[SCM] = 1; lines[A1G] = 1; lines[A3G] = 1; end
                3'd4: begin lines[FREE] = 1; lines[SCM] = 1; lines[A4G] = 1; lines[A3O] = 1; end
                default: begin lines[FREE] = 1; lines[A2G] = 1; lines[A1O] = 1; end
            endcase
        end
        sc_config = lines;
    endfunction

    // Bottom-plate gaps: where C3 or C4 samples while the reset holds inn,
    // the reset opens after the vg side of C1 and C2 and before that of C3
    // and C4. These three lines then move late in the gap.
    function automatic logic [9:0] late_lines(input logic [9:0] lines);
        late_lines = '0;
        if (!lines[FREE] && (lines[A3G] || lines[A4G])) begin
            late_lines[FREE] = 1; late_lines[A3G] = 1; late_lines[A4G] = 1;
        end
    endfunction

    function automatic logic [3:0] steer_config(input logic [2:0] p, input frame_t f);
        logic [3:0] lines;
        lines = '0;
        if (f == LOAD) begin
            lines[D1] = 1; lines[D4] = 1;
        end else if (f != PRE) begin
            if (p == 3'd1 || p == 3'd2) begin
                lines[T4] = 1; lines[D1] = 1;
            end else begin
                lines[T1] = 1; lines[D4] = 1;
            end
        end
        steer_config = lines;
    endfunction

    function automatic frame_t after(input frame_t f);
        case (f)
            PRE:     after = LOAD;
            LOAD:    after = CAL1;
            CAL1:    after = CAL2;
            default: after = STEADY;
        endcase
    endfunction

    // Phase counters
    always_comb begin
        running_next = running;
        cycle_next   = cycle;
        phase_next   = phase;
        frame_next   = frame;
        if (!running) begin
            if (enabled) begin
                running_next = 1'b1;
                cycle_next   = CW'(PHASE_CYCLES - 1);
                phase_next   = 3'd5;
                frame_next   = PRE;
            end
        end else if (cycle == CW'(PHASE_CYCLES - 1)) begin
            cycle_next = '0;
            if (phase == 3'd5) begin
                phase_next = 3'd0;
                frame_next = after(frame);
            end else begin
                phase_next = phase + 3'd1;
            end
        end else begin
            cycle_next = cycle + CW'(1);
        end
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            en_sync <= '0;
            running <= 1'b0;
            cycle   <= '0;
            phase   <= '0;
            frame   <= PRE;
        end else begin
            en_sync <= {en_sync[0], 1'b1};
            running <= running_next;
            cycle   <= cycle_next;
            phase   <= phase_next;
            frame   <= frame_next;
        end

    // Gap targets for the phase that follows
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            gap_sc         <= '0;
            gap_late       <= '0;
            gap_steer      <= '0;
            gap_sa         <= '0;
            gap_sb         <= '0;
            gap_sc_cell    <= '0;
            gap_sd         <= '0;
            gap_run        <= 1'b0;
            gap_keeper_off <= 1'b0;
            gap_park       <= 1'b0;
        end else if (running_next && cycle_next == '0) begin
            gap_sc <= sc_config(phase_next, frame_next);
        end else if (running_next && cycle_next == CW'(PHASE_CYCLES - 1)) begin
            logic [2:0] upcoming;
            frame_t     upcoming_frame;
            upcoming       = (phase_next == 3'd5) ? 3'd0 : phase_next + 3'd1;
            upcoming_frame = frame_next;
            if (phase_next == 3'd5) upcoming_frame = after(frame_next);
            gap_sc         <= late_lines(sc_config(phase_next, frame_next));
            gap_late       <= late_lines(sc_config(phase_next, frame_next));
            gap_steer      <= steer_config(upcoming, upcoming_frame);
            gap_sa         <= onehot(upcoming);
            gap_sb         <= onehot(upcoming);
            gap_sc_cell    <= onehot(back3(upcoming));
            gap_sd         <= ~(onehot(upcoming) | onehot(back3(upcoming)));
            gap_run        <= 1'b1;
            gap_keeper_off <= 1'b1;
            gap_park       <= upcoming_frame == LOAD;
        end

    // Phase targets, taken at the gap's falling edge
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            phase_sc <= '0;
        end else if (running && cycle == CW'(PHASE_CYCLES - 1)) begin
            logic [2:0] upcoming;
            frame_t     upcoming_frame;
            upcoming       = (phase == 3'd5) ? 3'd0 : phase + 3'd1;
            upcoming_frame = frame;
            if (phase == 3'd5) upcoming_frame = after(frame);
            phase_sc <= sc_config(upcoming, upcoming_frame);
        end

    // Valid and ready
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) valid_rise_q <= 1'b0;
        else valid_rise_q <= running && phase == 3'd5 && cycle == CW'(PHASE_CYCLES - 2)
                             && (frame == CAL2 || frame == STEADY);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            valid_fall_q <= 1'b0;
            ready        <= 1'b0;
        end else begin
            valid_fall_q <= running_next && cycle_next == CW'(PHASE_CYCLES - 1);
            if (running && (frame == PRE || frame == LOAD))
                ready <= 1'b0;
            else if (running && phase == 3'd5 && frame == CAL2 && cycle_next == CW'(PHASE_CYCLES - 1))
                ready <= 1'b1;
        end

    assign valid = valid_rise_q & ~valid_fall_q;

    // Gap strobe: high from the falling edge that opens a gap to the rising
    // edge that starts the next phase. Its taps clock the line flops, so they
    // see two edges a phase and none while the IP is disabled.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) gap_rise_q <= 1'b0;
        else gap_rise_q <= running && cycle == CW'(PHASE_CYCLES - 1);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) gap_fall_q <= 1'b0;
        else gap_fall_q <= running_next && cycle_next == '0;

    assign gap = gap_rise_q & ~gap_fall_q;

    // SC lines: opened on rising slots, closed on falling slots
    // Summing side opens first and the reset closes last; on the way in the
    // reset opens first, then the feedback and summing side, then the input.
    // In a bottom-plate gap the reset opens in slot 2 and the vg side of C3
    // and C4 in slot 3.
    function automatic int sc_set_slot(input int i);
        case (i)
            SCM:                sc_set_slot = 1;
            FREE:               sc_set_slot = 0;
            A1O, A2O, A3O, A4O: sc_set_slot = 1;
            default:            sc_set_slot = 2;
        endcase
    endfunction

    function automatic int sc_clear_slot(input int i);
        case (i)
            SCM:                sc_clear_slot = 0;
            FREE:               sc_clear_slot = 3;
            A1O, A2O, A3O, A4O: sc_clear_slot = 2;
            default:            sc_clear_slot = 1;
        endcase
    endfunction

    for (genvar i = 0; i < 10; i++) begin : g_sc
        if (i == FREE) begin : g_reset
            seq_late_line #(
                .SET_SLOT(sc_set_slot(i)), .CLEAR_SLOT(sc_clear_slot(i)),
                .LATE_SLOT(2), .LATE_LEVEL(1'b1)
            ) u_line (
                .gap_tap(gap_tap), .en_tap(en_live),
                .set_target(phase_sc[i]), .clear_target(gap_sc[i]),
                .late_target(gap_late[i]), .line(sc_line[i])
            );
        end else if (i == A3G || i == A4G) begin : g_inn_side
            seq_late_line #(
                .SET_SLOT(sc_set_slot(i)), .CLEAR_SLOT(sc_clear_slot(i)),
                .LATE_SLOT(3), .LATE_LEVEL(1'b0)
            ) u_line (
                .gap_tap(gap_tap), .en_tap(en_live),
                .set_target(phase_sc[i]), .clear_target(gap_sc[i]),
                .late_target(gap_late[i]), .line(sc_line[i])
            );
        end else begin : g_plain
            seq_line #(
                .SET_AT_PHASE(1'b1), .SET_SLOT(sc_set_slot(i)), .CLEAR_SLOT(sc_clear_slot(i))
            ) u_line (
                .gap_tap(gap_tap), .en_tap(en_live),
                .set_target(phase_sc[i]), .clear_target(gap_sc[i]),
                .line(sc_line[i])
            );
        end
    end

    // Steering: the new path closes before the old one opens
    for (genvar i = 0; i < 4; i++) begin : g_steer
        seq_line #(.SET_SLOT(4), .CLEAR_SLOT(5)) u_line (
            .gap_tap(gap_tap), .en_tap(en_live),
            .set_target(gap_steer[i]), .clear_target(gap_steer[i]),
            .line(steer_line[i])
        );
    end

    // Copier cells, in the gap after the SC switches have opened
    for (genvar i = 0; i < 6; i++) begin : g_cell
        seq_line #(.SET_SLOT(8), .CLEAR_SLOT(4)) u_sa (
            .gap_tap(gap_tap), .en_tap(en_live),
            .set_target(gap_sa[i]), .clear_target(gap_sa[i]), .line(sa[i])
        );
        seq_line #(.SET_SLOT(6), .CLEAR_SLOT(7)) u_sb (
            .gap_tap(gap_tap), .en_tap(en_live),
            .set_target(gap_sb[i]), .clear_target(gap_sb[i]), .line(sb[i])
        );
        seq_line #(.SET_SLOT(4), .CLEAR_SLOT(9)) u_sc (
            .gap_tap(gap_tap), .en_tap(en_live),
            .set_target(gap_sc_cell[i]), .clear_target(gap_sc_cell[i]), .line(sc[i])
        );
        seq_line #(.SET_SLOT(8), .CLEAR_SLOT(5)) u_sd (
            .gap_tap(gap_tap), .en_tap(en_live),
            .set_target(gap_sd[i]), .clear_target(gap_sd[i]), .line(sd[i])
        );
    end

    // Cell release and keeper: the keeper takes iref before any Sb opens
    seq_line #(.SET_SLOT(4), .CLEAR_SLOT(9)) u_run (
        .gap_tap(gap_tap), .en_tap(en_live),
        .set_target(gap_run), .clear_target(gap_run), .line(run)
    );
    seq_line #(.SET_SLOT(7), .CLEAR_SLOT(4)) u_keeper (
        .gap_tap(gap_tap), .en_tap(en_live),
        .set_target(gap_keeper_off), .clear_target(gap_keeper_off), .line(keeper_off)
    );

    // DUT node park: feeds vg through the pre-load and load frames, so the
    // node sits above ground when the first steering switch closes. It opens
    // one slot before that closure.
    seq_line #(.SET_SLOT(4), .CLEAR_SLOT(3)) u_park (
        .gap_tap(gap_tap), .en_tap(en_live),
        .set_target(gap_park), .clear_target(gap_park), .line(park)
    );

endmodule
