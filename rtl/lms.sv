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
    parameter int GAIN_RESET     = 9275,
    parameter int PERIOD_MIN     = 100,
    parameter int PERIOD_MAX     = 240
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

    // Accumulator
    input  logic [7:0]  residue_code,
    output logic [15:0] dtc_gain,
    output logic [7:0]  dtc_code,

    // To the REF domain
    output logic [15:0] gain_snapshot,
    output logic        snapshot_toggle,
    output logic        settled,
    output logic        at_limit,
    output logic        out_of_window,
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
    // Filtered residue
    // ==============================================================

    // The loop follows the DTC's error below its bandwidth, so EARLY carries
    // the error through 1 / (1 + G) and not the residue itself. At a long
    // fraction period that turns the fraction's tone by 90 degrees or more,
    // and a plain sign-sign correlation goes to zero or drives the gain the
    // wrong way (N = 18 + 1/128 ran away to 527 for 315). The residue code is
    // therefore passed through two one-pole high-passes at about 2.5 and
    // 1.2 MHz, y[n] = a (y[n-1] + x[n] - x[n-1]) with a = 1 - 2^-4 and
    // 1 - 2^-5. Like the loop they give +180 degrees well inside the loop
    // bandwidth and none well above it, and against the loop equations at
    // 3 to 7 MHz bandwidth they stay within 25 degrees of 1 / (1 + G) at
    // every tone of every fraction with M from 2 to 255. They also remove
    // the mean residue. The update is weighted by the filtered value in
    // whole codes (see the update below), so M = 1 moves nothing.
    localparam int FRACTION_BITS = 6;
    localparam int FILTER_BITS   = 18;
    localparam int FIRST_SHIFT   = 4;
    localparam int SECOND_SHIFT  = 5;

    localparam int WEIGHT_BITS   = 9;
    localparam int WEIGHT_MAX    = (1 << WEIGHT_BITS) - 1;

    logic        [7:0]             residue_last;

    logic signed [FILTER_BITS-1:0] first, second;
    logic signed [FILTER_BITS-1:0] first_sum, second_sum;
    logic signed [FILTER_BITS-1:0] first_next, second_next;
    logic signed [FILTER_BITS-1:0] residue_step;
    logic                          residue_negative;
    logic        [FILTER_BITS-1:0] residue_size;
    logic        [WEIGHT_BITS-1:0] residue_weight;

    assign residue_step = ($signed({{(FILTER_BITS-8){1'b0}}, residue_code})
                           - $signed({{(FILTER_BITS-8){1'b0}}, residue_last})) <<< FRACTION_BITS;
    assign first_sum    = first + residue_step;
    assign first_next   = first_sum - (first_sum >>> FIRST_SHIFT);
    assign second_sum   = second + first_next - first;
    assign second_next  = second_sum - (second_sum >>> SECOND_SHIFT);
    assign residue_negative = second_next[FILTER_BITS-1];
    assign residue_size     = residue_negative ? FILTER_BITS'(-second_next) : FILTER_BITS'(second_next);
    assign residue_weight   = (residue_size[FILTER_BITS-1:FRACTION_BITS] > (FILTER_BITS-FRACTION_BITS)'(WEIGHT_MAX))
                              ? WEIGHT_BITS'(WEIGHT_MAX) : WEIGHT_BITS'(residue_size[FILTER_BITS-1:FRACTION_BITS]);

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            residue_last <= 8'd0;
            first        <= '0;
            second       <= '0;
        end else begin
            residue_last <= residue_code;
            first        <= first_next;
            second       <= second_next;
        end
    end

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

    // Period in codes for the gain window, M gain / 256
    logic [23:0] period_product;

    assign period_product = {16'd0, modulus} * {8'd0, dtc_gain};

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

    // Dither joins the code on the falling edge, as the residue code does
    always_ff @(negedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            dither_on        <= 1'b0;
            dither_positive  <= 1'b0;
            dither_held      <= 3'd1;
        end else begin
            dither_on        <= dither_active;
            dither_positive  <= lfsr[0];
            dither_held      <= dither_code;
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
        if (!dither_on)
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
    localparam int DITHERED   = WEIGHT_BITS + 2;
    localparam int POSITIVE   = WEIGHT_BITS + 1;
    localparam int NEGATIVE   = WEIGHT_BITS;
    localparam int PIPE_BITS  = WEIGHT_BITS + 3;

    logic [PIPE_BITS-1:0]   pipe [0:2];
    logic [PIPE_BITS-1:0]   decided;
    logic [WEIGHT_BITS-1:0] weight;

    assign decided = pipe[2];
    assign weight  = decided[WEIGHT_BITS-1:0];

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            for (int stage = 0; stage < 3; stage++)
                pipe[stage] <= '0;
        end else begin
            pipe[0] <= {dither_on, dither_positive, residue_negative, residue_weight};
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

    // A positive filtered residue with EARLY low means the DTC corrected
    // too little. The step is gain 2^-shift, because the gain itself scales
    // with 1/M, times the filtered residue in codes over 2^WEIGHT_SHIFT.
    // The sign of the filtered residue alone does not serve at a long
    // fraction period. Outside a dead zone of 16 codes three quarters of
    // those signs at N = 18 + 1/128 were positive, so any bias of EARLY (an
    // offset trim still moving, a loop transient) drove the gain by half the
    // updates, and at ff_0v735_m40c a cold start at N = 18 + 254/255 first
    // took the gain from 181 to 156 for 177. The filtered value has no mean
    // over a period, so the weighted sum carries no bias of EARLY. The gain carries FINE_BITS below the DTC's
    // codes, so that the step stays a fraction at a long modulus, where the
    // whole gain is below 512.
    localparam int FINE_BITS    = 8;
    localparam int GAIN_BITS    = 16 + FINE_BITS;
    localparam int WEIGHT_SHIFT = 6;

    logic                             update;
    logic                             increase;
    logic [4:0]                       shift;
    logic [GAIN_BITS-1:0]             gain_fine;
    logic [GAIN_BITS-1:0]             step_base;
    logic [GAIN_BITS+WEIGHT_BITS-1:0] step_weighted;
    logic [GAIN_BITS-1:0]             step_size;
    logic [GAIN_BITS:0]   gain_up;
    logic [GAIN_BITS:0]   gain_down;
    logic                 load_seen;
    logic                 loading;

    assign update        = run_div && !testing && weight != '0;
    assign increase      = decided[NEGATIVE] ? early_div : !early_div;
    assign step_base     = gain_fine >> shift;
    assign step_weighted = (GAIN_BITS+WEIGHT_BITS)'(step_base) * (GAIN_BITS+WEIGHT_BITS)'(weight);
    assign step_size     = (step_weighted[GAIN_BITS+WEIGHT_BITS-1:WEIGHT_SHIFT] == '0) ? GAIN_BITS'(1)
                         : GAIN_BITS'(step_weighted[GAIN_BITS+WEIGHT_BITS-1:WEIGHT_SHIFT]);
    assign gain_up   = {1'b0, gain_fine} + {1'b0, step_size};
    assign gain_down = {1'b0, gain_fine} - {1'b0, step_size};
    assign loading   = load_div != load_seen;
    assign dtc_gain  = gain_fine[GAIN_BITS-1:FINE_BITS];

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            gain_fine <= {16'(GAIN_RESET), FINE_BITS'(0)};
            load_seen <= 1'b0;
        end else if (loading) begin
            load_seen <= load_div;
            gain_fine <= {load_value, FINE_BITS'(0)};
        end else if (update) begin
            if (increase)
                gain_fine <= gain_up[GAIN_BITS] ? '1 : gain_up[GAIN_BITS-1:0];
            else
                gain_fine <= gain_down[GAIN_BITS] ? '0 : gain_down[GAIN_BITS-1:0];
        end
    end

    assign at_limit = (dtc_gain == 16'd0) || (dtc_gain == 16'hFFFF);

    // Settle test
    // Over each window the updates should cancel once the gain sits at its
    // optimum. A window holds whole periods of the fraction, at least
    // SETTLE_WINDOW DIV cycles, because a window that ends part way
    // through a long period weighs some residues more than others and its
    // net is biased. The net may be at most SETTLE_NET / SETTLE_WINDOW of
    // the window's updates, both summed by weight, and a window without
    // updates (M = 1) counts as settled. Near the optimum a long fraction
    // period gives nets that are large and of either sign, because each
    // window's updates come from a few wraps of the residue, so a reversal
    // of the net's sign also counts. Either counts only once the step has
    // reached its finest gear, where one window moves the gain by 2 to 3%
    // at M = 255. Waiting for two successive reversals there held the cold
    // start at N = 16 + 1/255 to 20.9 us.
    localparam int WINDOW_BITS = $clog2(SETTLE_WINDOW + 1);
    localparam int COUNT_BITS  = $clog2((SETTLE_WINDOW + 256) * (WEIGHT_MAX + 1));

    logic [7:0]              period_count;
    logic [WINDOW_BITS-1:0]  window_cycles;
    logic [COUNT_BITS-1:0]   updates_seen;
    logic [COUNT_BITS-1:0]   updates_next;
    logic [COUNT_BITS:0]     net;
    logic [COUNT_BITS:0]     net_next;
    logic [COUNT_BITS-1:0]   net_magnitude;
    logic                    net_negative;
    logic                    last_negative;
    logic                    reversal;
    logic                    balanced;
    logic                    period_end;
    logic                    window_end;
    logic                    finest;
    logic                    fraction_on;

    assign net_next      = !update ? net : increase ? net + (COUNT_BITS+1)'(weight) : net - (COUNT_BITS+1)'(weight);
    assign updates_next  = updates_seen + (update ? COUNT_BITS'(weight) : '0);
    assign net_negative  = net_next[COUNT_BITS];
    assign net_magnitude = net_negative ? COUNT_BITS'(-net_next) : COUNT_BITS'(net_next);
    assign reversal      = net_negative != last_negative && net_next != '0;
    assign balanced      = (COUNT_BITS+8)'(net_magnitude) * (COUNT_BITS+8)'(SETTLE_WINDOW)
                        <= (COUNT_BITS+8)'(updates_next) * (COUNT_BITS+8)'(SETTLE_NET);
    assign period_end    = period_count + 8'd1 >= modulus;
    assign window_end    = period_end && window_cycles >= WINDOW_BITS'(SETTLE_WINDOW - 1);
    assign fraction_on   = frac_m != 8'd0 && frac_k != 8'd0 && frac_k < frac_m;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            period_count  <= 8'd0;
            window_cycles <= '0;
            updates_seen  <= '0;
            net           <= '0;
            settled       <= 1'b0;
            last_negative <= 1'b0;
        end else if (!run_div) begin
            period_count  <= 8'd0;
            window_cycles <= '0;
            updates_seen  <= '0;
            net           <= '0;
            settled       <= 1'b0;
            last_negative <= 1'b0;
        end else begin
            period_count <= period_end ? 8'd0 : period_count + 8'd1;
            if (window_end) begin
                settled       <= (finest || !fraction_on) && (balanced || reversal);
                last_negative <= net_negative;
                window_cycles <= '0;
                updates_seen  <= '0;
                net           <= '0;
            end else begin
                if (window_cycles != WINDOW_BITS'(SETTLE_WINDOW))
                    window_cycles <= window_cycles + 1'b1;
                updates_seen <= updates_next;
                net          <= net_next;
            end
        end
    end

    // Step gear
    // At a long fraction period the loop shows the gain's error mainly after
    // each wrap of the residue, where the weights are largest and all take
    // one sign, so the finest step is one bit finer than LMS_STEP for M of
    // EXTRA_FROM and more. A gain load starts the step GEAR_FAST bits
    // coarser for a fast first approach, and each window whose net reverses
    // or passes the settle test makes it one bit finer. The gear never goes back to a coarser step,
    // because at the slow corner a window one-sided by a gain error of 1%
    // then threw the gain 10% the other way. Wakes and relocks keep the
    // gear.
    localparam int GEAR_FAST  = 3;
    localparam int EXTRA_FROM = 128;

    logic [2:0] extra;
    logic [4:0] shift_fast;
    logic [4:0] shift_fine;

    always_comb begin
        extra = 3'd0;
        for (int level = $clog2(EXTRA_FROM); level < 8; level++)
            if (frac_m >= 8'(1 << level))
                extra = extra + 3'd1;
    end

    assign shift_fine = 5'(step_shift) + 5'(extra);
    assign shift_fast = (shift_fine > 5'(GEAR_FAST)) ? shift_fine - 5'(GEAR_FAST) : 5'd1;
    assign finest     = shift >= shift_fine;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n)
            shift <= 5'd9;
        else if (loading)
            shift <= shift_fast;
        else if (shift > shift_fine)
            shift <= shift_fine;
        else if (shift < shift_fast)
            shift <= shift_fast;
        else if (run_div && window_end && (reversal || balanced) && shift < shift_fine)
            shift <= shift + 5'd1;
    end

    // Gain window
    // The gain in codes a VCO period, gain M / 256, must lie within the span
    // that the DTC's slope allows: 117 to 209 codes over the three corners
    // and every N that the registers take, and 15% either side. Outside it
    // the gain has not converged or cannot cancel the residue, and the
    // sequencer stops in the fail state. Without a fraction the gain is not
    // used and not judged.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n)
            out_of_window <= 1'b0;
        else
            out_of_window <= fraction_on && (period_product[23:8] < 16'(PERIOD_MIN)
                                             || period_product[23:8] > 16'(PERIOD_MAX));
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
