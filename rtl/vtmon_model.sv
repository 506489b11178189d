// vtmon real-number model

`timescale 1ps / 1ps

module vtmon_model #(
    parameter int    PHASE_CYCLES = 2,
    parameter string PARAMS       = "model.params"
) (
    input  real  vdda,
    input  real  vddl,
    input  real  vss,
    input  real  iref,
    input  real  vcm,
    input  logic clk,
    input  logic en,
    output real  vout,
    output logic valid,
    output logic ready
);

    // SC line bits, as in the sequencer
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
    localparam int T4 = 2;

    localparam int MAX_PARAMS = 512;
    localparam int MAX_POINTS = 400;

    // Parameter file contents
    string param_names [0:MAX_PARAMS-1];
    real   param_values [0:MAX_PARAMS-1];
    int    param_count;

    // Block figures
    real dut_current [0:MAX_POINTS-1];
    real dut_vgs [0:MAX_POINTS-1];
    int  dut_points;
    real copier_gain;
    real copier_ratio_error;
    real sub_error;
    real sub_vgs1;
    real sub_vgs2;
    real sub_slope_common;
    real sub_slope_diff;
    real amp_offset;
    real amp_tau;
    real slot_delay;
    real c1, c2, c3, c4;

    // Sequencer and its slot taps
    logic [9:0] gap_tap;
    logic [9:0] en_tap;
    logic       gap;
    logic [9:0] sc_line;
    logic [3:0] steer_line;
    logic [5:0] sa, sb, sc, sd;
    logic       run, keeper_off, park;
    logic       por_n;

    vtmon_seq #(.PHASE_CYCLES(PHASE_CYCLES)) seq (
        .clk(clk), .gap_tap(gap_tap), .en_tap(en_tap), .por_n(por_n), .gap(gap),
        .sc_line(sc_line), .steer_line(steer_line),
        .sa(sa), .sb(sb), .sc(sc), .sd(sd),
        .run(run), .keeper_off(keeper_off), .park(park),
        .valid(valid), .ready(ready)
    );

    // Read the parameter file, stopping on any line that is not 'name = value'
    function automatic real param(input string name);
        for (int k = 0; k < param_count; k++)
            if (param_names[k] == name) return param_values[k];
        $fatal(1, "vtmon_model: parameter %s is missing from %s", name, PARAMS);
        return 0.0;
    endfunction

    task automatic read_params();
        int    fd, count, line_number;
        string line, name, rest;
        real   value;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "vtmon_model: cannot open %s", PARAMS);
        param_count = 0;
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            count = $fgets(line, fd);
            line_number++;
            if (count == 0) continue;
            name = "";
            count = $sscanf(line, "%s", name);
            if (count < 1 || name.substr(0, 0) == "#") continue;
            rest = "";
            count = $sscanf(line, "%s = %f%s", name, value, rest);
            if (count != 2) $fatal(1, "vtmon_model: %s line %0d is not 'name = value': %s", PARAMS, line_number, line);
            if (param_count == MAX_PARAMS) $fatal(1, "vtmon_model: %s holds more than %0d parameters", PARAMS, MAX_PARAMS);
            param_names[param_count] = name;
            param_values[param_count] = value;
            param_count++;
        end
        $fclose(fd);
    endtask

    initial begin
        read_params();

        dut_points = $rtoi(param("dut_points"));
        if (dut_points < 2 || dut_points > MAX_POINTS)
            $fatal(1, "vtmon_model: dut_points %0d is outside 2 to %0d", dut_points, MAX_POINTS);
        for (int k = 0; k < dut_points; k++) begin
            dut_current[k] = param($sformatf("dut_current_%0d", k));
            dut_vgs[k] = param($sformatf("dut_vgs_%0d", k));
            if (k > 0 && (dut_current[k] <= dut_current[k-1] || dut_vgs[k] <= dut_vgs[k-1]))
                $fatal(1, "vtmon_model: the DUT curve does not rise at point %0d", k);
        end
        copier_gain        = param("copier_gain");
        copier_ratio_error = param("copier_ratio_error");
        sub_error          = param("sub_error_v");
        sub_vgs1           = param("sub_vgs1_v");
        sub_vgs2           = param("sub_vgs2_v");
        sub_slope_common   = param("sub_slope_common");
        sub_slope_diff     = param("sub_slope_diff");
        amp_offset         = param("amp_offset_v");
        amp_tau            = param("amp_tau_s");
        slot_delay         = param("slot_delay_s");
        c1                 = param("c1_f");
        c2                 = param("c2_f");
        c3                 = param("c3_f");
        c4                 = param("c4_f");
        if (amp_tau <= 0.0 || slot_delay <= 0.0 || copier_gain <= 0.0)
            $fatal(1, "vtmon_model: amp_tau_s, slot_delay_s and copier_gain must be positive");
    end

    // Slot taps: en and the gap strobe, each through nine slot delays.
    // Without vddl the logic has no supply, so the first en tap is unknown, as
    // are the registers. When vddl comes up with en low, the tap falls from
    // unknown to low: that edge clears the registers, as the held reset does
    // in the circuit.
    localparam real VDDL_LOW = 0.9;

    logic [9:1] en_late;
    logic [9:1] gap_late;
    logic       en_in;

    assign en_in   = (vddl > VDDL_LOW) ? en : 1'bx;
    assign en_tap  = {en_late, en_in};
    assign gap_tap = {gap_late, gap};

    // Power-on reset: held until vddl is up. The cell's own trip and delay
    // are left out, as the benches raise en after vddl.
    assign por_n   = vddl > VDDL_LOW;

    initial begin
        en_late  = '0;
        gap_late = '0;
    end

    for (genvar k = 1; k < 10; k++) begin : g_tap
        always @(en_tap[k-1])  en_late[k]  <= #(slot_delay * 1e12) en_tap[k-1];
        always @(gap_tap[k-1]) gap_late[k] <= #(slot_delay * 1e12) gap_tap[k-1];
    end

    // DUT: VGS at a current, linear in sqrt(I) between the swept points
    function automatic real vgs_at(input real current);
        int k;
        real x0, x1;
        if (current <= 0.0) return 0.0;
        if (current < dut_current[0] || current > dut_current[dut_points-1])
            $fatal(1, "vtmon_model: DUT current %g A is outside the swept %g to %g A",
                   current, dut_current[0], dut_current[dut_points-1]);
        k = 1;
        while (k < dut_points - 1 && dut_current[k] < current) k++;
        x0 = $sqrt(dut_current[k-1]);
        x1 = $sqrt(dut_current[k]);
        return dut_vgs[k-1] + (dut_vgs[k] - dut_vgs[k-1]) * ($sqrt(current) - x0) / (x1 - x0);
    endfunction

    // Copier: I1 copies iref, I2 is four cells with the measured ratio error
    real i1, i2, dut_i, vg;

    always @* begin
        i1 = iref * copier_gain;
        i2 = 4.0 * i1 / (1.0 - copier_ratio_error);
        dut_i = 0.0;
        if (steer_line[T1]) dut_i = i1;
        else if (steer_line[T4]) dut_i = i2;
    end

    always @(dut_i) vg = vgs_at(dut_i);

    // Subtractor error at phase 6, as a plane in VGS1 and VGS2 - VGS1
    function automatic real sub_error_at(input real vgs1, input real vgs2);
        return sub_error + sub_slope_common * (vgs1 - sub_vgs1)
             + sub_slope_diff * ((vgs2 - vgs1) - (sub_vgs2 - sub_vgs1));
    endfunction

    // SC network: each capacitor's vg-side voltage with its summing side at vcm
    real q1, q2, q3, q4;
    real vgs2_held;
    real target;

    initial begin
        q1 = 0.0; q2 = 0.0; q3 = 0.0; q4 = 0.0;
        vgs2_held = 0.0;
    end

    // Output of each configuration, with the amplifier settled
    always @* begin
        target = vcm + amp_offset;
        if (sc_line[FREE]) begin
            if (sc_line[A3G] && sc_line[A4O])
                target = q4 + (c3 / c4) * (q3 - vg);
            else if (sc_line[A1G] && sc_line[A2O])
                target = q2 + (c1 / c2) * (q1 - vg);
            else if (sc_line[A4G] && sc_line[A3O])
                target = q3 + (c4 / c3) * (q4 - vg);
            else if (sc_line[A2G] && sc_line[A1O])
                target = q1 + (c2 / c1) * (q2 - vg) + sub_error_at(vg, vgs2_held);
        end
    end

    // Store each capacitor's charge as the phase ends, before any switch opens
    always @(posedge gap) begin
        if (!sc_line[FREE]) begin
            if (sc_line[A1G]) q1 = vg;
            if (sc_line[A2G]) q2 = vg;
            if (sc_line[A3G]) q3 = vg;
            if (sc_line[A4G]) q4 = vg;
        end else begin
            if (sc_line[A4O]) q4 = vout;
            if (sc_line[A2O]) begin
                q2 = vout;
                vgs2_held = vg;
            end
            if (sc_line[A3O]) q3 = vout;
            if (sc_line[A1O]) q1 = vout;
        end
    end

    // Amplifier: first-order settling toward each configuration's output
    localparam real STEP_S    = 5e-9;
    localparam real VDDA_LOW  = 2.0;

    real start_value, start_time;

    initial begin
        vout = 0.0;
        start_value = 0.0;
        start_time = 0.0;
    end

    always @(target) begin
        start_value = vout;
        start_time = $realtime * 1e-12;
    end

    always begin
        #(STEP_S * 1e12);
        if (vdda < VDDA_LOW)
            vout = vss;
        else
            vout = target + (start_value - target) * $exp(-($realtime * 1e-12 - start_time) / amp_tau);
    end

endmodule
