// ------------------------------------------------------------------
// wake_deck.sv   whole logic and phase divider of the wake deck
// ------------------------------------------------------------------

`timescale 1fs/1fs

// Logic top
// Vectors on the d_cosim line, most significant bit first: inputs {REF,
// DIV, RST_N, EARLY, HIGHER, RING_CLK}, outputs loop_lines and dac_lines
// as wake_top gives them, and {SLEEP, DONE, DAC_ON, RISE_AT[12:0]} of the
// bench sequence and the divider. Both share this program, because every Icarus
// instance in one ngspice process shares a single libvvp.
module wake_deck #(
    // Presets
    parameter int NINT         = 18,
    parameter int FRAC_K       = 2,
    parameter int FRAC_M       = 5,
    parameter int DTC_GAIN     = 9275,
    parameter int BAND         = 8,
    parameter int ICP          = 5,
    parameter int TRIM         = 64,
    parameter int VCODE        = 512,
    parameter int CMP_OFFSET   = 0,
    parameter int DRIVE_OFFSET = 0,
    parameter int LMS_ENABLE   = 1,

    // Start timing in REF cycles
    parameter int BIAS_CYCLES         = 50,
    parameter int DRIVE_START_CYCLES  = 16,
    parameter int PRESET_CYCLES       = 25,
    parameter int DRIVE_SETTLE_CYCLES = 550,
    parameter int PHASE_LOCK_CYCLES   = 375,
    parameter int TRIM_MIN_CYCLES     = 256,
    parameter int SLEEP_TRACK_CYCLES  = 100,
    parameter int TEST_CYCLES         = 32,
    parameter int TEST_MATCHES        = 28,
    parameter int DAC_STEP_CYCLES     = 6,
    parameter int DAC_SETTLE_CYCLES   = 16,
    parameter int P_LATENCY           = 0,

    // Divider
    parameter int FIRST       = 20,
    parameter int COUNT_START = 0,

    // Bench sequence in REF cycles
    parameter int STANDBY_CYCLES = 13,
    parameter int AFTER_CYCLES   = 21
) (
    input  wire [5:0]  inputs,
    output wire [31:0] loop_lines,
    output wire [21:0] dac_lines,
    output wire [15:0] bench_lines
);

    wire        ref_clk = inputs[5];
    wire        sleep;
    wire        done;
    wire [12:0] rise_at;
    wire        dac_on;

    assign bench_lines = {sleep, done, dac_on, rise_at};

    // DAC enable
    // The deck ORs DAC_ON with a start pulse that holds the DAC on from the
    // operating point, so the drive's amplifier has settled before the
    // logic's start.
    assign dac_on = dac_lines[11];

    // Inputs of wake_top: {REF, DIV, RST_N, EARLY, HIGHER, SLEEP}
    wake_top #(
        .NINT                (NINT),
        .FRAC_K              (FRAC_K),
        .FRAC_M              (FRAC_M),
        .DTC_GAIN            (DTC_GAIN),
        .BAND                (BAND),
        .ICP                 (ICP),
        .TRIM                (TRIM),
        .VCODE               (VCODE),
        .CMP_OFFSET          (CMP_OFFSET),
        .DRIVE_OFFSET        (DRIVE_OFFSET),
        .LMS_ENABLE          (LMS_ENABLE),
        .BIAS_CYCLES         (BIAS_CYCLES),
        .DRIVE_START_CYCLES  (DRIVE_START_CYCLES),
        .PRESET_CYCLES       (PRESET_CYCLES),
        .DRIVE_SETTLE_CYCLES (DRIVE_SETTLE_CYCLES),
        .PHASE_LOCK_CYCLES   (PHASE_LOCK_CYCLES),
        .TRIM_MIN_CYCLES     (TRIM_MIN_CYCLES),
        .SLEEP_TRACK_CYCLES  (SLEEP_TRACK_CYCLES),
        .TEST_CYCLES         (TEST_CYCLES),
        .TEST_MATCHES        (TEST_MATCHES),
        .DAC_STEP_CYCLES     (DAC_STEP_CYCLES),
        .DAC_SETTLE_CYCLES   (DAC_SETTLE_CYCLES),
        .P_LATENCY           (P_LATENCY)
    ) logic_top (
        .inputs     ({inputs[5:1], sleep}),
        .loop_lines (loop_lines),
        .dac_lines  (dac_lines)
    );

    wake_divider #(
        .FIRST       (FIRST),
        .COUNT_START (COUNT_START)
    ) divider (
        .ring_clk (inputs[0]),
        .mmd_rst  (loop_lines[19]),
        .p        (loop_lines[31:28]),
        .rise_at  (rise_at)
    );

    // Lock test progress in the simulator's log, once in 32 REF cycles
    int ref_cycles = 0;

    always @(posedge ref_clk) begin
        ref_cycles++;
        if (dac_lines[3:0] == 4'd5 && ref_cycles % 32 == 0)
            $display("wake_sequence: %0.3f ns lock test window %0d matches after %0d edges", $realtime / 1ns,
                     logic_top.logic_top.lms.window_matches, logic_top.logic_top.lms.edges_checked);
    end

    wake_sequence #(
        .STANDBY_CYCLES (STANDBY_CYCLES),
        .AFTER_CYCLES   (AFTER_CYCLES)
    ) bench_sequence (
        .ref_clk   (ref_clk),
        .state     (dac_lines[3:0]),
        .cp_en     (loop_lines[1]),
        .dac_valid (logic_top.logic_top.dac_valid),
        .sleep     (sleep),
        .done      (done)
    );

endmodule

// Bench sequence
// SLEEP rises once the logic is locked with a valid DAC code, falls after
// STANDBY_CYCLES in standby, and DONE rises AFTER_CYCLES after CP_EN rises
// again at the wake, which ends the run.
module wake_sequence #(
    parameter int STANDBY_CYCLES = 13,
    parameter int AFTER_CYCLES   = 21
) (
    input  wire       ref_clk,
    input  wire [3:0] state,
    input  wire       cp_en,
    input  wire       dac_valid,
    output logic      sleep,
    output logic      done
);

    localparam logic [3:0] S_LOCKED  = 4'd6;
    localparam logic [3:0] S_STANDBY = 4'd7;
    localparam logic [3:0] S_WAKE    = 4'd8;

    typedef enum logic [2:0] {LOCKING, SLEEPING, STANDING_BY, WAKING, PUMPING, FINISHED} step_t;

    step_t step;
    int    cycles;

    initial begin
        step   = LOCKING;
        cycles = 0;
        sleep  = 1'b0;
        done   = 1'b0;
    end

    // Progress in the simulator's log
    always @(state)
        $display("wake_sequence: %0.3f ns state %0d", $realtime / 1ns, state);

    always @(posedge ref_clk) begin
        case (step)
            LOCKING: if (state === S_LOCKED && dac_valid === 1'b1) begin
                sleep <= 1'b1;
                step  <= SLEEPING;
            end
            SLEEPING: if (state === S_STANDBY) begin
                cycles <= 1;
                step   <= STANDING_BY;
            end
            STANDING_BY: begin
                cycles <= cycles + 1;
                if (cycles >= STANDBY_CYCLES) begin
                    sleep <= 1'b0;
                    step  <= WAKING;
                end
            end
            WAKING: if (state === S_WAKE && cp_en === 1'b1) begin
                cycles <= 1;
                step   <= PUMPING;
            end
            PUMPING: begin
                cycles <= cycles + 1;
                if (cycles >= AFTER_CYCLES) begin
                    done <= 1'b1;
                    step <= FINISHED;
                end
            end
            default: ;
        endcase
    end

endmodule

// Phase divider with the MMD's reset
// The oscillator's phase is an analog node in VCO cycles, and DIV is high
// while that phase is past RISE_AT, so the analog solver times every DIV
// edge. RING_CLK rises at each whole cycle of the phase, so COUNT is the
// whole part of the phase. While MMD_RST is high, RISE_AT sits 12 cycles
// past COUNT, which holds DIV low and, at the release, puts the first
// edge on the 12th whole cycle after it, as the MMD gives it. The first
// release alone takes FIRST instead, which the bench chooses so that the
// run starts in lock. Eight cycles after each rise, RISE_AT moves on by
// 16 + P and DIV falls.
module wake_divider #(
    parameter int FIRST       = 20,
    parameter int COUNT_START = 0
) (
    input  wire        ring_clk,
    input  wire        mmd_rst,
    input  wire [3:0]  p,
    output logic [12:0] rise_at
);

    localparam logic [12:0] RELEASE_CYCLES = 13'd12;

    logic [12:0] count;
    logic        released;

    initial begin
        count    = 13'(COUNT_START);
        rise_at  = 13'(FIRST);
        released = 1'b0;
    end

    // The input vector can change from unknown at the operating point, and
    // that change is not a cycle of the phase.
    always @(posedge ring_clk) begin
        if ($realtime > 0) begin
            count = count + 13'd1;
            if (mmd_rst === 1'b1) begin
                if (released)
                    rise_at = count + RELEASE_CYCLES;
            end else if (count == rise_at + 13'd8) begin
                rise_at = rise_at + 13'd16 + 13'(p);
            end
            if (count > 13'd8150)
                $fatal(1, "wake_divider: count near its 13-bit limit");
        end
    end

    always @(posedge mmd_rst)
        if (released)
            rise_at = count + RELEASE_CYCLES;

    always @(negedge mmd_rst)
        if ($realtime > 0)
            released = 1'b1;

endmodule
