// ------------------------------------------------------------------
// sequencer.sv   cold start, lock, standby and wake
// ------------------------------------------------------------------

module sequencer #(
    parameter int BIAS_CYCLES         = 50,
    parameter int DRIVE_START_CYCLES  = 16,
    parameter int PRESET_CYCLES       = 25,
    parameter int DRIVE_SETTLE_CYCLES = 550,
    parameter int BAND_SETTLE_CYCLES  = 8,
    parameter int SEARCH_WINDOW       = 128,
    parameter int PAIR_WINDOW         = 256,
    parameter int GAIN_WINDOW         = 512,
    parameter int GAIN_SETTLE_CYCLES  = 75,
    parameter int GAIN_CODE_LOW       = 300,
    parameter int GAIN_CODE_HIGH      = 720,
    parameter int PUMP_TARGET         = 6746,
    parameter int DTC_FULL_GAIN       = 39680,
    parameter int MID_CODE            = 512,
    parameter int PHASE_LOCK_CYCLES   = 375,
    parameter int TRIM_MIN_CYCLES     = 256,
    parameter int LOCK_TIMEOUT_CYCLES = 16000,
    parameter int WAKE_START_CYCLES   = 20,
    parameter int PUMP_START_CYCLES   = 36,
    parameter int WALK_TIMEOUT_CYCLES = 150,
    parameter int WAKE_LOCK_CYCLES    = 25,
    parameter int WAKE_HOLD_CYCLES    = 2,
    parameter int WAKE_BOOST_CYCLES   = 0,
    parameter int WAKE_TIMEOUT_CYCLES = 1000,
    parameter int SLEEP_TRACK_CYCLES  = 100,
    parameter int BAND_MOVE_LOW       = 322,
    parameter int BAND_MOVE_HIGH      = 702,
    parameter int CHECK_WINDOW        = 128
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sleep,

    // Registers
    input  logic        enable,
    input  logic        lms_enable,
    input  logic        force_band,
    input  logic        force_trims,
    input  logic        ctrl_written,
    input  logic        config_written,
    input  logic [4:0]  nint,
    input  logic [7:0]  frac_k,
    input  logic [7:0]  frac_m,
    input  logic [3:0]  lms_step,
    input  logic [3:0]  band_set,
    input  logic [4:0]  icp_set,
    input  logic [6:0]  trim_set,
    input  logic [15:0] gain_set,
    input  logic [9:0]  vcode_set,

    // Band counter
    input  logic        counter_busy,
    input  logic        counter_done,
    input  logic [9:0]  counter_count,
    output logic        counter_start,
    output logic [9:0]  counter_window,

    // DAC control
    input  logic        dac_done,
    input  logic        dac_fail,
    input  logic        dac_valid,
    input  logic [9:0]  true_code,
    output logic [2:0]  dac_mode,
    output logic [9:0]  preset_code,
    output logic        clear_offsets,
    output logic        load_offsets,
    output logic        invalidate,
    output logic        count_changes,

    // Offset trim and LMS
    input  logic        trim_settled,
    input  logic        trim_at_limit,
    input  logic        lms_settled,
    input  logic        lms_at_limit,
    output logic        trim_run,
    output logic        trim_load,
    output logic [6:0]  trim_load_value,
    output logic        lms_run,
    output logic        gain_load_toggle,
    output logic [15:0] gain_load_value,

    // Divider phase walk
    input  logic        walk_done,
    output logic        walk,

    // Lock detect
    input  logic        test_valid,
    input  logic        test_pass,
    input  logic        loss,
    input  logic        ref_return,
    output logic        start_test,
    output logic        monitor,

    // DIV-domain settings, changed only while the MMD is held in reset
    output logic [4:0]  div_nint,
    output logic [7:0]  div_frac_k,
    output logic [7:0]  div_frac_m,
    output logic [3:0]  div_lms_step,

    // Status
    output logic [3:0]  state,
    output logic        lock,
    output logic        calibrated,
    output logic        search_fail,
    output logic        cal_fail,
    output logic        pump_clamp,
    output logic [4:0]  pump_live,

    // Analog controls
    output logic [3:0]  band,
    output logic [3:0]  icp,
    output logic        icp_low,
    output logic        mmd_rst,
    output logic        dac_en,
    output logic        dac_preset,
    output logic        dac_strong,
    output logic        dac_hold,
    output logic        cmp_zero,
    output logic        bias_en,
    output logic        ring_en,
    output logic        cp_en,
    output logic        dtc_en
);

    // ==============================================================
    // States
    // ==============================================================

    localparam logic [3:0] S_RESET      = 4'd0;
    localparam logic [3:0] S_BIAS_START = 4'd1;
    localparam logic [3:0] S_BAND       = 4'd2;
    localparam logic [3:0] S_GAIN       = 4'd3;
    localparam logic [3:0] S_PHASE_LOCK = 4'd4;
    localparam logic [3:0] S_TRIM       = 4'd5;
    localparam logic [3:0] S_LOCKED     = 4'd6;
    localparam logic [3:0] S_STANDBY    = 4'd7;
    localparam logic [3:0] S_WAKE       = 4'd8;
    localparam logic [3:0] S_FAIL       = 4'd9;

    localparam logic [2:0] MODE_PRESET = 3'd0;
    localparam logic [2:0] MODE_CMP    = 3'd1;
    localparam logic [2:0] MODE_DRIVE  = 3'd2;
    localparam logic [2:0] MODE_TRACK  = 3'd3;
    localparam logic [2:0] MODE_HOLD   = 3'd4;

    localparam int SEARCH_N = 18;

    // Steps inside a state
    localparam logic [2:0] BIAS_WAIT    = 3'd0;
    localparam logic [2:0] BIAS_CMP     = 3'd1;
    localparam logic [2:0] BIAS_PRESET  = 3'd2;
    localparam logic [2:0] BIAS_DRIVE   = 3'd3;

    localparam logic [2:0] BAND_PAIR_A  = 3'd4;
    localparam logic [2:0] BAND_PAIR_B  = 3'd5;

    localparam logic [2:0] GAIN_LOW     = 3'd0;
    localparam logic [2:0] GAIN_HIGH    = 3'd1;
    localparam logic [2:0] GAIN_DRIVE   = 3'd2;
    localparam logic [2:0] GAIN_PUMP    = 3'd3;
    localparam logic [2:0] GAIN_CHOOSE  = 3'd4;

    localparam logic [2:0] LOOP_PRESET  = 3'd0;
    localparam logic [2:0] LOOP_SETTLE  = 3'd1;
    localparam logic [2:0] LOOP_TEST    = 3'd2;
    localparam logic [2:0] LOOP_WALK    = 3'd3;

    localparam logic [2:0] LOCKED_RUN   = 3'd0;
    localparam logic [2:0] LOCKED_SLEEP = 3'd1;

    logic [2:0]  step;
    logic [15:0] timer;
    logic [15:0] lock_timer;
    logic        counting;
    logic        testing;
    logic        cold;
    logic        trim_seen;
    logic        lms_seen;
    logic [3:0]  band_kept;
    logic [9:0]  relock_code;
    logic [2:0]  ctrl_seen;

    // ==============================================================
    // Initial DTC gain
    // ==============================================================

    // DTC_FULL_GAIN 18 / (M N) by restoring division, one bit a cycle
    // during the bias start. The gain scales with the VCO period as well as
    // with 1/M, so the start at N = 16.25 or 19.99 is as close as at 18.
    localparam int DIVIDEND      = DTC_FULL_GAIN * SEARCH_N;
    localparam int DIVIDEND_BITS = $clog2(DIVIDEND + 1);

    logic [12:0]              n_scaled;
    logic                     divide_start;
    logic [4:0]               divide_count;
    logic [12:0]              divisor;
    logic [12:0]              remainder;
    logic [DIVIDEND_BITS-1:0] quotient_bits;
    logic [15:0]              quotient;
    logic [13:0]              shifted;

    assign divisor  = (frac_m == 8'd0) ? 13'(nint) : n_scaled;
    assign shifted  = {remainder, quotient_bits[DIVIDEND_BITS-1]};
    assign quotient = (quotient_bits > DIVIDEND_BITS'(16'hFFFF)) ? 16'hFFFF : 16'(quotient_bits);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divide_count  <= 5'd0;
            remainder     <= 13'd0;
            quotient_bits <= '0;
        end else if (divide_start) begin
            divide_count  <= 5'(DIVIDEND_BITS);
            remainder     <= 13'd0;
            quotient_bits <= DIVIDEND_BITS'(DIVIDEND);
        end else if (divide_count != 5'd0) begin
            divide_count <= divide_count - 5'd1;
            if (shifted >= {1'b0, divisor}) begin
                remainder     <= 13'(shifted - {1'b0, divisor});
                quotient_bits <= {quotient_bits[DIVIDEND_BITS-2:0], 1'b1};
            end else begin
                remainder     <= shifted[12:0];
                quotient_bits <= {quotient_bits[DIVIDEND_BITS-2:0], 1'b0};
            end
        end
    end

    // ==============================================================
    // Band search arithmetic
    // ==============================================================

    // Counts at N = 18 are compared with W * (NINT + K/M) / 18, both sides
    // multiplied by 18 M.
    logic [23:0] count_scaled;
    logic [23:0] search_target;
    logic [23:0] pair_target;
    logic [23:0] pair_error;
    logic [23:0] error_kept;
    logic        search_slow;

    assign n_scaled      = 13'(nint) * 13'(frac_m) + 13'(frac_k);
    assign count_scaled  = 24'(counter_count) * 24'(SEARCH_N) * 24'(frac_m);
    assign search_target = 24'(n_scaled) * 24'(SEARCH_WINDOW);
    assign pair_target   = 24'(n_scaled) * 24'(PAIR_WINDOW);
    assign search_slow   = count_scaled < search_target;
    assign pair_error    = (count_scaled > pair_target) ? count_scaled - pair_target
                                                        : pair_target - count_scaled;

    // ==============================================================
    // Pump code
    // ==============================================================

    // Icp Kv / N is held at 38 uA GHz/V over 18.4. With 512-cycle counts at
    // N = 18 and codes 300 and 720 at VDD = 0.7 V, one count of difference
    // is 30.6 MHz/V, so the wanted current is PUMP_TARGET / 100 * N over
    // the count difference (uA). The low range halves every code, so its
    // code c sits on the high range's scale at c - 9, and the two ranges
    // together give 25 steps of 8% from 6.3 to 40 uA. Each threshold below
    // is 12.6 uA * 1.08^(j - 0.5) in units of 10 nA for j = -15 to 21, and
    // the number passed less 16 is the wanted step j. Steps 0 to 6 exist in
    // both ranges and take the high one. A step up to six beyond either end
    // is clamped, and a clamp of more than one step is flagged in STATUS.
    // Only a gain beyond the table fails.
    function automatic logic [12:0] pump_threshold(input logic [5:0] index);
        case (index)
            6'd0:     return 13'd382;
            6'd1:     return 13'd413;
            6'd2:     return 13'd446;
            6'd3:     return 13'd481;
            6'd4:     return 13'd520;
            6'd5:     return 13'd562;
            6'd6:     return 13'd607;
            6'd7:     return 13'd655;
            6'd8:     return 13'd707;
            6'd9:     return 13'd764;
            6'd10:    return 13'd825;
            6'd11:    return 13'd891;
            6'd12:    return 13'd962;
            6'd13:    return 13'd1039;
            6'd14:    return 13'd1123;
            6'd15:    return 13'd1212;
            6'd16:    return 13'd1309;
            6'd17:    return 13'd1414;
            6'd18:    return 13'd1527;
            6'd19:    return 13'd1650;
            6'd20:    return 13'd1781;
            6'd21:    return 13'd1924;
            6'd22:    return 13'd2078;
            6'd23:    return 13'd2244;
            6'd24:    return 13'd2424;
            6'd25:    return 13'd2618;
            6'd26:    return 13'd2827;
            6'd27:    return 13'd3053;
            6'd28:    return 13'd3297;
            6'd29:    return 13'd3561;
            6'd30:    return 13'd3846;
            6'd31:    return 13'd4154;
            6'd32:    return 13'd4486;
            6'd33:    return 13'd4845;
            6'd34:    return 13'd5233;
            6'd35:    return 13'd5651;
            default: return 13'd6103;
        endcase
    endfunction

    localparam logic [5:0] PUMP_STEPS = 6'd37;

    logic [9:0]  count_low;
    logic [9:0]  count_high;
    logic [10:0] count_delta;
    logic [17:0] delta_scaled;
    logic [31:0] pump_left;
    logic [31:0] pump_right;
    logic [5:0]  pump_index;
    logic [5:0]  pump_passed;
    logic [3:0]  pump_code;
    logic        pump_low;

    assign count_delta  = {1'b0, count_high} - {1'b0, count_low};
    assign delta_scaled = 18'(count_delta[9:0]) * 18'(frac_m);
    assign pump_left    = 32'(pump_threshold(pump_index)) * 32'(delta_scaled);
    assign pump_right   = 32'(n_scaled) * 32'(PUMP_TARGET);

    // Wake current
    // For the first WAKE_BOOST_CYCLES after the pump starts at a wake it runs
    // nine steps (about twice the current) above its calibrated code, which
    // is the high range at the same code when the loop runs in the low range.
    // The raised current ends within WAKE_LOCK_CYCLES, before the lock test.
    // It is off by default, because the slow part of a relock is the charge
    // that the start error leaves on C1, which a raised current does not
    // shorten (design note "Raised pump current at wake").
    logic [3:0] boost_code;

    assign boost_code = pump_low ? pump_code
                      : (pump_code > 4'd6) ? 4'd15 : pump_code + 4'd9;

    // ICP reads the calibrated code, never the raised one
    assign pump_live = {pump_low, pump_code};

    // ==============================================================
    // Pump bias age
    // ==============================================================

    // The pump's OTA brings vbp down from VDD through its 2 pF
    // compensation capacitor in 86 to 129 ns after BIAS_EN, and a pump
    // enabled before that starts with its down source alone (design note
    // "Pump start after standby"). A wake's walk normally ends later, but
    // the pump waits for PUMP_START_CYCLES of BIAS_EN all the same.
    logic [7:0] bias_age;
    logic       bias_ready;

    assign bias_ready = 32'(bias_age) >= 32'(PUMP_START_CYCLES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            bias_age <= 8'd0;
        else if (!bias_en)
            bias_age <= 8'd0;
        else if (bias_age != 8'hff)
            bias_age <= bias_age + 8'd1;
    end

    initial
        if (PUMP_START_CYCLES > 255)
            $fatal(1, "sequencer: PUMP_START_CYCLES = %0d must not exceed 255", PUMP_START_CYCLES);

    // ==============================================================
    // Sequence
    // ==============================================================

    logic sleep_taken;
    logic ctrl_restart;
    logic band_move_down;
    logic band_move_up;

    assign ctrl_restart   = ctrl_written
                         && (state == S_FAIL || ctrl_seen != {force_trims, force_band, enable});
    assign band_move_down = dac_valid && true_code < 10'(BAND_MOVE_LOW)  && band != 4'd0;
    assign band_move_up   = dac_valid && true_code > 10'(BAND_MOVE_HIGH) && band != 4'd15;

    // Sleep is honoured at once in a cold start. A relock of a calibrated
    // loop (band move or loss) finishes first, so that standby keeps a
    // tracked code for the new band.
    assign sleep_taken = sleep && !calibrated;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= S_RESET;
            step             <= 3'd0;
            timer            <= 16'd0;
            lock_timer       <= 16'd0;
            counting         <= 1'b0;
            testing          <= 1'b0;
            cold             <= 1'b0;
            band_kept        <= 4'd0;
            band             <= 4'd8;
            pump_code        <= 4'd0;
            pump_low         <= 1'b0;
            relock_code      <= 10'(MID_CODE);
            ctrl_seen        <= 3'd0;
            calibrated       <= 1'b0;
            search_fail      <= 1'b0;
            cal_fail         <= 1'b0;
            pump_clamp       <= 1'b0;
            count_low        <= 10'd0;
            count_high       <= 10'd0;
            error_kept       <= 24'd0;
            pump_index       <= 6'd0;
            pump_passed      <= 6'd0;
            divide_start     <= 1'b0;
            clear_offsets    <= 1'b0;
            load_offsets     <= 1'b0;
            invalidate       <= 1'b0;
            counter_start    <= 1'b0;
            counter_window   <= 10'(SEARCH_WINDOW);
            start_test       <= 1'b0;
            trim_load        <= 1'b0;
            trim_load_value  <= 7'd64;
            gain_load_toggle <= 1'b0;
            gain_load_value  <= 16'd0;
            div_nint         <= 5'(SEARCH_N);
            div_frac_k       <= 8'd0;
            div_frac_m       <= 8'd1;
            div_lms_step     <= 4'd9;
        end else begin
            ctrl_seen     <= {force_trims, force_band, enable};
            divide_start  <= 1'b0;
            clear_offsets <= 1'b0;
            load_offsets  <= 1'b0;
            invalidate    <= 1'b0;
            counter_start <= 1'b0;
            start_test    <= 1'b0;
            trim_load     <= 1'b0;

            if (timer != 16'd0)
                timer <= timer - 16'd1;
            if (lock_timer != 16'hFFFF)
                lock_timer <= lock_timer + 16'd1;

            // ------------------------------------------------------
            // Restart, settings and sleep
            // ------------------------------------------------------
            if (ctrl_restart || !enable) begin
                state       <= S_RESET;
                step        <= 3'd0;
                calibrated  <= 1'b0;
                search_fail <= 1'b0;
                cal_fail    <= 1'b0;
                pump_clamp  <= 1'b0;

            end else if (config_written && state != S_RESET && state != S_FAIL
                         && state != S_STANDBY) begin
                calibrated <= 1'b0;
                state      <= S_BIAS_START;
                step       <= BIAS_WAIT;
                timer      <= 16'(BIAS_CYCLES);
                divide_start  <= 1'b1;
                clear_offsets <= 1'b1;
                invalidate    <= 1'b1;

            end else if (sleep_taken && (state == S_BIAS_START || state == S_BAND
                         || state == S_GAIN || state == S_PHASE_LOCK || state == S_TRIM)) begin
                state <= S_STANDBY;
                step  <= 3'd0;

            // A failed calibration stops the ring in standby, and the next
            // wake runs a cold start
            end else if (sleep && state == S_FAIL) begin
                state      <= S_STANDBY;
                step       <= 3'd0;
                calibrated <= 1'b0;

            // REF stopped with the pump running, and is back. The band and
            // the tracked code are kept, as at a loss of lock.
            end else if (ref_return && cp_en) begin
                state       <= S_PHASE_LOCK;
                step        <= LOOP_PRESET;
                timer       <= 16'(PRESET_CYCLES);
                lock_timer  <= 16'd0;
                relock_code <= dac_valid ? true_code : 10'(MID_CODE);

            end else begin
                case (state)

                    // --------------------------------------------------
                    S_RESET: begin
                        if (enable) begin
                            state         <= S_BIAS_START;
                            step          <= BIAS_WAIT;
                            timer         <= 16'(BIAS_CYCLES);
                            divide_start  <= 1'b1;
                            clear_offsets <= 1'b1;
                            invalidate    <= 1'b1;
                        end
                    end

                    // --------------------------------------------------
                    S_BIAS_START: begin
                        case (step)
                            // The DAC clears its done flag two cycles after
                            // a step change, so the flag is read after three.
                            // A forced start with forced trims takes both
                            // offsets from DAC_OFFSET instead of searching,
                            // and skips the drive's settling as well, which
                            // only serves the drive offset search.
                            BIAS_WAIT: if (timer == 16'd0) begin
                                if (force_band && force_trims) begin
                                    load_offsets <= 1'b1;
                                    band         <= band_set;
                                    pump_code    <= icp_set[3:0];
                                    pump_low     <= icp_set[4];
                                    pump_clamp   <= 1'b0;
                                    cold         <= 1'b1;
                                    relock_code  <= vcode_set;
                                    state        <= S_PHASE_LOCK;
                                    step         <= LOOP_PRESET;
                                    timer        <= 16'(PRESET_CYCLES);
                                    lock_timer   <= 16'd0;
                                end else begin
                                    step  <= BIAS_CMP;
                                    timer <= 16'd3;
                                end
                            end
                            // Without a gain measurement to hold VCTRL, a forced
                            // start drives it long enough for C1 to follow
                            // before the drive offset is measured.
                            BIAS_CMP: if (timer == 16'd0 && dac_done) begin
                                if (dac_fail) begin
                                    state    <= S_FAIL;
                                    cal_fail <= 1'b1;
                                end else if (force_band) begin
                                    step  <= BIAS_PRESET;
                                    timer <= 16'(DRIVE_SETTLE_CYCLES);
                                end else begin
                                    div_nint   <= 5'(SEARCH_N);
                                    div_frac_k <= 8'd0;
                                    div_frac_m <= 8'd1;
                                    band_kept  <= 4'd0;
                                    band       <= 4'd8;
                                    state      <= S_BAND;
                                    step       <= 3'd0;
                                    timer      <= 16'(BAND_SETTLE_CYCLES);
                                    counting   <= 1'b0;
                                end
                            end
                            BIAS_PRESET: if (timer == 16'd0) begin
                                step  <= BIAS_DRIVE;
                                timer <= 16'd3;
                            end
                            default: if (timer == 16'd0 && dac_done) begin
                                if (dac_fail) begin
                                    state    <= S_FAIL;
                                    cal_fail <= 1'b1;
                                end else begin
                                    band        <= band_set;
                                    pump_code   <= icp_set[3:0];
                                    pump_low    <= icp_set[4];
                                    pump_clamp  <= 1'b0;
                                    cold        <= 1'b1;
                                    relock_code <= force_trims ? vcode_set : 10'(MID_CODE);
                                    state       <= S_PHASE_LOCK;
                                    step        <= LOOP_PRESET;
                                    timer       <= 16'(PRESET_CYCLES);
                                    lock_timer  <= 16'd0;
                                end
                            end
                        endcase
                    end

                    // --------------------------------------------------
                    S_BAND: begin
                        if (timer == 16'd0 && !counting && !counter_busy) begin
                            counter_start  <= 1'b1;
                            counter_window <= (step < BAND_PAIR_A) ? 10'(SEARCH_WINDOW)
                                                                   : 10'(PAIR_WINDOW);
                            counting       <= 1'b1;
                        end else if (counting && counter_done) begin
                            counting <= 1'b0;
                            timer    <= 16'(BAND_SETTLE_CYCLES);
                            step     <= step + 3'd1;
                            case (step)
                                3'd0, 3'd1, 3'd2: begin
                                    if (search_slow) begin
                                        band_kept <= band;
                                        band      <= band | (4'd4 >> step);
                                    end else begin
                                        band      <= band_kept | (4'd4 >> step);
                                    end
                                end
                                3'd3: begin
                                    if (search_slow && band == 4'd15) begin
                                        state       <= S_FAIL;
                                        search_fail <= 1'b1;
                                    end else if (search_slow) begin
                                        band_kept <= band;
                                    end else begin
                                        band      <= band_kept;
                                    end
                                end
                                BAND_PAIR_A: begin
                                    error_kept <= pair_error;
                                    band       <= band_kept + 4'd1;
                                end
                                BAND_PAIR_B: begin
                                    if (pair_error < error_kept)
                                        band_kept <= band;
                                    else
                                        band      <= band_kept;
                                    state <= S_GAIN;
                                    step  <= GAIN_DRIVE;
                                    timer <= 16'd3;
                                end
                                default: ;
                            endcase
                        end
                    end

                    // --------------------------------------------------
                    S_GAIN: begin
                        case (step)
                            GAIN_LOW, GAIN_HIGH: begin
                                if (timer == 16'd0 && !counting && !counter_busy) begin
                                    counter_start  <= 1'b1;
                                    counter_window <= 10'(GAIN_WINDOW);
                                    counting       <= 1'b1;
                                end else if (counting && counter_done) begin
                                    counting <= 1'b0;
                                    if (step == GAIN_LOW) begin
                                        count_low <= counter_count;
                                        step      <= GAIN_HIGH;
                                        timer     <= 16'(GAIN_SETTLE_CYCLES);
                                    end else begin
                                        count_high  <= counter_count;
                                        step        <= GAIN_PUMP;
                                        pump_index  <= 6'd0;
                                        pump_passed <= 6'd0;
                                    end
                                end
                            end

                            // The drive's offset is measured first, at the
                            // mid code that the drive has held through the
                            // whole band search, so C1 has followed it and
                            // VCTRL stays put when the drive lets go. After
                            // the upper code's 2 us count C1 would still lag
                            // the step from the lower code (0.19 mV at ss and
                            // -40 C), and the search would read that lag as
                            // drive offset into every wake's preset.
                            GAIN_DRIVE: if (timer == 16'd0 && dac_done) begin
                                if (dac_fail) begin
                                    state    <= S_FAIL;
                                    cal_fail <= 1'b1;
                                end else begin
                                    step  <= GAIN_LOW;
                                    timer <= 16'(GAIN_SETTLE_CYCLES);
                                end
                            end
                            GAIN_PUMP: begin
                                if (count_delta[10] || count_delta == 11'd0) begin
                                    state    <= S_FAIL;
                                    cal_fail <= 1'b1;
                                end else begin
                                    if (pump_left < pump_right)
                                        pump_passed <= pump_passed + 6'd1;
                                    if (pump_index == PUMP_STEPS - 6'd1)
                                        step <= GAIN_CHOOSE;
                                    else
                                        pump_index <= pump_index + 6'd1;
                                end
                            end
                            default: begin
                                if (pump_passed == 6'd0 || pump_passed == PUMP_STEPS) begin
                                    state    <= S_FAIL;
                                    cal_fail <= 1'b1;
                                end else begin
                                    pump_low   <= pump_passed < 6'd16;
                                    pump_clamp <= pump_passed < 6'd6 || pump_passed > 6'd32;
                                    if (pump_passed < 6'd7)
                                        pump_code <= 4'd0;
                                    else if (pump_passed < 6'd16)
                                        pump_code <= 4'(pump_passed - 6'd7);
                                    else if (pump_passed > 6'd31)
                                        pump_code <= 4'd15;
                                    else
                                        pump_code <= 4'(pump_passed - 6'd16);
                                    cold       <= 1'b1;
                                    state      <= S_PHASE_LOCK;
                                    step       <= LOOP_PRESET;
                                    timer      <= 16'(PRESET_CYCLES);
                                    lock_timer <= 16'd0;
                                    relock_code <= force_trims ? vcode_set : 10'(MID_CODE);
                                end
                            end
                        endcase
                    end

                    // --------------------------------------------------
                    S_PHASE_LOCK: begin
                        case (step)
                            LOOP_PRESET: begin
                                // The MMD has been held for most of the preset,
                                // so the DIV domain takes its settings now.
                                if (timer == 16'd1) begin
                                    div_nint     <= nint;
                                    div_frac_k   <= frac_k;
                                    div_frac_m   <= frac_m;
                                    div_lms_step <= lms_step;
                                    if (cold) begin
                                        gain_load_value  <= force_trims ? gain_set : quotient;
                                        gain_load_toggle <= !gain_load_toggle;
                                        trim_load        <= 1'b1;
                                        trim_load_value  <= force_trims ? trim_set : 7'd64;
                                    end
                                end
                                if (timer == 16'd0) begin
                                    step  <= LOOP_SETTLE;
                                    timer <= 16'(PHASE_LOCK_CYCLES);
                                end
                            end
                            LOOP_SETTLE: if (timer == 16'd0) begin
                                if (cold) begin
                                    state <= S_TRIM;
                                    step  <= 3'd0;
                                    timer <= 16'(TRIM_MIN_CYCLES);
                                end else begin
                                    step    <= LOOP_TEST;
                                    testing <= 1'b0;
                                end
                            end
                            default: begin
                                if (!testing) begin
                                    start_test <= 1'b1;
                                    testing    <= 1'b1;
                                end else if (test_valid) begin
                                    testing <= 1'b0;
                                    if (test_pass) begin
                                        state      <= S_LOCKED;
                                        step       <= LOCKED_RUN;
                                        calibrated <= 1'b1;
                                    end
                                end
                            end
                        endcase
                        if (lock_timer >= 16'(LOCK_TIMEOUT_CYCLES)) begin
                            state    <= S_FAIL;
                            cal_fail <= 1'b1;
                        end
                    end

                    // --------------------------------------------------
                    S_TRIM: begin
                        if (step == 3'd0) begin
                            if (timer == 16'd0 && (trim_seen || force_trims)
                                && (lms_seen || !lms_enable)) begin
                                step    <= 3'd1;
                                testing <= 1'b0;
                            end
                        end else if (!testing) begin
                            start_test <= 1'b1;
                            testing    <= 1'b1;
                        end else if (test_valid) begin
                            testing <= 1'b0;
                            if (test_pass) begin
                                state      <= S_LOCKED;
                                step       <= LOCKED_RUN;
                                calibrated <= 1'b1;
                                cold       <= 1'b0;
                            end else begin
                                step  <= 3'd0;
                                timer <= 16'(TRIM_MIN_CYCLES);
                            end
                        end
                        if ((trim_at_limit && !force_trims) || (lms_at_limit && lms_enable)
                            || lock_timer >= 16'(LOCK_TIMEOUT_CYCLES)) begin
                            state    <= S_FAIL;
                            cal_fail <= 1'b1;
                        end
                    end

                    // --------------------------------------------------
                    S_LOCKED: begin
                        cold <= 1'b0;
                        if (!counter_busy && !counter_start) begin
                            counter_start  <= 1'b1;
                            counter_window <= 10'(CHECK_WINDOW);
                        end

                        if (loss) begin
                            state       <= S_PHASE_LOCK;
                            step        <= LOOP_PRESET;
                            timer       <= 16'(PRESET_CYCLES);
                            lock_timer  <= 16'd0;
                            relock_code <= dac_valid ? true_code : 10'(MID_CODE);
                        end else if (step == LOCKED_RUN && !sleep
                                     && (band_move_down || band_move_up)) begin
                            band        <= band_move_up ? band + 4'd1 : band - 4'd1;
                            invalidate  <= 1'b1;
                            state       <= S_PHASE_LOCK;
                            step        <= LOOP_PRESET;
                            timer       <= 16'(PRESET_CYCLES);
                            lock_timer  <= 16'd0;
                            relock_code <= 10'(MID_CODE);
                        end else if (step == LOCKED_RUN && sleep) begin
                            if (dac_valid) begin
                                state <= S_STANDBY;
                                step  <= 3'd0;
                            end else begin
                                step  <= LOCKED_SLEEP;
                                timer <= 16'(SLEEP_TRACK_CYCLES);
                            end
                        end else if (step == LOCKED_SLEEP) begin
                            if (!sleep) begin
                                step <= LOCKED_RUN;
                            end else if (dac_valid || timer == 16'd0) begin
                                // A code that is still not valid would wake
                                // the loop a band step away, so the next wake
                                // runs a cold start instead.
                                calibrated <= dac_valid;
                                state      <= S_STANDBY;
                                step       <= 3'd0;
                            end
                        end

                        // A DTC gain that leaves its window in lock no longer
                        // cancels the residue, which the lock test cannot see
                        if (lms_at_limit && lms_enable) begin
                            state      <= S_FAIL;
                            cal_fail   <= 1'b1;
                            calibrated <= 1'b0;
                        end
                    end

                    // --------------------------------------------------
                    S_STANDBY: begin
                        if (config_written)
                            calibrated <= 1'b0;
                        if (!sleep) begin
                            if (calibrated && !config_written) begin
                                state      <= S_WAKE;
                                step       <= LOOP_PRESET;
                                timer      <= 16'(WAKE_START_CYCLES);
                                lock_timer <= 16'd0;
                            end else begin
                                state         <= S_BIAS_START;
                                step          <= BIAS_WAIT;
                                timer         <= 16'(BIAS_CYCLES);
                                divide_start  <= 1'b1;
                                clear_offsets <= 1'b1;
                                invalidate    <= 1'b1;
                            end
                        end
                    end

                    // --------------------------------------------------
                    S_WAKE: begin
                        case (step)
                            // The divider and DTC start with the pump still
                            // off and VCTRL held, and the divider's phase is
                            // walked to the REF edge before the pump starts.
                            LOOP_PRESET: if (timer == 16'd0) begin
                                step  <= LOOP_WALK;
                                timer <= 16'(WALK_TIMEOUT_CYCLES);
                            end
                            LOOP_WALK: if ((walk_done || timer == 16'd0) && bias_ready) begin
                                step  <= LOOP_SETTLE;
                                timer <= 16'(WAKE_LOCK_CYCLES);
                            end
                            LOOP_SETTLE: if (timer == 16'd0) begin
                                step    <= LOOP_TEST;
                                testing <= 1'b0;
                            end
                            default: begin
                                if (!testing) begin
                                    start_test <= 1'b1;
                                    testing    <= 1'b1;
                                end else if (test_valid) begin
                                    testing <= 1'b0;
                                    if (test_pass) begin
                                        state <= S_LOCKED;
                                        step  <= LOCKED_RUN;
                                    end
                                end
                            end
                        endcase
                        if (sleep) begin
                            state <= S_STANDBY;
                            step  <= 3'd0;
                        end else if (lock_timer >= 16'(WAKE_TIMEOUT_CYCLES)) begin
                            calibrated    <= 1'b0;
                            state         <= S_BIAS_START;
                            step          <= BIAS_WAIT;
                            timer         <= 16'(BIAS_CYCLES);
                            divide_start  <= 1'b1;
                            clear_offsets <= 1'b1;
                            invalidate    <= 1'b1;
                        end
                    end

                    // --------------------------------------------------
                    default: begin
                        // Fail holds until a reset, a write of CTRL or SLEEP
                    end
                endcase
            end
        end
    end

    // ==============================================================
    // Controls
    // ==============================================================

    // Every control leaves a flop, so the analog blocks see no decode
    // glitch, and mmd_rst, cp_en and dtc_en change on one REF edge.
    logic loop_closed;
    logic loop_open_preset;

    logic walking;

    assign walking     = state == S_WAKE && step == LOOP_WALK;
    assign loop_closed = ((state == S_PHASE_LOCK || state == S_WAKE) && step != LOOP_PRESET && !walking)
                      || state == S_TRIM || state == S_LOCKED;
    assign loop_open_preset = ((state == S_PHASE_LOCK || state == S_WAKE) && step == LOOP_PRESET)
                           || walking;

    logic boosting;

    assign boosting = state == S_WAKE && step == LOOP_SETTLE
                   && 32'(timer) + 32'(WAKE_BOOST_CYCLES) > 32'(WAKE_LOCK_CYCLES);

    // Settle flags of the trim
    // Each settle test flickers over its own windows, and at a long fraction
    // period the two seldom read settled in the same cycle, which cost up to
    // 6 us of a cold start. Each flag is therefore kept from its first
    // settled window after the trim's wait, and the lock test that follows
    // judges the phase.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_seen <= 1'b0;
            lms_seen  <= 1'b0;
        end else if (state != S_TRIM || step != 3'd0 || timer != 16'd0) begin
            trim_seen <= 1'b0;
            lms_seen  <= 1'b0;
        end else begin
            trim_seen <= trim_seen || trim_settled;
            lms_seen  <= lms_seen || lms_settled;
        end
    end

    // Hold at a wake
    // HOLD stays closed for the first WAKE_HOLD_CYCLES of a wake after
    // PRESET and STRONG rise, so that VC1 is still held while the drive's
    // amplifier starts and takes VCTRL.
    logic wake_holding;

    assign wake_holding = state == S_WAKE && step == LOOP_PRESET
                       && 32'(timer) > 32'(WAKE_START_CYCLES) - 32'(WAKE_HOLD_CYCLES);

    initial
        if (WAKE_HOLD_CYCLES >= WAKE_START_CYCLES)
            $fatal(1, "sequencer: WAKE_HOLD_CYCLES = %0d must be below WAKE_START_CYCLES = %0d",
                   WAKE_HOLD_CYCLES, WAKE_START_CYCLES);

    // Drive start after reset
    // DAC_EN rises on the first cycle of the bias start, and the preset
    // drive's amplifier then needs about 40 ns at tt_0v70_25c to bring its
    // own output up to the ladder's level. Output switches closed before
    // that pulled VCTRL to 0.16 V and VC1 down by 13 mV (design note on the
    // drive start after reset), so PRESET and STRONG wait DRIVE_START_CYCLES
    // after DAC_EN. DAC_EN stays high through standby, so a wake needs no
    // such wait.
    logic drive_on;
    logic drive_waiting;

    assign drive_waiting = state == S_BIAS_START && step == BIAS_WAIT
                        && 32'(timer) + 32'(DRIVE_START_CYCLES) > 32'(BIAS_CYCLES);
    assign drive_on = state == S_BAND || state == S_FAIL || loop_open_preset
                   || (state == S_GAIN && step != GAIN_DRIVE)
                   || (state == S_BIAS_START && ((step == BIAS_WAIT && !drive_waiting) || step == BIAS_PRESET));

    initial
        if (DRIVE_START_CYCLES > BIAS_CYCLES)
            $fatal(1, "sequencer: DRIVE_START_CYCLES = %0d must not exceed BIAS_CYCLES = %0d",
                   DRIVE_START_CYCLES, BIAS_CYCLES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en       <= 1'b0;
            ring_en       <= 1'b0;
            cp_en         <= 1'b0;
            dtc_en        <= 1'b0;
            walk          <= 1'b0;
            mmd_rst       <= 1'b1;
            dac_en        <= 1'b0;
            dac_preset    <= 1'b0;
            dac_strong    <= 1'b0;
            dac_hold      <= 1'b0;
            cmp_zero      <= 1'b0;
            dac_mode      <= MODE_PRESET;
            preset_code   <= 10'(MID_CODE);
            lock          <= 1'b0;
            monitor       <= 1'b0;
            trim_run      <= 1'b0;
            lms_run       <= 1'b0;
            count_changes <= 1'b0;
            icp           <= 4'd0;
            icp_low       <= 1'b0;
        end else begin
            bias_en       <= state != S_RESET && state != S_STANDBY;
            ring_en       <= state != S_RESET && state != S_STANDBY;
            dac_en        <= state != S_RESET;
            cp_en         <= loop_closed;
            dtc_en        <= loop_closed || walking;
            walk          <= walking;
            mmd_rst       <= !(loop_closed || walking || state == S_BAND || state == S_GAIN);
            dac_hold      <= state == S_STANDBY || wake_holding;
            lock          <= state == S_LOCKED;
            monitor       <= state == S_LOCKED;
            trim_run      <= state == S_TRIM && !force_trims;
            lms_run       <= (state == S_TRIM || state == S_LOCKED) && lms_enable;
            count_changes <= state == S_LOCKED;

            // Pump code, raised at the start of a wake
            icp     <= boosting ? boost_code : pump_code;
            icp_low <= pump_low && !boosting;

            // Preset drive
            dac_preset <= drive_on;
            dac_strong <= drive_on;

            cmp_zero <= state == S_BIAS_START && step == BIAS_CMP;

            // DAC code source
            if (state == S_BIAS_START && step == BIAS_CMP)
                dac_mode <= MODE_CMP;
            else if ((state == S_BIAS_START && step == BIAS_DRIVE)
                     || (state == S_GAIN && step == GAIN_DRIVE))
                dac_mode <= MODE_DRIVE;
            else if (state == S_STANDBY || (state == S_WAKE && !loop_open_preset))
                dac_mode <= MODE_HOLD;
            else if (loop_closed)
                dac_mode <= MODE_TRACK;
            else
                dac_mode <= MODE_PRESET;

            if (state == S_GAIN && step == GAIN_DRIVE)
                preset_code <= 10'(MID_CODE);
            else if (state == S_GAIN)
                preset_code <= (step == GAIN_LOW) ? 10'(GAIN_CODE_LOW) : 10'(GAIN_CODE_HIGH);
            else if (state == S_WAKE)
                preset_code <= true_code;
            else if (state == S_PHASE_LOCK)
                preset_code <= relock_code;
            // A forced start with forced trims drives its written code from
            // the start, so VCTRL is not taken to mid-code and back
            else if (state == S_BIAS_START && force_band && force_trims)
                preset_code <= vcode_set;
            else
                preset_code <= 10'(MID_CODE);
        end
    end

endmodule
