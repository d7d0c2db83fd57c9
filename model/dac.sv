// ------------------------------------------------------------------
// dac.sv   hold DAC, preset drive and clocked comparator
// ------------------------------------------------------------------

`timescale 1ns/1fs

module dac (
    input  logic [9:0] vcode,
    input  logic       en,
    input  logic       preset,
    input  logic       strong_drive,
    input  logic       hold,
    input  logic       zero,
    input  logic       clk,
    input  real        vctrl,
    input  real        cmp_offset,
    input  real        drive_offset,
    input  real        standby_scale,
    output logic       higher,
    output real        v_drive,
    output real        g_drive,
    output real        v_hold,
    output real        g_hold
);

    import model_params::*;

    localparam real DECISION_S    = 200e-12;
    localparam real HOLD_UPDATE_S = 100e-9;
    localparam real STEP_V        = 0.13;
    localparam real WITHIN_V      = 2e-3;

    real strong_ohm;

    function automatic real level(input logic [9:0] code);
        return dac_offset_v + real'(code) * dac_lsb_v;
    endfunction

    // ------------------------------------------------------------------
    // Strong drive
    // ------------------------------------------------------------------
    //
    // The strong drive is a resistance on VCTRL chosen so that the filter
    // comes within 2 mV of a 0.13 V step at preset_settle_s, with C1 charging
    // through R behind it. The error decays as exp(A t) of the filter's
    // equations with the drive on and no pump, solved by bisection on log R.

    function automatic real step_error(input real ohm, input real t);
        real a11, a12, a21, a22, half_trace, root, l1, l2, e1, e2;
        a11 = -(1.0 / lpf_r_ohm + 1.0 / ohm) / lpf_c2_f;
        a12 = 1.0 / (lpf_r_ohm * lpf_c2_f);
        a21 = 1.0 / (lpf_r_ohm * lpf_c1_f);
        a22 = -1.0 / (lpf_r_ohm * lpf_c1_f);
        half_trace = (a11 + a22) / 2.0;
        root = $sqrt(((a11 - a22) / 2.0) ** 2 + a12 * a21);
        l1 = half_trace + root;
        l2 = half_trace - root;
        e1 = $exp(l1 * t);
        e2 = $exp(l2 * t);
        return STEP_V * (e1 * (a11 - l2 + a12) - e2 * (a11 - l1 + a12)) / (l1 - l2);
    endfunction

    function automatic real fit_strong_drive();
        real low = 1.0, high = dac_source_ohm, middle;
        if (step_error(high, preset_settle_s) <= WITHIN_V)
            return high;
        for (int step = 0; step < 60; step++) begin
            middle = $sqrt(low * high);
            if (step_error(middle, preset_settle_s) > WITHIN_V)
                high = middle;
            else
                low = middle;
        end
        return low;
    endfunction

    // ------------------------------------------------------------------
    // Preset drive and VC1 hold
    // ------------------------------------------------------------------
    //
    // The drive carries its own offset. The hold drives VC1 through
    // dac_hold_ohm, the switch and ladder together, toward its standby
    // level, which the leaks on VC1 and VCTRL move off the DAC level by
    // dac_hold_offset_v. In standby VC1 drifts at leak_vc1_v_per_s,
    // stretched by standby_scale when a bench simulates a shortened
    // standby.

    real hold_start;

    function automatic real hold_level(input logic [9:0] code);
        return level(code) + dac_hold_offset_v
               + leak_vc1_v_per_s * standby_scale * ($realtime / 1e9 - hold_start);
    endfunction

    initial begin
        v_drive = 0.0; g_drive = 0.0;
        v_hold  = 0.0; g_hold  = 0.0;
        higher  = 1'b0;
        wait (loaded);
        strong_ohm = fit_strong_drive();
    end

    always @(vcode or en or preset or strong_drive or drive_offset) begin
        if (en === 1'b1 && preset === 1'b1) begin
            v_drive = level(vcode) + drive_offset;
            g_drive = 1.0 / ((strong_drive === 1'b1) ? strong_ohm : dac_source_ohm);
        end else begin
            g_drive = 0.0;
        end
    end

    always @(posedge hold)
        hold_start = $realtime / 1e9;

    always @(vcode or en or hold) begin
        if (en === 1'b1 && hold === 1'b1) begin
            v_hold = hold_level(vcode);
            g_hold = 1.0 / dac_hold_ohm;
        end else begin
            g_hold = 0.0;
        end
    end

    initial forever begin
        #(HOLD_UPDATE_S * 1e9);
        if (en === 1'b1 && hold === 1'b1)
            v_hold = hold_level(vcode);
    end

    // ------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------
    //
    // HIGHER = 1 when VCTRL is above the DAC level. While ZERO is high the
    // VCTRL input stays on its hold capacitor at the DAC level of the last
    // preset, which the logic leaves a cycle before it steps the code, so a
    // sweep of the code from that level finds the offset.

    real zero_level;

    always @(posedge zero)
        zero_level = level(vcode);

    always @(posedge clk)
        if (en === 1'b1)
            higher <= #(DECISION_S * 1e9)
                      ((((zero === 1'b1) ? zero_level : vctrl) - level(vcode) + cmp_offset) > 0.0);

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    always @(vcode or en)
        if ($time > 0 && en === 1'b1 && (^vcode) === 1'bx)
            $error("dac: code unknown while enabled");

endmodule
