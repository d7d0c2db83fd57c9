// ------------------------------------------------------------------
// offset_trim.sv   bleed trim of the pump lock point
// ------------------------------------------------------------------

module offset_trim #(
    parameter int WINDOW    = 64,
    parameter int DEADBAND      = 4,
    parameter int LOCK_DEADBAND = 16,
    parameter int REVERSALS     = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       run,
    input  logic       locked,
    input  logic       load,
    input  logic [6:0] load_value,
    output logic [6:0] trim,
    output logic       settled,
    output logic       at_limit
);

    localparam int WINDOW_BITS = $clog2(WINDOW);
    localparam int HALF        = WINDOW / 2;

    logic [WINDOW_BITS-1:0] window_count;
    logic [WINDOW_BITS:0]   ones;
    logic [WINDOW_BITS:0]   ones_final;
    logic                   move_up;
    logic                   move_down;
    logic                   last_up;
    logic                   moved_before;
    logic [2:0]             reversals;
    logic [WINDOW_BITS:0]   band;

    // A majority of EARLY means DDIV lags the BBPD threshold. A higher trim
    // sources more bleed current, which the loop cancels with a longer DN
    // pulse, so DDIV moves earlier.
    // In lock the trim keeps running with a wider dead band. It holds the
    // lock point on the BBPD threshold while the LMS gain settles further,
    // which moves the loop's charge balance by several picoseconds at a long
    // modulus. Without it a noise-free loop can sit where EARLY never
    // changes, and the LMS and the lock test then see no error.
    // Outside lock a window beyond the lock dead band takes two steps,
    // since the trim has some 20 codes to walk at the slow corner.
    logic coarse;

    assign band       = locked ? (WINDOW_BITS+1)'(LOCK_DEADBAND) : (WINDOW_BITS+1)'(DEADBAND);
    assign ones_final = ones + (WINDOW_BITS+1)'(early);
    assign move_up    = ones_final > (WINDOW_BITS+1)'(HALF) + band;
    assign move_down  = ones_final + band < (WINDOW_BITS+1)'(HALF);
    assign coarse     = !locked && (ones_final > (WINDOW_BITS+1)'(HALF + LOCK_DEADBAND)
                                    || ones_final + (WINDOW_BITS+1)'(LOCK_DEADBAND) < (WINDOW_BITS+1)'(HALF));
    assign at_limit   = (trim == 7'd0) || (trim == 7'd127);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim         <= 7'd64;
            window_count <= '0;
            ones         <= '0;
            last_up      <= 1'b0;
            moved_before <= 1'b0;
            reversals    <= 3'd0;
            settled      <= 1'b0;
        end else if (load) begin
            trim         <= load_value;
            window_count <= '0;
            ones         <= '0;
            moved_before <= 1'b0;
            reversals    <= 3'd0;
            settled      <= 1'b0;
        end else if (!run) begin
            window_count <= '0;
            ones         <= '0;
        end else if (window_count == WINDOW_BITS'(WINDOW - 1)) begin
            window_count <= '0;
            ones         <= '0;

            // Step and settle
            // The trim has settled after a window inside the dead band, or
            // while it reverses at every step. A step in the same direction
            // as the last one clears both.
            if (move_up || move_down) begin
                if (move_up && trim != 7'd127)
                    trim <= (coarse && trim != 7'd126) ? trim + 7'd2 : trim + 7'd1;
                else if (move_down && trim != 7'd0)
                    trim <= (coarse && trim != 7'd1) ? trim - 7'd2 : trim - 7'd1;
                if (moved_before && move_up != last_up) begin
                    if (reversals != 3'(REVERSALS))
                        reversals <= reversals + 3'd1;
                    settled <= reversals >= 3'(REVERSALS - 1);
                end else begin
                    reversals <= 3'd0;
                    settled   <= 1'b0;
                end
                last_up      <= move_up;
                moved_before <= 1'b1;
            end else begin
                settled <= 1'b1;
            end
        end else begin
            window_count <= window_count + 1'b1;
            ones         <= ones_final;
        end
    end

endmodule
