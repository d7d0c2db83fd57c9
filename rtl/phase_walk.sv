// ------------------------------------------------------------------
// phase_walk.sv   divider phase walk after a restart
// ------------------------------------------------------------------

module phase_walk #(
    parameter int SETTLE_EDGES = 5,
    parameter int MAX_STEPS    = 24,
    parameter int MAX_WAITS    = 8
) (
    input  logic       div_clk,
    input  logic       div_rst_n,
    input  logic       early_fall,
    input  logic       run,
    input  logic [4:0] nint,
    input  logic [3:0] p_in,
    input  logic [7:0] frac_m,
    input  logic       jump_ok,
    output logic [3:0] p_out,
    output logic       jump,
    output logic [12:0] jump_size,
    output logic       done
);

    logic early_div;
    logic run_div;

    sync_bit early_sync (.clk(div_clk), .rst_n(div_rst_n), .d(early_fall), .q(early_div));
    sync_bit run_sync   (.clk(div_clk), .rst_n(div_rst_n), .d(run),        .q(run_div));

    // ==============================================================
    // Divider code
    // ==============================================================

    // While a step is armed, the cycle that begins at the next DIV edge
    // runs one VCO period shorter or longer. P is checked in the cycle
    // itself, since the accumulator forms it after the same edge.
    logic armed;
    logic shorten;
    logic feasible;
    logic lengthen;

    // First cycle
    // The MMD's first edge after its release comes 12 VCO periods after a
    // REF edge, so DDIV starts about NINT - 12 periods ahead of REF. The
    // walk lengthens its first cycle by that many periods and then walks
    // only what the fraction, the delays and the ring's restart phase leave.
    logic [4:0] lead_steps;
    logic [5:0] lengthened;

    assign lead_steps = (nint > 5'd12) ? nint - 5'd12 : 5'd0;
    assign lengthened = {2'd0, p_in} + {1'b0, lead_steps};

    assign feasible = shorten ? (p_in != 4'd0) : (p_in != 4'd15);
    assign p_out    = lengthen             ? ((lengthened > 6'd15) ? 4'd15 : lengthened[3:0])
                    : !(armed && feasible) ? p_in
                    : shorten              ? p_in - 4'd1
                    :                        p_in + 4'd1;

    // ==============================================================
    // Walk
    // ==============================================================

    // The first decisions after the restart give the sign of the error,
    // and the walk steps one VCO period at a time against it until EARLY
    // changes. A step shows in the decision three edges after the edge
    // that it moved, so steps are four DIV cycles apart.
    //
    // The walk ends with DDIV early, one step back if it had crossed from
    // early to late, so the error lies within one VCO period before REF.
    // A successive approximation then delays DDIV by what is left, through
    // jumps of the accumulator's fine phase, which move every later edge.
    // A trial bit stays unless DDIV turns late with it, and the last bit
    // tried is between a sixteenth and an eighth of a period. Half of it
    // is added at the end, so the error at the pump's start is within a
    // sixteenth to a thirty-second of a period (7 to 14 ps at 4.6 GHz)
    // plus what the ring drifts meanwhile on the held VCTRL.
    //
    // A whole period of error left at the pump's start is charge on C1 that
    // leaves only through the filter zero, and half a period of it cost up
    // to 0.6 us of relock.
    typedef enum logic [2:0] {
        WALK_IDLE,
        WALK_SETTLE,
        WALK_ARMED,
        WALK_WAIT,
        WALK_FINE,
        WALK_FINE_WAIT,
        WALK_DONE
    } walk_state_t;

    localparam int COUNT_BITS = $clog2(SETTLE_EDGES + MAX_STEPS + MAX_WAITS + 1);

    // What follows a step: a sign check or the fine delay
    typedef enum logic [1:0] {
        AFTER_CHECK,
        AFTER_FINE
    } after_t;

    walk_state_t           walk_state;
    after_t                after_step;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] steps;

    // Fine delay
    // A jump moves the DDIV edge after the one on which it is taken, and
    // its decision is read three edges after that. Delays are in 1/16 of
    // 1/M of a VCO period, the accumulator's fine unit.
    localparam int FINE_WAIT = 4;

    logic [7:0]  modulus;
    logic [12:0] modulus_fine;
    logic [12:0] fine_bit;
    logic [12:0] fine_kept;
    logic [12:0] fine_applied;
    logic [12:0] fine_trial;
    logic        fine_fits;
    logic        fine_last;

    assign modulus      = (frac_m == 8'd0) ? 8'd1 : frac_m;
    assign modulus_fine = {1'b0, modulus, 4'd0};
    assign fine_trial   = fine_kept + fine_bit;
    assign fine_fits    = fine_trial < modulus_fine;
    assign fine_last    = fine_bit < {5'd0, modulus};

    // Largest power of two below M in fine units, the first trial bit
    function automatic logic [12:0] first_bit(input logic [12:0] limit);
        first_bit = 13'd1;
        for (int bit_index = 1; bit_index < 13; bit_index++)
            if ((13'd1 << bit_index) < limit)
                first_bit = 13'd1 << bit_index;
    endfunction

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            walk_state   <= WALK_IDLE;
            after_step   <= AFTER_CHECK;
            count        <= '0;
            steps        <= '0;
            armed        <= 1'b0;
            shorten      <= 1'b0;
            lengthen     <= 1'b0;
            fine_bit     <= '0;
            fine_kept    <= '0;
            fine_applied <= '0;
            jump         <= 1'b0;
            jump_size    <= '0;
            done         <= 1'b0;
        end else if (!run_div) begin
            walk_state <= WALK_IDLE;
            count      <= '0;
            armed      <= 1'b0;
            lengthen   <= 1'b0;
            jump       <= 1'b0;
            done       <= 1'b0;
        end else begin
            case (walk_state)
                WALK_IDLE: begin
                    count      <= '0;
                    steps      <= '0;
                    after_step <= AFTER_CHECK;
                    lengthen   <= 1'b1;
                    walk_state <= WALK_SETTLE;
                end

                WALK_SETTLE: begin
                    lengthen <= 1'b0;
                    count    <= count + 1'b1;
                    if (count == COUNT_BITS'(SETTLE_EDGES - 1)) begin
                        shorten    <= early_div;
                        armed      <= 1'b1;
                        count      <= '0;
                        walk_state <= WALK_ARMED;
                    end
                end

                WALK_ARMED: begin
                    if (feasible) begin
                        armed      <= 1'b0;
                        count      <= '0;
                        steps      <= steps + 1'b1;
                        walk_state <= WALK_WAIT;
                    end else if (count == COUNT_BITS'(MAX_WAITS - 1)) begin
                        armed      <= 1'b0;
                        walk_state <= WALK_DONE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                WALK_WAIT: begin
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(2)) begin
                        count <= '0;
                        if (after_step == AFTER_FINE || (early_div != shorten && !early_div)) begin
                            fine_bit     <= first_bit(modulus_fine);
                            fine_kept    <= '0;
                            fine_applied <= '0;
                            walk_state   <= WALK_FINE;
                        end else if (early_div != shorten) begin
                            // Crossed to late: one step back to early
                            shorten    <= 1'b1;
                            armed      <= 1'b1;
                            after_step <= AFTER_FINE;
                            walk_state <= WALK_ARMED;
                        end else if (steps == COUNT_BITS'(MAX_STEPS)) begin
                            walk_state <= WALK_DONE;
                        end else begin
                            armed      <= 1'b1;
                            walk_state <= WALK_ARMED;
                        end
                    end
                end

                // Bits that would reach a whole period are passed over. A
                // jump is held until the accumulator takes it, and one that
                // is not taken within MAX_WAITS edges ends the walk.
                WALK_FINE: begin
                    if (jump) begin
                        count <= count + 1'b1;
                        if (jump_ok) begin
                            jump         <= 1'b0;
                            fine_applied <= fine_applied + jump_size;
                            count        <= '0;
                            walk_state   <= WALK_FINE_WAIT;
                            if (fine_last)
                                walk_state <= WALK_DONE;
                        end else if (count == COUNT_BITS'(MAX_WAITS - 1)) begin
                            jump       <= 1'b0;
                            walk_state <= WALK_DONE;
                        end
                    end else if (fine_last) begin
                        if (fine_fits && fine_trial != fine_applied) begin
                            jump      <= 1'b1;
                            jump_size <= fine_trial - fine_applied;
                            count     <= '0;
                        end else if (fine_kept != fine_applied) begin
                            jump      <= 1'b1;
                            jump_size <= fine_kept - fine_applied;
                            count     <= '0;
                        end else begin
                            walk_state <= WALK_DONE;
                        end
                    end else if (fine_fits) begin
                        jump      <= 1'b1;
                        jump_size <= fine_trial - fine_applied;
                        count     <= '0;
                    end else begin
                        fine_bit <= fine_bit >> 1;
                    end
                end

                WALK_FINE_WAIT: begin
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(FINE_WAIT - 1)) begin
                        count <= '0;
                        if (!early_div)
                            fine_kept <= fine_trial;
                        fine_bit   <= fine_bit >> 1;
                        walk_state <= WALK_FINE;
                    end
                end

                default: done <= 1'b1;
            endcase
        end
    end

endmodule
