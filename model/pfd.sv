// ------------------------------------------------------------------
// pfd.sv   tri-state phase-frequency detector
// ------------------------------------------------------------------

`timescale 1ns/1fs

module pfd (
    input  logic ref_clk,
    input  logic ddiv,
    input  logic rst,
    output logic up,
    output logic dn
);

    import model_params::*;

    localparam real OVERLAP_MARGIN_S = 20e-12;

    // ------------------------------------------------------------------
    // Path skew
    // ------------------------------------------------------------------
    //
    // Up and down pulses overlap for pfd_reset_s at zero error, so the net
    // charge a cycle is zero where Iup (dt + tr) = Idn tr, dt = tr (Idn - Iup) / Iup.
    // The rest of the measured pump lock point (pump_lock_offset_s) is path
    // skew: a delay on REF when the lock point is later than dt, on DDIV when
    // it is earlier. It is fitted at pump code 7 and mid-range VCTRL.

    real skew_s;
    real ref_delay_s, ddiv_delay_s;
    logic ref_late, ddiv_late;

    initial begin
        real i_up, i_dn;
        up = 1'b0;
        dn = 1'b0;
        ref_late  = 1'b0;
        ddiv_late = 1'b0;
        wait (loaded);
        i_up   = pump_up(7, vdd / 2.0);
        i_dn   = pump_down(7, vdd / 2.0);
        skew_s = pump_lock_offset_s - pfd_reset_s * (i_dn - i_up) / i_up;
        ref_delay_s  = (skew_s > 0.0) ?  skew_s : 0.0;
        ddiv_delay_s = (skew_s < 0.0) ? -skew_s : 0.0;
    end

    always @(ref_clk) ref_late  <= #(ref_delay_s * 1e9)  ref_clk;
    always @(ddiv)    ddiv_late <= #(ddiv_delay_s * 1e9) ddiv;

    // ------------------------------------------------------------------
    // Flops and reset
    // ------------------------------------------------------------------

    always @(posedge ref_late)  if (!rst) up = 1'b1;
    always @(posedge ddiv_late) if (!rst) dn = 1'b1;

    always @(posedge rst) begin
        up = 1'b0;
        dn = 1'b0;
    end

    wire both = up & dn;

    always @(posedge both) begin
        up <= #(pfd_reset_s * 1e9) 1'b0;
        dn <= #(pfd_reset_s * 1e9) 1'b0;
    end

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    real overlap_start;

    always @(posedge both)
        overlap_start = $realtime;

    always @(negedge both)
        if ($realtime - overlap_start > (pfd_reset_s + OVERLAP_MARGIN_S) * 1e9)
            $error("pfd: UP and DN both high for %0.1f ps, longer than the reset delay plus %0.0f ps",
                   ($realtime - overlap_start) * 1e3, OVERLAP_MARGIN_S * 1e12);

endmodule
