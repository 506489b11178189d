// vtmon sequencer testbench

`timescale 1ps / 1ps

module logic_tb #(
    parameter int PHASE_CYCLES = 2
);

    localparam longint CLK_PS       = 500_000;
    localparam longint PHASE_PS     = PHASE_CYCLES * CLK_PS;
    localparam longint FRAME_PS     = 6 * PHASE_PS;
    localparam longint STEP_PS      = 2_000;
    localparam int     READY_LIMIT  = 128;
    localparam real    READY_MV     = 2.0;

    // The valid pin and the first gap tap each pass their own buffer, so the
    // half-cycle lead of valid is held to within this much
    localparam longint VALID_SLACK_PS = 1_000;

    // SC line bits (FREE high opens the amplifier's reset)
    localparam int SCM = 0, FREE = 1, A1G = 2, A1O = 3, A2G = 4, A2O = 5, A3G = 6, A3O = 7, A4G = 8, A4O = 9;

    // Line vector: sc_line, steering, sa, sb, sc, sd, run, keeper_off, park
    localparam int NLINES = 41;
    localparam int STEER = 10, SA = 14, SB = 20, SC = 26, SD = 32, RUN = 38, KEEPER = 39, PARK = 40;
    localparam int T1 = STEER + 0, D1 = STEER + 1, T4 = STEER + 2, D4 = STEER + 3;

    // Window kinds
    localparam int GAP = 0, BOTTOM_GAP = 1, PHASE = 2, EN_FALL = 3;

    real  vdda = 3.3, vddl = 0.0, vss = 0.0, iref = 2.0e-6, vcm = 0.6;
    logic clk = 1'b0;
    logic en  = 1'b0;
    bit   clk_run = 1'b1;
    real  vout;
    logic valid, ready;

    vtmon_model #(.PHASE_CYCLES(PHASE_CYCLES)) dut (
        .vdda(vdda), .vddl(vddl), .vss(vss), .iref(iref), .vcm(vcm),
        .clk(clk), .en(en), .vout(vout), .valid(valid), .ready(ready)
    );

    wire [NLINES-1:0] lines = {dut.seq.park, dut.seq.keeper_off, dut.seq.run, dut.seq.sd, dut.seq.sc,
                               dut.seq.sb, dut.seq.sa, dut.seq.steer_line, dut.seq.sc_line};
    wire gap = dut.seq.gap;

    int failures = 0;
    int checks   = 0;

    // Clock, which stops low
    always begin
        #(CLK_PS / 2);
        if (clk_run || clk) clk = ~clk;
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 50) $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
        end
    endtask

    function automatic string bits(input logic [NLINES-1:0] value);
        return $sformatf("sc %b steer %b sa %b sb %b sc %b sd %b run %b keeper_off %b park %b",
                         value[9:0], value[13:10], value[19:14], value[25:20], value[31:26],
                         value[37:32], value[RUN], value[KEEPER], value[PARK]);
    endfunction

    function automatic string line_name(input int i);
        if (i < STEER) begin
            case (i)
                SCM: return "scm";  FREE: return "free";
                A1G: return "a1g";  A1O: return "a1o";  A2G: return "a2g";  A2O: return "a2o";
                A3G: return "a3g";  A3O: return "a3o";  A4G: return "a4g";  default: return "a4o";
            endcase
        end
        if (i < SA) begin
            case (i)
                T1: return "t1";  D1: return "d1";  T4: return "t4";  default: return "d4";
            endcase
        end
        if (i < SB) return $sformatf("sa%0d", i - SA);
        if (i < SC) return $sformatf("sb%0d", i - SB);
        if (i < SD) return $sformatf("sc%0d", i - SC);
        if (i < RUN) return $sformatf("sd%0d", i - SD);
        if (i == RUN) return "run";
        if (i == KEEPER) return "keeper_off";
        return "park";
    endfunction

    // Expected SC lines in phases 1 to 6 of a calibration or steady frame
    function automatic logic [9:0] phase_sc(input int p);
        logic [9:0] on = '0;
        case (p)
            0: begin on[SCM] = 1; on[A1G] = 1; on[A2G] = 1; on[A3G] = 1; on[A4G] = 1; end
            1: begin on[FREE] = 1; on[SCM] = 1; on[A3G] = 1; on[A4O] = 1; end
            2: begin on[FREE] = 1; on[A1G] = 1; on[A2O] = 1; end
            3: begin on[SCM] = 1; on[A1G] = 1; on[A3G] = 1; end
            4: begin on[FREE] = 1; on[SCM] = 1; on[A4G] = 1; on[A3O] = 1; end
            default: begin on[FREE] = 1; on[A2G] = 1; on[A1O] = 1; end
        endcase
        return on;
    endfunction

    // Expected steering: dump both in the load frame, out4 into the DUT in phases 2 and 3
    function automatic logic [3:0] phase_steer(input int p, input int frame);
        if (frame == 0) return 4'b1010;
        if (p == 1 || p == 2) return 4'b0110;
        return 4'b1001;
    endfunction

    // Enable bookkeeping
    int     epoch = 0;
    longint en_fall_ps = 0;
    int     cycles_since_en = 0;
    int     ready_cycles_worst = 0;
    bit     ever_enabled = 0;

    always @(posedge en) begin
        epoch++;
        cycles_since_en = 0;
        ever_enabled = 1;
    end

    always @(negedge en) begin
        epoch++;
        en_fall_ps = $time;
    end

    // En reaches the sequencer's resets
    longint reset_fall_ps = -1;
    always @(negedge dut.seq.en_tap[0]) reset_fall_ps = $time;

    always @(posedge clk) if (en) cycles_since_en++;

    // Edge record of the current window
    int       edge_count [NLINES];
    longint   edge_first [NLINES];
    longint   edge_time  [NLINES];
    logic     edge_level [NLINES];
    logic [NLINES-1:0] lines_seen;
    int       window_kind = GAP;
    longint   window_start = 0;
    bit       window_open = 0;
    bit       reset_settled = 0;
    longint   window_valid_fall = -1;

    initial lines_seen = '0;

    always @(lines) begin
        for (int i = 0; i < NLINES; i++)
            if (lines[i] !== lines_seen[i]) begin
                edge_count[i]++;
                if (edge_count[i] == 1) edge_first[i] = $time;
                edge_time[i]  = $time;
                edge_level[i] = lines[i];
                if (reset_settled && !en)
                    check(0, $sformatf("%s moved while en is low", line_name(i)));
            end
        lines_seen = lines;
    end

    // Order class of an edge in a window; -1 where no edge is allowed
    function automatic int rank(input int kind, input int i, input logic level);
        if (kind == PHASE) begin
            if (i == FREE && level) return 0;
            if ((i == SCM || i == A1O || i == A2O || i == A3O || i == A4O) && level) return 1;
            if ((i == A1G || i == A2G || i == A3G || i == A4G) && level) return 2;
            return -1;
        end
        if (kind == EN_FALL && level) return -1;
        if (kind == EN_FALL && i == FREE) return 5;
        if (i >= STEER) return 4;
        if (kind == BOTTOM_GAP) begin
            if (i == SCM && !level) return 0;
            if ((i == A1G || i == A2G) && !level) return 1;
            if (i == FREE && level) return 2;
            if ((i == A3G || i == A4G) && !level) return 3;
            return -1;
        end
        if (i == SCM && !level) return 0;
        if ((i == A1G || i == A2G || i == A3G || i == A4G) && !level) return 1;
        if ((i == A1O || i == A2O || i == A3O || i == A4O) && !level) return 2;
        if (i == FREE && !level) return 3;
        return -1;
    endfunction

    function automatic string kind_name(input int kind);
        case (kind)
            GAP: return "gap";
            BOTTOM_GAP: return "bottom-plate gap";
            PHASE: return "phase start";
            default: return "en fall";
        endcase
    endfunction

    // Judge the edges of the window that ends
    task automatic close_window();
        string where;
        int failures_before;
        if (!window_open) return;
        failures_before = failures;
        window_open = 0;
        where = $sformatf("%s at %0.3f ns", kind_name(window_kind), window_start / 1000.0);

        for (int i = 0; i < NLINES; i++) begin
            int r;
            if (edge_count[i] == 0) continue;
            check(edge_count[i] == 1 || (window_kind == EN_FALL && edge_count[i] == 2 && edge_first[i] <= reset_fall_ps),
                  $sformatf("%s moved %0d times in the %s", line_name(i), edge_count[i], where));
            r = rank(window_kind, i, edge_level[i]);
            check(r >= 0, $sformatf("%s went %b in the %s", line_name(i), edge_level[i], where));
            if (r < 0 || r == 5) continue;
            for (int j = 0; j < NLINES; j++) begin
                int q;
                if (edge_count[j] == 0 || j == i) continue;
                q = rank(window_kind, j, edge_level[j]);
                if (q >= 0 && q < r && q != 5)
                    check(edge_time[i] - edge_time[j] >= STEP_PS,
                          $sformatf("%s (%0.3f ns) not %0d ps after %s (%0.3f ns) in the %s", line_name(i),
                                    edge_time[i] / 1000.0, STEP_PS, line_name(j), edge_time[j] / 1000.0, where));
            end
        end

        // List the window's edges after a failure
        if (failures > failures_before && failures <= 50)
            for (int i = 0; i < NLINES; i++)
                if (edge_count[i] != 0)
                    $display("  %s went %b at %0.3f ns (%0d edges)", line_name(i), edge_level[i], edge_time[i] / 1000.0, edge_count[i]);

        // Valid leads the first switch of the gap by half a cycle
        if (window_valid_fall >= 0) begin
            longint first_edge;
            first_edge = -1;
            for (int i = 0; i < NLINES; i++)
                if (edge_count[i] != 0 && (first_edge < 0 || edge_time[i] < first_edge)) first_edge = edge_time[i];
            check(first_edge >= 0, $sformatf("no switch moved in the %s after valid", where));
            if (first_edge >= 0)
                check(first_edge - window_valid_fall >= CLK_PS / 2 - VALID_SLACK_PS,
                      $sformatf("valid fell %0.3f ns before the first switch of the %s",
                                (first_edge - window_valid_fall) / 1000.0, where));
        end

        // Make-before-break and the cell order
        for (int i = 0; i < NLINES; i++) begin
            if (edge_count[i] == 0 || edge_level[i]) continue;
            for (int j = 0; j < NLINES; j++) begin
                bit same_group;
                if (edge_count[j] == 0 || !edge_level[j]) continue;
                same_group = (i >= STEER && i < SA && j >= STEER && j < SA) || (i >= SB && i < SC && j >= SB && j < SC);
                if (same_group)
                    check(edge_time[i] - edge_time[j] >= STEP_PS,
                          $sformatf("%s opens %0.3f ns after %s closes in the %s", line_name(i),
                                    (edge_time[i] - edge_time[j]) / 1000.0, line_name(j), where));
            end
            if (i >= SB && i < SC && edge_count[i - SB + SA] != 0 && !edge_level[i - SB + SA])
                check(edge_time[i] - edge_time[i - SB + SA] >= STEP_PS,
                      $sformatf("%s opens before %s in the %s", line_name(i), line_name(i - SB + SA), where));
            if (i >= SB && i < SC && edge_count[KEEPER] != 0 && !edge_level[KEEPER])
                check(edge_time[i] - edge_time[KEEPER] >= STEP_PS,
                      $sformatf("%s opens before the keeper takes iref in the %s", line_name(i), where));
            if (i == PARK)
                for (int j = T1; j <= T4; j += 2)
                    if (edge_count[j] != 0 && edge_level[j])
                        check(edge_time[j] - edge_time[PARK] >= STEP_PS,
                              $sformatf("%s closes less than %0d ps after park opens in the %s", line_name(j), STEP_PS, where));
        end
    endtask

    task automatic open_window(input int kind);
        close_window();
        for (int i = 0; i < NLINES; i++) edge_count[i] = 0;
        window_kind  = kind;
        window_start = $time;
        window_open  = 1;
        window_valid_fall = -1;
    endtask

    // Phase count from the gap strobe; phase n of the run is phase n % 6 of frame n / 6
    int     phase_count = -1;
    longint last_phase_start = -1;
    int     refreshed [$];
    int     valid_rises [$];
    int     valid_falls = 0;
    longint valid_fall_ps = 0;
    real    vout_first = 0.0;
    real    vout_last = 0.0;
    bit     vout_first_taken = 0;

    always @(posedge en) begin
        phase_count = -1;
        last_phase_start = -1;
        refreshed.delete();
        valid_rises.delete();
        valid_falls = 0;
        vout_first_taken = 0;
        reset_settled = 0;
    end

    always @(posedge gap) if (en) begin
        int p;
        p = phase_count < 0 ? 5 : phase_count % 6;
        open_window((phase_count >= 6 && (p == 0 || p == 3)) ? BOTTOM_GAP : GAP);
        window_valid_fall = (valid_falls > 0 && valid_fall_ps > last_phase_start) ? valid_fall_ps : -1;
    end

    always @(negedge gap) if (en) begin
        int my_epoch;
        int n;
        phase_count++;
        n = phase_count;
        open_window(PHASE);
        if (last_phase_start >= 0)
            check($time - last_phase_start == PHASE_PS,
                  $sformatf("phase %0d lasted %0.3f ns", n, ($time - last_phase_start) / 1000.0));
        last_phase_start = $time;
        my_epoch = epoch;
        #(PHASE_PS / 2);
        if (epoch == my_epoch) check_phase(n);
    end

    // Lines in the middle of phase n
    task automatic check_phase(input int n);
        int p, frame, refreshing, out1_cell;
        logic [5:0] sa, sb, sc, sd, out4_cells;
        string where;
        p     = n % 6;
        frame = n / 6;
        where = $sformatf("phase %0d of frame %0d", p + 1, frame);
        sa = lines[SA +: 6];
        sb = lines[SB +: 6];
        sc = lines[SC +: 6];
        sd = lines[SD +: 6];

        check(lines[9:0] === (frame == 0 ? 10'b0 : phase_sc(p)),
              $sformatf("SC lines %b in %s", lines[9:0], where));
        check(lines[13:10] === phase_steer(p, frame),
              $sformatf("steering %b in %s", lines[13:10], where));
        check(lines[RUN] === 1'b1 && lines[KEEPER] === 1'b1,
              $sformatf("run %b keeper_off %b in %s", lines[RUN], lines[KEEPER], where));
        check(lines[PARK] === (frame == 0), $sformatf("park %b in %s", lines[PARK], where));
        if (frame < 2 || (frame == 2 && p < 5))
            check(ready === 1'b0, $sformatf("ready high in %s", where));
        if (frame >= 3)
            check(ready === 1'b1, $sformatf("ready low in %s", where));

        // One cell refreshing, and the cell refreshed three phases earlier on out1
        check($onehot(sa) && sb === sa, $sformatf("sa %b sb %b in %s", sa, sb, where));
        refreshing = -1;
        for (int c = 0; c < 6; c++) if (sa[c] === 1'b1) refreshing = c;
        for (int k = 1; k <= 5 && k <= refreshed.size(); k++)
            check(refreshed[refreshed.size() - k] != refreshing,
                  $sformatf("cell %0d refreshes again %0d phases after its refresh in %s", refreshing, k, where));
        refreshed.push_back(refreshing);

        check($onehot(sc) && (sc & sa) == 0, $sformatf("sc %b with sa %b in %s", sc, sa, where));
        if (refreshed.size() > 3) begin
            out1_cell = refreshed[refreshed.size() - 4];
            check(out1_cell >= 0 && sc === (6'b1 << out1_cell),
                  $sformatf("out1 has cells %b, not cell %0d refreshed three phases earlier, in %s", sc, out1_cell, where));
        end
        check($countones(sd) == 4 && (sd & (sa | sc)) == 0, $sformatf("sd %b with sa %b sc %b in %s", sd, sa, sc, where));
        if (refreshed.size() > 5) begin
            out4_cells = '0;
            for (int k = 2; k <= 6; k++) if (k != 4) out4_cells[refreshed[refreshed.size() - k]] = 1'b1;
            check(sd === out4_cells, $sformatf("out4 has cells %b, not %b, in %s", sd, out4_cells, where));
        end
    endtask

    // Valid: once in phase 6 of every frame after the first calibration frame
    always @(posedge valid) if (en) begin
        int p, frame;
        p     = phase_count % 6;
        frame = phase_count / 6;
        check(phase_count >= 0 && p == 5 && frame >= 2,
              $sformatf("valid rose in phase %0d of frame %0d", p + 1, frame));
        check(valid_rises.size() == 0 || valid_rises[valid_rises.size() - 1] != frame,
              $sformatf("valid rose twice in frame %0d", frame));
        valid_rises.push_back(frame);
    end

    always @(negedge valid) if (en) begin
        valid_falls++;
        valid_fall_ps = $time;
        vout_last = vout;
        if (!vout_first_taken) begin
            vout_first = vout;
            vout_first_taken = 1;
        end
    end

    // Ready: at the end of the first trusted frame, within 128 cycles
    always @(posedge ready) begin
        int my_epoch;
        my_epoch = epoch;
        check(en === 1'b1, "ready rose while en is low");
        check(cycles_since_en <= READY_LIMIT, $sformatf("ready after %0d cycles", cycles_since_en));
        if (cycles_since_en > ready_cycles_worst) ready_cycles_worst = cycles_since_en;
        #(CLK_PS / 4);
        if (epoch == my_epoch)
            check(valid_falls == 1, $sformatf("ready rose after %0d frames with valid", valid_falls));
    end

    always @(negedge ready)
        check(!en || $time - en_fall_ps < CLK_PS, "ready fell while en is high");

    // Current paths: iref into a cell or the keeper, out1 and out4 into the DUT or the dump
    always @(lines) begin
        logic [NLINES-1:0] now;
        #1;
        now = lines;
        if (ever_enabled && $time > 100_000) begin
            check(!$isunknown(now), $sformatf("unknown line: %s", bits(now)));
            check(!now[KEEPER] || now[SB +: 6] != 0, $sformatf("iref has no path: %s", bits(now)));
            if (en === 1'b1) begin
                check(now[SC +: 6] == 0 || now[T1] || now[D1], $sformatf("out1 has no path: %s", bits(now)));
                check(now[SD +: 6] == 0 || now[T4] || now[D4], $sformatf("out4 has no path: %s", bits(now)));
            end
        end
    end

    // Every line in reset, ready and valid low
    task automatic check_reset(input string where);
        check(lines === '0, $sformatf("lines not in reset %s: %s", where, bits(lines)));
        check(ready === 1'b0 && valid === 1'b0, $sformatf("ready %b valid %b %s", ready, valid, where));
    endtask

    // Enable and run until ready and some frames after it
    task automatic enable_and_run(input int frames_after_ready);
        int my_epoch;
        @(negedge clk);
        #(CLK_PS / 5);
        en = 1'b1;
        my_epoch = epoch;
        fork
            begin
                wait (ready === 1'b1);
            end
            begin
                repeat (2 * READY_LIMIT) @(posedge clk);
            end
        join_any
        disable fork;
        check(ready === 1'b1, "ready never rose");
        repeat (frames_after_ready * 6 * PHASE_CYCLES) @(posedge clk);
    endtask

    // Drop en some time after the start of phase 1 of a frame
    task automatic drop_en(input longint offset_ps, input bit stop_clock);
        wait (phase_count >= 0 && phase_count % 6 == 5);
        @(negedge gap);
        #(offset_ps);
        if (stop_clock) begin
            clk_run = 1'b0;
            #(CLK_PS);
        end
        open_window(EN_FALL);
        en = 1'b0;
        #(CLK_PS);
        close_window();
        check_reset($sformatf("one cycle after en fell %0.3f ns into a frame", offset_ps / 1000.0));
        reset_settled = 1;
        #(3 * CLK_PS);
        check_reset("with en low");
        clk_run = 1'b1;
        reset_settled = 0;
    endtask

    initial begin
        $display("logic: PHASE_CYCLES = %0d", PHASE_CYCLES);

        // Power-up with en low: vddl comes up one cycle after the start
        #(CLK_PS);
        vddl = 1.2;
        #(9 * CLK_PS);
        check_reset("at power-up with en low");
        reset_settled = 1;
        #(4 * CLK_PS);
        reset_settled = 0;

        // First enable, with the model's output at ready against its final value
        $display("logic: first enable");
        enable_and_run(6);
        check(vout_first_taken, "no valid fall before ready");
        check(vout_first == vout_first && vout_last == vout_last, "vout is not a number");
        $display("logic: vout at ready %0.4f V, six frames later %0.4f V", vout_first, vout_last);
        check((vout_first - vout_last) * 1000.0 <= READY_MV && (vout_last - vout_first) * 1000.0 <= READY_MV,
              $sformatf("vout at ready is %0.3f mV from its final value", (vout_first - vout_last) * 1000.0));

        // En falling every quarter cycle of a frame
        $display("logic: en falling every quarter cycle of a frame");
        for (longint offset = 0; offset < FRAME_PS; offset += CLK_PS / 4) begin
            drop_en(offset, 1'b0);
            enable_and_run(1);
        end

        // En falling every nanosecond through the gaps after phases 1 and 2, and the phase starts after them
        $display("logic: en falling every nanosecond through two gaps and two phase starts");
        for (int boundary = 1; boundary <= 2; boundary++) begin
            longint gap_start, phase_start;
            gap_start   = boundary * PHASE_PS - CLK_PS / 2;
            phase_start = boundary * PHASE_PS;
            for (longint offset = -2_000; offset <= 60_000; offset += 1_000) begin
                drop_en(gap_start + offset, 1'b0);
                enable_and_run(1);
                drop_en(phase_start + offset, 1'b0);
                enable_and_run(1);
            end
        end

        // En falling with the clock stopped
        $display("logic: en falling with the clock stopped");
        for (int p = 0; p < 6; p++) begin
            drop_en(p * PHASE_PS + CLK_PS / 4, 1'b1);
            enable_and_run(1);
        end

        // En falling through the load and calibration frames
        $display("logic: en falling during start-up");
        @(negedge clk);
        open_window(EN_FALL);
        en = 1'b0;
        #(CLK_PS);
        close_window();
        for (int cycle = 1; cycle < 48; cycle++) begin
            #(2 * CLK_PS);
            check_reset($sformatf("before a start-up run of %0d cycles", cycle));
            @(negedge clk);
            #(CLK_PS / 5);
            en = 1'b1;
            repeat (cycle) @(posedge clk);
            #(CLK_PS / 10);
            open_window(EN_FALL);
            en = 1'b0;
            #(CLK_PS);
            close_window();
            check_reset($sformatf("one cycle after en fell %0d cycles into start-up", cycle));
        end
        enable_and_run(1);

        $display("ready_cycles = %0d", ready_cycles_worst);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
