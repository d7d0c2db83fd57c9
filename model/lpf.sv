// ------------------------------------------------------------------
// lpf.sv   second-order loop filter, solved exactly between events
// ------------------------------------------------------------------

`timescale 1ns/1fs

module lpf #(
    parameter real STEP_S = 4e-9
) (
    input  real  i_pump,
    input  real  v_drive,
    input  real  g_drive,
    input  real  v_hold,
    input  real  g_hold,
    input  logic refresh,
    output real  vctrl,
    output real  vc1,
    output logic updated
);

    import model_params::*;

    // ------------------------------------------------------------------
    // Node equations
    // ------------------------------------------------------------------
    //
    //   C2 dVCTRL/dt = Ipump + Gdrive (Vdrive - VCTRL) - (VCTRL - VC1) / R
    //   C1 dVC1/dt   = (VCTRL - VC1) / R + Ghold (Vhold - VC1)
    //
    // With the inputs constant this is x' = A x + b, whose solution over dt is
    // x(dt) = E x(0) + F b, with E = exp(A dt) and F its integral, both from
    // the two real eigenvalues of A (Sylvester's formula). A is singular when
    // neither DAC path is on, and F then keeps the charge integral exactly.

    real r, c1, c2;
    real applied_i, applied_vd, applied_gd, applied_vh, applied_gh;
    real last_time;

    function automatic real growth(input real lambda, input real dt);
        real x = lambda * dt;
        if (x > -1e-6 && x < 1e-6)
            return dt * (1.0 + x / 2.0 + x * x / 6.0);
        return ($exp(x) - 1.0) / lambda;
    endfunction

    task automatic advance(input real now);
        real dt, a11, a12, a21, a22, b1, b2;
        real half_trace, root, l1, l2, e1, e2, f1, f2;
        real x1, x2;

        dt = now - last_time;
        if (dt <= 0.0) begin
            updated = ~updated;
            return;
        end

        a11 = -(1.0 / r + applied_gd) / c2;
        a12 = 1.0 / (r * c2);
        a21 = 1.0 / (r * c1);
        a22 = -(1.0 / r + applied_gh) / c1;
        b1  = (applied_i + applied_gd * applied_vd) / c2;
        b2  = applied_gh * applied_vh / c1;

        half_trace = (a11 + a22) / 2.0;
        root       = $sqrt(((a11 - a22) / 2.0) ** 2 + a12 * a21);
        l1         = half_trace + root;
        l2         = half_trace - root;
        e1         = $exp(l1 * dt);
        e2         = $exp(l2 * dt);
        f1         = growth(l1, dt);
        f2         = growth(l2, dt);

        // (e1 (A - l2 I) - e2 (A - l1 I)) / (l1 - l2), and the same with f
        x1 = vctrl;
        x2 = vc1;
        vctrl = (e1 * ((a11 - l2) * x1 + a12 * x2) - e2 * ((a11 - l1) * x1 + a12 * x2)
                 + f1 * ((a11 - l2) * b1 + a12 * b2) - f2 * ((a11 - l1) * b1 + a12 * b2)) / (l1 - l2);
        vc1   = (e1 * (a21 * x1 + (a22 - l2) * x2) - e2 * (a21 * x1 + (a22 - l1) * x2)
                 + f1 * (a21 * b1 + (a22 - l2) * b2) - f2 * (a21 * b1 + (a22 - l1) * b2)) / (l1 - l2);

        last_time = now;
        updated   = ~updated;
    endtask

    // Bench access to the state, for runs that start from a given point
    task automatic set_state(input real vctrl_value, input real vc1_value);
        advance($realtime / 1e9);
        vctrl   = vctrl_value;
        vc1     = vc1_value;
        updated = ~updated;
    endtask

    // ------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------

    initial begin
        updated   = 1'b0;
        vctrl     = 0.0;
        vc1       = 0.0;
        last_time = 0.0;
        applied_i = 0.0; applied_vd = 0.0; applied_gd = 0.0; applied_vh = 0.0; applied_gh = 0.0;
        wait (loaded);
        r  = lpf_r_ohm;
        c1 = lpf_c1_f;
        c2 = lpf_c2_f;
        forever begin
            #(STEP_S * 1e9);
            advance($realtime / 1e9);
        end
    end

    // The state is brought up to now with the old inputs before the new ones apply
    always @(i_pump or v_drive or g_drive or v_hold or g_hold) begin
        if (loaded)
            advance($realtime / 1e9);
        applied_i  = i_pump;
        applied_vd = v_drive;
        applied_gd = g_drive;
        applied_vh = v_hold;
        applied_gh = g_hold;
    end

    // The divider asks for the state at the moment of an edge
    always @(refresh)
        if (loaded)
            advance($realtime / 1e9);

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    always @(updated)
        if (loaded && (vctrl < -0.01 || vctrl > vdd + 0.01 || vc1 < -0.01 || vc1 > vdd + 0.01))
            $error("lpf: VCTRL %.4f V or VC1 %.4f V outside 0 to VDD at %0.3f us",
                   vctrl, vc1, $realtime / 1e3);

endmodule
