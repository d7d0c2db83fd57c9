// ------------------------------------------------------------------
// bbpd.sv   bang-bang phase detector on REF and DDIV
// ------------------------------------------------------------------

`timescale 1ns/1fs

module bbpd (
    input  logic ref_clk,
    input  logic ddiv,
    output logic early
);

    import model_params::*;

    localparam real PIPE_S     = 200e-12;   // both inputs delayed alike, so the threshold can be negative
    localparam real DECISION_S = 100e-12;

    // EARLY = 1 when DDIV rises later than REF by more than the threshold,
    // which sits bbpd_offset_s from the pump's lock point. Both inputs pass
    // through transport delays, so no process waits on a REF edge.
    real  threshold_s;
    logic ddiv_late, ref_late;

    initial begin
        early     = 1'b0;
        ddiv_late = 1'b0;
        ref_late  = 1'b0;
        wait (loaded);
        threshold_s = pump_lock_offset_s + bbpd_offset_s;
        if (threshold_s > PIPE_S || threshold_s < -PIPE_S)
            $fatal(1, "bbpd: threshold %g s outside the model's pipe", threshold_s);
    end

    always @(ddiv)    ddiv_late <= #(PIPE_S * 1e9) ddiv;
    always @(ref_clk) ref_late  <= #((PIPE_S + threshold_s) * 1e9) ref_clk;

    always @(posedge ref_late)
        early <= #(DECISION_S * 1e9) !ddiv_late;

endmodule
