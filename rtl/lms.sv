// ------------------------------------------------------------------
// lms.sv   DTC gain LMS, lock-test dither, BBPD sampling
// ------------------------------------------------------------------

module lms #(
    parameter int PEDESTAL_CODE  = 7,
    parameter int DITHER_FS      = 6000,
    parameter int REF_PERIOD_FS  = 4000000,
    parameter int TEST_CYCLES    = 32,
    parameter int TEST_MATCHES   = 28,
    parameter int LONG_WINDOWS   = 16,
    parameter int SETTLE_WINDOW  = 64,
    parameter int SETTLE_NET     = 16,
    parameter int SNAPSHOT_EVERY = 8,
    parameter int GAIN_RESET     = 9275
) (
    input  logic        div_clk,
    input  logic        div_rst_n,

    // From the REF domain
    input  logic        early_fall,
    input  logic        run,
    input  logic [3:0]  step_shift,
    input  logic [4:0]  nint,
    input  logic [7:0]  frac_k,
    input  logic [7:0]  frac_m,
    input  logic        load_toggle,
    input  logic [15:0] load_value,
    input  logic [1:0]  test_request,
    input  logic        test_long,
    input  logic        probe,

    // Accumulator
    input  logic [7:0]  residue_code,
    output logic [15:0] dtc_gain,
    output logic [7:0]  dtc_code,

    // To the REF domain
    output logic [15:0] gain_snapshot,
    output logic        snapshot_toggle,
    output logic        settled,
    output logic        at_limit,
    output logic [1:0]  test_echo,
    output logic        test_pass
);

    // ==============================================================
    // Crossings from REF
    // ==============================================================

    // early_fall is launched on the falling REF edge, half a period away
    // from the DIV rising edge in lock, so the first flop sees a clean
    // setup and hold there. Out of lock the second flop resolves it.
    logic       early_div;
    logic       run_div;
    logic       load_div;
    logic [1:0] test_div;

    sync_bit early_sync (.clk(div_clk), .rst_n(div_rst_n), .d(early_fall),  .q(early_div));
    sync_bit run_sync   (.clk(div_clk), .rst_n(div_rst_n), .d(run),         .q(run_div));
    sync_bit load_sync  (.clk(div_clk), .rst_n(div_rst_n), .d(load_toggle), .q(load_div));
    sync_bit test_sync0 (.clk(div_clk), .rst_n(div_rst_n), .d(test_request[0]), .q(test_div[0]));
    sync_bit test_sync1 (.clk(div_clk), .rst_n(div_rst_n), .d(test_request[1]), .q(test_div[1]));

    // ==============================================================
    // Residue sign
    // ==============================================================

    // The code is compared with the code of the mean residue (M - 1) / 2.
    // A difference of one half code counts as zero to absorb the floor of
    // the product, and M = 1 then gives no update at all.
    logic [23:0] mean_product;
    logic [15:0] mean_twice;
    logic [16:0] code_twice;
    logic        residue_high;
    logic        residue_low;

    assign mean_product = (frac_m == 8'd0) ? 24'd0 : (24'(frac_m) - 24'd1) * 24'(dtc_gain);
    assign mean_twice   = mean_product[23:8];
    assign code_twice   = {8'd0, residue_code, 1'b0};
    assign residue_high = code_twice > {1'b0, mean_twice} + 17'd1;
    assign residue_low  = code_twice + 17'd1 < {1'b0, mean_twice};

    // ==============================================================
    // Dither for the lock test
    // ==============================================================

    // Dither size
    // One DTC code is Tref 256 / (M N gain), so DITHER_FS takes
    // DITHER_FS M N gain / (256 Tref) codes. M N is M NINT + K. The product
    // is formed in two registered steps, as the gain changes slowly, and the
    // result is rounded and held within 1 to PEDESTAL_CODE codes (at most 7).
    localparam int SCALE_SHIFT  = 18;
    localparam int SCALE_DROP   = 12;
    localparam int DITHER_SCALE = int'(real'(DITHER_FS) * 2.0 ** (SCALE_SHIFT + SCALE_DROP - 8)
                                       / real'(REF_PERIOD_FS));
    localparam int SCALE_BITS   = $clog2(DITHER_SCALE + 1);
    localparam int PRODUCT_BITS = 17 + SCALE_BITS;

    logic [7:0]              modulus;
    logic [12:0]             ratio_mn;
    logic [28:0]             gain_mn;
    logic [PRODUCT_BITS-1:0] dither_product;
    logic [PRODUCT_BITS-1:0] dither_rounded;
    logic [2:0]              dither_code;

    assign modulus        = (frac_m == 8'd0) ? 8'd1 : frac_m;
    assign dither_rounded = (dither_product + PRODUCT_BITS'(1 << (SCALE_SHIFT - 1))) >> SCALE_SHIFT;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            ratio_mn       <= '0;
            gain_mn        <= '0;
            dither_product <= '0;
        end else begin
            ratio_mn       <= {5'd0, modulus} * {8'd0, nint} + ((frac_k < frac_m) ? {5'd0, frac_k} : 13'd0);
            gain_mn        <= {13'd0, dtc_gain} * {16'd0, ratio_mn};
            dither_product <= PRODUCT_BITS'(gain_mn[28:SCALE_DROP]) * PRODUCT_BITS'(DITHER_SCALE);
        end
    end

    always_comb begin
        if (dither_rounded == '0)
            dither_code = 3'd1;
        else if (dither_rounded > PRODUCT_BITS'(PEDESTAL_CODE))
            dither_code = 3'(PEDESTAL_CODE);
        else
            dither_code = 3'(dither_rounded);
    end

    // Half a VCO period in codes, M gain / 512, for the probe edge of the
    // phase walk
    logic [23:0] period_product;
    logic [7:0]  half_period;
    logic [7:0]  half_period_held;
    logic        probe_on;

    assign period_product = {16'd0, modulus} * {8'd0, dtc_gain};

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n)
            half_period <= 8'd0;
        else
            half_period <= (period_product[23:9] > 15'd255) ? 8'd255 : period_product[16:9];
    end

    // Dither sign from a 15-bit LFSR, independent of the residue
    logic [14:0] lfsr;
    logic        dither_active;
    logic        dither_on;
    logic        dither_positive;
    logic [2:0]  dither_held;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n)
            lfsr <= 15'd1;
        else
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
    end

    // Offset joins the code on the falling edge, as the residue code does
    always_ff @(negedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            dither_on        <= 1'b0;
            dither_positive  <= 1'b0;
            dither_held      <= 3'd1;
            probe_on         <= 1'b0;
            half_period_held <= 8'd0;
        end else begin
            dither_on        <= dither_active;
            dither_positive  <= lfsr[0];
            dither_held      <= dither_code;
            probe_on         <= probe;
            half_period_held <= half_period;
        end
    end

    // DTC code
    // The code carries a fixed pedestal of PEDESTAL_CODE so that the dither
    // can go both ways at residue 0. The pedestal does not follow the dither
    // size, because each change of it would be a phase step. The sum is
    // combinational after falling-edge flops and settles while DIV is low,
    // well before the next rising edge.
    logic [8:0] code_sum;

    always_comb begin
        if (probe_on)
            code_sum = {1'b0, residue_code} + 9'(PEDESTAL_CODE) + {1'b0, half_period_held};
        else if (!dither_on)
            code_sum = {1'b0, residue_code} + 9'(PEDESTAL_CODE);
        else if (dither_positive)
            code_sum = {1'b0, residue_code} + 9'(PEDESTAL_CODE) + {6'd0, dither_held};
        else
            code_sum = {1'b0, residue_code} + 9'(PEDESTAL_CODE) - {6'd0, dither_held};
    end

    assign dtc_code = code_sum[8] ? 8'd255 : code_sum[7:0];

    // ==============================================================
    // Decision pipe
    // ==============================================================

    // The decision on the edge that a code corrects reaches early_div three
    // rising edges later: REF samples it, the falling REF edge launches it,
    // and two DIV flops take it in.
    localparam int DITHERED = 3;
    localparam int POSITIVE = 2;
    localparam int HIGH     = 1;
    localparam int LOW      = 0;

    logic [3:0] pipe [0:2];
    logic [3:0] decided;

    assign decided = pipe[2];

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            for (int stage = 0; stage < 3; stage++)
                pipe[stage] <= 4'd0;
        end else begin
            pipe[0] <= {dither_on, dither_positive, residue_high, residue_low};
            pipe[1] <= pipe[0];
            pipe[2] <= pipe[1];
        end
    end

    // ==============================================================
    // Lock test result
    // ==============================================================

    // A test dithers until the last TEST_CYCLES dithered edges hold at
    // least TEST_MATCHES matches, or until its edge limit. A retest in lock
    // is one window. A test during acquisition may slide over LONG_WINDOWS
    // windows, so it passes as soon as the loop has settled.
    localparam int TEST_BITS  = $clog2(TEST_CYCLES + 1);
    localparam int LIMIT      = TEST_CYCLES * LONG_WINDOWS;
    localparam int LIMIT_BITS = $clog2(LIMIT + 1);

    logic [1:0]             test_seen;
    logic                   long_div;
    logic                   long_test;
    logic                   counting;
    logic [TEST_CYCLES-1:0] history;
    logic [TEST_BITS-1:0]   window_matches;
    logic [TEST_BITS-1:0]   window_filled;
    logic [LIMIT_BITS-1:0]  edges_checked;
    logic                   match;
    logic                   oldest;
    logic                   window_full;
    logic [TEST_BITS-1:0]   matches_next;
    logic                   passed;
    logic                   limit_reached;
    logic                   testing;

    sync_bit long_sync (.clk(div_clk), .rst_n(div_rst_n), .d(test_long), .q(long_div));

    assign match         = early_div == decided[POSITIVE];
    assign window_full   = window_filled == TEST_BITS'(TEST_CYCLES);
    assign oldest        = window_full && history[TEST_CYCLES-1];
    assign matches_next  = window_matches + TEST_BITS'(match) - TEST_BITS'(oldest);
    assign passed        = window_filled >= TEST_BITS'(TEST_CYCLES - 1)
                        && matches_next >= TEST_BITS'(TEST_MATCHES);
    assign limit_reached = (edges_checked == LIMIT_BITS'(TEST_CYCLES - 1) && !long_test)
                        || edges_checked == LIMIT_BITS'(LIMIT - 1);
    assign testing       = dither_active || pipe[0][DITHERED] || pipe[1][DITHERED]
                        || pipe[2][DITHERED];

    // The length flag travels with the request toggle through its own
    // synchroniser, so it is taken at the first decision, some edges later.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            test_seen      <= 2'd0;
            long_test      <= 1'b0;
            dither_active  <= 1'b0;
            counting       <= 1'b0;
            history        <= '0;
            window_matches <= '0;
            window_filled  <= '0;
            edges_checked  <= '0;
            test_echo      <= 2'd0;
            test_pass      <= 1'b0;
        end else if (test_div != test_seen) begin
            test_seen      <= test_div;
            dither_active  <= 1'b1;
            counting       <= 1'b1;
            history        <= '0;
            window_matches <= '0;
            window_filled  <= '0;
            edges_checked  <= '0;
        end else if (counting && decided[DITHERED]) begin
            if (edges_checked == '0)
                long_test <= long_div;
            history        <= {history[TEST_CYCLES-2:0], match};
            window_matches <= matches_next;
            edges_checked  <= edges_checked + 1'b1;
            if (!window_full)
                window_filled <= window_filled + 1'b1;
            if (passed || limit_reached) begin
                counting      <= 1'b0;
                dither_active <= 1'b0;
                test_pass     <= passed;
                test_echo     <= test_seen;
            end
        end
    end

    // ==============================================================
    // Sign-sign update
    // ==============================================================

    // A high residue with EARLY low means the DTC corrected too little.
    // The step is a fixed fraction of the gain, because the gain itself
    // scales with 1/M and a fixed step would be coarse at a long modulus.
    logic        update;
    logic        increase;
    logic [15:0] step_size;
    logic [16:0] gain_up;
    logic [16:0] gain_down;

    assign update    = run_div && !testing && (decided[HIGH] || decided[LOW]);
    assign increase  = decided[HIGH] ? !early_div : early_div;
    assign step_size = ((dtc_gain >> step_shift) == 16'd0) ? 16'd1 : dtc_gain >> step_shift;
    assign gain_up   = {1'b0, dtc_gain} + {1'b0, step_size};
    assign gain_down = {1'b0, dtc_gain} - {1'b0, step_size};

    logic load_seen;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            dtc_gain  <= 16'(GAIN_RESET);
            load_seen <= 1'b0;
        end else if (load_div != load_seen) begin
            load_seen <= load_div;
            dtc_gain  <= load_value;
        end else if (update) begin
            if (increase)
                dtc_gain <= gain_up[16] ? 16'hFFFF : gain_up[15:0];
            else
                dtc_gain <= gain_down[16] ? 16'd0 : gain_down[15:0];
        end
    end

    assign at_limit = (dtc_gain == 16'd0) || (dtc_gain == 16'hFFFF);

    // Settle test
    // Over each window the updates should cancel once the gain sits at its
    // optimum. A window with no update at all (M = 1) also counts as settled.
    // Without noise, sign-sign updates at a long modulus settle into a cycle
    // of two windows whose nets are large and of opposite sign (+-29 at
    // M = 64), so two successive reversals of the net's sign also count.
    localparam int WINDOW_BITS = $clog2(SETTLE_WINDOW);

    logic [WINDOW_BITS-1:0] window_count;
    logic [WINDOW_BITS+1:0] net;
    logic [WINDOW_BITS+1:0] net_magnitude;
    logic                   net_negative;
    logic                   last_negative;
    logic                   reversed;
    logic                   reversal;

    assign net_magnitude = net[WINDOW_BITS+1] ? -net : net;
    assign net_negative  = net[WINDOW_BITS+1];
    assign reversal      = net_negative != last_negative && net != '0;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            window_count  <= '0;
            net           <= '0;
            settled       <= 1'b0;
            last_negative <= 1'b0;
            reversed      <= 1'b0;
        end else if (!run_div) begin
            window_count  <= '0;
            net           <= '0;
            settled       <= 1'b0;
            last_negative <= 1'b0;
            reversed      <= 1'b0;
        end else begin
            window_count <= window_count + 1'b1;
            if (window_count == WINDOW_BITS'(SETTLE_WINDOW - 1)) begin
                settled       <= (net_magnitude <= (WINDOW_BITS+2)'(SETTLE_NET)) || (reversal && reversed);
                reversed      <= reversal;
                last_negative <= net_negative;
                net           <= '0;
            end else if (update) begin
                net <= increase ? net + 1'b1 : net - 1'b1;
            end
        end
    end

    // ==============================================================
    // Gain snapshot for the register read
    // ==============================================================

    // The snapshot stays still for SNAPSHOT_EVERY DIV cycles after each
    // toggle, longer than the REF side takes to see the toggle.
    localparam int SNAPSHOT_BITS = $clog2(SNAPSHOT_EVERY);

    logic [SNAPSHOT_BITS-1:0] snapshot_count;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            snapshot_count  <= '0;
            gain_snapshot   <= 16'(GAIN_RESET);
            snapshot_toggle <= 1'b0;
        end else begin
            snapshot_count <= snapshot_count + 1'b1;
            if (snapshot_count == '0) begin
                gain_snapshot   <= dtc_gain;
                snapshot_toggle <= !snapshot_toggle;
            end
        end
    end

endmodule
