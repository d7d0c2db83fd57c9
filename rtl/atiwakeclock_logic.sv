// ------------------------------------------------------------------
// atiwakeclock_logic.sv   logic top of the PLL
// ------------------------------------------------------------------

module atiwakeclock_logic #(
    // Sequencer timing in REF cycles
    parameter int BIAS_CYCLES         = 50,
    parameter int DRIVE_START_CYCLES  = 16,
    parameter int PRESET_CYCLES       = 25,
    parameter int DRIVE_SETTLE_CYCLES = 550,
    parameter int BAND_SETTLE_CYCLES  = 8,
    parameter int SEARCH_WINDOW       = 128,
    parameter int PAIR_WINDOW         = 256,
    parameter int GAIN_WINDOW         = 512,
    parameter int GAIN_SETTLE_CYCLES  = 75,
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
    parameter int CHECK_WINDOW        = 128,

    // Calibration values
    parameter int GAIN_CODE_LOW       = 300,
    parameter int GAIN_CODE_HIGH      = 720,
    parameter int PUMP_TARGET         = 6746,
    parameter int DTC_FULL_GAIN       = 39680,
    parameter int MID_CODE            = 512,
    parameter int GAIN_RESET          = 9275,
    parameter int BAND_MOVE_LOW       = 322,
    parameter int BAND_MOVE_HIGH      = 702,

    // Register reset values
    parameter int CTRL_RESET          = 3,
    parameter int NINT_RESET          = 18,
    parameter int FRAC_K_RESET        = 2,
    parameter int FRAC_M_RESET        = 5,
    parameter int BAND_RESET          = 8,
    parameter int ICP_RESET           = 5,
    parameter int TRIM_RESET          = 64,
    parameter int VCODE_RESET         = MID_CODE,
    parameter int CMP_OFFSET_RESET    = 0,
    parameter int DRIVE_OFFSET_RESET  = 0,

    // DAC, trim, lock detect and LMS
    parameter int DAC_STEP_CYCLES     = 6,
    parameter int DAC_SETTLE_CYCLES   = 16,
    parameter int TRACK_START_STEP    = 16,
    parameter int VALID_CHANGES       = 4,
    parameter int TRIM_WINDOW         = 64,
    parameter int TRIM_DEADBAND       = 4,
    parameter int TRIM_REVERSALS      = 4,
    parameter int TRIM_LOCK_DEADBAND  = 16,
    parameter int DITHER_PEDESTAL     = 7,
    parameter int DITHER_FS           = 6000,
    parameter int TEST_CYCLES         = 32,
    parameter int TEST_MATCHES        = 28,
    parameter int LONG_WINDOWS        = 16,
    parameter int TEST_TIMEOUT        = 640,
    parameter int LEAK_SHIFT          = 8,
    parameter int LEAK_LIMIT          = 144,
    parameter int LMS_SETTLE_WINDOW   = 64,
    parameter int LMS_SETTLE_NET      = 16,
    parameter int P_LATENCY           = 0
) (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        sleep,
    input  logic        early,
    input  logic        higher,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        lock,
    output logic [3:0]  band,
    output logic [3:0]  mmd_p,
    output logic        mmd_rst,
    output logic [7:0]  dtc_code,
    output logic [3:0]  icp,
    output logic        icp_low,
    output logic [6:0]  trim,
    output logic [9:0]  vcode,
    output logic        dac_en,
    output logic        dac_preset,
    output logic        dac_strong,
    output logic        dac_hold,
    output logic        cmp_en,
    output logic        cmp_zero,
    output logic        bias_en,
    output logic        ring_en,
    output logic        cp_en,
    output logic        dtc_en
);

    // ==============================================================
    // Resets and input sampling
    // ==============================================================

    logic ref_rst_n;
    logic div_rst_n;
    logic sleep_sync;

    reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .sync_rst_n(ref_rst_n));
    reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .sync_rst_n(div_rst_n));

    sync_bit sleep_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(sleep), .q(sleep_sync));

    // BBPD sample
    // EARLY leaves the BBPD just after the rising REF edge, so the falling
    // edge takes it half a period later. That flop feeds the REF domain and
    // is also the launch point for the DIV domain.
    logic early_fall;
    logic early_ref;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            early_fall <= 1'b0;
        else
            early_fall <= early;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            early_ref <= 1'b0;
        else
            early_ref <= early_fall;
    end

    // ==============================================================
    // Registers
    // ==============================================================

    logic        enable;
    logic        lms_enable;
    logic        force_band;
    logic        force_trims;
    logic [4:0]  nint;
    logic [7:0]  frac_k;
    logic [7:0]  frac_m;
    logic [3:0]  band_set;
    logic [4:0]  icp_set;
    logic [6:0]  trim_set;
    logic [15:0] gain_set;
    logic [9:0]  vcode_set;
    logic [3:0]  lms_step;
    logic        ctrl_written;
    logic        config_written;

    logic [3:0]  state;
    logic        calibrated;
    logic        search_fail;
    logic        cal_fail;
    logic        pump_clamp;
    logic [4:0]  pump_live;
    logic        loss;
    logic        dac_valid;
    logic [9:0]  true_code;
    logic [15:0] gain_ref;
    logic        gain_outside;
    logic        ref_return;

    logic        load_offsets;
    logic [7:0]  cmp_offset_set;
    logic [7:0]  drive_offset_set;
    logic [7:0]  cmp_offset;
    logic [7:0]  drive_offset;

    registers #(
        .CTRL_RESET         (CTRL_RESET),
        .NINT_RESET         (NINT_RESET),
        .FRAC_K_RESET       (FRAC_K_RESET),
        .FRAC_M_RESET       (FRAC_M_RESET),
        .BAND_RESET         (BAND_RESET),
        .ICP_RESET          (ICP_RESET),
        .TRIM_RESET         (TRIM_RESET),
        .GAIN_RESET         (GAIN_RESET),
        .VCODE_RESET        (VCODE_RESET),
        .CMP_OFFSET_RESET   (CMP_OFFSET_RESET),
        .DRIVE_OFFSET_RESET (DRIVE_OFFSET_RESET)
    ) registers (
        .clk               (ref_clk),
        .rst_n             (ref_rst_n),
        .addr              (reg_addr),
        .wdata             (reg_wdata),
        .we                (reg_we),
        .rdata             (reg_rdata),
        .lock              (lock),
        .loss_event        (loss),
        .ref_stop_event    (ref_return),
        .calibrated        (calibrated),
        .dac_valid         (dac_valid),
        .search_fail       (search_fail),
        .cal_fail          (cal_fail),
        .pump_clamp        (pump_clamp),
        .gain_outside      (gain_outside),
        .state             (state),
        .band_live         (band),
        .icp_live          (pump_live),
        .trim_live         (trim),
        .gain_live         (gain_ref),
        .vcode_live        (true_code),
        .cmp_offset_live   (cmp_offset),
        .drive_offset_live (drive_offset),
        .enable            (enable),
        .lms_enable        (lms_enable),
        .force_band        (force_band),
        .force_trims       (force_trims),
        .nint              (nint),
        .frac_k            (frac_k),
        .frac_m            (frac_m),
        .band_set          (band_set),
        .icp_set           (icp_set),
        .trim_set          (trim_set),
        .gain_set          (gain_set),
        .vcode_set         (vcode_set),
        .lms_step          (lms_step),
        .cmp_offset_set    (cmp_offset_set),
        .drive_offset_set  (drive_offset_set),
        .ctrl_written      (ctrl_written),
        .config_written    (config_written)
    );

    // ==============================================================
    // Sequencer
    // ==============================================================

    logic        counter_start;
    logic [9:0]  counter_window;
    logic        counter_busy;
    logic        counter_done;
    logic [9:0]  counter_count;
    logic        dac_done;
    logic        dac_fail;
    logic [2:0]  dac_mode;
    logic [9:0]  preset_code;
    logic        clear_offsets;
    logic        invalidate;
    logic        count_changes;
    logic        trim_settled;
    logic        trim_at_limit;
    logic        trim_run;
    logic        trim_load;
    logic [6:0]  trim_load_value;
    logic        lms_settled_ref;
    logic        lms_at_limit_ref;
    logic        lms_run;
    logic        gain_load_toggle;
    logic [15:0] gain_load_value;
    logic        test_valid;
    logic        test_pass_ref;
    logic        start_test;
    logic        monitor;
    logic [4:0]  div_nint;
    logic [7:0]  div_frac_k;
    logic [7:0]  div_frac_m;
    logic [3:0]  div_lms_step;
    logic        walk;
    logic        walk_done_ref;
    logic        lock_ref;
    logic        cp_en_ref;

    sequencer #(
        .BIAS_CYCLES         (BIAS_CYCLES),
        .DRIVE_START_CYCLES  (DRIVE_START_CYCLES),
        .PRESET_CYCLES       (PRESET_CYCLES),
        .DRIVE_SETTLE_CYCLES (DRIVE_SETTLE_CYCLES),
        .BAND_SETTLE_CYCLES  (BAND_SETTLE_CYCLES),
        .SEARCH_WINDOW       (SEARCH_WINDOW),
        .PAIR_WINDOW         (PAIR_WINDOW),
        .GAIN_WINDOW         (GAIN_WINDOW),
        .GAIN_SETTLE_CYCLES  (GAIN_SETTLE_CYCLES),
        .GAIN_CODE_LOW       (GAIN_CODE_LOW),
        .GAIN_CODE_HIGH      (GAIN_CODE_HIGH),
        .PUMP_TARGET         (PUMP_TARGET),
        .DTC_FULL_GAIN       (DTC_FULL_GAIN),
        .MID_CODE            (MID_CODE),
        .PHASE_LOCK_CYCLES   (PHASE_LOCK_CYCLES),
        .TRIM_MIN_CYCLES     (TRIM_MIN_CYCLES),
        .LOCK_TIMEOUT_CYCLES (LOCK_TIMEOUT_CYCLES),
        .WAKE_START_CYCLES   (WAKE_START_CYCLES),
        .PUMP_START_CYCLES   (PUMP_START_CYCLES),
        .WALK_TIMEOUT_CYCLES (WALK_TIMEOUT_CYCLES),
        .WAKE_LOCK_CYCLES    (WAKE_LOCK_CYCLES),
        .WAKE_HOLD_CYCLES    (WAKE_HOLD_CYCLES),
        .WAKE_BOOST_CYCLES   (WAKE_BOOST_CYCLES),
        .WAKE_TIMEOUT_CYCLES (WAKE_TIMEOUT_CYCLES),
        .SLEEP_TRACK_CYCLES  (SLEEP_TRACK_CYCLES),
        .BAND_MOVE_LOW       (BAND_MOVE_LOW),
        .BAND_MOVE_HIGH      (BAND_MOVE_HIGH),
        .CHECK_WINDOW        (CHECK_WINDOW)
    ) sequencer (
        .clk              (ref_clk),
        .rst_n            (ref_rst_n),
        .sleep            (sleep_sync),
        .enable           (enable),
        .lms_enable       (lms_enable),
        .force_band       (force_band),
        .force_trims      (force_trims),
        .ctrl_written     (ctrl_written),
        .config_written   (config_written),
        .nint             (nint),
        .frac_k           (frac_k),
        .frac_m           (frac_m),
        .lms_step         (lms_step),
        .band_set         (band_set),
        .icp_set          (icp_set),
        .trim_set         (trim_set),
        .gain_set         (gain_set),
        .vcode_set        (vcode_set),
        .counter_busy     (counter_busy),
        .counter_done     (counter_done),
        .counter_count    (counter_count),
        .counter_start    (counter_start),
        .counter_window   (counter_window),
        .dac_done         (dac_done),
        .dac_fail         (dac_fail),
        .dac_valid        (dac_valid),
        .true_code        (true_code),
        .dac_mode         (dac_mode),
        .preset_code      (preset_code),
        .clear_offsets    (clear_offsets),
        .load_offsets     (load_offsets),
        .invalidate       (invalidate),
        .count_changes    (count_changes),
        .trim_settled     (trim_settled),
        .trim_at_limit    (trim_at_limit),
        .lms_settled      (lms_settled_ref),
        .lms_at_limit     (lms_at_limit_ref || gain_outside),
        .trim_run         (trim_run),
        .trim_load        (trim_load),
        .trim_load_value  (trim_load_value),
        .lms_run          (lms_run),
        .gain_load_toggle (gain_load_toggle),
        .gain_load_value  (gain_load_value),
        .walk_done        (walk_done_ref),
        .walk             (walk),
        .test_valid       (test_valid),
        .test_pass        (test_pass_ref),
        .loss             (loss),
        .ref_return       (ref_return),
        .start_test       (start_test),
        .monitor          (monitor),
        .div_nint         (div_nint),
        .div_frac_k       (div_frac_k),
        .div_frac_m       (div_frac_m),
        .div_lms_step     (div_lms_step),
        .state            (state),
        .lock             (lock_ref),
        .calibrated       (calibrated),
        .search_fail      (search_fail),
        .cal_fail         (cal_fail),
        .pump_clamp       (pump_clamp),
        .pump_live        (pump_live),
        .band             (band),
        .icp              (icp),
        .icp_low          (icp_low),
        .mmd_rst          (mmd_rst),
        .dac_en           (dac_en),
        .dac_preset       (dac_preset),
        .dac_strong       (dac_strong),
        .dac_hold         (dac_hold),
        .cmp_zero         (cmp_zero),
        .bias_en          (bias_en),
        .ring_en          (ring_en),
        .cp_en            (cp_en_ref),
        .dtc_en           (dtc_en)
    );

    // ==============================================================
    // REF-domain blocks
    // ==============================================================

    band_counter band_counter (
        .div_clk       (div_clk),
        .div_rst_n     (div_rst_n),
        .ref_clk       (ref_clk),
        .ref_rst_n     (ref_rst_n),
        .start         (counter_start),
        .window_cycles (counter_window),
        .busy          (counter_busy),
        .done          (counter_done),
        .count         (counter_count)
    );

    dac_control #(
        .STEP_CYCLES   (DAC_STEP_CYCLES),
        .SETTLE_CYCLES (DAC_SETTLE_CYCLES),
        .RESET_CODE    (MID_CODE),
        .START_STEP    (TRACK_START_STEP),
        .VALID_CHANGES (VALID_CHANGES)
    ) dac_control (
        .clk               (ref_clk),
        .rst_n             (ref_rst_n),
        .higher            (higher),
        .mode              (dac_mode),
        .preset_code       (preset_code),
        .clear_offsets     (clear_offsets),
        .load_offsets      (load_offsets),
        .cmp_offset_load   (cmp_offset_set),
        .drive_offset_load (drive_offset_set),
        .invalidate        (invalidate),
        .count_changes     (count_changes),
        .vcode             (vcode),
        .cmp_en            (cmp_en),
        .true_code         (true_code),
        .valid             (dac_valid),
        .measure_done      (dac_done),
        .measure_fail      (dac_fail),
        .cmp_offset        (cmp_offset),
        .drive_offset      (drive_offset)
    );

    // The trim keeps running in lock unless it is forced
    logic trim_active;

    assign trim_active = trim_run || (monitor && !force_trims);

    offset_trim #(
        .WINDOW        (TRIM_WINDOW),
        .DEADBAND      (TRIM_DEADBAND),
        .LOCK_DEADBAND (TRIM_LOCK_DEADBAND),
        .REVERSALS     (TRIM_REVERSALS)
    ) offset_trim (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .early      (early_ref),
        .run        (trim_active),
        .locked     (monitor),
        .load       (trim_load),
        .load_value (trim_load_value),
        .trim       (trim),
        .settled    (trim_settled),
        .at_limit   (trim_at_limit)
    );

    logic [1:0] test_request;
    logic       test_long;
    logic [1:0] test_echo;
    logic       test_pass_div;

    lock_detect #(
        .LEAK_SHIFT   (LEAK_SHIFT),
        .LEAK_LIMIT   (LEAK_LIMIT),
        .CHECK_WINDOW (CHECK_WINDOW),
        .COUNT_ERROR  (1),
        .TEST_TIMEOUT (TEST_TIMEOUT)
    ) lock_detect (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .early        (early_ref),
        .monitor      (monitor),
        .start_test   (start_test),
        .count_done   (counter_done),
        .count        (counter_count),
        .test_echo    (test_echo),
        .test_pass    (test_pass_div),
        .test_request (test_request),
        .test_long    (test_long),
        .result_valid (test_valid),
        .result_pass  (test_pass_ref),
        .loss         (loss)
    );

    // ==============================================================
    // REF watch
    // ==============================================================

    // A two-bit Gray count of REF edges crosses to DIV. In lock the DIV
    // edges sit within a VCO period of the REF edges, so a single toggle
    // would be sampled on its own transitions. With the count, a DIV sample
    // equal to the one before means that both fell inside one REF period,
    // which can't happen twice in a row unless DIV runs at twice REF. Five
    // equal samples (four DIV cycles) therefore mean that REF has stopped.
    // The watch is armed only while the pump runs, and it fires at most
    // seven DIV cycles (30 ns) after the last REF edge.
    localparam int REF_QUIET = 4;

    logic [1:0] ref_count;
    logic [1:0] count_div;
    logic [1:0] count_last;
    logic       ref_seen;
    logic       armed_div;
    logic       ack_div;
    logic [2:0] quiet;
    logic       ref_lost;
    logic       ref_lost_ref;
    logic       ref_taken;
    logic       ref_ack;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_count <= 2'd0;
        else
            ref_count <= {ref_count[0], !ref_count[1]};
    end

    sync_bit count_synchroniser0 (.clk(div_clk), .rst_n(div_rst_n), .d(ref_count[0]), .q(count_div[0]));
    sync_bit count_synchroniser1 (.clk(div_clk), .rst_n(div_rst_n), .d(ref_count[1]), .q(count_div[1]));
    sync_bit armed_synchroniser  (.clk(div_clk), .rst_n(div_rst_n), .d(cp_en_ref),    .q(armed_div));
    sync_bit ack_synchroniser    (.clk(div_clk), .rst_n(div_rst_n), .d(ref_ack),      .q(ack_div));

    // After a reset the synchroniser holds zeros, which the first DIV
    // cycles of a forced start would read as a quiet REF, so the quiet run
    // is counted only once a change of the count has been seen. A new stop
    // wins over the acknowledge, so that REF stopping again before the
    // acknowledge has fallen still stops the pump.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            count_last <= 2'd0;
            ref_seen   <= 1'b0;
            quiet      <= 3'd0;
            ref_lost   <= 1'b0;
        end else begin
            count_last <= count_div;
            if (count_div != count_last)
                ref_seen <= 1'b1;
            if (count_div != count_last || !ref_seen)
                quiet <= 3'd0;
            else if (quiet != 3'(REF_QUIET))
                quiet <= quiet + 3'd1;
            if (armed_div && count_div == count_last && quiet >= 3'(REF_QUIET - 1))
                ref_lost <= 1'b1;
            else if (ack_div)
                ref_lost <= 1'b0;
        end
    end

    // Return of REF
    // The sequencer takes the stop when REF is back, and the acknowledge
    // rises only once its own LOCK and CP_EN flops are low, so the DIV side
    // releases the gates below after the flops have fallen.
    sync_bit lost_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost), .q(ref_lost_ref));

    assign ref_return = ref_lost_ref && !ref_taken;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_taken <= 1'b0;
            ref_ack   <= 1'b0;
        end else begin
            ref_taken <= ref_lost_ref;
            ref_ack   <= ref_lost_ref && (ref_ack || (!lock_ref && !cp_en_ref));
        end
    end

    // LOCK and CP_EN are REF-domain flops that can't fall while REF is
    // stopped, so each leaves through an AND with the DIV-domain stop flag.
    // The handshake above lets only one input of each gate move at a time,
    // which keeps the outputs free of glitches.
    assign lock  = lock_ref && !ref_lost;
    assign cp_en = cp_en_ref && !ref_lost;

    // ==============================================================
    // DIV domain
    // ==============================================================

    logic [7:0]  residue_code;
    logic [3:0]  accumulator_p;
    logic        walk_done;
    logic        walk_jump;
    logic [12:0] walk_jump_size;
    logic        jump_ok;
    logic [15:0] dtc_gain;
    logic [15:0] gain_snapshot;
    logic        snapshot_toggle;
    logic        lms_settled;
    logic        lms_at_limit;
    logic        lms_outside;

    accumulator #(.P_LATENCY(P_LATENCY)) accumulator (
        .div       (div_clk),
        .rst_n     (div_rst_n),
        .nint      (div_nint),
        .frac_k    (div_frac_k),
        .frac_m    (div_frac_m),
        .dtc_gain  (dtc_gain),
        .jump      (walk_jump),
        .jump_size (walk_jump_size),
        .jump_ok   (jump_ok),
        .mmd_p     (accumulator_p),
        .dtc_code  (residue_code)
    );

    // The LMS stops with REF, because EARLY then holds its last decision
    lms #(
        .PEDESTAL_CODE (DITHER_PEDESTAL),
        .DITHER_FS     (DITHER_FS),
        .TEST_CYCLES   (TEST_CYCLES),
        .TEST_MATCHES  (TEST_MATCHES),
        .LONG_WINDOWS  (LONG_WINDOWS),
        .SETTLE_WINDOW (LMS_SETTLE_WINDOW),
        .SETTLE_NET    (LMS_SETTLE_NET),
        .GAIN_RESET    (GAIN_RESET)
    ) lms (
        .div_clk         (div_clk),
        .div_rst_n       (div_rst_n),
        .early_fall      (early_fall),
        .run             (lms_run && !ref_lost),
        .step_shift      (div_lms_step),
        .nint            (div_nint),
        .frac_k          (div_frac_k),
        .frac_m          (div_frac_m),
        .load_toggle     (gain_load_toggle),
        .load_value      (gain_load_value),
        .test_request    (test_request),
        .test_long       (test_long),
        .residue_code    (residue_code),
        .dtc_gain        (dtc_gain),
        .dtc_code        (dtc_code),
        .gain_snapshot   (gain_snapshot),
        .snapshot_toggle (snapshot_toggle),
        .settled         (lms_settled),
        .at_limit        (lms_at_limit),
        .out_of_window   (lms_outside),
        .test_echo       (test_echo),
        .test_pass       (test_pass_div)
    );

    phase_walk phase_walk (
        .div_clk    (div_clk),
        .div_rst_n  (div_rst_n),
        .early_fall (early_fall),
        .run        (walk),
        .nint       (div_nint),
        .p_in       (accumulator_p),
        .frac_m     (div_frac_m),
        .jump_ok    (jump_ok),
        .p_out      (mmd_p),
        .jump       (walk_jump),
        .jump_size  (walk_jump_size),
        .done       (walk_done)
    );

    // ==============================================================
    // Crossings from DIV
    // ==============================================================

    sync_bit walk_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(walk_done), .q(walk_done_ref));

    sync_bit settled_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(lms_settled),  .q(lms_settled_ref));
    sync_bit limit_synchroniser   (.clk(ref_clk), .rst_n(ref_rst_n), .d(lms_at_limit), .q(lms_at_limit_ref));
    sync_bit window_synchroniser  (.clk(ref_clk), .rst_n(ref_rst_n), .d(lms_outside),  .q(gain_outside));

    // Gain read-back
    // The snapshot is still for several DIV cycles after its toggle, so it
    // is taken as a bus once the toggle has passed the synchroniser.
    logic snapshot_sync;
    logic snapshot_seen;

    sync_bit snapshot_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(snapshot_toggle), .q(snapshot_sync));

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            snapshot_seen <= 1'b0;
            gain_ref      <= 16'(GAIN_RESET);
        end else if (snapshot_sync != snapshot_seen) begin
            snapshot_seen <= snapshot_sync;
            gain_ref      <= gain_snapshot;
        end
    end

endmodule
