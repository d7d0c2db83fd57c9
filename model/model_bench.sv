// ------------------------------------------------------------------
// model_bench.sv   model scenarios: cold, relock, wake_state, spur, locked, step
// ------------------------------------------------------------------

`timescale 1ns/1fs

module model_bench;

    import model_params::*;

    localparam real REF_PERIOD_S = 4e-9;

    // Register map
    localparam logic [3:0] CTRL     = 4'd0;
    localparam logic [3:0] NINT     = 4'd1;
    localparam logic [3:0] FRAC_K   = 4'd2;
    localparam logic [3:0] FRAC_M   = 4'd3;
    localparam logic [3:0] BAND     = 4'd4;
    localparam logic [3:0] ICP      = 4'd5;
    localparam logic [3:0] OFFSET   = 4'd6;
    localparam logic [3:0] DTC_GAIN = 4'd7;
    localparam logic [3:0] VCODE    = 4'd8;
    localparam logic [3:0] LMS_STEP = 4'd10;

    localparam logic [15:0] CTRL_ENABLE      = 16'h1;
    localparam logic [15:0] CTRL_LMS         = 16'h2;
    localparam logic [15:0] CTRL_FORCE_BAND  = 16'h4;
    localparam logic [15:0] CTRL_FORCE_TRIMS = 16'h8;

    logic        rst_n;
    logic        sleep     = 1'b0;
    logic [3:0]  reg_addr  = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we    = 1'b0;
    logic        ref_clk;
    logic [15:0] reg_rdata;
    logic        lock;

    atiwakeclock_model model (.*);

    // ------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------

    string scenario;
    int    nint = 18, frac_k = 2, frac_m = 5;
    real   jitter = 1.0;
    int    lms_step = 0;
    real   timeout_us = 60.0;

    initial begin
        if (!$value$plusargs("scenario=%s", scenario))
            scenario = "cold";
        void'($value$plusargs("nint=%d", nint));
        void'($value$plusargs("frac_k=%d", frac_k));
        void'($value$plusargs("frac_m=%d", frac_m));
        void'($value$plusargs("jitter=%f", jitter));
        void'($value$plusargs("lms_step=%d", lms_step));
        void'($value$plusargs("timeout_us=%f", timeout_us));
        if (jitter < 0.0)
            jitter = 0.0;
        model.jitter_scale = jitter;
    end

    // ------------------------------------------------------------------
    // Register access
    // ------------------------------------------------------------------

    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we    = 1'b0;
    endtask

    // K is cleared first so that any new M is accepted
    task automatic write_ratio(input int n, input int k, input int m);
        write_register(NINT, 16'(n));
        write_register(FRAC_K, 16'd0);
        write_register(FRAC_M, 16'(m));
        write_register(FRAC_K, 16'(k));
        if (lms_step > 0)
            write_register(LMS_STEP, 16'(lms_step));
    endtask

    real released_at;

    task automatic reset_logic();
        rst_n = 1'bx;
        #1;
        rst_n = 1'b0;
        #20;
        rst_n       = 1'b1;
        released_at = $realtime;

        // The register block leaves reset two REF edges after RST_N
        repeat (4) @(negedge ref_clk);
    endtask

    // Waits for LOCK at most the given time, returns the time taken in us or -1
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

    // ------------------------------------------------------------------
    // Lock events
    // ------------------------------------------------------------------
    //
    // From the first LOCK on, each rising edge of the lock test's dither while
    // LOCK is high counts as a retest, and each fall of LOCK as a loss.

    real first_lock_ns = -1.0;
    int  retests = 0;
    int  losses  = 0;

    always @(posedge lock)
        if (first_lock_ns < 0.0)
            first_lock_ns = $realtime;

    always @(posedge model.logic_top.lms.dither_on)
        if (first_lock_ns >= 0.0 && lock === 1'b1)
            retests++;

    always @(negedge lock)
        if (first_lock_ns >= 0.0)
            losses++;

    task automatic report_lock_events();
        $display("locked_span_us = %.4f", (first_lock_ns < 0.0) ? 0.0 : ($realtime - first_lock_ns) * 1e-3);
        $display("retests = %0d", retests);
        $display("losses = %0d", losses);
        $display("lock_at_end = %0d", lock);
    endtask

    // ------------------------------------------------------------------
    // Phase error record
    // ------------------------------------------------------------------

    localparam int WINDOW = 32;
    real recent [0:WINDOW-1];
    int  recorded = 0;

    always @(model.phase_sampled) begin
        recent[recorded % WINDOW] = model.phase_error_s;
        recorded++;
    end

    function automatic real recent_mean_ps();
        real sum = 0.0;
        int  count = (recorded < WINDOW) ? recorded : WINDOW;
        for (int index = 0; index < count; index++)
            sum += recent[index];
        return (count == 0) ? 0.0 : sum / count * 1e12;
    endfunction

    task automatic report_lock_point();
        $display("band = %0d", model.band);
        $display("pump_code = %0d", model.icp);
        $display("pump_low = %0d", model.icp_low);
        $display("dac_code = %0d", model.vcode);
        $display("trim = %0d", model.trim);
        $display("vctrl_v = %.4f", model.vctrl);
        $display("kv_ghz_per_v = %.4f", ring_gain(int'(model.band), model.vctrl) * 1e-9);
    endtask

    // ------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------

    // Every scenario but step starts this way, so each one prints a cold start
    task automatic cold_start(output bit locked);
        real taken_us;
        reset_logic();
        write_ratio(nint, frac_k, frac_m);
        wait_lock(timeout_us, taken_us);
        locked = taken_us >= 0.0;
        if (!locked) begin
            $display("model_error = no lock within %.1f us (state %0d)", timeout_us, reg_state());
            return;
        end
        $display("cold_start_us = %.4f", ($realtime - released_at) * 1e-3);
        $display("lock_phase_ps = %.3f", recent_mean_ps());
        report_lock_point();
    endtask

    task automatic cold();
        bit locked;
        cold_start(locked);
    endtask

    task automatic locked_run();
        real hold_us = 1000.0;
        bit  locked;
        void'($value$plusargs("hold_us=%f", hold_us));
        cold_start(locked);
        if (!locked)
            return;
        #(hold_us * 1e3);
        report_lock_events();
    endtask

    function automatic int reg_state();
        return int'(model.logic_top.state);
    endfunction

    // The wake_state scenario schedules REF edges 1.5 ns ahead, after the DIV
    // edge before has ended at every N, and places each 0.1 ns before that
    localparam real REF_AHEAD_S    = 1.5e-9;
    localparam real PLACE_BEFORE_S = 1.6e-9;

    // Standby is simulated for at most 10 us. A longer one applies the VC1
    // drift of its whole time through the model's standby_scale. With
    // given_state each wake starts the pump from the given start state, after
    // the 10 us standby only, since that state replaces what standby left.
    task automatic relock(input bit given_state);
        real taken_us, standby_us, simulated_us, worst_us, worst_phase_ps, phase_ps, wake_ns;
        real standby_cases [0:2] = '{10.0, 1000.0, 100000.0};
        real restart_cases [0:1] = '{0.0, 0.5};
        int  standbys = given_state ? 1 : 3;
        bit  locked, placed;

        if (given_state) begin
            if (!given_start_state())
                return;
            model.ref_ahead_s = REF_AHEAD_S;
        end
        cold_start(locked);
        if (!locked)
            return;

        worst_us       = 0.0;
        worst_phase_ps = 0.0;
        for (int standby = 0; standby < standbys; standby++)
            for (int restart = 0; restart < 2; restart++) begin
                standby_us          = standby_cases[standby];
                simulated_us        = (standby_us > 10.0) ? 10.0 : standby_us;
                model.standby_scale = standby_us / simulated_us;
                model.restart_phase = restart_cases[restart];

                // Tracking settles the DAC code before standby
                #(3000.0);
                wait_residue();
                if (given_state)
                    fork
                        mean_before_standby();
                    join_none
                sleep = 1'b1;
                #(simulated_us * 1e3);
                @(negedge ref_clk);
                sleep   = 1'b0;
                wake_ns = $realtime;
                if (given_state) begin
                    place_start_state(placed);
                    if (!placed)
                        return;
                end
                wait_lock(20.0 - ($realtime - wake_ns) * 1e-3, taken_us);
                if (taken_us >= 0.0)
                    taken_us = ($realtime - wake_ns) * 1e-3;
                phase_ps = recent_mean_ps();
                $display("case_standby_us = %.1f", standby_us);
                $display("case_restart_phase = %.2f", model.restart_phase);
                $display("case_relock_us = %.4f", taken_us);
                $display("case_phase_ps = %.3f", phase_ps);
                if (taken_us < 0.0) begin
                    $display("model_error = no relock after %.0f us of standby", standby_us);
                    return;
                end
                if (taken_us > worst_us)
                    worst_us = taken_us;
                if ((phase_ps < 0 ? -phase_ps : phase_ps) > (worst_phase_ps < 0 ? -worst_phase_ps : worst_phase_ps))
                    worst_phase_ps = phase_ps;
                model.standby_scale = 1.0;
            end
        $display("relock_us = %.4f", worst_us);
        $display("relock_phase_ps = %.3f", worst_phase_ps);
        $display("cmp_offset_mv = %.3f", model.cmp_offset * 1e3);
        $display("drive_offset_mv = %.3f", model.drive_offset * 1e3);
    endtask

    // ------------------------------------------------------------------
    // Start state of a wake
    // ------------------------------------------------------------------
    //
    // A wake of the wake_state scenario starts its pump from a given state:
    // at the REF edge on which CP_EN rises, VCTRL and VC1 are set to their
    // means over the last REF cycle before standby plus the given errors, and
    // the REF edges are moved so that the first DDIV edge after that REF edge
    // comes start_offset_ps after its own REF edge. The model's own wake
    // reaches that point with its own phase and filter state, and the given
    // state replaces both, because it comes from the transistor run of the
    // wake, which is the reference for what standby and wake leave behind.

    localparam logic [3:0] S_STANDBY   = 4'd7;
    localparam logic [3:0] S_WAKE      = 4'd8;
    localparam logic [2:0] LOOP_SETTLE = 3'd1;
    localparam int         SAMPLES     = 8;
    localparam int         WAKE_CYCLES = 400;

    real vctrl_error_v, vc1_error_v, start_offset_s;
    real vctrl_before_v, vc1_before_v, own_vctrl_error_v, own_vc1_error_v;
    bit  before_taken = 1'b0;
    bit  state_armed  = 1'b0;

    function automatic bit given_start_state();
        real vctrl_error_mv, vc1_error_mv, start_offset_ps;
        if (!($value$plusargs("vctrl_error_mv=%f", vctrl_error_mv) && $value$plusargs("vc1_error_mv=%f", vc1_error_mv)
              && $value$plusargs("start_offset_ps=%f", start_offset_ps))) begin
            $display("model_error = wake_state needs +vctrl_error_mv, +vc1_error_mv and +start_offset_ps");
            return 1'b0;
        end
        vctrl_error_v  = vctrl_error_mv * 1e-3;
        vc1_error_v    = vc1_error_mv * 1e-3;
        start_offset_s = start_offset_ps * 1e-12;
        $display("start_vctrl_error_mv = %.4f", vctrl_error_mv);
        $display("start_vc1_error_mv = %.4f", vc1_error_mv);
        $display("start_offset_ps = %.3f", start_offset_ps);
        return 1'b1;
    endfunction

    // Means over each REF cycle until the REF edge on which the sequencer
    // enters standby
    task automatic mean_before_standby();
        real vctrl_sum, vc1_sum;
        before_taken = 1'b0;
        @(posedge ref_clk);
        #0.01;
        while (!before_taken) begin
            vctrl_sum = 0.0;
            vc1_sum   = 0.0;
            for (int sample = 0; sample < SAMPLES; sample++) begin
                #(REF_PERIOD_S / SAMPLES * ((sample == 0) ? 0.5 : 1.0) * 1e9);
                model.lpf.advance($realtime / 1e9);
                vctrl_sum += model.lpf.vctrl;
                vc1_sum   += model.lpf.vc1;
            end
            @(posedge ref_clk);
            #0.01;
            if (model.logic_top.state == S_STANDBY) begin
                vctrl_before_v = vctrl_sum / SAMPLES;
                vc1_before_v   = vc1_sum / SAMPLES;
                before_taken   = 1'b1;
            end
        end
    endtask

    always @(posedge model.cp_en)
        if (state_armed) begin
            state_armed = 1'b0;
            model.lpf.advance($realtime / 1e9);
            own_vctrl_error_v = model.lpf.vctrl - vctrl_before_v;
            own_vc1_error_v   = model.lpf.vc1 - vc1_before_v;
            model.lpf.set_state(vctrl_before_v + vctrl_error_v, vc1_before_v + vc1_error_v);
        end

    // Moves the REF edges from the next one on so that the coming DDIV edge
    // lands offset_s after it. own_s is where that DDIV would have landed,
    // placed_s where it did, both from the REF edge.
    task automatic place_next_ddiv(input real offset_s, output real own_s, output real placed_s, output bit ok);
        real now_s, remaining, ddiv_s, ref_s, ddiv_seen_s, ref_seen_s;
        ok = 1'b0;
        #((model.ref_rise_s + REF_PERIOD_S - PLACE_BEFORE_S) * 1e9 - $realtime);

        // Filter and ring brought up to now
        model.lpf.advance($realtime / 1e9);
        #0.001;

        // The last DIV edge has ended, so the DTC code of the next is set
        now_s     = $realtime / 1e9;
        remaining = model.mmd.next_edge - model.mmd.phase_now();
        if (model.div !== 1'b0 || !(remaining > 0.0) || !(model.frequency > 0.0)) begin
            $display("model_error = no coming DIV edge to place at %.4f us", now_s * 1e6);
            return;
        end
        ddiv_s = now_s + remaining / model.frequency + mmd_delay_s + dtc_delay_of(int'(model.dtc_code));
        ref_s  = real'(model.ref_count + 1) * REF_PERIOD_S + model.ref_shift_s;
        own_s  = ddiv_s - ref_s;
        if (ddiv_s - offset_s < now_s + 0.2e-9) begin
            $display("model_error = a start offset of %.1f ps needs a REF edge that is already scheduled",
                     offset_s * 1e12);
            return;
        end
        model.ref_shift_s = model.ref_shift_s + own_s - offset_s;

        // The offset is read from the edges, since the phase record folds
        // with the REF period that this shift changes for one cycle
        fork
            begin
                @(posedge ref_clk);
                ref_seen_s = model.ref_rise_s;
            end
            begin
                @(model.phase_sampled);
                ddiv_seen_s = $realtime / 1e9;
            end
        join
        placed_s = ddiv_seen_s - ref_seen_s;
        ok       = 1'b1;
    endtask

    // From the wake to the pump's start. CP_EN rises on the REF edge after
    // the one on which the sequencer leaves the phase walk. A negative
    // offset puts that REF edge's DDIV ahead of it, so the first DDIV after
    // CP_EN is the next one, which is placed again.
    task automatic place_start_state(output bit placed);
        real own_s, next_own_s, placed_s;
        bit  ok;
        placed = 1'b0;
        if (!before_taken) begin
            $display("model_error = the sequencer did not enter standby");
            return;
        end
        for (int cycle = 0; cycle < WAKE_CYCLES; cycle++) begin
            @(posedge ref_clk);
            #0.01;
            if (model.logic_top.state == S_WAKE && model.logic_top.sequencer.step == LOOP_SETTLE)
                break;
        end
        if (!(model.logic_top.state == S_WAKE && model.logic_top.sequencer.step == LOOP_SETTLE)) begin
            $display("model_error = the wake did not reach the pump's start within %0d REF cycles", WAKE_CYCLES);
            return;
        end
        state_armed = 1'b1;
        place_next_ddiv(start_offset_s, own_s, placed_s, ok);
        if (ok && start_offset_s < 0.0)
            place_next_ddiv(start_offset_s, next_own_s, placed_s, ok);
        if (!ok)
            return;
        $display("case_vctrl_before_v = %.5f", vctrl_before_v);
        $display("case_vc1_before_v = %.5f", vc1_before_v);
        $display("case_own_vctrl_error_mv = %.4f", own_vctrl_error_v * 1e3);
        $display("case_own_vc1_error_mv = %.4f", own_vc1_error_v * 1e3);
        $display("case_own_offset_ps = %.3f", own_s * 1e12);
        $display("case_start_offset_ps = %.3f", placed_s * 1e12);
        placed = 1'b1;
    endtask

    // SLEEP lands where the kept residue is largest, the worst start error
    task automatic wait_residue();
        repeat (4 * frac_m + 8) begin
            @(posedge model.div);
            if (frac_m > 1 && int'(model.logic_top.accumulator.acc) == frac_m - 1)
                break;
        end
        @(negedge ref_clk);
    endtask

    // The phase record starts settle_us after LOCK. With +hold_us the run goes
    // on to that time after LOCK and reports its lock events.
    task automatic spur();
        real settle_us = 20.0, hold_us = 0.0, end_ns;
        int  periods = 512;
        bit  locked;
        void'($value$plusargs("periods=%d", periods));
        void'($value$plusargs("settle_us=%f", settle_us));
        void'($value$plusargs("hold_us=%f", hold_us));

        cold_start(locked);
        if (!locked)
            return;
        end_ns = $realtime + hold_us * 1e3;
        #(settle_us * 1e3);
        $display("dtc_gain = %0d", int'(model.logic_top.dtc_gain));
        $display("period_cycles = %0d", frac_m);
        repeat (periods * frac_m) begin
            @(model.output_sampled);
            $display("output_phase_cycles = %.9f", model.output_phase);
        end
        $display("dtc_gain_end = %0d", int'(model.logic_top.dtc_gain));
        if (hold_us > 0.0) begin
            if (end_ns > $realtime)
                #(end_ns - $realtime);
            report_lock_events();
        end else
            $display("lock_at_end = %0d", lock);
    endtask

    localparam int STEADY_PERIODS = 2000;

    // Closed loop from a given state with the logic's registers forced.
    // ring_error_hz, when given, is a measured ring frequency less N F_REF at
    // ring_vctrl (the start VCTRL by default). The band's table is then scaled
    // through ring_drift to pass through that point, which keeps its Kv.
    // step_ps, when given, places the first sample that far from the loop's
    // own steady error instead of at start_ps, and the loop keeps its own
    // filter state. A given VCTRL would start it off its lock frequency
    // wherever the bleed gives VCTRL a ripple within the REF cycle.
    task automatic step();
        real vctrl_v = 0.35, vc1_v = 0.35, start_ps = 40.0, ring_error_hz, ring_vctrl_v, taken_us, step_ps;
        real residue_error_s, residue_delay_s, change_s, locked_hz, start_hz, crossing_s, shift_s;
        bit  measured_ring, steady, relative;
        int  band = 8, pump = 5, trim = 64, gain = 9275, vcode, cycles = 64, disturbed = 0;
        logic [3:0] state;
        void'($value$plusargs("vctrl=%f", vctrl_v));
        void'($value$plusargs("vc1=%f", vc1_v));
        void'($value$plusargs("band=%d", band));
        void'($value$plusargs("pump_code=%d", pump));
        void'($value$plusargs("trim=%d", trim));
        void'($value$plusargs("dtc_gain=%d", gain));
        void'($value$plusargs("start_ps=%f", start_ps));
        void'($value$plusargs("cycles=%d", cycles));
        measured_ring = $value$plusargs("ring_error_hz=%f", ring_error_hz);
        relative      = $value$plusargs("step_ps=%f", step_ps);
        if (!$value$plusargs("ring_vctrl=%f", ring_vctrl_v))
            ring_vctrl_v = vctrl_v;
        vcode = int'(vctrl_v / dac_lsb_v);

        reset_logic();
        write_register(CTRL, 16'd0);
        write_ratio(nint, frac_k, frac_m);
        write_register(CTRL, CTRL_FORCE_BAND | CTRL_FORCE_TRIMS);
        write_register(BAND, 16'(band));
        write_register(ICP, 16'(pump));  // bit 4 is the low range
        write_register(OFFSET, 16'(trim));
        write_register(DTC_GAIN, 16'(gain));
        write_register(VCODE, 16'(vcode));
        write_register(CTRL, CTRL_ENABLE | CTRL_FORCE_BAND | CTRL_FORCE_TRIMS);
        wait_lock(timeout_us, taken_us);
        if (taken_us < 0.0) begin
            $display("model_error = the forced loop did not lock within %.1f us", timeout_us);
            return;
        end

        // The loss monitor is held off from LOCK on, as the loop runs have no
        // lock detect. Where the lock point sits outside the 8 ps window, its
        // retests fail and restart the lock every few microseconds.
        force model.logic_top.lock_detect.monitor = 1'b0;
        #(1000.0);

        // The first sampled edge has residue 0, as after a reset. The REF shift
        // is taken from the last edge of that residue, so that the model's own
        // residue pattern does not enter the first sample. Without jitter that
        // edge must repeat the one a fraction period before within 10 fs.
        residue_error_s = 1.0;
        steady = 1'b0;
        for (int period = 0; period < STEADY_PERIODS && !steady; period++) begin
            do
                @(model.phase_sampled);
            while (int'(model.logic_top.accumulator.acc) != frac_k % frac_m);
            change_s        = model.phase_error_s - residue_error_s;
            steady          = jitter > 0.0 || (change_s < 0.0 ? -change_s : change_s) < 10e-15;
            residue_error_s = model.phase_error_s;
            residue_delay_s = mmd_delay_s + dtc_delay_of(int'(model.dtc_code));
        end
        if (!steady) begin
            $display("model_error = the forced loop was not steady after %0d fraction periods", STEADY_PERIODS);
            return;
        end
        do
            @(model.phase_sampled);
        while (int'(model.logic_top.accumulator.acc) != 0);

        if (relative)
            start_ps = residue_error_s * 1e12 + step_ps;
        $display("step_steady_ps = %.4f", residue_error_s * 1e12);

        // State 0.2 ns after a DDIV edge, once its pump pulse has ended
        #(0.2);
        locked_hz = model.frequency;
        if (relative) begin
            model.lpf.advance($realtime / 1e9);
            vctrl_v = model.lpf.vctrl;
            vc1_v   = model.lpf.vc1;
            $display("step_vctrl_v = %.6f", vctrl_v);
        end
        model.lpf.set_state(vctrl_v, vc1_v);
        if (measured_ring)
            model.ring_drift = ((real'(nint) + real'(frac_k) / real'(frac_m)) / REF_PERIOD_S + ring_error_hz)
                               / ring_frequency(band, ring_vctrl_v) - 1.0;

        // The next DDIV edge already carries the new frequency up to its divider
        // crossing. That shift is predicted and put into the REF edge, so the
        // first sample is the start error itself, as in a run from reset.
        crossing_s = model.ref_rise_s + REF_PERIOD_S + residue_error_s - residue_delay_s;
        start_hz   = ring_frequency(band, vctrl_v) * (1.0 + model.ring_drift);
        shift_s    = (crossing_s - $realtime / 1e9) * (locked_hz - start_hz) / start_hz;
        model.ref_shift_s = model.ref_shift_s - start_ps * 1e-12 + residue_error_s + shift_s;
        state = model.logic_top.state;
        $display("step_ring_drift = %.6e", model.ring_drift);
        $display("step_start_hz = %.6e", start_hz);

        // A lock test dither or a change of the forced codes spoils the record
        repeat (cycles) begin
            @(model.phase_sampled);
            $display("step_error_ps = %.4f", model.phase_error_s * 1e12);
            if (model.logic_top.lms.dither_on !== 1'b0 || model.logic_top.dtc_gain !== 16'(gain)
                || model.trim !== 7'(trim) || model.band !== 4'(band) || {model.icp_low, model.icp} !== 5'(pump)
                || model.mmd_p !== model.logic_top.accumulator_p || model.logic_top.state !== state)
                disturbed++;
        end
        release model.logic_top.lock_detect.monitor;
        if (disturbed > 0) begin
            $display("model_error = the logic dithered, left its state or moved a code in %0d of %0d step cycles",
                     disturbed, cycles);
            return;
        end
        $display("step_cycles = %0d", cycles);
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    initial begin
        wait (loaded);
        $display("corner = %s", corner);
        $display("seed = %0d", model.seed);
        $display("jitter_scale = %.2f", model.jitter_scale);
        $display("jitter_note = ring %.3f ps and REF %.3f ps rms, estimates from the noise budget",
                 ring_jitter_s * 1e12, ref_jitter_s * 1e12);
        if (scenario == "cold")
            cold();
        else if (scenario == "relock")
            relock(1'b0);
        else if (scenario == "wake_state")
            relock(1'b1);
        else if (scenario == "spur")
            spur();
        else if (scenario == "locked")
            locked_run();
        else if (scenario == "step")
            step();
        else
            $display("model_error = unknown scenario %s", scenario);
        $display("model_done = 1");
        $finish;
    end

endmodule
