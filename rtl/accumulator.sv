// ------------------------------------------------------------------
// accumulator.sv   fractional-N accumulator, MMD code and DTC code
// ------------------------------------------------------------------

module accumulator #(
    parameter int P_LATENCY = 0
) (
    input  logic        div,
    input  logic        rst_n,
    input  logic [4:0]  nint,
    input  logic [7:0]  frac_k,
    input  logic [7:0]  frac_m,
    input  logic [15:0] dtc_gain,
    output logic [3:0]  mmd_p,
    output logic [7:0]  dtc_code
);

    // Fraction check
    // M = 0 or K >= M holds the accumulator at zero, so the divider runs plain
    // N and the DTC code stays at zero instead of wrapping out of range.
    logic       fraction_valid;
    logic [8:0] sum;
    logic       carry;
    logic [7:0] acc, acc_next;

    assign fraction_valid = (frac_m != 8'd0) && (frac_k < frac_m);
    assign sum            = {1'b0, acc} + {1'b0, frac_k};
    assign carry          = fraction_valid && (sum >= {1'b0, frac_m});

    always_comb begin
        if (!fraction_valid)
            acc_next = 8'd0;
        else if (carry)
            acc_next = 8'(sum - {1'b0, frac_m});
        else
            acc_next = sum[7:0];
    end

    // Divider code
    // P is formed from the registered carry so that it reads nint - 16 in
    // reset. nint below 16 is taken as 16, and 31 plus a carry gives P = 15.
    logic       carry_q;
    logic [4:0] p_base;
    logic [4:0] p_sum;

    assign p_base = (nint < 5'd16) ? 5'd0 : nint - 5'd16;
    assign p_sum  = p_base + {4'd0, carry_q};
    assign mmd_p  = (p_sum > 5'd15) ? 4'd15 : p_sum[3:0];

    // Residue to DTC code
    logic [23:0] product;
    logic [7:0]  code_next;

    assign product   = acc_next * dtc_gain;
    assign code_next = (product[23:16] != 8'd0) ? 8'd255 : product[15:8];

    // Rising edge of DIV
    // The accumulator runs P_LATENCY steps ahead of the edges. P leaves at once
    // for the divider, and the DTC code waits in the pipe until the cycle whose
    // ending edge it corrects.
    logic [7:0] code_pipe [0:P_LATENCY];

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            acc     <= 8'd0;
            carry_q <= 1'b0;
            for (int stage = 0; stage <= P_LATENCY; stage++)
                code_pipe[stage] <= 8'd0;
        end else begin
            acc          <= acc_next;
            carry_q      <= carry;
            code_pipe[0] <= code_next;
            for (int stage = 1; stage <= P_LATENCY; stage++)
                code_pipe[stage] <= code_pipe[stage - 1];
        end
    end

    // Falling edge of DIV
    // The code is loaded only after the rising edge has left the DTC.
    always_ff @(negedge div or negedge rst_n) begin
        if (!rst_n)
            dtc_code <= 8'd0;
        else
            dtc_code <= code_pipe[P_LATENCY];
    end

endmodule
