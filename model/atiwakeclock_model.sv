// ------------------------------------------------------------------
// atiwakeclock_model.sv   analog block models around the logic
// ------------------------------------------------------------------

`timescale 1ns/1fs

module atiwakeclock_model #(
    parameter real REF_PERIOD_S = 4e-9,
    parameter real STEP_S       = 4e-9
) (
    input  logic        rst_n,
    input  logic        sleep,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic        ref_clk,
    output logic [15:0] reg_rdata,
    output logic        lock
);

    import model_params::*;

    // ------------------------------------------------------------------
    // Bench settings
    // ------------------------------------------------------------------
    //
    // Benches set these by hierarchical name. ref_shift_s moves every later
    // REF edge (a phase step), ref_ahead_s is how long before it is due each
    // REF edge is scheduled, ring_drift scales the ring's frequency,
    // standby_scale stretches the VC1 drift of a shortened standby,
    // jitter_scale multiplies the ring and REF jitter estimates (0 for none),
    // and ref_stopped holds REF low from its next falling edge until cleared.

    real ring_drift    = 0.0;
    real restart_phase = 0.0;
    real standby_scale = 1.0;
    real ref_shift_s   = 0.0;
    real ref_ahead_s   = REF_PERIOD_S / 2.0;
    real jitter_scale  = 1.0;
    bit  ref_stopped   = 1'b0;
    real cmp_offset;
    real drive_offset;

    // ------------------------------------------------------------------
    // Parameters and seeds
    // ------------------------------------------------------------------

    string params_path;
    int    seed;

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            fail("no +params=PATH given");
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        seed_streams(seed);
        load(params_path);
        cmp_offset   = cmp_offset_v + cmp_offset_sigma_v * gauss(OFFSET_NOISE);
        drive_offset = drive_offset_v + drive_offset_sigma_v * gauss(OFFSET_NOISE);
    end

    // ------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------
    //
    // Edges are placed on an absolute grid so that the jitter (ref_jitter_s
    // rms, an estimate) stays white and does not accumulate.

    longint ref_count = 0;
    real    ref_rise_s;

    initial begin
        real next_s;
        ref_clk = 1'b0;
        wait (loaded);
        forever begin
            ref_count++;
            next_s = real'(ref_count) * REF_PERIOD_S + ref_shift_s;
            if (jitter_scale > 0.0)
                next_s += jitter_scale * ref_jitter_s * gauss(REF_NOISE);
            if (next_s > $realtime / 1e9)
                #((next_s - $realtime / 1e9) * 1e9);
            ref_rise_s = $realtime / 1e9;
            ref_clk = 1'b1;
            #(REF_PERIOD_S / 2.0 * 1e9);
            ref_clk = 1'b0;

            // By default the next edge is scheduled on the falling edge
            // itself, where the logic bench times its phase steps
            if (ref_ahead_s < REF_PERIOD_S / 2.0)
                #((REF_PERIOD_S / 2.0 - ref_ahead_s) * 1e9);

            // A stopped REF comes back on its own grid
            if (ref_stopped) begin
                wait (!ref_stopped);
                ref_count = longint'($floor(($realtime / 1e9 - ref_shift_s) / REF_PERIOD_S));
            end
        end
    end

    // ------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------

    logic       div, ddiv, early, higher;
    logic [3:0] band, mmd_p, icp;
    logic       mmd_rst, icp_low;
    logic [7:0] dtc_code;
    logic [6:0] trim;
    logic [9:0] vcode;
    logic       dac_en, dac_preset, dac_strong, dac_hold, cmp_en, cmp_zero;
    logic       bias_en, ring_en, cp_en, dtc_en;

    atiwakeclock_logic logic_top (
        .ref_clk    (ref_clk),
        .div_clk    (div),
        .rst_n      (rst_n),
        .sleep      (sleep),
        .early      (early),
        .higher     (higher),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (reg_rdata),
        .lock       (lock),
        .band       (band),
        .mmd_p      (mmd_p),
        .mmd_rst    (mmd_rst),
        .dtc_code   (dtc_code),
        .icp        (icp),
        .icp_low    (icp_low),
        .trim       (trim),
        .vcode      (vcode),
        .dac_en     (dac_en),
        .dac_preset (dac_preset),
        .dac_strong (dac_strong),
        .dac_hold   (dac_hold),
        .cmp_en     (cmp_en),
        .cmp_zero   (cmp_zero),
        .bias_en    (bias_en),
        .ring_en    (ring_en),
        .cp_en      (cp_en),
        .dtc_en     (dtc_en)
    );

    // Comparator clock gate, a latch while REF is low as in the kit's gate cell
    logic cmp_gate, cmp_clk;
    always @(ref_clk or cmp_en)
        if (!ref_clk)
            cmp_gate = cmp_en;
    assign cmp_clk = ref_clk & cmp_gate;

    // ------------------------------------------------------------------
    // Analog blocks
    // ------------------------------------------------------------------

    logic bias_ready, filter_updated, ring_updated, refresh, up, dn;
    real  vctrl, vc1, i_pump, v_drive, g_drive, v_hold, g_hold;
    real  phase, phase_time, frequency;

    bias bias (.en(bias_en), .ready(bias_ready));

    ring ring (
        .en(ring_en), .bias_ready(bias_ready), .band(band), .vctrl(vctrl),
        .vctrl_updated(filter_updated), .drift(ring_drift), .restart_phase(restart_phase),
        .jitter_scale(jitter_scale), .phase(phase), .phase_time(phase_time), .frequency(frequency), .updated(ring_updated)
    );

    mmd #(.LOOKAHEAD_S(2.0 * STEP_S)) mmd (
        .phase(phase), .phase_time(phase_time), .frequency(frequency),
        .ring_updated(ring_updated), .p(mmd_p), .rst(mmd_rst), .div(div), .refresh(refresh)
    );

    dtc dtc (.div(div), .code(dtc_code), .en(dtc_en), .ddiv(ddiv));

    pfd pfd (.ref_clk(ref_clk), .ddiv(ddiv), .rst(mmd_rst), .up(up), .dn(dn));

    cp cp (
        .up(up), .dn(dn), .code(icp), .low(icp_low), .trim(trim), .en(cp_en), .bias_ready(bias_ready),
        .vctrl(vctrl), .i_out(i_pump)
    );

    lpf #(.STEP_S(STEP_S)) lpf (
        .i_pump(i_pump), .v_drive(v_drive), .g_drive(g_drive), .v_hold(v_hold), .g_hold(g_hold),
        .refresh(refresh), .vctrl(vctrl), .vc1(vc1), .updated(filter_updated)
    );

    bbpd bbpd (.ref_clk(ref_clk), .ddiv(ddiv), .early(early));

    dac dac (
        .vcode(vcode), .en(dac_en), .preset(dac_preset), .strong_drive(dac_strong), .hold(dac_hold),
        .zero(cmp_zero), .clk(cmp_clk), .vctrl(vctrl), .cmp_offset(cmp_offset),
        .drive_offset(drive_offset), .standby_scale(standby_scale),
        .higher(higher), .v_drive(v_drive), .g_drive(g_drive), .v_hold(v_hold), .g_hold(g_hold)
    );

    // ------------------------------------------------------------------
    // Observation
    // ------------------------------------------------------------------
    //
    // phase_error_s is DDIV minus REF at each DDIV edge, folded into one REF
    // period around zero. output_phase is the ring's phase at each nominal
    // REF edge, for the spur.

    real  phase_error_s;
    logic phase_sampled = 1'b0;
    real  output_phase;
    logic output_sampled = 1'b0;

    always @(posedge ddiv) begin
        phase_error_s = $realtime / 1e9 - ref_rise_s;
        if (phase_error_s > REF_PERIOD_S / 2.0)
            phase_error_s -= REF_PERIOD_S;
        phase_sampled = ~phase_sampled;
    end

    always @(posedge ref_clk) begin
        output_phase   = phase + frequency * ($realtime / 1e9 - phase_time);
        output_sampled = ~output_sampled;
    end

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    logic [49:0] logic_outputs;
    assign logic_outputs = {band, mmd_p, dtc_code, icp, icp_low, trim, vcode, dac_en, dac_preset, dac_strong, dac_hold,
                            cmp_en, cmp_zero, bias_en, ring_en, cp_en, dtc_en, mmd_rst, lock};

    always @(posedge ref_clk)
        if (rst_n === 1'b1 && (^logic_outputs) === 1'bx)
            $error("model: a logic output is unknown out of reset (%b)", logic_outputs);

    // Sequencer states 0 (reset) to 9 (fail)
    always @(posedge ref_clk)
        if (rst_n === 1'b1 && !(logic_top.state <= 4'd9))
            $error("model: sequencer state %0d is not a defined state", logic_top.state);

    // The REF watch must not fire while REF runs. Its longest run of DIV
    // cycles without a change of the REF count, with REF running and the
    // pump on, is printed at the end.
    int ref_quiet_longest = 0;

    always @(posedge logic_top.ref_lost)
        if (!ref_stopped)
            $error("model: the REF watch fired with REF running at %0.3f us", $realtime / 1e3);

    always @(posedge div)
        if (!ref_stopped && logic_top.armed_div === 1'b1 && logic_top.ref_lost === 1'b0
            && int'(logic_top.quiet) > ref_quiet_longest)
            ref_quiet_longest = int'(logic_top.quiet);

    final
        $display("model: REF watch, at most %0d DIV cycles without a REF count change, %0d fire it",
                 ref_quiet_longest, logic_top.REF_QUIET);

    // Preset and closed loop exclusive
    always @(posedge ref_clk)
        if (dac_en === 1'b1 && dac_preset === 1'b1 && cp_en === 1'b1)
            $error("model: the preset drive fights the closed loop");

endmodule
