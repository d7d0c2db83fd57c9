// ------------------------------------------------------------------
// rtl_loop_tb.sv   directed loop around the logic, simple plant
// ------------------------------------------------------------------

`timescale 1ps/1fs

module rtl_loop_tb;

    // ==============================================================
    // Plant values
    // ==============================================================

    // A behavioural plant for the logic's own checks: it is not fitted to
    // any block run and gives no figure for the datasheet.
    parameter int    NINT          = 18;
    parameter int    FRAC_K        = 2;
    parameter int    FRAC_M        = 5;
    parameter int    SEED          = 1;
    parameter real   BAND_BASE_HZ  = 3.0e9;
    parameter real   BAND_STEP_HZ  = 0.25e9;
    parameter real   KV_HZ_PER_V   = 2.0e9;
    parameter real   BBPD_OFFSET   = 3.0;
    parameter real   CMP_OFFSET_V  = 4.0e-3;
    parameter real   DRIVE_OFFSET  = -6.0e-3;
    parameter real   JITTER_PS     = 0.5;
    parameter real   DTC_LSB_PS    = 1.2;
    parameter real   STANDBY_US    = 2.0;
    parameter real   LEAK_V_PER_S  = 200.0;
    parameter real   FIRST_EDGE    = 12.0;

    localparam real VDD        = 0.7;
    localparam real REF_PS     = 4000.0;
    localparam real R_FILTER   = 10.0e3;
    localparam real C1_FILTER  = 24.0e-12;
    localparam real DTC_BASE   = 40.0;

    // ==============================================================
    // Device under test
    // ==============================================================

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n;
    logic        sleep   = 1'b0;
    logic        early   = 1'b0;
    logic        higher  = 1'b0;
    logic [3:0]  reg_addr  = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we    = 1'b0;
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
    logic        dac_en, dac_preset, dac_strong, dac_hold, cmp_en, cmp_zero;
    logic        bias_en, ring_en, cp_en, dtc_en;

    atiwakeclock_logic dut (.*);

    // ==============================================================
    // Plant
    // ==============================================================

    real band_shift_hz = 0.0;
    real vc1     = 0.0;
    real vprop   = 0.0;
    real vctrl   = 0.0;
    real held_v  = 0.0;
    real t_ref   = 0.0;
    real t_ddiv  = -1.0e9;
    int  pending = 0;
    real t_pending;
    int  seed_state = SEED;

    function automatic real dac_v(input logic [9:0] code);
        return VDD * code / 1024.0;
    endfunction

    function automatic real pump_a(input logic [3:0] code, input logic low);
        return (low ? 6.3e-6 : 12.6e-6) * (1.08 ** code);
    endfunction

    function automatic real vco_hz();
        return BAND_BASE_HZ + band_shift_hz + band * BAND_STEP_HZ + KV_HZ_PER_V * (vctrl - 0.35);
    endfunction

    // PFD
    // The PFD runs whenever REF and DDIV do, as the tri-state circuit does,
    // and the pump passes only the part of a pulse after cp_en rose.
    real t_pump_on = 0.0;

    always @(posedge cp_en) t_pump_on = $realtime;

    function automatic real pulse_ps(input real t_end);
        return t_end - ((t_pending > t_pump_on) ? t_pending : t_pump_on);
    endfunction

    task automatic charge(input real coulomb);
        if (cp_en) begin
            vc1   = vc1 + coulomb / C1_FILTER;
            vprop = coulomb * R_FILTER / (REF_PS * 1.0e-12);
        end
    endtask

    // Reference, PFD, BBPD, comparator and filter
    always #(REF_PS / 2) ref_clk = !ref_clk;

    always @(posedge ref_clk) begin
        t_ref = $realtime;
        if (pending == 2) begin
            charge(-pump_a(icp, icp_low) * pulse_ps(t_ref) * 1.0e-12);
            pending = 0;
        end else if (pending == 0) begin
            pending   = 1;
            t_pending = t_ref;
        end

        // Bleed, preset, hold and leakage
        if (cp_en)
            vc1 = vc1 + (int'(trim) - 64) * 2.0e-9 * REF_PS * 1.0e-12 / C1_FILTER;
        if (dac_preset) begin
            vc1   = vc1 + (dac_v(vcode) + DRIVE_OFFSET - vc1) * REF_PS * 1.0e-12 / (R_FILTER * C1_FILTER);
            vprop = dac_v(vcode) + DRIVE_OFFSET - vc1;
        end else if (dac_hold) begin
            vc1 = dac_v(vcode);
        end else if (!cp_en) begin
            vc1 = vc1 + LEAK_V_PER_S * REF_PS * 1.0e-12;
        end
        vctrl = vc1 + vprop;
        vprop = 0.0;

        // Preset drive
        // The drive holds VCTRL while C1 follows through R. VCTRL falls back
        // to VC1 when the drive lets go, since C2 is small.
        if (vctrl < 0.05)
            vctrl = 0.05;
        else if (vctrl > 0.65)
            vctrl = 0.65;

        // Comparator
        if (cmp_en) begin
            if (cmp_zero)
                higher <= #100 held_v + CMP_OFFSET_V > dac_v(vcode);
            else
                higher <= #100 vctrl + CMP_OFFSET_V > dac_v(vcode);
        end
    end

    always @(posedge cmp_zero) held_v = dac_v(vcode);

    // BBPD, read 500 ps after REF so that a DDIV edge close behind is seen
    always @(posedge ref_clk) begin
        #500;
        if (dtc_en)
            early = (t_ddiv < t_ref - 2000.0) || (t_ref < t_ddiv - BBPD_OFFSET);
    end

    // VCO and MMD
    // After its reset the divider gives its first edge FIRST_EDGE VCO
    // periods after the release, as the model's divider does.
    real period_ps;
    real jitter;
    real ddiv_delay;

    task automatic divider_edge();
        div_clk    = 1'b1;
        ddiv_delay = DTC_BASE + dtc_code * DTC_LSB_PS;
        fork begin
            #(ddiv_delay);
            if (dtc_en) begin
                t_ddiv = $realtime;
                if (pending == 1) begin
                    charge(pump_a(icp, icp_low) * pulse_ps(t_ddiv) * 1.0e-12);
                    pending = 0;
                end else if (pending == 0) begin
                    pending   = 2;
                    t_pending = t_ddiv;
                end
            end
        end join_none
        #1000 div_clk = 1'b0;
    endtask

    always begin
        if (ring_en !== 1'b1 || mmd_rst !== 1'b0) begin
            div_clk = 1'b0;
            @(ring_en or mmd_rst);
            if (ring_en === 1'b1 && mmd_rst === 1'b0) begin
                #(FIRST_EDGE / vco_hz() * 1.0e12);
                if (ring_en && !mmd_rst)
                    divider_edge();
            end
        end else begin
            jitter    = $dist_normal(seed_state, 0, 1000) / 1000.0 * JITTER_PS;
            period_ps = (16 + mmd_p) / vco_hz() * 1.0e12 + jitter;
            #(period_ps - 1000.0);
            if (ring_en && !mmd_rst)
                divider_edge();
        end
    end

    // ==============================================================
    // Register access
    // ==============================================================

    task automatic write_reg(input logic [3:0] address, input logic [15:0] value);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we    = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [15:0] value);
        @(negedge ref_clk);
        reg_addr = address;
        #1;
        value = reg_rdata;
    endtask

    // ==============================================================
    // Helpers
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

    parameter int CASE = 0;

    logic [3:0]  last_state = 4'hF;
    logic [15:0] value;
    real         t_start;
    int          failures = 0;

    always @(posedge ref_clk) begin
        if (dut.state != last_state)
            $display("%9.3f us  state %0d  band %0d icp %0d low %0d trim %0d vcode %0d vctrl %.4f gain %0d",
                     $realtime / 1.0e6, dut.state, band, icp, icp_low, trim, vcode, vctrl, dut.dtc_gain);
        last_state = dut.state;
    end

    task automatic expect_true(input logic condition, input string label);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s", label);
        end else begin
            $display("ok   %s", label);
        end
    endtask

    task automatic wait_state(input logic [3:0] wanted, input real limit_us, output logic reached);
        real t_limit;
        t_limit = $realtime + limit_us * 1.0e6;
        reached = 1'b0;
        while ($realtime < t_limit && !reached) begin
            @(posedge ref_clk);
            reached = dut.state == wanted;
        end
    endtask

    task automatic start_loop(input int n, input int k, input int m);
        write_reg(4'd0, 16'h0000);
        write_reg(4'd1, 16'(n));
        write_reg(4'd3, 16'h00FF);
        write_reg(4'd2, 16'(k));
        write_reg(4'd3, 16'(m));
        write_reg(4'd0, 16'h0003);
    endtask

    task automatic read_status(output logic [15:0] status);
        read_reg(4'd9, status);
    endtask

    // ==============================================================
    // Cases
    // ==============================================================

    logic reached;

    initial begin
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #10000 rst_n = 1'b1;
        #100000;

        case (CASE)

            // Cold start, long lock, standby and wake
            0: begin
                start_loop(NINT, FRAC_K, FRAC_M);
                t_start = $realtime;
                wait_state(S_LOCKED, 20.0, reached);
                $display("cold start %.2f us", ($realtime - t_start) / 1.0e6);
                expect_true(reached && ($realtime - t_start) < 15.1e6, "cold start within 15.1 us");
                #40000000;
                read_status(value);
                expect_true(lock && !value[1], "lock held for 40 us without loss");
                expect_true(value[3], "DAC code valid in lock");
                sleep = 1'b1;
                wait_state(S_STANDBY, 1.0, reached);
                #20000;
                expect_true(reached && !ring_en && !cp_en && !dtc_en && mmd_rst && dac_hold,
                            "standby controls");
                #(STANDBY_US * 1.0e6);
                sleep   = 1'b0;
                t_start = $realtime;
                wait_state(S_LOCKED, 4.0, reached);
                $display("wake %.3f us", ($realtime - t_start) / 1.0e6);
                expect_true(reached && ($realtime - t_start) < 1.0e6, "wake relock within 1 us");
            end

            // No band reaches the wanted count
            1: begin
                band_shift_hz = -3.0e9;
                start_loop(NINT, FRAC_K, FRAC_M);
                wait_state(S_FAIL, 20.0, reached);
                read_status(value);
                expect_true(reached && value[4] && !value[5], "search failure");
                #1000000;
                expect_true(ring_en && !cp_en && band == 4'd15 && !lock, "fail state controls");
                band_shift_hz = 0.0;
                write_reg(4'd0, 16'h0003);
                wait_state(S_LOCKED, 20.0, reached);
                expect_true(reached, "CTRL write leaves fail and locks");
            end

            // SLEEP during the band search, NINT write in standby
            2: begin
                start_loop(NINT, FRAC_K, FRAC_M);
                wait_state(S_BAND, 5.0, reached);
                #1000000;
                sleep = 1'b1;
                wait_state(S_STANDBY, 1.0, reached);
                expect_true(reached, "sleep in band search enters standby");
                #1000000 sleep = 1'b0;
                wait_state(S_BIAS_START, 1.0, reached);
                expect_true(reached, "wake without calibration runs a cold start");
                wait_state(S_LOCKED, 20.0, reached);
                expect_true(reached, "locks after the cold start");
                #2000000;
                sleep = 1'b1;
                wait_state(S_STANDBY, 1.0, reached);
                write_reg(4'd1, 16'd17);
                read_status(value);
                expect_true(!value[2], "NINT write in standby clears calibrated");
                #1000000 sleep = 1'b0;
                wait_state(S_BIAS_START, 1.0, reached);
                expect_true(reached, "wake after NINT write runs a cold start");
                wait_state(S_LOCKED, 20.0, reached);
                expect_true(reached, "locks at N = 17.4");
                #10000000;
                expect_true(lock, "lock held at N = 17.4");
            end

            // Forced start, band move, SLEEP right after it
            3: begin
                band_shift_hz = 0.13e9;
                write_reg(4'd0, 16'h000C);
                write_reg(4'd4, 16'd7);
                write_reg(4'd5, 16'd5);
                write_reg(4'd6, 16'd64);
                write_reg(4'd7, 16'd9275);
                write_reg(4'd8, 16'd330);
                write_reg(4'd0, 16'h000F);
                wait_state(S_PHASE_LOCK, 4.0, reached);
                expect_true(reached, "forced start goes to phase lock without a search");
                wait_state(S_LOCKED, 20.0, reached);
                expect_true(reached && band == 4'd7, "forced start locks in band 7");
                wait_state(S_PHASE_LOCK, 10.0, reached);
                expect_true(reached && band == 4'd6, "band move to band 6");
                read_status(value);
                expect_true(!value[3], "band move clears DAC code valid");
                sleep = 1'b1;
                wait_state(S_STANDBY, 10.0, reached);
                read_status(value);
                expect_true(reached && value[2] && value[3], "standby after the relock with a valid code");
                expect_true(vcode > 10'd440 && vcode < 10'd560, "hold code near the new lock point");
                #2000000 sleep = 1'b0;
                t_start = $realtime;
                wait_state(S_LOCKED, 4.0, reached);
                expect_true(reached && ($realtime - t_start) < 1.0e6, "wake after band move");
            end

            // Wake that can't lock, then N = 18.5 and 18.25
            4: begin
                start_loop(18, 1, 2);
                wait_state(S_LOCKED, 20.0, reached);
                expect_true(reached, "locks at N = 18.5");
                #10000000;
                expect_true(lock, "lock held at N = 18.5");
                sleep = 1'b1;
                wait_state(S_STANDBY, 1.0, reached);
                band_shift_hz = -1.0e9;
                #1000000 sleep = 1'b0;
                wait_state(S_BIAS_START, 6.0, reached);
                expect_true(reached, "wake with a drifted ring falls back to a cold start");
                wait_state(S_LOCKED, 20.0, reached);
                expect_true(reached, "locks after the fallback");
                start_loop(18, 1, 4);
                wait_state(S_LOCKED, 20.0, reached);
                expect_true(reached, "locks at N = 18.25");
                #10000000;
                expect_true(lock, "lock held at N = 18.25");
            end

            // Ends of the range and a long modulus
            6: begin
                start_loop(19, 1, 5);
                wait_state(S_LOCKED, 20.0, reached);
                #5000000;
                expect_true(reached && lock, "locks at N = 19.2");
                start_loop(16, 0, 1);
                wait_state(S_LOCKED, 20.0, reached);
                #5000000;
                expect_true(reached && lock, "locks at N = 16");
                start_loop(17, 200, 255);
                wait_state(S_LOCKED, 20.0, reached);
                #5000000;
                expect_true(reached && lock, "locks at N = 17 + 200/255");
            end

            // SLEEP in every state of a cold start and in wake
            7: begin
                logic [3:0] targets [0:5];
                targets = '{S_BIAS_START, S_BAND, S_GAIN, S_PHASE_LOCK, S_TRIM, S_WAKE};
                start_loop(NINT, FRAC_K, FRAC_M);
                for (int target = 0; target < 6; target++) begin
                    if (targets[target] == S_WAKE) begin
                        wait_state(S_LOCKED, 20.0, reached);
                        sleep = 1'b1;
                        wait_state(S_STANDBY, 1.0, reached);
                        #1000000 sleep = 1'b0;
                    end
                    wait_state(targets[target], 20.0, reached);
                    #((targets[target] == S_WAKE) ? 100000 : 100000 * (target + 1));
                    sleep = 1'b1;
                    wait_state(S_STANDBY, 1.0, reached);
                    expect_true(reached, $sformatf("SLEEP in state %0d enters standby", targets[target]));
                    #1000000 sleep = 1'b0;
                    if (targets[target] == S_WAKE) begin
                        wait_state(S_LOCKED, 4.0, reached);
                        expect_true(reached && dut.state == S_LOCKED,
                                    "wake after a SLEEP in wake relocks without a search");
                    end else begin
                        wait_state(S_BIAS_START, 1.0, reached);
                        expect_true(reached, "the next wake runs a cold start");
                    end
                end
                wait_state(S_LOCKED, 20.0, reached);
                expect_true(reached || lock, "locks at the end");
            end

            // Register ranges
            5: begin
                write_reg(4'd0, 16'h0010);
                read_status(value);
                expect_true(value[6], "CTRL bit 4 refused");
                write_reg(4'd9, 16'h0040);
                read_status(value);
                expect_true(!value[6], "register failure cleared");
                write_reg(4'd1, 16'd20);
                read_reg(4'd1, value);
                expect_true(value == 16'd18, "NINT 20 refused");
                write_reg(4'd1, 16'd15);
                read_reg(4'd1, value);
                expect_true(value == 16'd18, "NINT 15 refused");
                write_reg(4'd2, 16'd5);
                read_reg(4'd2, value);
                expect_true(value == 16'd2, "K = M refused");
                write_reg(4'd3, 16'd0);
                read_reg(4'd3, value);
                expect_true(value == 16'd5, "M = 0 refused");
                write_reg(4'd3, 16'd256);
                read_reg(4'd3, value);
                expect_true(value == 16'd5, "M = 256 refused");
                write_reg(4'd4, 16'd3);
                read_status(value);
                expect_true(value[6], "BAND write refused without force");
                write_reg(4'd10, 16'd0);
                read_reg(4'd10, value);
                expect_true(value == 16'd9, "LMS_STEP 0 refused");
                write_reg(4'd10, 16'd16);
                read_reg(4'd10, value);
                expect_true(value == 16'd9, "LMS_STEP 16 refused");
                write_reg(4'd12, 16'd1);
                write_reg(4'd9, 16'h0100);
                read_status(value);
                expect_true(value[6], "STATUS state bits not writable");
            end

            default: begin
                failures++;
                $display("no case %0d", CASE);
            end
        endcase

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #300000000;
        $display("time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
