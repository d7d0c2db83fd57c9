// ------------------------------------------------------------------
// loop_logic.sv   DIV-domain logic and divider for co-simulation
// ------------------------------------------------------------------

`timescale 1fs/1fs

// Logic top
// One vector each way, most significant bit first on the d_cosim line:
// inputs {DIV, RST_N} and outputs {P[3:0], D[7:0]}.
module loop_logic #(
    parameter int NINT      = 18,
    parameter int FRAC_K    = 2,
    parameter int FRAC_M    = 5,
    parameter int DTC_GAIN  = 9275,
    parameter int P_LATENCY = 0
) (
    input  wire [1:0]  inputs,
    output wire [11:0] outputs
);

    wire [3:0] mmd_p;
    wire [7:0] dtc_code;

    accumulator #(.P_LATENCY(P_LATENCY)) accumulator (
        .div       (inputs[1]),
        .rst_n     (inputs[0]),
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

    assign outputs = {mmd_p, dtc_code};

endmodule

// Behavioural divider
// Counts VCO rising edges and runs 16 + P of them a cycle. It samples P on
// the SAMPLE_EDGE-th VCO edge of a cycle, which leaves the logic several VCO
// periods to settle P, and uses it in the same cycle (P_LATENCY = 0) or the
// next (1). DIV is high for HIGH_EDGES VCO periods so that the DTC has
// finished with the rising edge before the code changes on the falling one.
// Runs under Verilator, because a second Icarus instance in one ngspice
// process shares the first one's simulator and is refused.
module loop_divider #(
    parameter int P_LATENCY   = 0,
    parameter int RESET_P     = 2,
    parameter int SAMPLE_EDGE = 3,
    parameter int HIGH_EDGES  = 8
) (
    input  wire [5:0] inputs,
    output wire [0:0] outputs
);

    wire       vco   = inputs[5];
    wire       rst_n = inputs[4];
    wire [3:0] p     = inputs[3:0];

    // Start in the reset state. Verilator is two-state, so RST_N is low from
    // time zero with no falling edge, and the asynchronous reset never fires.
    logic [4:0] count      = 5'd0;
    logic [4:0] ratio      = 5'(16 + RESET_P);
    logic [4:0] ratio_next = 5'(16 + RESET_P);
    logic       div        = 1'b0;

    always_ff @(posedge vco or negedge rst_n) begin
        if (!rst_n) begin
            count      <= 5'd0;
            ratio      <= 5'(16 + RESET_P);
            ratio_next <= 5'(16 + RESET_P);
            div        <= 1'b0;
        end else if (count == ratio - 5'd1) begin
            count <= 5'd0;
            div   <= 1'b1;
            if (P_LATENCY != 0)
                ratio <= ratio_next;
        end else begin
            count <= count + 5'd1;
            if (count == 5'(HIGH_EDGES - 1))
                div <= 1'b0;
            if (count == 5'(SAMPLE_EDGE - 1)) begin
                if (P_LATENCY != 0)
                    ratio_next <= 5'd16 + {1'b0, p};
                else
                    ratio <= 5'd16 + {1'b0, p};
            end
        end
    end

    assign outputs = div;

endmodule
