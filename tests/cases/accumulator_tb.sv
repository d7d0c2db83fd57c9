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
    logic        jump = 1'b0;
    logic [12:0] jump_size = 13'd0;
    logic        jump_ok;
    logic [3:0]  mmd_p;
    logic [7:0]  dtc_code;

    int failures = 0;
    int unknown_outputs = 0;

    accumulator #(.P_LATENCY(P_LATENCY)) dut (
        .div(div), .rst_n(rst_n), .nint(nint), .frac_k(frac_k), .frac_m(frac_m),
        .dtc_gain(dtc_gain), .jump(jump), .jump_size(jump_size), .jump_ok(jump_ok),
        .mmd_p(mmd_p), .dtc_code(dtc_code)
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

    // Delay in 1/16 of 1/M of a VCO period
    function automatic int saturated_fine_code(longint delay, longint gain);
        longint code = (delay * gain) >>> 12;
        return (code > 255) ? 255 : int'(code);
    endfunction

    // Jumps: cycle at which each is raised and its size in fine units
    int jump_cycles [$];
    int jump_sizes  [$];

    // One run
    // The bench plays the divider: it samples P half a cycle after each
    // rising edge and applies it P_LATENCY cycles later. From the VCO count
    // it derives how early each edge comes, and that residue must be what the
    // DTC code holds when the edge arrives.
    task automatic run(input int n, input int k, input int m, input int gain, input int cycles);
        int     ratio_queue [$];
        int     taken_queue [$];
        longint vco_count = 0;
        longint residue;
        longint jumped = 0;
        longint delay;
        bit     valid;
        int     ratio;
        int     taken;
        int     next_jump = 0;

        nint = 5'(n); frac_k = 8'(k); frac_m = 8'(m); dtc_gain = 16'(gain);
        valid = (m != 0) && (k < m);

        rst_n = 1'b0;
        div   = 1'b0;
        #3;
        expect_known("in reset");
        expect_equal("P in reset", mmd_p, (n < 16) ? 0 : n - 16, -1);
        expect_equal("code in reset", dtc_code, 0, -1);
        for (int stage = 0; stage < P_LATENCY; stage++) begin
            ratio_queue.push_back(16 + mmd_p);
            taken_queue.push_back(0);
        end
        rst_n = 1'b1;
        #2;

        for (int cycle = 0; cycle < cycles; cycle++) begin
            // A jump is held until the accumulator takes it
            if (!jump && next_jump < jump_cycles.size() && cycle >= jump_cycles[next_jump]) begin
                jump      = 1'b1;
                jump_size = 13'(jump_sizes[next_jump]);
                next_jump++;
            end
            #0.1;
            taken_queue.push_back((jump && jump_ok) ? int'($signed(jump_size)) : 0);
            div = 1'b1;
            #0.1;
            if (jump && taken_queue[$] != 0)
                jump = 1'b0;
            #4.9;
            expect_known("after rising edge");
            ratio_queue.push_back(16 + mmd_p);
            ratio = ratio_queue.pop_front();
            taken = taken_queue.pop_front();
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
            jumped    += taken;
            if (ratio < 16 || ratio > 31) begin
                failures++;
                $display("ratio %0d outside the divider's range at cycle %0d", ratio, cycle);
            end

            // Early edge residue, in counts of 1/M of a VCO period, and with
            // the jumps in fine units
            if (valid && jump_cycles.size() == 0) begin
                residue = longint'(cycle + 1 - P_LATENCY) * (n * m + k) - vco_count * m;
                if (residue < 0 || residue >= m) begin
                    failures++;
                    $display("residue %0d out of range at cycle %0d (N %0d K %0d M %0d)", residue, cycle, n, k, m);
                end
                expect_equal("DTC code", dtc_code, saturated_code(residue, gain), cycle);
            end else if (valid) begin
                delay = 16 * (longint'(cycle + 1 - P_LATENCY) * (n * m + k) - vco_count * m) + jumped;
                if (delay < 0 || delay >= 16 * m) begin
                    failures++;
                    $display("delay %0d out of range at cycle %0d (N %0d K %0d M %0d)", delay, cycle, n, k, m);
                end
                expect_equal("DTC code", dtc_code, saturated_fine_code(delay, gain), cycle);
            end else begin
                expect_equal("ratio", ratio, n, cycle);
                expect_equal("DTC code", dtc_code, 0, cycle);
            end
        end

        if (next_jump != jump_cycles.size() || jump) begin
            failures++;
            $display("%0d of %0d jumps taken (N %0d K %0d M %0d)", next_jump - jump, jump_cycles.size(), n, k, m);
        end
        jump = 1'b0;

        // Mean ratio over the run
        if (valid && jump_cycles.size() == 0 && ((cycles - P_LATENCY) % m == 0))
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

        // Jumps of the fine phase, either way, on every phase of the
        // fraction, so that some borrow, and at P = 0 those must wait
        jump_cycles = '{10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 30, 45};
        jump_sizes  = '{50, -50, 50, -50, 50, -50, 50, -50, 50, -50, 79, -79};
        run(18,   2,   5,  9275,  60 + P_LATENCY);
        jump_cycles = '{5, 6, 7, 8, 9, 10, 11, 12, 13, 14};
        jump_sizes  = '{40, -40, 40, -40, 40, -40, 40, -40, 60, -63};
        run(16,   1,   4,  9275,  50 + P_LATENCY);
        jump_cycles = '{3, 9};
        jump_sizes  = '{8, 5};
        run(19,   0,   1,  9275,  20 + P_LATENCY);
        jump_cycles = '{4, 300};
        jump_sizes  = '{4000, -3000};
        run(17, 254, 255,  9275, 520 + P_LATENCY);
        jump_cycles.delete();
        jump_sizes.delete();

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
