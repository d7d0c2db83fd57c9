// ------------------------------------------------------------------
// mmd.sv   multi-modulus divider on the ring's phase
// ------------------------------------------------------------------

`timescale 1ns/1fs

module mmd #(
    parameter real LOOKAHEAD_S = 8e-9
) (
    input  real        phase,
    input  real        phase_time,
    input  real        frequency,
    input  logic       ring_updated,
    input  logic [3:0] p,
    input  logic       rst,
    output logic       div,
    output logic       refresh
);

    import model_params::*;

    // Divider timing, in DIVIN cycles
    localparam real FIRST_EDGE  = 12.0;   // DIV first rises on the 12th falling DIVIN edge after RST
    localparam real HIGH_CYCLES = 8.0;    // DIV stretched past the DTC's largest delay
    localparam real SAMPLE_AT   = 4.0;    // P latched this many cycles after the DIV edge

    // ------------------------------------------------------------------
    // Edges
    // ------------------------------------------------------------------
    //
    // next_edge is the ring phase (cycles) at which DIVIN gives the next DIV
    // edge. When a ring update lands within LOOKAHEAD_S of it, the divider
    // waits for the crossing at the present frequency, asks the filter and
    // ring for their state there, and repeats until the phase is within
    // TOLERANCE cycles, so that pump pulses in between are counted. DIV rises
    // mmd_delay_s after the crossing, and P for the cycle that begins there is
    // sampled SAMPLE_AT cycles later.

    localparam real TOLERANCE = 1e-5;
    localparam int  REFINES   = 8;

    real  next_edge;
    logic armed;
    logic busy;
    int   resets = 0;

    initial begin
        div     = 1'b0;
        refresh = 1'b0;
        armed   = 1'b0;
        busy    = 1'b0;
    end

    function automatic real phase_now();
        return phase + frequency * ($realtime / 1e9 - phase_time);
    endfunction

    always @(rst) begin
        resets++;
        if (rst === 1'b0) begin
            next_edge = $floor(phase_now()) + FIRST_EDGE;
            armed     = 1'b1;
        end else begin
            armed = 1'b0;
            div   = 1'b0;
        end
    end

    task automatic next_divider_edge();
        real remaining, edge_frequency, late_s;
        int  this_reset;

        this_reset = resets;
        remaining  = next_edge - phase_now();
        for (int refine = 0; refine < REFINES && remaining > TOLERANCE && frequency > 0.0; refine++) begin
            #(remaining / frequency * 1e9);
            refresh = ~refresh;
            @(ring_updated);
            remaining = next_edge - phase;
        end
        edge_frequency = frequency;
        if (resets != this_reset || edge_frequency <= 0.0)
            return;

        late_s = mmd_delay_s + remaining / edge_frequency;
        #((late_s > 0.0 ? late_s : 0.0) * 1e9);
        if (resets != this_reset)
            return;
        div = 1'b1;

        #(SAMPLE_AT / edge_frequency * 1e9);
        if (resets != this_reset)
            return;
        next_edge += 16.0 + real'(p);

        #((HIGH_CYCLES - SAMPLE_AT) / edge_frequency * 1e9);
        if (resets == this_reset)
            div = 1'b0;
    endtask

    // Updates that arrive during an edge are not lost: the loop checks again
    // before it lets go.
    always @(ring_updated)
        if (!busy) begin
            busy = 1'b1;
            while (armed && frequency > 0.0 && next_edge - phase_now() <= frequency * LOOKAHEAD_S)
                next_divider_edge();
            busy = 1'b0;
        end

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    always @(posedge div)
        if ((^p) === 1'bx)
            $error("mmd: P unknown at a DIV edge");

endmodule
