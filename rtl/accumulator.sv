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
    input  logic        jump,
    input  logic [12:0] jump_size,
    output logic        jump_ok,
    output logic [3:0]  mmd_p,
    output logic [7:0]  dtc_code
);

    // Fraction check
    // M = 0 or K >= M holds the accumulator at zero, so the divider runs plain
    // N and the DTC code stays at zero instead of wrapping out of range.
    logic       fraction_valid;
    logic [7:0] acc, acc_next;

    assign fraction_valid = (frac_m != 8'd0) && (frac_k < frac_m);

    // Phase
    // The accumulator carries FINE_BITS below its count of 1/M periods. K
    // adds whole counts, so the fine part only moves with a jump, which
    // shifts every later DDIV edge by jump_size / (2^FINE_BITS M) of a VCO
    // period. A jump of up to one period either way gives a carry of -1 to
    // 2, and a jump that would need P below 0 waits (jump_ok low).
    localparam int FINE_BITS = 4;

    logic        [FINE_BITS-1:0] fine, fine_next;
    logic signed [14:0]          phase_sum;
    logic signed [14:0]          modulus_fine;
    logic signed [2:0]           carry;
    logic signed [14:0]          phase_next;

    assign modulus_fine = 15'(frac_m) <<< FINE_BITS;
    assign phase_sum    = $signed({3'd0, acc, fine}) + ($signed(15'(frac_k)) <<< FINE_BITS)
                        + ((jump && jump_ok) ? 15'($signed(jump_size)) : 15'sd0);

    always_comb begin
        if (!fraction_valid) begin
            carry      = 3'sd0;
            phase_next = 15'sd0;
        end else if (phase_sum < 15'sd0) begin
            carry      = -3'sd1;
            phase_next = phase_sum + modulus_fine;
        end else if (phase_sum >= (modulus_fine <<< 1)) begin
            carry      = 3'sd2;
            phase_next = phase_sum - (modulus_fine <<< 1);
        end else if (phase_sum >= modulus_fine) begin
            carry      = 3'sd1;
            phase_next = phase_sum - modulus_fine;
        end else begin
            carry      = 3'sd0;
            phase_next = phase_sum;
        end
    end

    assign {acc_next, fine_next} = phase_next[FINE_BITS+7:0];

    // Divider code
    // P is formed from the registered carry so that it reads nint - 16 in
    // reset. nint below 16 is taken as 16, and 31 plus a carry gives P = 15.
    logic signed [2:0] carry_q;
    logic        [4:0] p_base;
    logic signed [6:0] p_sum;
    logic signed [6:0] p_jump;

    assign p_base  = (nint < 5'd16) ? 5'd0 : nint - 5'd16;
    assign p_sum   = $signed({2'd0, p_base}) + 7'(carry_q);
    assign mmd_p   = (p_sum > 7'sd15) ? 4'd15 : (p_sum < 7'sd0) ? 4'd0 : p_sum[3:0];

    // Only a jump's own borrow can take P below 0
    assign p_jump  = $signed({2'd0, p_base}) - 7'sd1;
    assign jump_ok = !(p_jump < 7'sd0 && $signed({3'd0, acc, fine}) + ($signed(15'(frac_k)) <<< FINE_BITS)
                                         + 15'($signed(jump_size)) < 15'sd0);

    // Residue to DTC code
    logic [27:0] product;
    logic [7:0]  code_next;

    assign product   = {acc_next, fine_next} * dtc_gain;
    assign code_next = (product[27:20] != 8'd0) ? 8'd255 : product[19:12];

    // Rising edge of DIV
    // The accumulator runs P_LATENCY steps ahead of the edges. P leaves at once
    // for the divider, and the DTC code waits in the pipe until the cycle whose
    // ending edge it corrects.
    logic [7:0] code_pipe [0:P_LATENCY];

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            acc     <= 8'd0;
            fine    <= '0;
            carry_q <= 3'sd0;
            for (int stage = 0; stage <= P_LATENCY; stage++)
                code_pipe[stage] <= 8'd0;
        end else begin
            acc          <= acc_next;
            fine         <= fine_next;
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
