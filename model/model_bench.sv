// ------------------------------------------------------------------
// model_bench.sv   model scenarios: cold, relock, spur, locked, step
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

    // Standby is simulated for at most 10 us. A longer one applies the VC1
    // drift of its whole time through the model's standby_scale.
    task automatic relock();
        real taken_us, standby_us, simulated_us, worst_us, worst_phase_ps, phase_ps;
        real standby_cases [0:2] = '{10.0, 1000.0, 100000.0};
        real restart_cases [0:1] = '{0.0, 0.5};
        bit  locked;

        cold_start(locked);
        if (!locked)
            return;

        worst_us       = 0.0;
        worst_phase_ps = 0.0;
        for (int standby = 0; standby < 3; standby++)
            for (int restart = 0; restart < 2; restart++) begin
                standby_us          = standby_cases[standby];
                simulated_us        = (standby_us > 10.0) ? 10.0 : standby_us;
                model.standby_scale = standby_us / simulated_us;
                model.restart_phase = restart_cases[restart];

                // Tracking settles the DAC code before standby
                #(3000.0);
                wait_residue();
                sleep = 1'b1;
                #(simulated_us * 1e3);
                @(negedge ref_clk);
                sleep = 1'b0;
                wait_lock(20.0, taken_us);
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
    task automatic step();
        real vctrl_v = 0.35, vc1_v = 0.35, start_ps = 40.0, ring_error_hz, ring_vctrl_v, taken_us;
        real residue_error_s, residue_delay_s, change_s, locked_hz, start_hz, crossing_s, shift_s;
        bit  measured_ring, steady;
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

        // State 0.2 ns after a DDIV edge, once its pump pulse has ended
        #(0.2);
        locked_hz = model.frequency;
        model.lpf.set_state(vctrl_v, vc1_v);
        if (measured_ring)
            model.ring_drift = ((real'(nint) + real'(frac_k) / real'(frac_m)) / REF_PERIOD_S + ring_error_hz)
                               / ring_frequency(band, ring_vctrl_v) - 1.0;

        // The next DDIV edge already carries the new frequency up to its divider
        // crossing. That shift is predicted and put into the REF edge, so the
        // first sample is the start error itself, as in a run from reset.
        crossing_s = model.ref_rise_s + REF_PERIOD_S + residue_error_s - residue_delay_s;
        start_hz   = ring_frequency(band, vctrl_v) * (1.0 + model.ring_drift);
        shift_s    = (crossing_s - $realtime * 1e-9) * (locked_hz - start_hz) / start_hz;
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
            relock();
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
