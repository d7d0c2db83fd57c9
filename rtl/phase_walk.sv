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
    output logic [3:0] p_out,
    output logic       probe,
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
    // The walk then halves what is left. It ends with DDIV early, one step
    // back if it had crossed from early to late, so the error lies within
    // one VCO period before REF. One probe edge carries half a VCO period
    // of extra DTC delay (added in the LMS block), and if DDIV is still
    // early with it, one more step makes the error that of the other side.
    // The error at the pump's start is then within half a VCO period.
    typedef enum logic [2:0] {
        WALK_IDLE,
        WALK_SETTLE,
        WALK_ARMED,
        WALK_WAIT,
        WALK_PROBE,
        WALK_PROBE_WAIT,
        WALK_DONE
    } walk_state_t;

    localparam int COUNT_BITS = $clog2(SETTLE_EDGES + MAX_STEPS + MAX_WAITS + 1);

    // What follows a step: a sign check, the probe, or the end
    typedef enum logic [1:0] {
        AFTER_CHECK,
        AFTER_PROBE,
        AFTER_END
    } after_t;

    walk_state_t           walk_state;
    after_t                after_step;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] steps;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            walk_state <= WALK_IDLE;
            after_step <= AFTER_CHECK;
            count      <= '0;
            steps      <= '0;
            armed      <= 1'b0;
            shorten    <= 1'b0;
            lengthen   <= 1'b0;
            probe      <= 1'b0;
            done       <= 1'b0;
        end else if (!run_div) begin
            walk_state <= WALK_IDLE;
            count      <= '0;
            armed      <= 1'b0;
            lengthen   <= 1'b0;
            probe      <= 1'b0;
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
                        if (after_step == AFTER_END) begin
                            walk_state <= WALK_DONE;
                        end else if (after_step == AFTER_PROBE) begin
                            walk_state <= WALK_PROBE;
                        end else if (early_div != shorten && !early_div) begin
                            walk_state <= WALK_PROBE;
                        end else if (early_div != shorten) begin
                            // Crossed to late: one step back to early
                            shorten    <= 1'b1;
                            armed      <= 1'b1;
                            after_step <= AFTER_PROBE;
                            walk_state <= WALK_ARMED;
                        end else if (steps == COUNT_BITS'(MAX_STEPS)) begin
                            walk_state <= WALK_DONE;
                        end else begin
                            armed      <= 1'b1;
                            walk_state <= WALK_ARMED;
                        end
                    end
                end

                // The probe edge is the one after this, and its decision is
                // read three edges after it
                WALK_PROBE: begin
                    probe      <= 1'b1;
                    count      <= '0;
                    walk_state <= WALK_PROBE_WAIT;
                end

                WALK_PROBE_WAIT: begin
                    probe <= 1'b0;
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(3)) begin
                        count <= '0;
                        if (early_div) begin
                            walk_state <= WALK_DONE;
                        end else begin
                            shorten    <= 1'b0;
                            armed      <= 1'b1;
                            after_step <= AFTER_END;
                            walk_state <= WALK_ARMED;
                        end
                    end
                end

                default: done <= 1'b1;
            endcase
        end
    end

endmodule
