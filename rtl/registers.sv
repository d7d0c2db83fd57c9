// ------------------------------------------------------------------
// registers.sv   register block with range checks
// ------------------------------------------------------------------

module registers #(
    parameter int CTRL_RESET         = 3,
    parameter int NINT_RESET         = 18,
    parameter int FRAC_K_RESET       = 2,
    parameter int FRAC_M_RESET       = 5,
    parameter int BAND_RESET         = 8,
    parameter int ICP_RESET          = 5,
    parameter int TRIM_RESET         = 64,
    parameter int GAIN_RESET         = 9275,
    parameter int VCODE_RESET        = 512,
    parameter int LMS_STEP_RESET     = 9,
    parameter int CMP_OFFSET_RESET   = 0,
    parameter int DRIVE_OFFSET_RESET = 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // Status and live values
    input  logic        lock,
    input  logic        loss_event,
    input  logic        ref_stop_event,
    input  logic        calibrated,
    input  logic        dac_valid,
    input  logic        search_fail,
    input  logic        cal_fail,
    input  logic        pump_clamp,
    input  logic        gain_outside,
    input  logic [3:0]  state,
    input  logic [3:0]  band_live,
    input  logic [4:0]  icp_live,
    input  logic [6:0]  trim_live,
    input  logic [15:0] gain_live,
    input  logic [9:0]  vcode_live,
    input  logic [7:0]  cmp_offset_live,
    input  logic [7:0]  drive_offset_live,

    // Settings
    output logic        enable,
    output logic        lms_enable,
    output logic        force_band,
    output logic        force_trims,
    output logic [4:0]  nint,
    output logic [7:0]  frac_k,
    output logic [7:0]  frac_m,
    output logic [3:0]  band_set,
    output logic [4:0]  icp_set,
    output logic [6:0]  trim_set,
    output logic [15:0] gain_set,
    output logic [9:0]  vcode_set,
    output logic [3:0]  lms_step,
    output logic [7:0]  cmp_offset_set,
    output logic [7:0]  drive_offset_set,
    output logic        ctrl_written,
    output logic        config_written
);

    // ==============================================================
    // Address map
    // ==============================================================

    localparam logic [3:0] ADDR_CTRL       = 4'd0;
    localparam logic [3:0] ADDR_NINT       = 4'd1;
    localparam logic [3:0] ADDR_FRAC_K     = 4'd2;
    localparam logic [3:0] ADDR_FRAC_M     = 4'd3;
    localparam logic [3:0] ADDR_BAND       = 4'd4;
    localparam logic [3:0] ADDR_ICP        = 4'd5;
    localparam logic [3:0] ADDR_OFFSET     = 4'd6;
    localparam logic [3:0] ADDR_DTC_GAIN   = 4'd7;
    localparam logic [3:0] ADDR_VCODE      = 4'd8;
    localparam logic [3:0] ADDR_STATUS     = 4'd9;
    localparam logic [3:0] ADDR_LMS_STEP   = 4'd10;
    localparam logic [3:0] ADDR_DAC_OFFSET = 4'd11;

    localparam logic [15:0] STATUS_CLEAR = 16'h1042;

    // ==============================================================
    // Range check
    // ==============================================================

    logic accept;
    logic fits_4;
    logic fits_5;
    logic fits_7;
    logic fits_8;
    logic fits_10;

    assign fits_4  = wdata < 16'd16;
    assign fits_5  = wdata < 16'd32;
    assign fits_7  = wdata < 16'd128;
    assign fits_8  = wdata < 16'd256;
    assign fits_10 = wdata < 16'd1024;

    // Offsets
    // A search ends inside -63 to +62 codes or fails, and the drive's search
    // finds the sum of both offsets, so only such pairs are accepted.
    logic signed [8:0] offset_sum;
    logic              fits_offsets;

    assign offset_sum   = $signed({wdata[7], wdata[7:0]}) + $signed({wdata[15], wdata[15:8]});
    assign fits_offsets = $signed(wdata[7:0]) >= -8'sd63 && $signed(wdata[7:0]) <= 8'sd62
                       && offset_sum >= -9'sd63 && offset_sum <= 9'sd62;

    always_comb begin
        case (addr)
            ADDR_CTRL:       accept = fits_4;
            ADDR_NINT:       accept = wdata >= 16'd16 && wdata <= 16'd19;
            ADDR_FRAC_K:     accept = wdata < {8'd0, frac_m};
            ADDR_FRAC_M:     accept = fits_8 && wdata > {8'd0, frac_k};
            ADDR_BAND:       accept = force_band && fits_4;
            ADDR_ICP:        accept = force_band && fits_5;
            ADDR_OFFSET:     accept = force_trims && fits_7;
            ADDR_DTC_GAIN:   accept = force_trims;
            ADDR_VCODE:      accept = force_trims && fits_10;
            ADDR_STATUS:     accept = (wdata & ~STATUS_CLEAR) == 16'd0;
            ADDR_LMS_STEP:   accept = fits_4 && wdata != 16'd0;
            ADDR_DAC_OFFSET: accept = force_trims && fits_offsets;
            default:         accept = 1'b0;
        endcase
    end

    // ==============================================================
    // Write
    // ==============================================================

    logic loss_sticky;
    logic register_fail;
    logic ref_stop_sticky;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {force_trims, force_band, lms_enable, enable} <= 4'(CTRL_RESET);
            nint             <= 5'(NINT_RESET);
            frac_k           <= 8'(FRAC_K_RESET);
            frac_m           <= 8'(FRAC_M_RESET);
            band_set         <= 4'(BAND_RESET);
            icp_set          <= 5'(ICP_RESET);
            trim_set         <= 7'(TRIM_RESET);
            gain_set         <= 16'(GAIN_RESET);
            vcode_set        <= 10'(VCODE_RESET);
            lms_step         <= 4'(LMS_STEP_RESET);
            cmp_offset_set   <= 8'(CMP_OFFSET_RESET);
            drive_offset_set <= 8'(DRIVE_OFFSET_RESET);
            loss_sticky      <= 1'b0;
            register_fail    <= 1'b0;
            ref_stop_sticky  <= 1'b0;
            ctrl_written     <= 1'b0;
            config_written   <= 1'b0;
        end else begin
            ctrl_written   <= 1'b0;
            config_written <= 1'b0;

            if (loss_event)
                loss_sticky <= 1'b1;
            if (ref_stop_event)
                ref_stop_sticky <= 1'b1;

            if (we && !accept) begin
                register_fail <= 1'b1;
            end else if (we) begin
                case (addr)
                    ADDR_CTRL: begin
                        {force_trims, force_band, lms_enable, enable} <= wdata[3:0];
                        ctrl_written <= 1'b1;
                    end
                    ADDR_NINT: begin
                        nint           <= wdata[4:0];
                        config_written <= 1'b1;
                    end
                    ADDR_FRAC_K: begin
                        frac_k         <= wdata[7:0];
                        config_written <= 1'b1;
                    end
                    ADDR_FRAC_M: begin
                        frac_m         <= wdata[7:0];
                        config_written <= 1'b1;
                    end
                    ADDR_BAND:       band_set  <= wdata[3:0];
                    ADDR_ICP:        icp_set   <= wdata[4:0];
                    ADDR_OFFSET:     trim_set  <= wdata[6:0];
                    ADDR_DTC_GAIN:   gain_set  <= wdata;
                    ADDR_VCODE:      vcode_set <= wdata[9:0];
                    ADDR_STATUS: begin
                        if (wdata[1] && !loss_event)
                            loss_sticky <= 1'b0;
                        if (wdata[6])
                            register_fail <= 1'b0;
                        if (wdata[12] && !ref_stop_event)
                            ref_stop_sticky <= 1'b0;
                    end
                    ADDR_LMS_STEP:   lms_step  <= wdata[3:0];
                    ADDR_DAC_OFFSET: begin
                        cmp_offset_set   <= wdata[7:0];
                        drive_offset_set <= wdata[15:8];
                    end
                    default:         ;
                endcase
            end
        end
    end

    // ==============================================================
    // Read
    // ==============================================================

    // An unknown address falls to the default branch, so the read data
    // stays defined while the bus is undriven.
    always_comb begin
        rdata = 16'd0;
        case (addr)
            ADDR_CTRL:       rdata = {12'd0, force_trims, force_band, lms_enable, enable};
            ADDR_NINT:       rdata = {11'd0, nint};
            ADDR_FRAC_K:     rdata = {8'd0, frac_k};
            ADDR_FRAC_M:     rdata = {8'd0, frac_m};
            ADDR_BAND:       rdata = {12'd0, band_live};
            ADDR_ICP:        rdata = {11'd0, icp_live};
            ADDR_OFFSET:     rdata = {9'd0, trim_live};
            ADDR_DTC_GAIN:   rdata = gain_live;
            ADDR_VCODE:      rdata = {6'd0, vcode_live};
            ADDR_STATUS:     rdata = {2'd0, gain_outside, ref_stop_sticky, state, pump_clamp, register_fail, cal_fail,
                                      search_fail, dac_valid, calibrated, loss_sticky, lock};
            ADDR_LMS_STEP:   rdata = {12'd0, lms_step};
            ADDR_DAC_OFFSET: rdata = {drive_offset_live, cmp_offset_live};
            default:         rdata = 16'd0;
        endcase
    end

endmodule
