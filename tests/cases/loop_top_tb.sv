// ------------------------------------------------------------------
// loop_top_tb.sv   loop_top against loop_logic on DIV edges
// ------------------------------------------------------------------

`timescale 1fs/1fs

module loop_top_tb;

    parameter int NINT                = 18;
    parameter int FRAC_K              = 2;
    parameter int FRAC_M              = 5;
    parameter int DTC_GAIN            = 9275;
    parameter int BAND                = 9;
    parameter int ICP                 = 6;
    parameter int TRIM                = 70;
    parameter int VCODE               = 520;
    parameter int BIAS_CYCLES         = 50;
    parameter int DRIVE_START_CYCLES  = 16;
    parameter int PRESET_CYCLES       = 25;
    parameter int DRIVE_SETTLE_CYCLES = 550;
    parameter int DAC_SETTLE_CYCLES   = 16;
    parameter int DAC_STEP_CYCLES     = 6;
    parameter int COMPARE_CYCLES      = 100;
    parameter int TRIM_CYCLES         = 200;
    parameter int MAX_REF_CYCLES      = 3000;

    // The reference takes its own gain only so that a test can show that
    // a wrong code is caught.
    parameter int REFERENCE_GAIN      = DTC_GAIN;

    localparam int PEDESTAL     = 7;
    localparam int DIV_LAG      = 2;
    localparam int RECORD_EDGES = 1024;
    localparam int S_TRIM       = 5;

    // Comparator threshold as a DAC code, three codes above mid-code so
    // that both offset searches end inside their range
    localparam int VCTRL_CODE = 515;

    // ==============================================================
    // Clocks and stimulus
    // ==============================================================

    localparam realtime REF_HALF    = 2.0e6;
    localparam realtime VCO_HALF    = REF_HALF / (NINT + real'(FRAC_K) / FRAC_M);
    localparam realtime RST_FALL    = 10.0e3;
    localparam realtime RST_RELEASE = 1.0e6;
    localparam realtime MMD_RELEASE = 1.5e6;

    logic ref_clk = 1'b0;
    logic vco     = 1'b0;
    logic rst_n   = 1'bx;
    logic early   = 1'b0;
    logic higher  = 1'b0;
    logic divider_rst_n = 1'b0;

    initial begin
        #(REF_HALF);
        forever #(REF_HALF) ref_clk = !ref_clk;
    end

    always #(VCO_HALF) vco = !vco;

    initial begin
        #(RST_FALL)    rst_n = 1'b0;
        #(RST_RELEASE - RST_FALL) rst_n = 1'b1;
        #(MMD_RELEASE - RST_RELEASE) divider_rst_n = 1'b1;
    end

    // BBPD stand-in
    // EARLY follows a 15-bit LFSR on the rising REF edge, so that the LMS
    // has decisions of both signs once it runs.
    logic [14:0] early_pattern = 15'h2A5D;

    always @(posedge ref_clk) begin
        early_pattern <= {early_pattern[13:0], early_pattern[14] ^ early_pattern[13]};
        early         <= early_pattern[0];
    end

    // ==============================================================
    // Reference: loop_logic and its divider
    // ==============================================================

    wire [11:0] reference_outputs;
    wire        reference_div;
    wire [3:0]  reference_p    = reference_outputs[11:8];
    wire [7:0]  reference_code = reference_outputs[7:0];

    loop_logic #(
        .NINT     (NINT),
        .FRAC_K   (FRAC_K),
        .FRAC_M   (FRAC_M),
        .DTC_GAIN (REFERENCE_GAIN)
    ) reference (
        .inputs  ({reference_div, rst_n}),
        .outputs (reference_outputs)
    );

    loop_divider reference_divider (
        .inputs  ({vco, divider_rst_n, reference_p}),
        .outputs (reference_div)
    );

    // ==============================================================
    // Device: loop_top and its divider
    // ==============================================================

    wire [31:0] top_outputs;
    wire        top_div;
    wire [3:0]  top_p       = top_outputs[31:28];
    wire [7:0]  top_code    = top_outputs[27:20];
    wire        top_mmd_rst = top_outputs[19];
    wire [3:0]  top_band    = top_outputs[18:15];
    wire [3:0]  top_icp     = top_outputs[14:11];
    wire [6:0]  top_trim    = top_outputs[10:4];
    wire        top_bias_en = top_outputs[3];

    // Lines that the vector leaves out, read inside the wrapper
    wire [9:0]  top_vcode   = dut.vcode;
    wire        top_cmp_en  = dut.cmp_en;
    wire [16:0] top_inside  = {dut.vcode, dut.dac_en, dut.dac_preset, dut.dac_strong, dut.dac_hold,
                               dut.cmp_en, dut.cmp_zero, dut.lock};

    loop_top #(
        .NINT                (NINT),
        .FRAC_K              (FRAC_K),
        .FRAC_M              (FRAC_M),
        .DTC_GAIN            (DTC_GAIN),
        .BAND                (BAND),
        .ICP                 (ICP),
        .TRIM                (TRIM),
        .VCODE               (VCODE),
        .BIAS_CYCLES         (BIAS_CYCLES),
        .DRIVE_START_CYCLES  (DRIVE_START_CYCLES),
        .PRESET_CYCLES       (PRESET_CYCLES),
        .DRIVE_SETTLE_CYCLES (DRIVE_SETTLE_CYCLES),
        .DAC_SETTLE_CYCLES   (DAC_SETTLE_CYCLES),
        .DAC_STEP_CYCLES     (DAC_STEP_CYCLES)
    ) dut (
        .inputs  ({ref_clk, top_div, rst_n, early, higher, 1'b0}),
        .outputs (top_outputs)
    );

    loop_divider top_divider (
        .inputs  ({vco, !top_mmd_rst, top_p}),
        .outputs (top_div)
    );

    // Comparator, decided at the rising REF edge while its clock is enabled
    always @(posedge ref_clk)
        if (top_cmp_en)
            higher <= top_vcode < 10'(VCTRL_CODE);

    // ==============================================================
    // Edge records
    // ==============================================================

    edge_recorder #(.EDGES(RECORD_EDGES)) reference_record (
        .vco (vco), .div (reference_div), .p (reference_p), .code (reference_code)
    );

    edge_recorder #(.EDGES(RECORD_EDGES)) top_record (
        .vco (vco), .div (top_div), .p (top_p), .code (top_code)
    );

    // ==============================================================
    // Unknown outputs
    // ==============================================================

    int unknown_outputs = 0;

    task automatic check_known(input string where);
        if ($isunknown({top_outputs, top_inside}) || $isunknown(reference_outputs)) begin
            unknown_outputs++;
            if (unknown_outputs < 10)
                $display("unknown output at %s, %0.3f ns: top %b %b reference %b",
                         where, $realtime / 1.0e6, top_outputs, top_inside, reference_outputs);
        end
    endtask

    always @(posedge ref_clk) if ($realtime > RST_FALL) check_known("REF edge");
    always @(posedge top_div) check_known("top DIV edge");
    always @(negedge top_div) check_known("top DIV fall");

    // ==============================================================
    // Sequencer events
    // ==============================================================

    int      ref_cycles = 0;
    int      release_cycle = -1;
    realtime release_time = -1;
    realtime release_after_ref = -1;
    realtime last_ref_rise = -1;
    realtime trim_time = -1;
    realtime gain_move_time = -1;
    int      gain_move_edge = -1;

    always @(posedge ref_clk) begin
        last_ref_rise = $realtime;
        if (rst_n === 1'b1)
            ref_cycles++;
    end

    int releases = 0;
    int bias_starts = 0;
    int released_codes [0:3];

    always @(negedge top_mmd_rst) begin
        releases++;
        if (release_cycle < 0) begin
            release_cycle     = ref_cycles;
            release_time      = $realtime;
            release_after_ref = $realtime - last_ref_rise;
            released_codes    = '{top_band, top_icp, top_trim, top_vcode};
        end
    end

    always @(posedge top_bias_en)
        bias_starts++;

    always @(dut.logic_top.sequencer.state)
        if (dut.logic_top.sequencer.state == 4'(S_TRIM) && trim_time < 0)
            trim_time = $realtime;

    always @(dut.logic_top.lms.dtc_gain)
        if (rst_n === 1'b1 && dut.logic_top.lms.dtc_gain != 16'(DTC_GAIN) && gain_move_time < 0) begin
            gain_move_time = $realtime;
            gain_move_edge = top_record.edges;
        end

    // ==============================================================
    // Run and comparison
    // ==============================================================

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures < 20)
            $display("failure: %s", message);
    endtask

    function automatic int expected_code(input int code);
        return (code + PEDESTAL > 255) ? 255 : code + PEDESTAL;
    endfunction

    initial begin
        int matched;
        int first_difference;
        int reset_p;

        // Until the trim state has run TRIM_CYCLES, or the count ends
        for (int cycle = 0; cycle < MAX_REF_CYCLES; cycle++) begin
            @(posedge ref_clk);
            if (trim_time >= 0 && $realtime > trim_time + TRIM_CYCLES * 2 * REF_HALF)
                break;
        end

        if (release_cycle < 0)
            fail("the MMD reset was never released");
        if (trim_time < 0)
            fail("the sequencer never reached the trim state");
        if (top_record.edges < COMPARE_CYCLES + DIV_LAG || reference_record.edges < COMPARE_CYCLES)
            fail($sformatf("too few DIV edges: top %0d, reference %0d", top_record.edges,
                           reference_record.edges));

        // Presets in use as the MMD starts
        if (bias_starts != 1)
            fail($sformatf("the bias was started %0d times", bias_starts));
        if (releases != 1)
            fail($sformatf("the MMD reset was released %0d times", releases));
        if (release_after_ref != 0)
            fail($sformatf("the MMD reset was released %0.0f fs after a REF edge", release_after_ref));
        if (gain_move_time >= 0 && gain_move_time < trim_time)
            fail("the DTC gain moved before the trim state");
        if (released_codes[0] != BAND || released_codes[1] != ICP || released_codes[2] != TRIM
            || released_codes[3] != VCODE - dut.logic_top.dac_control.drive_offset)
            fail($sformatf("codes at the release: band %0d pump %0d trim %0d VCODE %0d",
                           released_codes[0], released_codes[1], released_codes[2], released_codes[3]));

        // Cycles before the DIV domain leaves reset
        reset_p = NINT - 16;
        for (int edge_index = 1; edge_index <= DIV_LAG && edge_index < top_record.edges; edge_index++)
            if (top_record.ratio[edge_index] != 16 + reset_p || top_record.code_at[edge_index] != PEDESTAL)
                fail($sformatf("top edge %0d before the DIV reset release: ratio %0d code %0d",
                               edge_index, top_record.ratio[edge_index], top_record.code_at[edge_index]));

        // Edge by edge, the top DIV_LAG edges behind
        matched = 0;
        first_difference = -1;
        for (int edge_index = 0; edge_index < RECORD_EDGES; edge_index++) begin
            if (edge_index >= reference_record.edges || edge_index + DIV_LAG >= top_record.edges
                || edge_index + DIV_LAG >= RECORD_EDGES)
                break;
            if (edge_index > 0 && top_record.ratio[edge_index + DIV_LAG] != reference_record.ratio[edge_index]
                || top_record.code_at[edge_index + DIV_LAG] != expected_code(reference_record.code_at[edge_index])) begin
                if (first_difference < 0)
                    first_difference = edge_index;
                if (edge_index < COMPARE_CYCLES)
                    fail($sformatf("edge %0d: top ratio %0d code %0d, reference ratio %0d code %0d + %0d",
                                   edge_index, top_record.ratio[edge_index + DIV_LAG],
                                   top_record.code_at[edge_index + DIV_LAG], reference_record.ratio[edge_index],
                                   reference_record.code_at[edge_index], PEDESTAL));
            end else if (first_difference < 0) begin
                matched++;
            end
        end
        if (matched < COMPARE_CYCLES)
            fail($sformatf("only %0d edges match", matched));

        // Where P and the code change against DIV
        if (top_record.late_p != 0 || reference_record.late_p != 0)
            fail($sformatf("P changed after the divider sampled it: top %0d, reference %0d times",
                           top_record.late_p, reference_record.late_p));
        if (top_record.code_in_high != 0 || reference_record.code_in_high != 0)
            fail($sformatf("code changed while DIV was high: top %0d, reference %0d times",
                           top_record.code_in_high, reference_record.code_in_high));

        $display("release_ref_cycles = %0d", release_cycle);
        $display("release_ns = %0.3f", release_time / 1.0e6);
        $display("release_after_ref_fs = %0.0f", release_after_ref);
        $display("top_first_div_after_release_ns = %0.4f", (top_record.rise_time[0] - release_time) / 1.0e6);
        $display("reference_first_div_ns = %0.4f", reference_record.rise_time[0] / 1.0e6);
        $display("bias_starts = %0d", bias_starts);
        $display("comparator_offset_codes = %0d", dut.logic_top.dac_control.cmp_offset);
        $display("drive_offset_codes = %0d", dut.logic_top.dac_control.drive_offset);
        $display("div_lag_edges = %0d", DIV_LAG);
        $display("pedestal_codes = %0d", PEDESTAL);
        $display("matched_edges = %0d", matched);
        $display("first_difference_edge = %0d", first_difference);
        $display("trim_after_release_ns = %0.1f", (trim_time - release_time) / 1.0e6);
        $display("gain_move_after_trim_ns = %0.1f", (gain_move_time - trim_time) / 1.0e6);
        $display("gain_move_edge = %0d", gain_move_edge - DIV_LAG);
        $display("p_delay_after_rise_fs = top %0.0f reference %0.0f", top_record.p_delay,
                 reference_record.p_delay);
        $display("code_delay_after_fall_fs = top %0.0f reference %0.0f", top_record.code_delay,
                 reference_record.code_delay);
        $display("top_edges = %0d", top_record.edges);
        $display("reference_edges = %0d", reference_record.edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// Edge recorder
// For every DIV rising edge after the divider's release it keeps the VCO
// periods of the cycle that the edge ends and the DTC code that delays
// the edge. P must settle before the divider samples it on its third VCO
// edge, and the code must change only while DIV is low.
module edge_recorder #(
    parameter int EDGES = 1024
) (
    input wire       vco,
    input wire       div,
    input wire [3:0] p,
    input wire [7:0] code
);

    int      edges        = 0;
    int      vco_count    = -1;
    int      ratio [0:EDGES-1];
    int      code_at [0:EDGES-1];
    realtime rise_time [0:EDGES-1];
    realtime last_rise    = -1;
    realtime last_fall    = -1;
    realtime p_delay      = 0;
    realtime code_delay   = 0;
    int      late_p       = 0;
    int      code_in_high = 0;

    always @(posedge vco)
        if (vco_count >= 0)
            vco_count++;

    always @(posedge div) begin
        if (edges < EDGES) begin
            ratio[edges]     = vco_count;
            code_at[edges]   = code;
            rise_time[edges] = $realtime;
        end
        edges++;
        vco_count = 0;
        last_rise = $realtime;
    end

    always @(negedge div)
        last_fall = $realtime;

    always @(p) begin
        if (last_rise >= 0) begin
            if ($realtime - last_rise > p_delay)
                p_delay = $realtime - last_rise;
            if (vco_count >= 3)
                late_p++;
        end
    end

    always @(code) begin
        if (last_fall >= 0) begin
            if (div)
                code_in_high++;
            if ($realtime - last_fall > code_delay)
                code_delay = $realtime - last_fall;
        end
    end

endmodule
