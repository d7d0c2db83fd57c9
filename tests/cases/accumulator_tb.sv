// ------------------------------------------------------------------
// accumulator_tb.sv   self-checking bench of the accumulator
// ------------------------------------------------------------------

`timescale 1ns/1ps

module accumulator_tb;

    parameter int P_LATENCY = 0;

    logic        div = 1'b0;
    logic        rst_n;
    logic [4:0]  nint = 5'd18;
    logic [7:0]  frac_k = 8'd2;
    logic [7:0]  frac_m = 8'd5;
    logic [15:0] dtc_gain = 16'd9275;
    logic [3:0]  mmd_p;
    logic [7:0]  dtc_code;

    int failures = 0;
    int unknown_outputs = 0;

    accumulator #(.P_LATENCY(P_LATENCY)) dut (
        .div(div), .rst_n(rst_n), .nint(nint), .frac_k(frac_k), .frac_m(frac_m),
        .dtc_gain(dtc_gain), .mmd_p(mmd_p), .dtc_code(dtc_code)
    );

    // Checks
    task automatic expect_known(string where);
        if ((^{mmd_p, dtc_code}) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output %s: P %b code %b", where, mmd_p, dtc_code);
        end
    endtask

    task automatic expect_equal(string what, int got, int want, int cycle);
        if (got !== want) begin
            failures++;
            if (failures < 20)
                $display("%s cycle %0d: got %0d, want %0d (N %0d K %0d M %0d gain %0d)",
                         what, cycle, got, want, nint, frac_k, frac_m, dtc_gain);
        end
    endtask

    function automatic int saturated_code(longint residue, longint gain);
        longint code = (residue * gain) >>> 8;
        return (code > 255) ? 255 : int'(code);
    endfunction

    // One run
    // The bench plays the divider: it samples P half a cycle after each
    // rising edge and applies it P_LATENCY cycles later. From the VCO count
    // it derives how early each edge comes, and that residue must be what the
    // DTC code holds when the edge arrives.
    task automatic run(input int n, input int k, input int m, input int gain, input int cycles);
        int     ratio_queue [$];
        longint vco_count = 0;
        longint residue;
        bit     valid;
        int     ratio;

        nint = 5'(n); frac_k = 8'(k); frac_m = 8'(m); dtc_gain = 16'(gain);
        valid = (m != 0) && (k < m);

        rst_n = 1'b0;
        div   = 1'b0;
        #3;
        expect_known("in reset");
        expect_equal("P in reset", mmd_p, (n < 16) ? 0 : n - 16, -1);
        expect_equal("code in reset", dtc_code, 0, -1);
        for (int stage = 0; stage < P_LATENCY; stage++)
            ratio_queue.push_back(16 + mmd_p);
        rst_n = 1'b1;
        #2;

        for (int cycle = 0; cycle < cycles; cycle++) begin
            div = 1'b1;
            #5;
            expect_known("after rising edge");
            ratio_queue.push_back(16 + mmd_p);
            ratio = ratio_queue.pop_front();
            div = 1'b0;
            #5;
            expect_known("after falling edge");

            // Cycles that ran before the first P arrived
            if (cycle < P_LATENCY) begin
                expect_equal("ratio before first P", ratio, (n < 16) ? 16 : n, cycle);
                expect_equal("DTC code before first P", dtc_code, 0, cycle);
                continue;
            end
            vco_count += ratio;

            // Early edge residue, in counts of 1/M of a VCO period
            if (valid) begin
                residue = longint'(cycle + 1 - P_LATENCY) * (n * m + k) - vco_count * m;
                if (residue < 0 || residue >= m) begin
                    failures++;
                    $display("residue %0d out of range at cycle %0d (N %0d K %0d M %0d)", residue, cycle, n, k, m);
                end
                expect_equal("DTC code", dtc_code, saturated_code(residue, gain), cycle);
            end else begin
                expect_equal("ratio", ratio, n, cycle);
                expect_equal("DTC code", dtc_code, 0, cycle);
            end
        end

        // Mean ratio over the run
        if (valid && ((cycles - P_LATENCY) % m == 0))
            expect_equal("VCO count", int'(vco_count), (cycles - P_LATENCY) / m * (n * m + k), cycles);
    endtask

    // Reset leaves X so that its first assertion is a falling edge
    initial begin
        rst_n = 1'b0;
        #1;
        expect_known("before any edge");

        // Fractions in range
        run(18,   2,   5,  9275, 100 + P_LATENCY);
        run(18,   1,  64,  9275, 256 + P_LATENCY);
        run(16,   0,   1,  9275,  20 + P_LATENCY);
        run(19, 254, 255,  9275, 510 + P_LATENCY);
        run(17,   3,   7,     0,  70 + P_LATENCY);
        run(19,   1,   2,   256,  20 + P_LATENCY);
        run(19, 200, 201, 65535, 201 + P_LATENCY);
        run(16,   1, 255,  1000, 255 + P_LATENCY);

        // Fractions out of range
        run(18,   0,   0,  9275,   20);
        run(18,   5,   5,  9275,   20);
        run(18, 200,   3,  9275,   20);

        // Reset in mid-cycle
        run(18, 2, 5, 9275, 7);
        div = 1'b1;
        #1;
        rst_n = 1'b0;
        #0.1;
        expect_known("reset during DIV high");
        expect_equal("P after async reset", mmd_p, 2, -1);
        expect_equal("code after async reset", dtc_code, 0, -1);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
