// ------------------------------------------------------------------
// settle_logic.sv   logic and phase divider of the settling run
// ------------------------------------------------------------------

`timescale 1fs/1fs

// Logic top
// One vector each way, most significant bit first on the d_cosim line:
// inputs {FALL_DUE, DIV, RST_N} and outputs {RISE_AT[12:0], D[7:0]}.
// The accumulator is clocked by the analog DIV, as in the transistor loop.
module settle_logic #(
    parameter int NINT     = 18,
    parameter int FRAC_K   = 2,
    parameter int FRAC_M   = 5,
    parameter int DTC_GAIN = 9275,
    parameter int FIRST    = 20
) (
    input  wire [2:0]  inputs,
    output wire [20:0] outputs
);

    wire        fall_due = inputs[2];
    wire        div      = inputs[1];
    wire        rst_n    = inputs[0];
    wire [3:0]  mmd_p;
    wire [7:0]  dtc_code;
    wire [12:0] rise_at;

    accumulator #(.P_LATENCY(0)) accumulator (
        .div       (div),
        .rst_n     (rst_n),
        .nint      (5'(NINT)),
        .frac_k    (8'(FRAC_K)),
        .frac_m    (8'(FRAC_M)),
        .dtc_gain  (16'(DTC_GAIN)),
        .jump      (1'b0),
        .jump_size (13'd0),
        .jump_ok   (),
        .mmd_p     (mmd_p),
        .dtc_code  (dtc_code)
    );

    phase_divider #(.FIRST(FIRST)) divider (
        .fall_due (fall_due),
        .rst_n    (rst_n),
        .p        (mmd_p),
        .rise_at  (rise_at)
    );

    assign outputs = {rise_at, dtc_code};

endmodule

// Phase divider
// The oscillator's phase is an analog node in VCO cycles, and DIV is high
// while that phase is past RISE_AT, so the rising edge is timed by the
// analog solver and never by this logic. FALL_DUE rises 8 cycles after
// the rise, when P of the new cycle has long settled, and moving RISE_AT
// on by 16 + P then takes DIV low.
module phase_divider #(
    parameter int FIRST = 20
) (
    input  wire        fall_due,
    input  wire        rst_n,
    input  wire [3:0]  p,
    output logic [12:0] rise_at
);

    always_ff @(posedge fall_due or negedge rst_n) begin
        if (!rst_n)
            rise_at <= 13'(FIRST);
        else
            rise_at <= rise_at + 13'd16 + 13'(p);
    end

    // Past 8191 cycles the count would wrap
    always @(posedge fall_due)
        if (rst_n && rise_at > 13'd8150)
            $fatal(1, "phase_divider: count near its 13-bit limit");

endmodule
