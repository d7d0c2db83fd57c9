// ------------------------------------------------------------------
// wake_start_tb.sv   REF edges of the wake deck's forced start
// ------------------------------------------------------------------

`timescale 1fs/1fs

// Icarus bench
// Runs wake_top alone from RST_N with REF as the wake deck gives it and
// prints the REF edge on which RING_EN rises and the one on which the MMD
// is released, counted from the first REF edge at REF_DELAY_PS.
module wake_start_tb #(
    parameter int NINT                = 18,
    parameter int FRAC_K              = 2,
    parameter int FRAC_M              = 5,
    parameter int DTC_GAIN            = 9275,
    parameter int BAND                = 8,
    parameter int ICP                 = 5,
    parameter int TRIM                = 64,
    parameter int VCODE               = 512,
    parameter int CMP_OFFSET          = 0,
    parameter int DRIVE_OFFSET        = 0,
    parameter int LMS_ENABLE          = 1,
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
    parameter int REF_DELAY_PS        = 2000,
    parameter int RELEASE_PS          = 1000
);

    localparam realtime PERIOD = 4000ps;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    wire  [31:0] loop_lines;
    wire  [21:0] dac_lines;
    int          edges   = -1;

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
        .inputs     ({ref_clk, 1'b0, rst_n, 1'b0, 1'b0, 1'b0}),
        .loop_lines (loop_lines),
        .dac_lines  (dac_lines)
    );

    // From unknown, so that the asynchronous resets see a falling edge
    initial begin
        rst_n = 1'b0;
        #(RELEASE_PS * 1ps) rst_n = 1'b1;
    end

    initial begin
        #(REF_DELAY_PS * 1ps);
        forever begin
            ref_clk = 1'b1;
            edges++;
            #(PERIOD / 2) ref_clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    always @(posedge loop_lines[2])
        $display("ring_en_edge = %0d", edges);

    always @(posedge dac_lines[10])
        $display("preset_edge = %0d", edges);

    always @(negedge loop_lines[19]) begin
        $display("release_edge = %0d", edges);
        $finish;
    end

    initial begin
        #(REF_DELAY_PS * 1ps + 400 * PERIOD);
        $display("no_release = 1");
        $finish;
    end

endmodule
