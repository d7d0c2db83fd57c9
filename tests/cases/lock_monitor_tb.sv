// ------------------------------------------------------------------
// lock_monitor_tb.sv   retest trigger and lock-test dither size
// ------------------------------------------------------------------

`timescale 1ns/1ps

module lock_monitor_tb;

    int failures = 0;

    function automatic void check(input string name, input bit pass, input string detail);
        if (!pass) begin
            failures++;
            $display("miss %s: %s", name, detail);
        end
    endfunction

    // ==============================================================
    // Loss monitor
    // ==============================================================

    logic       clk = 1'b0;
    logic       rst_n;
    logic       early;
    logic       monitor;
    logic [1:0] test_request;
    logic       test_long, result_valid, result_pass, loss;

    always #2 clk = ~clk;

    lock_detect lock_detect (
        .clk          (clk),
        .rst_n        (rst_n),
        .early        (early),
        .monitor      (monitor),
        .start_test   (1'b0),
        .count_done   (1'b0),
        .count        (10'd128),
        .test_echo    (2'd0),
        .test_pass    (1'b0),
        .test_request (test_request),
        .test_long    (test_long),
        .result_valid (result_valid),
        .result_pass  (result_pass),
        .loss         (loss)
    );

    // Cycles from a cleared count to the first retest request, with EARLY
    // taken from a repeating pattern of ones in every period; -1 for none
    // within the limit
    task automatic cycles_to_retest(input int ones, input int period, input bit invert, input int limit,
                                    output int taken);
        logic [1:0] request_before;
        rst_n   = 1'b0;
        monitor = 1'b0;
        early   = 1'b0;
        repeat (2) @(negedge clk);
        rst_n   = 1'b1;
        monitor = 1'b1;
        request_before = test_request;
        taken = -1;
        for (int cycle = 0; cycle < limit; cycle++) begin
            early = ((cycle % period) < ones) ^ invert;
            @(negedge clk);
            if (test_request != request_before) begin
                taken = cycle + 1;
                return;
            end
        end
    endtask

    // ==============================================================
    // Dither size
    // ==============================================================

    logic        div_clk = 1'b0;
    logic        div_rst_n;
    logic [4:0]  nint;
    logic [7:0]  frac_k, frac_m;
    logic [15:0] load_value;
    logic        load_toggle = 1'b0;
    logic [15:0] dtc_gain;
    logic [7:0]  dtc_code;

    always #2.1 div_clk = ~div_clk;

    lms lms (
        .div_clk         (div_clk),
        .div_rst_n       (div_rst_n),
        .early_fall      (1'b0),
        .run             (1'b0),
        .step_shift      (4'd9),
        .nint            (nint),
        .frac_k          (frac_k),
        .frac_m          (frac_m),
        .load_toggle     (load_toggle),
        .load_value      (load_value),
        .test_request    (2'd0),
        .test_long       (1'b0),
        .residue_code    (8'd0),
        .dtc_gain        (dtc_gain),
        .dtc_code        (dtc_code),
        .gain_snapshot   (),
        .snapshot_toggle (),
        .settled         (),
        .at_limit        (),
        .test_echo       (),
        .test_pass       ()
    );

    // Dither code for an LSB, from the gain that LSB gives at N + K / M
    task automatic dither_for(input real lsb_ps, input int n, input int k, input int m, output int code);
        real tvco_ps;
        tvco_ps    = 4000.0 / (real'(n) + real'(k) / real'(m));
        nint       = 5'(n);
        frac_k     = 8'(k);
        frac_m     = 8'(m);
        load_value = 16'($rtoi(256.0 * tvco_ps / (real'(m) * lsb_ps) + 0.5));
        load_toggle = !load_toggle;
        repeat (8) @(posedge div_clk);
        code = int'(lms.dither_code);
    endtask

    // ==============================================================
    // Run
    // ==============================================================

    int taken, code;

    initial begin
        div_rst_n = 1'b0;
        nint      = 5'd18;
        frac_k    = 8'd2;
        frac_m    = 8'd5;
        #10 div_rst_n = 1'b1;

        // Runs: 212 equal decisions reach the limit of 144, either sign
        cycles_to_retest(1, 1, 1'b0, 1000, taken);
        check("run_ones", taken >= 206 && taken <= 220, $sformatf("retest after %0d ones", taken));
        cycles_to_retest(1, 1, 1'b1, 1000, taken);
        check("run_zeros", taken >= 206 && taken <= 220, $sformatf("retest after %0d zeros", taken));

        // Balanced or mildly biased decisions never reach it
        cycles_to_retest(1, 2, 1'b0, 20000, taken);
        check("alternating", taken < 0, $sformatf("retest after %0d cycles", taken));
        cycles_to_retest(32, 64, 1'b0, 20000, taken);
        check("half_period_runs", taken < 0, $sformatf("retest after %0d cycles", taken));
        cycles_to_retest(3, 4, 1'b0, 20000, taken);
        check("ones_75", taken < 0, $sformatf("retest after %0d cycles", taken));
        cycles_to_retest(3, 4, 1'b1, 20000, taken);
        check("zeros_75", taken < 0, $sformatf("retest after %0d cycles", taken));

        // 7 of 8 of one sign settles at 192 and does
        cycles_to_retest(7, 8, 1'b0, 20000, taken);
        check("ones_87", taken > 0 && taken < 2000, $sformatf("retest after %0d cycles", taken));
        cycles_to_retest(7, 8, 1'b1, 20000, taken);
        check("zeros_87", taken > 0 && taken < 2000, $sformatf("retest after %0d cycles", taken));

        // About 6 ps at LSBs of 1.20 to 1.80 ps
        dither_for(1.41, 18, 2, 5, code);
        check("dither_tt", code == 4, $sformatf("%0d codes at 1.41 ps", code));
        dither_for(1.80, 18, 2, 5, code);
        check("dither_ss", code == 3, $sformatf("%0d codes at 1.80 ps", code));
        dither_for(1.20, 18, 2, 5, code);
        check("dither_ff", code == 5, $sformatf("%0d codes at 1.20 ps", code));
        dither_for(1.41, 18, 1, 64, code);
        check("dither_long_modulus", code == 4, $sformatf("%0d codes at M = 64", code));
        dither_for(1.41, 16, 1, 4, code);
        check("dither_n16", code == 4, $sformatf("%0d codes at N = 16.25", code));
        dither_for(0.40, 18, 2, 5, code);
        check("dither_limit", code == 7, $sformatf("%0d codes at 0.4 ps", code));
        dither_for(20.0, 18, 2, 5, code);
        check("dither_floor", code == 1, $sformatf("%0d codes at 20 ps", code));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
