// ------------------------------------------------------------------
// wake_top.sv   whole logic with every analog line for co-simulation
// ------------------------------------------------------------------

`timescale 1fs/1fs

// The Icarus shim of d_cosim passes at most 32 bits a port, so the lines
// are split over two output ports. d_cosim joins the ports in the order
// they are declared, most significant bit first.
module wake_top #(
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
    parameter int P_LATENCY           = 0
) (
    input  wire [5:0]  inputs,
    output wire [31:0] loop_lines,
    output wire [21:0] dac_lines
);

    wire ref_clk = inputs[5];
    wire div_clk = inputs[4];
    wire rst_n   = inputs[3];
    wire early   = inputs[2];
    wire higher  = inputs[1];
    wire sleep   = inputs[0];

    // ==============================================================
    // Presets
    // ==============================================================

    // The presets become the reset values of the register block, with
    // both force bits set in CTRL, so the sequencer takes its forced start
    // with both offsets from DAC_OFFSET as soon as RST_N is released.
    localparam int CTRL = 12 + 2 * LMS_ENABLE + 1;

    // Reset values skip the range checks of a register write
    initial begin
        if (NINT < 16 || NINT > 19)
            $fatal(1, "wake_top: NINT = %0d is outside 16 to 19", NINT);
        if (FRAC_M < 1 || FRAC_M > 255 || FRAC_K < 0 || FRAC_K >= FRAC_M)
            $fatal(1, "wake_top: K/M = %0d/%0d needs 0 <= K < M <= 255", FRAC_K, FRAC_M);
        if (DTC_GAIN < 0 || DTC_GAIN > 65535)
            $fatal(1, "wake_top: DTC_GAIN = %0d is outside 16 bits", DTC_GAIN);
        if (BAND < 0 || BAND > 15 || ICP < 0 || ICP > 31)
            $fatal(1, "wake_top: BAND = %0d or ICP = %0d is out of range", BAND, ICP);
        if (TRIM < 0 || TRIM > 127 || VCODE < 0 || VCODE > 1023)
            $fatal(1, "wake_top: TRIM = %0d or VCODE = %0d is out of range", TRIM, VCODE);
        if (CMP_OFFSET < -63 || CMP_OFFSET > 62 || CMP_OFFSET + DRIVE_OFFSET < -63
            || CMP_OFFSET + DRIVE_OFFSET > 62)
            $fatal(1, "wake_top: offsets %0d and %0d are beyond the searches' reach", CMP_OFFSET,
                   DRIVE_OFFSET);
        if (LMS_ENABLE != 0 && LMS_ENABLE != 1)
            $fatal(1, "wake_top: LMS_ENABLE = %0d is neither 0 nor 1", LMS_ENABLE);
    end

    // ==============================================================
    // Logic
    // ==============================================================

    wire [15:0] reg_rdata;
    wire        lock;
    wire [3:0]  band;
    wire [3:0]  mmd_p;
    wire        mmd_rst;
    wire [7:0]  dtc_code;
    wire [3:0]  icp;
    wire        icp_low;
    wire [6:0]  trim;
    wire [9:0]  vcode;
    wire        dac_en;
    wire        dac_preset;
    wire        dac_strong;
    wire        dac_hold;
    wire        cmp_en;
    wire        cmp_zero;
    wire        bias_en;
    wire        ring_en;
    wire        cp_en;
    wire        dtc_en;

    // GAIN_RESET also sets the gain of the LMS itself, as in loop_top
    atiwakeclock_logic #(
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
        .P_LATENCY           (P_LATENCY),
        .GAIN_RESET          (DTC_GAIN),
        .CTRL_RESET          (CTRL),
        .NINT_RESET          (NINT),
        .FRAC_K_RESET        (FRAC_K),
        .FRAC_M_RESET        (FRAC_M),
        .BAND_RESET          (BAND),
        .ICP_RESET           (ICP),
        .TRIM_RESET          (TRIM),
        .VCODE_RESET         (VCODE),
        .CMP_OFFSET_RESET    (CMP_OFFSET),
        .DRIVE_OFFSET_RESET  (DRIVE_OFFSET)
    ) logic_top (
        .ref_clk    (ref_clk),
        .div_clk    (div_clk),
        .rst_n      (rst_n),
        .sleep      (sleep),
        .early      (early),
        .higher     (higher),
        .reg_addr   (4'd0),
        .reg_wdata  (16'd0),
        .reg_we     (1'b0),
        .reg_rdata  (reg_rdata),
        .lock       (lock),
        .band       (band),
        .mmd_p      (mmd_p),
        .mmd_rst    (mmd_rst),
        .dtc_code   (dtc_code),
        .icp        (icp),
        .icp_low    (icp_low),
        .trim       (trim),
        .vcode      (vcode),
        .dac_en     (dac_en),
        .dac_preset (dac_preset),
        .dac_strong (dac_strong),
        .dac_hold   (dac_hold),
        .cmp_en     (cmp_en),
        .cmp_zero   (cmp_zero),
        .bias_en    (bias_en),
        .ring_en    (ring_en),
        .cp_en      (cp_en),
        .dtc_en     (dtc_en)
    );

    // The state is not a port of the top, so it is read from the sequencer
    wire [3:0] state = logic_top.sequencer.state;

    assign loop_lines = {mmd_p, dtc_code, mmd_rst, band, icp, trim, bias_en, ring_en, cp_en, dtc_en};
    assign dac_lines  = {vcode, dac_en, dac_preset, dac_strong, dac_hold, cmp_en, cmp_zero, icp_low, lock,
                         state};

endmodule
