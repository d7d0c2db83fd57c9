// ------------------------------------------------------------------
// cp.sv   charge pump with bleed trim
// ------------------------------------------------------------------

`timescale 1ns/1fs

module cp (
    input  logic       up,
    input  logic       dn,
    input  logic [3:0] code,
    input  logic       low,
    input  logic [6:0] trim,
    input  logic       en,
    input  logic       bias_ready,
    input  real        vctrl,
    output real        i_out
);

    import model_params::*;

    // The sources lose their headroom over the last 0.1 V to each rail
    localparam real HEADROOM_V = 0.1;

    function automatic real clip(input real x);
        return (x < 0.0) ? 0.0 : (x > 1.0) ? 1.0 : x;
    endfunction

    // Tables hold the low range at code 16 + c
    function automatic int table_code();
        return int'({low, code});
    endfunction

    // Current into VCTRL, taken at the VCTRL of the moment a switch moves.
    // The bleed runs with the bias and the up and down sources with EN.
    always @(up or dn or code or low or trim or en or bias_ready) begin
        real i_up, i_dn, i_bleed;
        if (bias_ready === 1'b1 && loaded) begin
            i_up    = (en === 1'b1 && up) ? pump_up(table_code(), vctrl) * clip((vdd - vctrl) / HEADROOM_V) : 0.0;
            i_dn    = (en === 1'b1 && dn) ? pump_down(table_code(), vctrl) * clip(vctrl / HEADROOM_V) : 0.0;
            i_bleed = (real'(trim) - 64.0) * bleed_step_a;
            i_out   = i_up - i_dn + i_bleed;
        end else begin
            i_out = 0.0;
        end
    end

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    always @(code or low or trim or en)
        if ($time > 0 && en === 1'b1 && (^{low, code, trim}) === 1'bx)
            $error("cp: code %b, range %b or trim %b unknown while enabled", code, low, trim);

    always @(trim or bias_ready)
        if ($time > 0 && bias_ready === 1'b1 && (^trim) === 1'bx)
            $error("cp: trim %b unknown while the bias runs", trim);

    // A code without a table stops the run rather than read a neighbour
    always @(code or low or en)
        if (en === 1'b1 && (^{low, code}) !== 1'bx && loaded)
            pump_table_check(table_code());

    always @(en)
        if ($time > 0 && (^en) === 1'bx)
            $error("cp: EN unknown");

endmodule
