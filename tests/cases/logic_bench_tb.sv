// ------------------------------------------------------------------
// logic_bench_tb.sv   logic closed around the real-number model
// ------------------------------------------------------------------

`timescale 1ns/1fs

module logic_bench_tb;

    import model_params::*;

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------

    localparam logic [3:0] CTRL       = 4'd0;
    localparam logic [3:0] NINT       = 4'd1;
    localparam logic [3:0] FRAC_K     = 4'd2;
    localparam logic [3:0] FRAC_M     = 4'd3;
    localparam logic [3:0] BAND       = 4'd4;
    localparam logic [3:0] ICP        = 4'd5;
    localparam logic [3:0] OFFSET     = 4'd6;
    localparam logic [3:0] DTC_GAIN   = 4'd7;
    localparam logic [3:0] VCODE      = 4'd8;
    localparam logic [3:0] STATUS     = 4'd9;
    localparam logic [3:0] LMS_STEP   = 4'd10;
    localparam logic [3:0] DAC_OFFSET = 4'd11;

    // STATUS bits and states
    localparam int LOSS_BIT       = 1;
    localparam int CALIBRATED_BIT = 2;
    localparam int SEARCH_BIT     = 4;
    localparam int CAL_FAIL_BIT   = 5;
    localparam int REGISTER_BIT   = 6;
    localparam int CLAMP_BIT      = 7;
    localparam int REF_STOP_BIT   = 12;
    localparam int GAIN_BIT       = 13;

    localparam int BIAS_STATE    = 1;
    localparam int BAND_STATE    = 2;
    localparam int GAIN_STATE    = 3;
    localparam int PHASE_STATE   = 4;
    localparam int TRIM_STATE    = 5;
    localparam int LOCKED_STATE  = 6;
    localparam int STANDBY_STATE = 7;
    localparam int WAKE_STATE    = 8;
    localparam int FAIL_STATE    = 9;

    localparam real REF_HZ        = 250e6;
    localparam real COLD_LIMIT_US = 20.0;

    // ------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------

    logic        rst_n;
    logic        sleep     = 1'b0;
    logic [3:0]  reg_addr  = STATUS;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we    = 1'b0;
    logic        ref_clk;
    logic [15:0] reg_rdata;
    logic        lock;

    atiwakeclock_model model (.*);

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    int    failures = 0;
    int    checks   = 0;
    string misses [$];

    function automatic void check(input string name, input bit pass, input string detail);
        checks++;
        if (!pass) begin
            failures++;
            misses.push_back(name);
            $display("miss %s: %s (at %.3f us)", name, detail, $realtime * 1e-3);
        end
    endfunction

    // Over the 32 REF cycles after LOCK rises, the mean phase error must sit
    // within 10 ps of the BBPD's threshold, where the lock test centres it.
    // The window before LOCK would carry the test's DTC dither. A LOCK that
    // falls again within the window (a reset or standby) is not judged.
    localparam int  WINDOW       = 32;
    localparam real LOCK_PHASE_S = 10e-12;

    always @(posedge lock) begin
        real sum, offset;
        int  count;
        sum   = 0.0;
        count = 0;
        while (count < WINDOW && lock === 1'b1) begin
            @(model.phase_sampled or negedge lock);
            if (lock === 1'b1) begin
                sum += model.phase_error_s;
                count++;
            end
        end
        offset = sum / WINDOW - (pump_lock_offset_s + bbpd_offset_s);
        if (count == WINDOW)
            check("lock_phase", offset < LOCK_PHASE_S && offset > -LOCK_PHASE_S,
                  $sformatf("mean phase %.1f ps from the BBPD threshold after LOCK rose", offset * 1e12));
    end

    // At every start from reset the preset drive waits 16 REF cycles
    // (64 ns) after DAC_EN rises, so that the drive's amplifier has reached
    // the ladder's level before its output switches close. Each first rise
    // of PRESET or STRONG after a rise of DAC_EN is judged.
    localparam real DRIVE_START_NS = 16 * 4.0;

    real dac_en_rose   = -1.0;
    bit  drive_judged  = 1'b1;

    always @(posedge model.dac_en) begin
        dac_en_rose  = $realtime;
        drive_judged = 1'b0;
    end

    always @(posedge model.dac_preset or posedge model.dac_strong) begin
        if (!drive_judged) begin
            drive_judged = 1'b1;
            check("drive_start_wait", model.dac_en === 1'b1 && $realtime - dac_en_rose > DRIVE_START_NS - 1.0,
                  $sformatf("PRESET or STRONG rose %.1f ns after DAC_EN", $realtime - dac_en_rose));
        end
    end

    // The pump starts at least 36 REF cycles (144 ns) after BIAS_EN, so
    // that its OTA has brought vbp to its running level (the cp_start
    // bench runs the pump with that lead). Every rise of CP_EN is judged.
    localparam real PUMP_START_NS = 36 * 4.0;

    real bias_en_rose = -1.0;

    always @(posedge model.bias_en)
        bias_en_rose = $realtime;

    always @(posedge model.cp_en)
        check("pump_start_wait", model.bias_en === 1'b1 && $realtime - bias_en_rose > PUMP_START_NS - 1.0,
              $sformatf("CP_EN rose %.1f ns after BIAS_EN", $realtime - bias_en_rose));

    // Phase at the pump's start of each wake, with the ring's drift on the
    // held VCTRL in ps a REF cycle (DDIV later for a positive drift)
    real wake_n;

    always @(posedge model.cp_en)
        if (int'(model.logic_top.state) == WAKE_STATE) begin
            wake_n = real'(model.logic_top.div_nint);
            if (model.logic_top.div_frac_m != 0 && model.logic_top.div_frac_k < model.logic_top.div_frac_m)
                wake_n += real'(model.logic_top.div_frac_k) / real'(model.logic_top.div_frac_m);
            @(model.phase_sampled);
            $display("case wake_start: first DDIV edge %.1f ps from REF at the pump's start, ring drift %.2f ps a REF cycle",
                     model.phase_error_s * 1e12, (wake_n - model.frequency * 4.0e-9) / model.frequency * 1e12);
        end

    // A ternary of two string literals of different lengths is padded in
    // Icarus, so the range goes through a function
    function automatic string range_name(input logic low);
        if (low === 1'b1)
            return " low";
        return "";
    endfunction

    // The state is read through STATUS, which the bench leaves addressed
    function automatic int state();
        return int'(reg_rdata[11:8]);
    endfunction

    function automatic bit status_bit(input int index);
        return reg_rdata[index];
    endfunction

    // ------------------------------------------------------------------
    // Bus
    // ------------------------------------------------------------------

    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we    = 1'b0;
        reg_addr  = STATUS;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] value);
        @(negedge ref_clk);
        reg_addr = address;
        #1;
        value    = reg_rdata;
        reg_addr = STATUS;
        #1;
    endtask

    // K is cleared first so that any new M is accepted
    task automatic write_ratio(input int n, input int k, input int m);
        write_register(NINT, 16'(n));
        write_register(FRAC_K, 16'd0);
        write_register(FRAC_M, 16'(m));
        write_register(FRAC_K, 16'(k));
    endtask

    task automatic clear_register_fail();
        write_register(STATUS, 16'h0042);
    endtask

    // ------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------

    // Every case starts from power-up, with the filter discharged
    real released_at;

    task automatic reset_logic();
        sleep            = 1'b0;
        model.ring_drift = 0.0;
        model.lpf.set_state(0.0, 0.0);
        rst_n = 1'bx;
        #1;
        rst_n = 1'b0;
        #20;
        rst_n       = 1'b1;
        released_at = $realtime;

        // The register block leaves reset two REF edges after RST_N
        repeat (4) @(negedge ref_clk);
    endtask

    task automatic wait_state(input int wanted, input real limit_us, output bit reached);
        real start = $realtime;
        reached = 0;
        while ($realtime - start < limit_us * 1e3) begin
            @(negedge ref_clk);
            if (state() == wanted) begin
                reached = 1;
                return;
            end
        end
    endtask

    task automatic wait_lock(input real limit_us, output real taken_us);
        real start = $realtime;
        taken_us = -1.0;
        while ($realtime - start < limit_us * 1e3) begin
            @(posedge ref_clk);
            if (lock === 1'b1) begin
                taken_us = ($realtime - start) * 1e-3;
                return;
            end
        end
    endtask

    // LOCK high without a break for the given time
    task automatic wait_steady_lock(input real steady_us, input real limit_us, output bit reached);
        real start = $realtime, since = $realtime;
        reached = 0;
        while ($realtime - start < limit_us * 1e3) begin
            @(negedge ref_clk);
            if (lock !== 1'b1)
                since = $realtime;
            else if ($realtime - since >= steady_us * 1e3) begin
                reached = 1;
                return;
            end
        end
    endtask

    function automatic real wanted_hz(input int n, input int k, input int m);
        return (real'(n) + ((m == 0) ? 0.0 : real'(k) / real'(m))) * REF_HZ;
    endfunction

    // Lock at the wanted frequency, VCTRL inside the control range
    task automatic check_locked(input string name, input int n, input int k, input int m);
        real error;
        error = (model.frequency - wanted_hz(n, k, m)) / wanted_hz(n, k, m);
        check({name, "_lock"}, lock === 1'b1, "LOCK low");
        check({name, "_state"}, state() == LOCKED_STATE, $sformatf("state %0d", state()));
        check({name, "_calibrated"}, status_bit(CALIBRATED_BIT), "calibrated bit low");
        check({name, "_frequency"}, error < 1e-3 && error > -1e-3,
              $sformatf("%.5f GHz against %.5f GHz", model.frequency * 1e-9, wanted_hz(n, k, m) * 1e-9));
        check({name, "_vctrl"}, model.vctrl > 0.2 && model.vctrl < vdd - 0.2,
              $sformatf("VCTRL %.4f V outside the control range", model.vctrl));
    endtask

    task automatic cold_start(input string name, input int n, input int k, input int m, output bit locked);
        real taken_us;
        reset_logic();
        write_ratio(n, k, m);
        wait_lock(3.0 * COLD_LIMIT_US, taken_us);
        locked = taken_us >= 0.0;
        if (locked)
            taken_us = ($realtime - released_at) * 1e-3;
        check({name, "_cold_start"}, locked && taken_us <= COLD_LIMIT_US,
              $sformatf("cold start %.3f us (state %0d)", taken_us, state()));
        if (locked) begin
            #(2000.0);
            check_locked(name, n, k, m);
        end
        $display("case %s: cold start %.3f us, band %0d, pump %0d%s, trim %0d, DAC %0d, VCTRL %.4f V",
                 name, taken_us, model.band, model.icp, range_name(model.icp_low), model.trim, model.vcode,
                 model.vctrl);
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    task automatic cold_starts();
        bit locked;
        cold_start("cold_16_25", 16, 1, 4, locked);
        cold_start("cold_18_4", 18, 2, 5, locked);
        cold_start("cold_19_2", 19, 1, 5, locked);
    endtask

    // Trim and LMS together; the gain must reach the DTC's own slope
    task automatic trim_and_lms(input string name, input int n, input int k, input int m);
        bit          locked;
        logic [15:0] gain;
        real         ideal, lsb_s;
        cold_start(name, n, k, m, locked);
        if (!locked)
            return;
        #(10000.0);
        read_register(DTC_GAIN, gain);
        lsb_s = (dtc_delay_of(255) - dtc_delay_of(0)) / 255.0;
        ideal = 256.0 / (wanted_hz(n, k, m) * real'(m) * lsb_s);
        check({name, "_lms_gain"}, real'(gain) > 0.9 * ideal && real'(gain) < 1.1 * ideal,
              $sformatf("DTC gain %0d against %.0f", gain, ideal));
        check({name, "_keeps_lock"}, lock === 1'b1 && !status_bit(LOSS_BIT), "lock lost after LMS");
    endtask

    // Long fraction period
    // The fraction's tone lies inside the loop bandwidth, where the loop
    // follows the DTC's error. The gain must reach the DTC's slope over the
    // codes of one VCO period above the pedestal before LOCK rises and stay
    // there, and a gain thrown out of its window in lock must stop the
    // logic in the fail state.
    localparam int  PEDESTAL        = 7;
    localparam real LOCK_GAIN_SHARE = 0.03;
    localparam real GAIN_SHARE      = 0.02;

    function automatic real slope_gain(input int n, input int k, input int m);
        real period_s, span_s, codes;
        period_s = 1.0 / wanted_hz(n, k, m);
        codes    = -1.0;
        for (int code = PEDESTAL + 1; code < 256 && codes < 0.0; code++) begin
            span_s = dtc_delay_of(code) - dtc_delay_of(PEDESTAL);
            if (span_s >= period_s)
                codes = real'(code - 1 - PEDESTAL) + (period_s - (dtc_delay_of(code - 1) - dtc_delay_of(PEDESTAL)))
                        / (dtc_delay_of(code) - dtc_delay_of(code - 1));
        end
        return (codes < 0.0) ? 0.0 : 256.0 * codes / real'(m);
    endfunction

    task automatic long_fraction(input string name, input int n, input int k, input int m);
        real         taken_us, ideal, at_lock;
        logic [15:0] gain;
        reset_logic();
        write_ratio(n, k, m);
        wait_lock(3.0 * COLD_LIMIT_US, taken_us);
        ideal = slope_gain(n, k, m);
        if (taken_us < 0.0) begin
            check({name, "_lock"}, 1'b0, $sformatf("no lock within %.0f us (state %0d)", 3.0 * COLD_LIMIT_US, state()));
            return;
        end
        taken_us = ($realtime - released_at) * 1e-3;
        at_lock  = real'(model.logic_top.dtc_gain);
        check({name, "_cold_start"}, taken_us <= COLD_LIMIT_US, $sformatf("cold start %.3f us", taken_us));
        check({name, "_gain_at_lock"}, at_lock > (1.0 - LOCK_GAIN_SHARE) * ideal && at_lock < (1.0 + LOCK_GAIN_SHARE) * ideal,
              $sformatf("DTC gain %.0f at LOCK against %.1f", at_lock, ideal));
        #(20000.0);
        read_register(DTC_GAIN, gain);
        check({name, "_lms_gain"}, real'(gain) > (1.0 - GAIN_SHARE) * ideal && real'(gain) < (1.0 + GAIN_SHARE) * ideal,
              $sformatf("DTC gain %0d against %.1f", gain, ideal));
        check({name, "_keeps_lock"}, lock === 1'b1 && !status_bit(LOSS_BIT) && !status_bit(GAIN_BIT),
              $sformatf("LOCK %b, loss bit %0d, gain bit %0d", lock, status_bit(LOSS_BIT), status_bit(GAIN_BIT)));
        $display("case %s: cold start %.3f us, DTC gain %.0f at LOCK and %0d 20 us later against %.1f from the slope",
                 name, taken_us, at_lock, gain, ideal);
    endtask

    // The gain is set to twice its value in lock, as a runaway would leave it
    task automatic gain_out_of_window(input string name, input int n, input int k, input int m);
        bit  reached;
        real taken_us;
        reset_logic();
        write_ratio(n, k, m);
        wait_lock(3.0 * COLD_LIMIT_US, taken_us);
        if (taken_us < 0.0) begin
            check({name, "_lock"}, 1'b0, $sformatf("no lock within %.0f us", 3.0 * COLD_LIMIT_US));
            return;
        end
        #(2000.0);
        check({name, "_in_window"}, !status_bit(GAIN_BIT), "gain bit high in lock");
        model.logic_top.lms.gain_fine = model.logic_top.lms.gain_fine << 1;
        wait_state(FAIL_STATE, 1.0, reached);
        repeat (4) @(posedge ref_clk);
        check({name, "_fail"}, reached && lock === 1'b0, $sformatf("state %0d, LOCK %b", state(), lock));
        check({name, "_status"}, status_bit(GAIN_BIT) && status_bit(CAL_FAIL_BIT),
              $sformatf("gain bit %0d, calibration fail bit %0d", status_bit(GAIN_BIT), status_bit(CAL_FAIL_BIT)));
    endtask

    // No band reaches the wanted count when the ring runs at 60% of its table
    task automatic impossible_calibration();
        bit reached;
        reset_logic();
        model.ring_drift = -0.4;
        wait_state(FAIL_STATE, 40.0, reached);
        #(1000.0);
        check("fail_state", state() == FAIL_STATE, $sformatf("state %0d", state()));
        check("fail_status", status_bit(SEARCH_BIT) || status_bit(CAL_FAIL_BIT), "no failure bit");
        check("fail_ring_on", model.ring_en === 1'b1 && model.frequency > 0.0, "ring stopped");
        check("fail_last_band", model.band == 4'd15, $sformatf("band %0d", model.band));
        check("fail_pump_off", model.cp_en === 1'b0, "pump enabled");
        check("fail_no_lock", lock === 1'b0, "LOCK high");
        model.ring_drift = 0.0;
    endtask

    // SLEEP after a failed calibration stops the ring and buffers, and the
    // wake runs a cold start
    task automatic sleep_in_fail();
        bit  reached, searched;
        real taken_us;
        reset_logic();
        model.ring_drift = -0.4;
        wait_state(FAIL_STATE, 40.0, reached);
        check("fail_sleep_reached", reached, $sformatf("state %0d", state()));
        if (!reached) begin
            model.ring_drift = 0.0;
            return;
        end
        #(1000.0);
        @(negedge ref_clk);
        sleep = 1'b1;
        wait_state(STANDBY_STATE, 1.0, reached);
        #(500.0);
        check("fail_sleep_standby", state() == STANDBY_STATE, $sformatf("state %0d", state()));
        check("fail_sleep_outputs",
              model.bias_en === 1'b0 && model.ring_en === 1'b0 && model.dac_preset === 1'b0
              && model.dac_strong === 1'b0 && model.cp_en === 1'b0 && model.frequency == 0.0,
              $sformatf("bias %b ring %b preset %b strong %b pump %b, %.3f GHz", model.bias_en, model.ring_en,
                        model.dac_preset, model.dac_strong, model.cp_en, model.frequency * 1e-9));
        check("fail_sleep_uncalibrated", !status_bit(CALIBRATED_BIT), "calibrated bit high");

        model.ring_drift = 0.0;
        @(negedge ref_clk);
        sleep = 1'b0;
        searched = 0;
        for (int cycle = 0; cycle < 40 * 250 && lock !== 1'b1; cycle++) begin
            @(negedge ref_clk);
            if (state() == BAND_STATE)
                searched = 1;
        end
        check("fail_sleep_wake_search", searched, "no band search after standby from the fail state");
        wait_lock(1.0, taken_us);
        check("fail_sleep_relock", lock === 1'b1, $sformatf("no lock after the wake (state %0d)", state()));
        $display("case fail_sleep: standby from the fail state, band search %0d, LOCK %0d", searched, lock);
    endtask

    // Standby keeps the ring, pump and DTC off and VC1 held
    task automatic check_standby(input string name);
        check({name, "_standby_state"}, state() == STANDBY_STATE, $sformatf("state %0d", state()));
        check({name, "_standby_outputs"},
              model.ring_en === 1'b0 && model.cp_en === 1'b0 && model.dtc_en === 1'b0
              && model.mmd_rst === 1'b1 && model.dac_hold === 1'b1 && lock === 1'b0,
              $sformatf("ring %b pump %b DTC %b MMD reset %b hold %b", model.ring_en, model.cp_en,
                        model.dtc_en, model.mmd_rst, model.dac_hold));
    endtask

    task automatic sleep_and_wake(input string name, input bit expect_cold);
        bit reached, searched;
        sleep = 1'b1;
        wait_state(STANDBY_STATE, 4.0, reached);
        #(1000.0);
        check_standby(name);
        @(negedge ref_clk);
        sleep = 1'b0;

        // A wake without a calibration must search again
        searched = 0;
        for (int cycle = 0; cycle < 40 * 250 && lock !== 1'b1; cycle++) begin
            @(negedge ref_clk);
            if (state() == BAND_STATE)
                searched = 1;
        end
        check({name, "_wake_path"}, searched == expect_cold,
              expect_cold ? "no band search after an uncalibrated standby" : "band search after a calibrated standby");
        check({name, "_relock"}, lock === 1'b1, $sformatf("no lock after wake (state %0d)", state()));
    endtask

    // The search runs four counts of 128 REF cycles and a pair of 256, each
    // after 8 cycles of settling. SLEEP lands in the middle of the chosen one.
    function automatic int search_step_middle(input int search_step);
        return (search_step < 4) ? 136 * search_step + 68 : 544 + 264 * (search_step - 4) + 132;
    endfunction

    task automatic sleep_in_state(input string name, input int wanted, input int search_step);
        bit reached;
        reset_logic();
        write_ratio(18, 2, 5);
        wait_state(wanted, 30.0, reached);
        check({name, "_reached"}, reached, $sformatf("state %0d never reached", wanted));
        if (!reached)
            return;
        if (wanted == BAND_STATE)
            repeat (search_step_middle(search_step)) @(negedge ref_clk);
        else
            #(100.0);
        check({name, "_still_there"}, state() == wanted, $sformatf("state %0d when SLEEP came", state()));
        sleep_and_wake(name, wanted != LOCKED_STATE);
    endtask

    task automatic sleep_everywhere();
        bit reached;
        sleep_in_state("sleep_bias", BIAS_STATE, 0);
        for (int band_step = 0; band_step < 6; band_step++)
            sleep_in_state($sformatf("sleep_band_step_%0d", band_step), BAND_STATE, band_step);
        sleep_in_state("sleep_gain", GAIN_STATE, 0);
        sleep_in_state("sleep_phase_lock", PHASE_STATE, 0);
        sleep_in_state("sleep_trim", TRIM_STATE, 0);
        sleep_in_state("sleep_locked", LOCKED_STATE, 0);

        // Sleep again during the wake
        sleep_in_state("sleep_wake", LOCKED_STATE, 0);
        #(3000.0);
        sleep = 1'b1;
        wait_state(STANDBY_STATE, 4.0, reached);
        #(500.0);
        sleep = 1'b0;
        wait_state(WAKE_STATE, 1.0, reached);
        check("sleep_wake_entered", reached, "no wake state");
        sleep_and_wake("sleep_wake", 0);
    endtask

    // A 40 ps REF step in lock gives a run of EARLY that starts a window
    // test about 16 cycles later. SLEEP follows the step after 8 to 28 cycles,
    // so that for some delay the standby cuts the test short before the DIV
    // domain has seen it. The wake must then run a test of its own.
    task automatic sleep_during_retest();
        bit  locked, reached;
        real taken_us;
        cold_start("sleep_retest", 18, 2, 5, locked);
        if (!locked)
            return;
        for (int delay = 8; delay <= 28; delay++) begin
            wait_steady_lock(2.0, 20.0, reached);
            check("sleep_retest_steady", reached, $sformatf("no steady lock before delay %0d", delay));
            @(negedge ref_clk);
            model.ref_shift_s = model.ref_shift_s - 40e-12;
            repeat (delay) @(negedge ref_clk);
            sleep = 1'b1;
            wait_state(STANDBY_STATE, 4.0, reached);
            #(1000.0);
            @(negedge ref_clk);
            sleep = 1'b0;
            wait_lock(8.0, taken_us);
            check("sleep_retest_relock", taken_us >= 0.0, $sformatf("no lock after the wake, delay %0d", delay));
        end
        model.ref_shift_s = 0.0;
    endtask

    // NINT written in standby, and a ring that drifts in standby
    task automatic standby_changes();
        bit  locked, reached, searched;
        real taken_us;

        cold_start("standby_nint", 18, 2, 5, locked);
        if (locked) begin
            #(3000.0);
            sleep = 1'b1;
            wait_state(STANDBY_STATE, 4.0, reached);
            write_register(NINT, 16'd19);
            #(2000.0);
            @(negedge ref_clk);
            sleep = 1'b0;
            searched = 0;
            for (int cycle = 0; cycle < 40 * 250 && lock !== 1'b1; cycle++) begin
                @(negedge ref_clk);
                if (state() == BAND_STATE)
                    searched = 1;
            end
            check("standby_nint_cold_start", searched, "wake after a NINT write did not search");
            #(2000.0);
            check_locked("standby_nint", 19, 2, 5);
        end

        cold_start("standby_drift", 18, 2, 5, locked);
        if (locked) begin
            #(3000.0);
            sleep = 1'b1;
            wait_state(STANDBY_STATE, 4.0, reached);
            model.ring_drift = 0.04;
            #(2000.0);
            @(negedge ref_clk);
            sleep = 1'b0;
            wait_lock(45.0, taken_us);
            #(3000.0);
            check_locked("standby_drift", 18, 2, 5);
            model.ring_drift = 0.0;
        end
    endtask

    // ------------------------------------------------------------------
    // Band moves
    // ------------------------------------------------------------------

    // Fastest band whose centre lies below 4.4 GHz, so that the point between
    // it and the next band falls inside the output range at every corner
    function automatic int middle_band();
        middle_band = 0;
        for (int band = 0; band < 15; band++)
            if (ring_frequency(band, vdd / 2.0) <= 4.4e9)
                middle_band = band;
    endfunction

    // N whose lock point sits the given share of a band step above a band centre
    task automatic between_bands(input int band, input real share, output int n, output int k, output int m);
        real centre, next, target, ratio;
        centre = ring_frequency(band, vdd / 2.0);
        next   = ring_frequency(band + 1, vdd / 2.0);
        target = centre + share * (next - centre);
        ratio  = target / REF_HZ;
        n = int'($floor(ratio));
        m = 32;
        k = int'((ratio - n) * m);
    endtask

    task automatic band_edge(input string name);
        bit  locked;
        int  n, k, m, moves;
        logic [3:0] last_band;
        between_bands(middle_band(), 0.45, n, k, m);
        cold_start(name, n, k, m, locked);
        if (!locked)
            return;
        moves     = 0;
        last_band = model.band;
        repeat (20000) begin
            @(posedge ref_clk);
            if (model.band != last_band) begin
                moves++;
                last_band = model.band;
            end
        end
        check({name, "_band_moves"}, moves <= 1, $sformatf("%0d band moves in 80 us", moves));
        check({name, "_keeps_lock"}, lock === 1'b1, "LOCK low at the end");
    endtask

    // SLEEP right after a band move must not keep the old band's code
    task automatic sleep_after_band_move();
        bit         locked, reached;
        logic [3:0] band_before;
        real        kept_v, taken_us;
        cold_start("band_move_sleep", 18, 2, 5, locked);
        if (!locked)
            return;
        #(3000.0);

        // The ring speeds up by 4% at once, which the loop may take as a loss
        // and relock, then by up to 12% more over 240 us, so the tracked code
        // walks down to the band-move window. The ramp leaves about 6 ps of
        // static phase error in the model, close to the 8 ps of the lock test,
        // so it can't be made faster.
        band_before = model.band;
        model.ring_drift = 0.04;
        #(10000.0);
        for (int ramp = 1; ramp <= 2400 && model.band == band_before; ramp++) begin
            model.ring_drift = 0.04 + 0.12 * ramp / 2400.0;
            #(100.0);
        end
        check("band_move_sleep_moved", model.band != band_before, "no band move after the drift");
        sleep = 1'b1;
        wait_state(STANDBY_STATE, 8.0, reached);
        check("band_move_sleep_standby", reached, "no standby");
        kept_v = dac_offset_v + real'(model.vcode) * dac_lsb_v;
        check("band_move_sleep_code", kept_v > 0.2 && kept_v < vdd - 0.2 && (kept_v - model.vc1 < 0.01)
              && (model.vc1 - kept_v < 0.01),
              $sformatf("held level %.4f V, VC1 %.4f V", kept_v, model.vc1));
        #(1000.0);
        @(negedge ref_clk);
        sleep = 1'b0;
        wait_lock(4.0, taken_us);
        check("band_move_sleep_relock", taken_us >= 0.0 && taken_us < 2.0,
              $sformatf("relock %.3f us", taken_us));
        model.ring_drift = 0.0;
    endtask

    // ------------------------------------------------------------------
    // Long lock and registers
    // ------------------------------------------------------------------

    // Retests and loss flags are counted in the logic, as the sticky STATUS
    // bit would hide a loss that relocked at once
    task automatic long_lock(input string name, input int n, input int k, input int m, input bit jitter,
                             input real length_us);
        bit  locked;
        int  drops = 0, retests = 0, losses = 0, dithered = 0;
        model.jitter_scale = jitter ? 1.0 : 0.0;
        cold_start(name, n, k, m, locked);
        if (!locked) begin
            model.jitter_scale = 1.0;
            return;
        end
        fork
            begin : watch
                forever begin
                    @(negedge lock);
                    drops++;
                end
            end
            begin : count
                forever begin
                    @(posedge ref_clk);
                    if (model.logic_top.lock_detect.monitor === 1'b1 && model.logic_top.lock_detect.trigger === 1'b1
                        && model.logic_top.lock_detect.busy === 1'b0)
                        retests++;
                    if (model.logic_top.loss === 1'b1)
                        losses++;
                    if (model.logic_top.lms.dither_on === 1'b1)
                        dithered++;
                end
            end
            #(length_us * 1e3);
        join_any
        disable watch;
        disable count;
        check({name, "_keeps_lock"}, drops == 0 && lock === 1'b1, $sformatf("LOCK fell %0d times", drops));
        check({name, "_no_loss"}, losses == 0 && !status_bit(LOSS_BIT),
              $sformatf("%0d loss flags, sticky bit %0d", losses, status_bit(LOSS_BIT)));
        check({name, "_no_retest"}, retests == 0, $sformatf("%0d retests", retests));
        $display("case %s: %.0f us of model time locked, jitter %0d, %0d drops, %0d retests, %0d loss flags, %0d dithered REF cycles",
                 name, length_us, jitter, drops, retests, losses, dithered);
        model.jitter_scale = 1.0;
    endtask

    // ------------------------------------------------------------------
    // Stopped reference
    // ------------------------------------------------------------------

    // REF stops low for 2 us in lock. LOCK and CP_EN must fall within 50 ns
    // of the last rising REF edge, VCTRL must hold, and the loop must relock
    // at its band without a search once REF is back.
    localparam real REF_LOSS_NS     = 50.0;
    localparam real REF_AWAY_NS     = 2000.0;
    localparam real HOLD_SETTLE_NS  = 100.0;
    localparam real HOLD_DRIFT_V    = 5e-3;
    localparam real HOLD_STEP_V     = 25e-3;

    real last_ref_rise = 0.0;

    always @(posedge ref_clk)
        last_ref_rise = $realtime;

    task automatic ref_stop(input string name);
        bit          locked, searched, pump_on;
        logic [3:0]  band_before;
        logic [15:0] status, gain_before, gain_stopped;
        real         vc1_before, vctrl_low, vctrl_high, lock_ns, pump_ns, stopped_at, taken_us;
        cold_start(name, 18, 2, 5, locked);
        if (!locked)
            return;
        #(3000.0);
        check({name, "_bit_clear"}, !status_bit(REF_STOP_BIT), "REF stop bit set before the stop");
        band_before = model.band;
        vc1_before  = model.vc1;
        gain_before = model.logic_top.dtc_gain;

        @(negedge ref_clk);
        model.ref_stopped = 1'b1;
        @(negedge ref_clk);
        stopped_at = last_ref_rise;
        lock_ns = -1.0;
        pump_ns = -1.0;
        while ($realtime - stopped_at < 4.0 * REF_LOSS_NS && (lock_ns < 0.0 || pump_ns < 0.0)) begin
            #(0.1);
            if (lock_ns < 0.0 && lock !== 1'b1)
                lock_ns = $realtime - stopped_at;
            if (pump_ns < 0.0 && model.cp_en !== 1'b1)
                pump_ns = $realtime - stopped_at;
        end
        check({name, "_lock_falls"}, lock_ns >= 0.0 && lock_ns <= REF_LOSS_NS,
              $sformatf("LOCK fell %.1f ns after the last REF edge (-1 for not within %.0f ns)", lock_ns,
                        4.0 * REF_LOSS_NS));
        check({name, "_pump_stops"}, pump_ns >= 0.0 && pump_ns <= REF_LOSS_NS,
              $sformatf("CP_EN fell %.1f ns after the last REF edge", pump_ns));

        // VCTRL is read after the filter has settled from the last DN pulse
        #(HOLD_SETTLE_NS);
        vctrl_low  = model.vctrl;
        vctrl_high = model.vctrl;
        pump_on    = 0;
        while ($realtime - stopped_at < REF_AWAY_NS) begin
            #(10.0);
            if (model.cp_en !== 1'b0)
                pump_on = 1;
            if (model.vctrl < vctrl_low)
                vctrl_low = model.vctrl;
            if (model.vctrl > vctrl_high)
                vctrl_high = model.vctrl;
        end
        check({name, "_pump_off"}, !pump_on && lock !== 1'b1, "CP_EN or LOCK high while REF is stopped");
        check({name, "_vctrl_held"}, vctrl_high - vctrl_low < HOLD_DRIFT_V
              && vctrl_high - vc1_before < HOLD_STEP_V && vc1_before - vctrl_low < HOLD_STEP_V,
              $sformatf("VCTRL %.4f to %.4f V while REF is stopped, VC1 %.4f V before", vctrl_low, vctrl_high,
                        vc1_before));

        // A few LMS updates take the stale EARLY before the stop is seen
        gain_stopped = model.logic_top.dtc_gain;
        check({name, "_gain_kept"}, real'(gain_stopped) > 0.99 * real'(gain_before)
              && real'(gain_stopped) < 1.01 * real'(gain_before),
              $sformatf("DTC gain %0d after the stop, %0d before", gain_stopped, gain_before));

        model.ref_stopped = 1'b0;
        searched = 0;
        for (int cycle = 0; cycle < 1000 && lock !== 1'b1; cycle++) begin
            @(negedge ref_clk);
            if (state() == BAND_STATE || state() == BIAS_STATE || state() == GAIN_STATE)
                searched = 1;
        end
        taken_us = ($realtime - stopped_at - REF_AWAY_NS) * 1e-3;
        check({name, "_relock"}, lock === 1'b1 && !searched && model.band == band_before,
              $sformatf("LOCK %b %.3f us after REF came back, search %0d, band %0d from %0d", lock, taken_us,
                        searched, model.band, band_before));
        check({name, "_bit_set"}, status_bit(REF_STOP_BIT), "REF stop bit low after REF came back");
        #(2000.0);
        check_locked(name, 18, 2, 5);
        write_register(STATUS, 16'h1000);
        read_register(STATUS, status);
        check({name, "_bit_cleared"}, !status[REF_STOP_BIT] && !status[REGISTER_BIT],
              $sformatf("STATUS %h after the clear", status));
        $display("case %s: LOCK %.1f ns and CP_EN %.1f ns after the last REF edge, VCTRL %.4f to %.4f V against VC1 %.4f V, DTC gain %0d to %0d, relock %.3f us",
                 name, lock_ns, pump_ns, vctrl_low, vctrl_high, vc1_before, gain_before, gain_stopped, taken_us);
    endtask

    // A REF phase step of half a period holds EARLY at one sign while the
    // loop slews, which the decision count must take to a retest within a
    // few microseconds. Loss is declared only if the loop has not settled by
    // the end of that retest, so the loss flag is printed, not checked.
    task automatic loss_on_phase_step();
        bit  locked;
        real step_at, retest_us = -1.0, loss_us = -1.0, taken_us;
        cold_start("loss_step", 18, 2, 5, locked);
        if (!locked)
            return;
        #(3000.0);
        @(negedge ref_clk);
        model.ref_shift_s = model.ref_shift_s + 2e-9;
        step_at = $realtime;
        while ($realtime - step_at < 4000.0) begin
            @(posedge ref_clk);
            if (retest_us < 0.0 && model.logic_top.lock_detect.trigger === 1'b1)
                retest_us = ($realtime - step_at) * 1e-3;
            if (loss_us < 0.0 && model.logic_top.loss === 1'b1)
                loss_us = ($realtime - step_at) * 1e-3;
        end
        check("loss_step_retest", retest_us >= 0.0, "no retest within 4 us of a 2 ns REF step");
        wait_lock(20.0, taken_us);
        check("loss_step_relock", taken_us >= 0.0, "no lock within 20 us after the step");
        $display("case loss_step: retest %.3f us and loss %.3f us after the step (-1 for none), LOCK %.3f us after 4 us",
                 retest_us, loss_us, taken_us);
    endtask

    task automatic expect_refused(input string name, input logic [3:0] address, input logic [15:0] value);
        logic [15:0] old_value, new_value, status;
        read_register(address, old_value);
        write_register(address, value);
        read_register(address, new_value);
        read_register(STATUS, status);
        check({name, "_flag"}, status[REGISTER_BIT], $sformatf("write of %h to %0d not flagged", value, address));
        if (address == STATUS) begin
            old_value[REGISTER_BIT] = 1'b0;
            new_value[REGISTER_BIT] = 1'b0;
        end
        check({name, "_kept"}, new_value == old_value, $sformatf("register %0d went from %h to %h", address, old_value, new_value));
        clear_register_fail();
        read_register(STATUS, status);
        check({name, "_cleared"}, !status[REGISTER_BIT], "failure bit not cleared");
    endtask

    task automatic out_of_range_registers();
        reset_logic();
        write_register(CTRL, 16'd0);
        write_ratio(18, 2, 5);
        expect_refused("reg_ctrl", CTRL, 16'h0010);
        expect_refused("reg_nint_low", NINT, 16'd15);
        expect_refused("reg_nint_high", NINT, 16'd20);
        expect_refused("reg_frac_k_equal", FRAC_K, 16'd5);
        expect_refused("reg_frac_k_wide", FRAC_K, 16'h0102);
        expect_refused("reg_frac_m_zero", FRAC_M, 16'd0);
        expect_refused("reg_frac_m_below_k", FRAC_M, 16'd2);
        expect_refused("reg_frac_m_wide", FRAC_M, 16'h0105);
        expect_refused("reg_band_unforced", BAND, 16'd3);
        expect_refused("reg_icp_unforced", ICP, 16'd3);
        expect_refused("reg_offset_unforced", OFFSET, 16'd70);
        expect_refused("reg_gain_unforced", DTC_GAIN, 16'd1000);
        expect_refused("reg_vcode_unforced", VCODE, 16'd100);
        expect_refused("reg_lms_step_zero", LMS_STEP, 16'd0);
        expect_refused("reg_lms_step_wide", LMS_STEP, 16'h0100);
        expect_refused("reg_status", STATUS, 16'h0001);
        write_register(CTRL, 16'h000C);
        expect_refused("reg_band_wide", BAND, 16'd16);
        expect_refused("reg_icp_wide", ICP, 16'd32);
        expect_refused("reg_offset_wide", OFFSET, 16'd128);
        expect_refused("reg_vcode_wide", VCODE, 16'd1024);
        expect_refused("reg_unmapped", 4'd12, 16'd1);
        dac_offset_ranges();
    endtask

    // ------------------------------------------------------------------
    // DAC_OFFSET
    // ------------------------------------------------------------------

    // DAC_OFFSET reads the offsets in use, so a refused write is judged on
    // the stored pair inside the register block.
    function automatic logic [15:0] stored_offsets();
        return {model.logic_top.registers.drive_offset_set, model.logic_top.registers.cmp_offset_set};
    endfunction

    task automatic offset_write(input string name, input logic [15:0] value, input bit accepted);
        logic [15:0] old_value, status;
        old_value = stored_offsets();
        write_register(DAC_OFFSET, value);
        read_register(STATUS, status);
        if (accepted) begin
            check({name, "_accepted"}, !status[REGISTER_BIT] && stored_offsets() == value,
                  $sformatf("write of %h flagged %0d, stored %h", value, status[REGISTER_BIT], stored_offsets()));
        end else begin
            check({name, "_flag"}, status[REGISTER_BIT], $sformatf("write of %h not flagged", value));
            check({name, "_kept"}, stored_offsets() == old_value,
                  $sformatf("stored pair went from %h to %h", old_value, stored_offsets()));
        end
        clear_register_fail();
    endtask

    // The comparator's offset must lie in -63 to +62 codes, and so must its
    // sum with the drive's, which is what the drive's search finds
    task automatic dac_offset_ranges();
        reset_logic();
        write_register(CTRL, 16'd0);
        offset_write("reg_dac_offset_unforced", 16'h0102, 1'b0);
        write_register(CTRL, 16'h000C);
        offset_write("reg_dac_offset_edge_high", 16'h003E, 1'b1);
        offset_write("reg_dac_offset_edge_sum", 16'h7DC1, 1'b1);
        offset_write("reg_dac_offset_cmp_high", 16'h003F, 1'b0);
        offset_write("reg_dac_offset_cmp_low", 16'h00C0, 1'b0);
        offset_write("reg_dac_offset_sum_high", 16'h1E28, 1'b0);
        offset_write("reg_dac_offset_sum_low", 16'hE2D8, 1'b0);
    endtask

    // Searches seen during a start
    int zero_rises  = 0;
    int drive_modes = 0;

    always @(posedge model.cmp_zero) zero_rises++;
    always @(posedge ref_clk) if (model.logic_top.dac_control.mode == 3'd2) drive_modes++;

    // A forced start from the calibration of a cold start. With forced
    // trims the offsets come from DAC_OFFSET and neither search runs, and
    // a refused pair written after the good one is not used. Without
    // forced trims both searches run as before.
    task automatic forced_offsets();
        bit          locked, reached;
        real         taken_us;
        logic [15:0] band, icp, trim, gain, vcode, offsets, live;
        cold_start("forced_source", 18, 2, 5, locked);
        if (!locked)
            return;
        read_register(BAND, band);
        read_register(ICP, icp);
        read_register(OFFSET, trim);
        read_register(DTC_GAIN, gain);
        read_register(VCODE, vcode);
        read_register(DAC_OFFSET, offsets);
        $display("case forced_source: offsets comparator %0d drive %0d codes", $signed(offsets[7:0]),
                 $signed(offsets[15:8]));

        for (int trims = 1; trims >= 0; trims--) begin
            string name;
            name = trims ? "forced_trims" : "forced_searches";
            reset_logic();
            write_register(CTRL, 16'd0);
            write_ratio(18, 2, 5);
            write_register(CTRL, 16'h000C);
            write_register(BAND, band);
            write_register(ICP, icp);
            write_register(OFFSET, trim);
            write_register(DTC_GAIN, gain);
            write_register(VCODE, vcode);
            write_register(DAC_OFFSET, offsets);
            write_register(DAC_OFFSET, 16'h003F);
            clear_register_fail();
            zero_rises  = 0;
            drive_modes = 0;
            released_at = $realtime;
            write_register(CTRL, trims ? 16'h000F : 16'h0007);
            wait_lock(3.0 * COLD_LIMIT_US, taken_us);
            locked = taken_us >= 0.0;
            if (locked)
                taken_us = ($realtime - released_at) * 1e-3;
            read_register(DAC_OFFSET, live);
            if (trims) begin
                check({name, "_no_search"}, zero_rises == 0 && drive_modes == 0,
                      $sformatf("ZERO rose %0d times, drive search %0d cycles", zero_rises, drive_modes));
                check({name, "_offsets"}, live == offsets, $sformatf("DAC_OFFSET reads %h against %h", live, offsets));
            end else begin
                check({name, "_searched"}, zero_rises == 1 && drive_modes > 0,
                      $sformatf("ZERO rose %0d times, drive search %0d cycles", zero_rises, drive_modes));
            end
            check({name, "_lock"}, locked && taken_us <= COLD_LIMIT_US,
                  $sformatf("forced start %.3f us (state %0d)", taken_us, state()));
            if (locked) begin
                #(2000.0);
                check_locked(name, 18, 2, 5);
            end
            $display("case %s: forced start %.3f us, offsets comparator %0d drive %0d codes, ZERO rises %0d",
                     name, taken_us, $signed(live[7:0]), $signed(live[15:8]), zero_rises);
        end
    endtask

    // ------------------------------------------------------------------
    // Pump code
    // ------------------------------------------------------------------

    // A gain that the high range can't reach without a clamp (the fast
    // corner's ring) runs in the low range, unclamped
    task automatic low_range(input string name, input int n, input int k, input int m);
        bit          locked;
        logic [15:0] code;
        cold_start(name, n, k, m, locked);
        if (!locked)
            return;
        read_register(ICP, code);
        check({name, "_low_range"}, model.icp_low === 1'b1, $sformatf("pump code %0d in the high range", model.icp));
        check({name, "_no_clamp"}, !status_bit(CLAMP_BIT), "pump clamp flagged");
        check({name, "_icp_reads"}, code == {11'd0, model.icp_low, model.icp},
              $sformatf("ICP reads %0d", code));
    endtask

    // Count difference that asks for step j of the pump's 8% scale, where
    // the low range's code c is step c - 9 and the high range's code c is
    // step c. Icp = 67.46 N / D uA at 12.6 uA * 1.08^j.
    function automatic real count_for_step(input real step, input real n);
        return 67.46 * n / (12.6 * (1.08 ** step));
    endfunction

    // The ring is sped up by the bench during the upper count of the gain
    // measurement only, so that the count difference reads as the gain of
    // the given step.
    task automatic measured_step(input real step, input real n);
        real low_hz, wanted_hz;
        wait (model.logic_top.state == GAIN_STATE && model.logic_top.sequencer.step == 3'd1);
        low_hz = model.frequency;
        repeat (60) @(negedge ref_clk);
        wanted_hz = low_hz + count_for_step(step, n) * 18.0 * REF_HZ / 512.0;
        model.ring_drift = wanted_hz / ring_frequency(int'(model.band), model.vctrl) - 1.0;
        wait (model.logic_top.sequencer.step != 3'd1);
        model.ring_drift = 0.0;
    endtask

    task automatic pump_step(input string name, input real step, input bit low, input logic [3:0] code,
                             input bit clamped);
        bit  reached;
        real taken_us;
        reset_logic();
        write_ratio(18, 2, 5);
        measured_step(step, 18.4);
        wait_state(PHASE_STATE, 4.0, reached);
        repeat (4) @(negedge ref_clk);
        check({name, "_code"}, model.icp_low === low && model.icp === code,
              $sformatf("pump code %0d%s, wanted %0d%s", model.icp, range_name(model.icp_low), code,
                        range_name(low)));
        check({name, "_flag"}, status_bit(CLAMP_BIT) == clamped,
              $sformatf("clamp bit %0d for step %.0f", status_bit(CLAMP_BIT), step));
        check({name, "_no_fail"}, state() != FAIL_STATE && !status_bit(CAL_FAIL_BIT), "calibration failed");
        wait_lock(3.0 * COLD_LIMIT_US, taken_us);
        check({name, "_locks"}, taken_us >= 0.0, $sformatf("no lock (state %0d)", state()));
        $display("case %s: step %.0f, pump %0d%s, clamp %0d", name, step, model.icp, range_name(model.icp_low),
                 status_bit(CLAMP_BIT));
    endtask

    // A wake with WAKE_BOOST_CYCLES set starts the pump nine steps up and
    // returns to the calibrated code before the lock test. Without it the
    // code stays put.
    task automatic wake_boost(input string name);
        bit         locked, reached;
        logic [3:0] code, boosted;
        logic       low, boosted_low;
        int         cycles, raised, at_test, boost_cycles;
        real        taken_us;
        boost_cycles = model.logic_top.WAKE_BOOST_CYCLES;
        cold_start(name, 18, 2, 5, locked);
        if (!locked)
            return;
        code = model.icp;
        low  = model.icp_low;
        #(3000.0);
        sleep = 1'b1;
        wait_state(STANDBY_STATE, 4.0, reached);
        #(1000.0);
        @(negedge ref_clk);
        sleep = 1'b0;
        wait (model.cp_en === 1'b1);
        @(negedge ref_clk);
        boosted     = model.icp;
        boosted_low = model.icp_low;
        raised  = 0;
        cycles  = 0;
        at_test = -1;
        while (lock !== 1'b1 && at_test < 0 && cycles < 1000) begin
            if (model.icp !== code || model.icp_low !== low)
                raised = cycles + 1;
            if (model.logic_top.lms.dither_on === 1'b1)
                at_test = cycles;
            @(negedge ref_clk);
            cycles++;
        end
        if (boost_cycles == 0)
            check({name, "_code"}, boosted === code && boosted_low === low,
                  $sformatf("pump %0d%s at the wake, calibrated %0d%s", boosted, range_name(boosted_low), code,
                            range_name(low)));
        else
            check({name, "_code"}, boosted_low === 1'b0
                  && boosted === (low ? code : (code > 4'd6) ? 4'd15 : code + 4'd9),
                  $sformatf("pump %0d%s at the wake, calibrated %0d%s", boosted, range_name(boosted_low), code,
                            range_name(low)));
        check({name, "_length"}, raised <= boost_cycles,
              $sformatf("raised code for %0d cycles against %0d", raised, boost_cycles));
        check({name, "_before_test"}, at_test >= 0 && at_test >= raised,
              $sformatf("lock test at cycle %0d, raised code until %0d", at_test, raised));
        wait_lock(4.0, taken_us);
        check({name, "_relock"}, lock === 1'b1, "no lock after the wake");
        $display("case %s: raised code for %0d cycles, lock test from cycle %0d", name, raised, at_test);
    endtask

    task automatic pump_cases();
        pump_step("pump_one_step", -10.0, 1'b1, 4'd0, 1'b0);
        pump_step("pump_clamp_low", -12.0, 1'b1, 4'd0, 1'b1);
        pump_step("pump_clamp_high", 18.0, 1'b0, 4'd15, 1'b1);
        wake_boost("wake_code");
    endtask

    // Low range forced through ICP
    task automatic forced_low_range();
        bit          reached;
        logic [15:0] code;
        reset_logic();
        write_register(CTRL, 16'd0);
        write_ratio(18, 2, 5);
        write_register(CTRL, 16'h000C);
        write_register(ICP, 16'd19);
        read_register(STATUS, code);
        check("reg_icp_low_accepted", !code[REGISTER_BIT], "write of 19 to ICP flagged");
        write_register(CTRL, 16'h000D);
        wait_state(PHASE_STATE, 10.0, reached);
        repeat (4) @(negedge ref_clk);
        read_register(ICP, code);
        check("reg_icp_low_forced", reached && model.icp_low === 1'b1 && model.icp === 4'd3 && code == 16'd19,
              $sformatf("pump %0d%s, ICP reads %0d (state %0d)", model.icp, range_name(model.icp_low), code,
                        state()));
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    string only = "";
    real   long_us = 1000.0;
    real   long_64_us = 300.0;

    function automatic bit wanted(input string group);
        return only == "" || only == group;
    endfunction

    initial begin
        void'($value$plusargs("only=%s", only));
        void'($value$plusargs("long_us=%f", long_us));
        void'($value$plusargs("long_64_us=%f", long_64_us));
        wait (loaded);
        $display("corner = %s", corner);
        $display("jitter_note = ring %.3f ps and REF %.3f ps rms, estimates from the noise budget",
                 ring_jitter_s * 1e12, ref_jitter_s * 1e12);

        if (wanted("cold"))      cold_starts();
        if (wanted("lms"))       begin trim_and_lms("n_18_5", 18, 1, 2); trim_and_lms("n_18_25", 18, 1, 4); end
        if (wanted("long_fraction")) begin
            long_fraction($sformatf("long_fraction_128_%s", corner.substr(0, 1)), 18, 1, 128);
            long_fraction($sformatf("long_fraction_255_%s", corner.substr(0, 1)), 18, 254, 255);
            if (corner == "tt_0v70_25c") gain_out_of_window("gain_window", 18, 1, 128);
        end
        if (wanted("fail"))      begin impossible_calibration(); sleep_in_fail(); end
        if (wanted("ref_stop"))  ref_stop("ref_stop");
        if (wanted("sleep"))     sleep_everywhere();
        if (wanted("standby"))   begin standby_changes(); sleep_during_retest(); end
        if (wanted("band_edge")) band_edge($sformatf("band_edge_%s", corner.substr(0, 1)));
        if (only == "corner") begin
            bit locked;
            cold_start($sformatf("cold_18_4_%s", corner.substr(0, 1)), 18, 2, 5, locked);
            band_edge($sformatf("band_edge_%s", corner.substr(0, 1)));
        end
        if (wanted("band_move")) sleep_after_band_move();
        if (wanted("registers")) begin out_of_range_registers(); forced_low_range(); forced_offsets(); end
        if (wanted("pump"))      pump_cases();
        if (only == "boost")     wake_boost("wake_boost");
        if (only == "low_range") begin
            low_range("low_range_16_25", 16, 1, 4);
            low_range("low_range_18_4", 18, 2, 5);
            low_range("low_range_19_2", 19, 1, 5);
        end
        if (wanted("long"))      begin
            long_lock("long_lock", 18, 2, 5, 1'b1, long_us);
            long_lock("long_lock_64", 18, 1, 64, 1'b0, long_64_us);
            loss_on_phase_step();
        end

        $display("case ref_watch: at most %0d DIV cycles without a REF count change while the pump ran, %0d fire the watch",
                 model.ref_quiet_longest, model.logic_top.REF_QUIET);
        foreach (misses[index])
            $display("listed_miss = %s", misses[index]);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
