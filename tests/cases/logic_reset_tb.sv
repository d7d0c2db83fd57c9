// ------------------------------------------------------------------
// logic_reset_tb.sv   reset test of atiwakeclock_logic
// ------------------------------------------------------------------

`timescale 1ns/1ps

module logic_reset_tb;

    // ==============================================================
    // Device under test
    // ==============================================================

    logic        ref_clk;
    logic        div_clk;
    logic        rst_n;
    logic        sleep;
    logic        early;
    logic        higher;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_we;

    logic [15:0] reg_rdata;
    logic        lock;
    logic [3:0]  band;
    logic [3:0]  mmd_p;
    logic        mmd_rst;
    logic [7:0]  dtc_code;
    logic [3:0]  icp;
    logic        icp_low;
    logic [6:0]  trim;
    logic [9:0]  vcode;
    logic        dac_en;
    logic        dac_preset;
    logic        dac_strong;
    logic        dac_hold;
    logic        cmp_en;
    logic        cmp_zero;
    logic        bias_en;
    logic        ring_en;
    logic        cp_en;
    logic        dtc_en;

    atiwakeclock_logic dut (
        .ref_clk    (ref_clk),
        .div_clk    (div_clk),
        .rst_n      (rst_n),
        .sleep      (sleep),
        .early      (early),
        .higher     (higher),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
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

    localparam int OUTPUT_BITS = 16 + 1 + 4 + 4 + 1 + 8 + 4 + 1 + 7 + 10 + 10;

    logic [OUTPUT_BITS-1:0] outputs;

    assign outputs = {reg_rdata, lock, band, mmd_p, mmd_rst, dtc_code, icp, icp_low, trim, vcode,
                      dac_en, dac_preset, dac_strong, dac_hold, cmp_en, cmp_zero,
                      bias_en, ring_en, cp_en, dtc_en};

    // ==============================================================
    // Clocks
    // ==============================================================

    // REF at 4 ns and DIV at 4.3 ns, so that the two domains drift
    // against each other while the clocks run.
    logic running;
    logic level;

    always begin
        #2.0;
        if (running)
            ref_clk = !ref_clk;
    end

    always begin
        #2.15;
        if (running)
            div_clk = !div_clk;
    end

    // ==============================================================
    // Checks
    // ==============================================================

    int unknown_outputs;

    task automatic check(input string label);
        int found;
        found = 0;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                found++;
        if (found != 0)
            $display("%s: %0d unknown output bits (%b)", label, found, outputs);
        unknown_outputs += found;
    endtask

    task automatic drive_inputs(input logic value);
        sleep     = value;
        early     = value;
        higher    = value;
        reg_addr  = {4{value}};
        reg_wdata = {16{value}};
        reg_we    = value;
    endtask

    // ==============================================================
    // Cases
    // ==============================================================

    // rst_n starts at X and is then driven low, so that every case begins
    // with a falling edge on the asynchronous reset.
    logic levels [0:2];

    initial begin
        levels[0] = 1'bx;
        levels[1] = 1'b0;
        levels[2] = 1'b1;

        unknown_outputs = 0;
        running         = 1'b0;
        rst_n           = 1'bx;
        ref_clk         = 1'bx;
        div_clk         = 1'bx;
        drive_inputs(1'bx);

        for (int level_index = 0; level_index < 3; level_index++) begin
            for (int clocks_run = 0; clocks_run < 2; clocks_run++) begin
                level = levels[level_index];

                // Reset with every input at the level
                running = 1'b0;
                rst_n   = 1'bx;
                ref_clk = level;
                div_clk = level;
                drive_inputs(level);
                #1;
                rst_n = 1'b0;
                #10;
                check($sformatf("level %b, reset, clocks stopped", level));

                // Clocks under reset
                if (clocks_run != 0) begin
                    ref_clk = 1'b0;
                    div_clk = 1'b0;
                    running = 1'b1;
                    #200;
                    check($sformatf("level %b, reset, clocks running", level));
                end

                // Release with defined inputs
                if (level_index != 0) begin
                    if (clocks_run == 0) begin
                        rst_n = 1'b1;
                        #40;
                        check($sformatf("level %b, released, clocks stopped", level));
                    end else begin
                        #1;
                        rst_n = 1'b1;
                        #4000;
                        check($sformatf("level %b, released, clocks running", level));
                        running = 1'b0;
                        #10;
                        check($sformatf("level %b, released, clocks stopped after running", level));
                    end
                end
            end
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
