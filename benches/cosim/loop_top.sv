// ------------------------------------------------------------------
// loop_top.sv   whole logic with forced presets for co-simulation
// ------------------------------------------------------------------

`timescale 1fs/1fs

// Logic top
// One vector each way, most significant bit first on the d_cosim line:
// inputs {REF, DIV, RST_N, EARLY, HIGHER, SLEEP} and outputs {P[3:0],
// D[7:0], MMD_RST, B[3:0], C[3:0], T[6:0], BIAS_EN, RING_EN, CP_EN, DTC_EN}.
// The Icarus shim of d_cosim passes at most 32 bits a port, so the DAC
// code, the DAC and comparator lines and LOCK stay inside. The pump's
// low range has no bit in the vector either, so the decks tie CP_LOW low
// and ICP keeps to the high range.
module loop_top #(
    // Presets
    parameter int NINT       = 18,
    parameter int FRAC_K     = 2,
    parameter int FRAC_M     = 5,
    parameter int DTC_GAIN   = 9275,
    parameter int BAND       = 8,
    parameter int ICP        = 5,
    parameter int TRIM       = 64,
    parameter int VCODE      = 512,
    parameter int LMS_ENABLE = 1,

    // Start timing in REF cycles
    parameter int BIAS_CYCLES         = 50,
    parameter int DRIVE_START_CYCLES  = 16,
    parameter int PRESET_CYCLES       = 25,
    parameter int DRIVE_SETTLE_CYCLES = 550,
    parameter int PHASE_LOCK_CYCLES   = 375,
    parameter int DAC_STEP_CYCLES     = 6,
    parameter int DAC_SETTLE_CYCLES   = 16,
    parameter int P_LATENCY           = 0
) (
    input  wire [5:0]  inputs,
    output wire [31:0] outputs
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

    // The presets become the reset values of the register block, with both
    // force bits set in CTRL, so the sequencer takes its forced start as
    // soon as RST_N is released and the register bus stays idle. The top
    // passes on only three of these reset values, and a defparam overrides
    // its assignment. Verilator refuses a defparam two levels down, so this
    // top runs in Icarus only.
    localparam logic [1:0] FORCE_BOTH = 2'b11;

    defparam logic_top.registers.CTRL_RESET   = {FORCE_BOTH, 1'(LMS_ENABLE), 1'b1};
    defparam logic_top.registers.NINT_RESET   = NINT;
    defparam logic_top.registers.FRAC_K_RESET = FRAC_K;
    defparam logic_top.registers.FRAC_M_RESET = FRAC_M;
    defparam logic_top.registers.BAND_RESET   = BAND;
    defparam logic_top.registers.ICP_RESET    = ICP;
    defparam logic_top.registers.TRIM_RESET   = TRIM;
    defparam logic_top.registers.GAIN_RESET   = DTC_GAIN;
    defparam logic_top.registers.VCODE_RESET  = VCODE;

    // Reset values skip the range checks of a register write
    initial begin
        if (NINT < 16 || NINT > 19)
            $fatal(1, "loop_top: NINT = %0d is outside 16 to 19", NINT);
        if (FRAC_M < 1 || FRAC_M > 255 || FRAC_K < 0 || FRAC_K >= FRAC_M)
            $fatal(1, "loop_top: K/M = %0d/%0d needs 0 <= K < M <= 255", FRAC_K, FRAC_M);
        if (DTC_GAIN < 0 || DTC_GAIN > 65535)
            $fatal(1, "loop_top: DTC_GAIN = %0d is outside 16 bits", DTC_GAIN);
        if (BAND < 0 || BAND > 15 || ICP < 0 || ICP > 15)
            $fatal(1, "loop_top: BAND = %0d or ICP = %0d is outside 0 to 15 (high range only)", BAND, ICP);
        if (TRIM < 0 || TRIM > 127 || VCODE < 0 || VCODE > 1023)
            $fatal(1, "loop_top: TRIM = %0d or VCODE = %0d is out of range", TRIM, VCODE);
        if (LMS_ENABLE != 0 && LMS_ENABLE != 1)
            $fatal(1, "loop_top: LMS_ENABLE = %0d is neither 0 nor 1", LMS_ENABLE);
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

    // GAIN_RESET also sets the gain of the LMS itself. The DIV domain leaves
    // reset on the second DIV edge after the MMD starts and takes the loaded
    // gain two edges later, so the first codes would otherwise be formed
    // with the reset gain of the product.
    atiwakeclock_logic #(
        .BIAS_CYCLES         (BIAS_CYCLES),
        .DRIVE_START_CYCLES  (DRIVE_START_CYCLES),
        .PRESET_CYCLES       (PRESET_CYCLES),
        .DRIVE_SETTLE_CYCLES (DRIVE_SETTLE_CYCLES),
        .PHASE_LOCK_CYCLES   (PHASE_LOCK_CYCLES),
        .DAC_STEP_CYCLES     (DAC_STEP_CYCLES),
        .DAC_SETTLE_CYCLES   (DAC_SETTLE_CYCLES),
        .GAIN_RESET          (DTC_GAIN),
        .P_LATENCY           (P_LATENCY)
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

    assign outputs = {mmd_p, dtc_code, mmd_rst, band, icp, trim, bias_en, ring_en, cp_en, dtc_en};

    always @(icp_low)
        if (icp_low === 1'b1)
            $fatal(1, "loop_top: the logic chose the pump's low range, which the output vector can't carry");

endmodule
