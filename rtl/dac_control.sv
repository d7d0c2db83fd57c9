// ------------------------------------------------------------------
// dac_control.sv   DAC code, offset measurement and VCTRL tracking
// ------------------------------------------------------------------

module dac_control #(
    parameter int STEP_CYCLES    = 6,
    parameter int SETTLE_CYCLES  = 16,
    parameter int RESET_CODE     = 512,
    parameter int START_STEP     = 16,
    parameter int VALID_CHANGES  = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              higher,
    input  logic [2:0]        mode,
    input  logic [9:0]        preset_code,
    input  logic              clear_offsets,
    input  logic              load_offsets,
    input  logic signed [7:0] cmp_offset_load,
    input  logic signed [7:0] drive_offset_load,
    input  logic              invalidate,
    input  logic              count_changes,
    output logic [9:0]        vcode,
    output logic              cmp_en,
    output logic [9:0]        true_code,
    output logic              valid,
    output logic              measure_done,
    output logic              measure_fail,
    output logic signed [7:0] cmp_offset,
    output logic signed [7:0] drive_offset
);

    // ==============================================================
    // Modes
    // ==============================================================

    localparam logic [2:0] MODE_PRESET = 3'd0;
    localparam logic [2:0] MODE_CMP    = 3'd1;
    localparam logic [2:0] MODE_DRIVE  = 3'd2;
    localparam logic [2:0] MODE_TRACK  = 3'd3;
    localparam logic [2:0] MODE_HOLD   = 3'd4;

    logic [2:0] last_mode;
    logic       mode_entry;

    assign mode_entry = mode != last_mode;

    // Comparator
    logic higher_sync;

    sync_bit higher_synchroniser (.clk(clk), .rst_n(rst_n), .d(higher), .q(higher_sync));

    // Code arithmetic, clamped to the DAC range
    function automatic logic [9:0] clamp_code(input logic signed [12:0] value);
        if (value < 0)
            return 10'd0;
        else if (value > 13'sd1023)
            return 10'd1023;
        else
            return value[9:0];
    endfunction

    logic [9:0] raw_code;
    logic [9:0] preset_drive;
    logic [9:0] preset_raw;

    logic [9:0] mean_code;

    assign true_code    = clamp_code($signed({3'd0, mean_code}) - 13'(cmp_offset));
    assign preset_drive = clamp_code($signed({3'd0, preset_code}) - 13'(drive_offset));
    assign preset_raw   = clamp_code($signed({3'd0, preset_code}) + 13'(cmp_offset));

    // ==============================================================
    // Decision timer
    // ==============================================================

    localparam int TIMER_BITS = $clog2(SETTLE_CYCLES + STEP_CYCLES + 1);

    logic [TIMER_BITS-1:0] timer;
    logic                  decide;

    assign decide = !mode_entry && (timer == '0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            timer <= '0;
        else if (mode_entry)
            timer <= TIMER_BITS'(SETTLE_CYCLES);
        else if (timer == '0)
            timer <= TIMER_BITS'(STEP_CYCLES - 1);
        else
            timer <= timer - 1'b1;
    end

    // Comparator clock
    // The comparator is clocked once a decision, three cycles before it is
    // read, which leaves the DAC two cycles to settle and the synchroniser
    // its two. cmp_en leaves a falling-edge flop, so that REF gated by it
    // gives whole high phases even through a plain AND cell.
    logic comparing;

    assign comparing = mode == MODE_CMP || mode == MODE_DRIVE || mode == MODE_TRACK;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_en <= 1'b0;
        else
            cmp_en <= comparing && !mode_entry && timer == TIMER_BITS'(STEP_CYCLES - 3);
    end

    // ==============================================================
    // Offset measurement
    // ==============================================================

    // Seven successive-approximation steps around the preset code find the
    // code where HIGHER changes, within -64 to +63 codes. An end value
    // means the offset is out of reach and the measurement fails.
    logic [6:0] sar_value;
    logic [6:0] sar_bit;
    logic [9:0] sar_code;
    logic [6:0] sar_final;
    logic signed [7:0] sar_offset;

    assign sar_code   = preset_code - 10'd64 + {3'd0, sar_value | sar_bit};
    assign sar_final  = higher_sync ? (sar_value | sar_bit) : sar_value;
    assign sar_offset = $signed({1'b0, sar_final}) - 8'sd64;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sar_value    <= 7'd0;
            sar_bit      <= 7'd0;
            measure_done <= 1'b0;
            measure_fail <= 1'b0;
            cmp_offset   <= 8'sd0;
            drive_offset <= 8'sd0;
        end else if (clear_offsets) begin
            cmp_offset   <= 8'sd0;
            drive_offset <= 8'sd0;
            measure_done <= 1'b0;
            measure_fail <= 1'b0;
        end else if (load_offsets) begin
            cmp_offset   <= cmp_offset_load;
            drive_offset <= drive_offset_load;
            measure_done <= 1'b0;
            measure_fail <= 1'b0;
        end else if (mode_entry) begin
            sar_value    <= 7'd0;
            sar_bit      <= 7'b1000000;
            measure_done <= 1'b0;
            measure_fail <= 1'b0;
        end else if ((mode == MODE_CMP || mode == MODE_DRIVE) && decide && sar_bit != 7'd0) begin
            sar_value <= sar_final;
            sar_bit   <= sar_bit >> 1;
            if (sar_bit == 7'd1) begin
                measure_done <= 1'b1;
                measure_fail <= (sar_final == 7'd0) || (sar_final == 7'd127);
                if (mode == MODE_CMP)
                    cmp_offset <= sar_offset;
                else
                    drive_offset <= sar_offset - cmp_offset;
            end
        end
    end

    // ==============================================================
    // Tracking
    // ==============================================================

    // The step halves at every change of HIGHER and doubles after three
    // decisions of one sign, so a stale code is caught within a few
    // decisions and the code then dithers by one LSB around VCTRL.
    logic [6:0] step;
    logic [1:0] same_count;
    logic       last_higher;
    logic [2:0] changes;
    logic [9:0] track_up;
    logic [9:0] track_down;

    assign track_up   = clamp_code($signed({3'd0, raw_code}) + $signed({6'd0, step}));
    assign track_down = clamp_code($signed({3'd0, raw_code}) - $signed({6'd0, step}));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            raw_code    <= 10'(RESET_CODE);
            step        <= 7'(START_STEP);
            same_count  <= 2'd0;
            last_higher <= 1'b0;
            changes     <= 3'd0;
            valid       <= 1'b0;
        end else begin
            if (mode == MODE_PRESET)
                raw_code <= preset_raw;

            if (mode_entry) begin
                step       <= valid ? 7'd1 : 7'(START_STEP);
                same_count <= 2'd0;
            end else if (mode == MODE_TRACK && decide) begin
                raw_code    <= higher_sync ? track_up : track_down;
                last_higher <= higher_sync;
                if (higher_sync != last_higher) begin
                    same_count <= 2'd0;
                    if (step > 7'd1)
                        step <= step >> 1;
                    else if (count_changes && changes != 3'(VALID_CHANGES))
                        changes <= changes + 3'd1;
                end else if (same_count == 2'd2) begin
                    same_count <= 2'd0;
                    if (step < 7'd64)
                        step <= step << 1;
                end else begin
                    same_count <= same_count + 2'd1;
                end
            end

            if (invalidate || clear_offsets) begin
                changes <= 3'd0;
                valid   <= 1'b0;
            end else if (changes == 3'(VALID_CHANGES)) begin
                valid <= 1'b1;
            end
        end
    end

    // Mean of the tracked code
    // In fine tracking the code steps by one LSB about VCTRL at every
    // decision, so the code of one decision can be a whole LSB (0.68 mV)
    // off, and a hold from it leaves the wake with a VC1 error that drains
    // for most of a microsecond. The block keeps a mean over about eight
    // fine decisions, in 1/16 LSB. Outside fine tracking the mean follows
    // the code at once.
    //
    // A dither between codes c and c + 1 has its mean half an LSB above c,
    // and the comparator's offset from the search is the code below the
    // crossing, on average half an LSB below the offset. So the code that
    // leaves the block is the mean less half an LSB, rounded, which is the
    // mean's whole part: VCTRL's own code then errs by less than one LSB and
    // by none on average (design note "DAC code bias at a wake").
    logic        [13:0] code_mean;
    logic        [9:0]  raw_next;
    logic signed [14:0] mean_error;

    assign raw_next   = higher_sync ? track_up : track_down;
    assign mean_error = $signed({1'b0, raw_next, 4'd0}) - $signed({1'b0, code_mean});
    assign mean_code  = code_mean[13:4];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code_mean <= {10'(RESET_CODE), 4'd0};
        else if (mode == MODE_TRACK && !mode_entry && step == 7'd1) begin
            if (decide)
                code_mean <= 14'($signed({1'b0, code_mean}) + (mean_error >>> 3));
        end else if (mode != MODE_HOLD)
            code_mean <= {raw_code, 4'd0};
    end

    // ==============================================================
    // Output code
    // ==============================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vcode     <= 10'(RESET_CODE);
            last_mode <= MODE_PRESET;
        end else begin
            last_mode <= mode;
            case (mode)
                MODE_CMP, MODE_DRIVE: vcode <= sar_code;
                MODE_TRACK:           vcode <= raw_code;
                MODE_HOLD:            vcode <= true_code;
                default:              vcode <= preset_drive;
            endcase
        end
    end

endmodule
