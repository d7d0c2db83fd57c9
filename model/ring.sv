// ------------------------------------------------------------------
// ring.sv   ring oscillator phase at DIV-edge resolution
// ------------------------------------------------------------------

`timescale 1ns/1fs

module ring (
    input  logic       en,
    input  logic       bias_ready,
    input  logic [3:0] band,
    input  real        vctrl,
    input  logic       vctrl_updated,
    input  real        drift,
    input  real        restart_phase,
    input  real        jitter_scale,
    output real        phase,
    output real        phase_time,
    output real        frequency,
    output logic       updated
);

    import model_params::*;

    // ------------------------------------------------------------------
    // Phase
    // ------------------------------------------------------------------
    //
    // phase is the ring's phase in VCO cycles at phase_time (seconds). Between
    // updates it is integrated by the trapezoid rule from the band's table at
    // VCTRL. The jitter is white a VCO period (jitter_scale times ring_jitter_s
    // rms, an estimate from the noise budget), so it adds a random walk of
    // ring_jitter_s * f * sqrt(n) cycles over n cycles. It is drawn once for
    // the cycles of at least JITTER_INTERVAL_S, to keep the draws few.

    localparam real JITTER_INTERVAL_S = 4e-9;

    real unjittered_cycles = 0.0;

    logic       running;
    logic [3:0] last_band;
    int         starts = 0;

    function automatic real table_frequency();
        if (!running)
            return 0.0;
        return ring_frequency(int'(band), vctrl) * (1.0 + drift);
    endfunction

    task automatic integrate();
        real now, dt, next_frequency, cycles;

        now = $realtime / 1e9;
        dt  = now - phase_time;
        next_frequency = table_frequency();
        if (dt > 0.0) begin
            if (band == last_band && next_frequency > 0.0 && frequency > 0.0)
                cycles = 0.5 * (frequency + next_frequency) * dt;
            else
                cycles = frequency * dt;
            phase += cycles;
            unjittered_cycles += cycles;
            if (jitter_scale > 0.0 && frequency > 0.0 && unjittered_cycles >= frequency * JITTER_INTERVAL_S) begin
                phase += jitter_scale * ring_jitter_s * frequency * $sqrt(unjittered_cycles) * gauss(RING_NOISE);
                unjittered_cycles = 0.0;
            end
        end
        phase_time = now;
        frequency  = next_frequency;
        last_band  = band;
        updated    = ~updated;
    endtask

    // ------------------------------------------------------------------
    // Start and stop
    // ------------------------------------------------------------------
    //
    // EN low holds the stages in one state, which is one point of the cycle.
    // The ring restarts from there ring_start_s after EN (and bias), so the
    // phase jumps to the next whole cycle plus restart_phase.

    initial begin
        running    = 1'b0;
        phase      = 0.0;
        phase_time = 0.0;
        frequency  = 0.0;
        last_band  = 4'd0;
        updated    = 1'b0;
    end

    task automatic start_up(input int this_start);
        #(ring_start_s * 1e9);
        if (starts == this_start) begin
            integrate();
            phase   = $ceil(phase) + restart_phase;
            running = 1'b1;
            integrate();
        end
    endtask

    always @(en or bias_ready) begin
        starts++;
        if (!(en === 1'b1 && bias_ready === 1'b1)) begin
            if (running) begin
                integrate();
                running = 1'b0;
                integrate();
            end
        end else if (!running) begin
            fork
                start_up(starts);
            join_none
        end
    end

    always @(vctrl_updated or band or drift)
        integrate();

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    always @(band)
        if ($time > 0 && (^band) === 1'bx)
            $error("ring: band code unknown");

    always @(updated)
        if (running && (frequency <= 0.0 || vctrl < -0.01 || vctrl > vdd + 0.01))
            $error("ring: VCTRL %.4f V gives %.3f GHz", vctrl, frequency * 1e-9);

endmodule
