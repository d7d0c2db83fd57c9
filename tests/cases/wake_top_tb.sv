// ------------------------------------------------------------------
// wake_top_tb.sv   forced start, standby and wake of wake_top
// ------------------------------------------------------------------

`timescale 1ps/1fs

module wake_top_tb;

    // ==============================================================
    // Presets, timing and plant
    // ==============================================================

    parameter int NINT                = 18;
    parameter int FRAC_K              = 2;
    parameter int FRAC_M              = 5;
    parameter int DTC_GAIN            = 9275;
    parameter int BAND                = 8;
    parameter int ICP                 = 5;
    parameter int TRIM                = 64;
    parameter int VCODE               = 520;
    parameter int CMP_OFFSET          = 6;
    parameter int DRIVE_OFFSET        = -9;
    parameter int LMS_ENABLE          = 0;
    parameter int BIAS_CYCLES         = 1;
    parameter int DRIVE_START_CYCLES  = 0;
    parameter int PRESET_CYCLES       = 1;
    parameter int DRIVE_SETTLE_CYCLES = 1;
    parameter int PHASE_LOCK_CYCLES   = 1;
    parameter int TRIM_MIN_CYCLES     = 1;
    parameter int SLEEP_TRACK_CYCLES  = 100;
    parameter int DAC_STEP_CYCLES     = 6;
    parameter int DAC_SETTLE_CYCLES   = 3;
    parameter int STANDBY_NS          = 50;
    parameter int AFTER_WAKE_CYCLES   = 20;
    parameter int MAX_REF_CYCLES      = 20000;
    parameter int SEED                = 1;

    // A behavioural plant for the wrapper's own checks. It is fitted to no
    // block run and gives no figure for the datasheet. Band 8 at mid-code
    // runs at 4.6 GHz.
    localparam real VDD          = 0.7;
    localparam real REF_PS       = 4000.0;
    localparam real BAND_BASE_HZ = 2.6e9;
    localparam real BAND_STEP_HZ = 0.25e9;
    localparam real KV_HZ_PER_V  = 2.0e9;
    localparam real R_FILTER     = 10.0e3;
    localparam real C1_FILTER    = 24.0e-12;
    localparam real CMP_OFFSET_V = 4.0e-3;
    localparam real DRIVE_V      = -6.0e-3;
    localparam real BBPD_PS      = 3.0;
    localparam real JITTER_PS    = 0.5;
    localparam real DTC_BASE_PS  = 40.0;
    localparam real DTC_LSB_PS   = 1.2;
    localparam real LEAK_V_PER_S = 200.0;
    localparam real FIRST_EDGE   = 12.0;

    localparam int S_LOCKED  = 6;
    localparam int S_STANDBY = 7;
    localparam int S_WAKE    = 8;

    // ==============================================================
    // Device under test
    // ==============================================================

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n   = 1'bx;
    logic early   = 1'b0;
    logic higher  = 1'b0;
    logic sleep   = 1'b0;

    wire [31:0] loop_lines;
    wire [21:0] dac_lines;

    wire [3:0]  mmd_p      = loop_lines[31:28];
    wire [7:0]  dtc_code   = loop_lines[27:20];
    wire        mmd_rst    = loop_lines[19];
    wire [3:0]  band       = loop_lines[18:15];
    wire [3:0]  icp        = loop_lines[14:11];
    wire [6:0]  trim       = loop_lines[10:4];
    wire        bias_en    = loop_lines[3];
    wire        ring_en    = loop_lines[2];
    wire        cp_en      = loop_lines[1];
    wire        dtc_en     = loop_lines[0];
    wire [9:0]  vcode      = dac_lines[21:12];
    wire        dac_en     = dac_lines[11];
    wire        dac_preset = dac_lines[10];
    wire        dac_strong = dac_lines[9];
    wire        dac_hold   = dac_lines[8];
    wire        cmp_en     = dac_lines[7];
    wire        cmp_zero   = dac_lines[6];
    wire        icp_low    = dac_lines[5];
    wire        lock       = dac_lines[4];
    wire [3:0]  state      = dac_lines[3:0];

    wake_top #(
        .NINT                (NINT),
        .FRAC_K              (FRAC_K),
        .FRAC_M              (FRAC_M),
        .DTC_GAIN            (DTC_GAIN),
        .BAND                (BAND),
        .ICP                 (ICP),
        .TRIM                (TRIM),
        .VCODE               (VCODE),
        .CMP_OFFSET          (CMP_OFFSET),
        .DRIVE_OFFSET        (DRIVE_OFFSET),
        .LMS_ENABLE          (LMS_ENABLE),
        .BIAS_CYCLES         (BIAS_CYCLES),
        .DRIVE_START_CYCLES  (DRIVE_START_CYCLES),
        .PRESET_CYCLES       (PRESET_CYCLES),
        .DRIVE_SETTLE_CYCLES (DRIVE_SETTLE_CYCLES),
        .PHASE_LOCK_CYCLES   (PHASE_LOCK_CYCLES),
        .TRIM_MIN_CYCLES     (TRIM_MIN_CYCLES),
        .SLEEP_TRACK_CYCLES  (SLEEP_TRACK_CYCLES),
        .DAC_STEP_CYCLES     (DAC_STEP_CYCLES),
        .DAC_SETTLE_CYCLES   (DAC_SETTLE_CYCLES)
    ) dut (
        .inputs     ({ref_clk, div_clk, rst_n, early, higher, sleep}),
        .loop_lines (loop_lines),
        .dac_lines  (dac_lines)
    );

    // ==============================================================
    // Plant
    // ==============================================================

    real vc1     = 0.35;
    real vprop   = 0.0;
    real vctrl   = 0.35;
    real held_v  = 0.0;
    real t_ref   = 0.0;
    real t_ddiv  = -1.0e9;
    int  pending = 0;
    real t_pending;
    real t_pump_on = 0.0;
    int  seed_state = SEED;

    function automatic real dac_v(input logic [9:0] code);
        return VDD * code / 1024.0;
    endfunction

    function automatic real pump_a(input logic [3:0] code, input logic low);
        return (low ? 6.3e-6 : 12.6e-6) * (1.08 ** code);
    endfunction

    function automatic real vco_hz();
        return BAND_BASE_HZ + band * BAND_STEP_HZ + KV_HZ_PER_V * (vctrl - 0.35);
    endfunction

    // The pump passes only the part of a PFD pulse after CP_EN rose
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

    // Reference, PFD, filter and comparator
    initial begin
        #(REF_PS / 2);
        forever #(REF_PS / 2) ref_clk = !ref_clk;
    end

    always @(posedge ref_clk) begin
        t_ref = $realtime;
        if (pending == 2) begin
            charge(-pump_a(icp, icp_low) * pulse_ps(t_ref) * 1.0e-12);
            pending = 0;
        end else if (pending == 0) begin
            pending   = 1;
            t_pending = t_ref;
        end

        // Bleed, preset drive, hold and leakage
        if (cp_en)
            vc1 = vc1 + (int'(trim) - 64) * 2.0e-9 * REF_PS * 1.0e-12 / C1_FILTER;
        if (dac_preset && dac_en) begin
            vc1   = vc1 + (dac_v(vcode) + DRIVE_V - vc1) * REF_PS * 1.0e-12 / (R_FILTER * C1_FILTER);
            vprop = dac_v(vcode) + DRIVE_V - vc1;
        end else if (dac_hold) begin
            vc1 = dac_v(vcode);
        end else if (!cp_en) begin
            vc1 = vc1 + LEAK_V_PER_S * REF_PS * 1.0e-12;
        end
        vctrl = vc1 + vprop;
        vprop = 0.0;
        if (vctrl < 0.05)
            vctrl = 0.05;
        else if (vctrl > 0.65)
            vctrl = 0.65;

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
            early = (t_ddiv < t_ref - 2000.0) || (t_ref < t_ddiv - BBPD_PS);
    end

    // VCO, MMD and DTC
    // After its reset the divider gives its first edge FIRST_EDGE VCO
    // periods after the release.
    real period_ps;
    real jitter;
    real ddiv_delay;

    task automatic divider_edge();
        div_clk    = 1'b1;
        ddiv_delay = DTC_BASE_PS + dtc_code * DTC_LSB_PS;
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
    // Checks on every REF edge
    // ==============================================================

    int failures        = 0;
    int unknown_outputs = 0;
    int port_mismatches = 0;
    int zero_cycles     = 0;

    task automatic fail(input string message);
        failures++;
        if (failures < 20)
            $display("failure: %s", message);
    endtask

    // The ports against the named lines inside the wrapper
    wire [31:0] loop_inside = {dut.mmd_p, dut.dtc_code, dut.mmd_rst, dut.band, dut.icp, dut.trim,
                               dut.bias_en, dut.ring_en, dut.cp_en, dut.dtc_en};
    wire [21:0] dac_inside  = {dut.vcode, dut.dac_en, dut.dac_preset, dut.dac_strong, dut.dac_hold,
                               dut.cmp_en, dut.cmp_zero, dut.icp_low, dut.lock,
                               dut.logic_top.sequencer.state};

    // $isunknown of the two ports read 1 on every edge in this Icarus with
    // no bit unknown, so the reduction XOR finds an unknown bit instead.
    always @(posedge ref_clk or negedge ref_clk) begin
        if (rst_n === 1'b1) begin
            if ((^{loop_lines, dac_lines}) === 1'bx) begin
                unknown_outputs++;
                if (unknown_outputs < 10)
                    $display("unknown output at %0.3f ns: %b %b", $realtime / 1.0e3, loop_lines, dac_lines);
            end
            if (loop_lines !== loop_inside || dac_lines !== dac_inside) begin
                port_mismatches++;
                if (port_mismatches < 5)
                    $display("port mismatch at %0.3f ns: %h %h against %h %h", $realtime / 1.0e3,
                             loop_lines, dac_lines, loop_inside, dac_inside);
            end
        end
    end

    // ==============================================================
    // Events in REF cycles after the release of RST_N
    // ==============================================================

    int ref_cycles      = 0;
    int release_cycle   = -1;
    int lock_cycle      = -1;
    int sleep_cycle     = -1;
    int standby_cycle   = -1;
    int wake_cycle      = -1;
    int wake_state_cycle = -1;
    int wake_preset_cycle = -1;
    int wake_hold_fall_cycle = -1;
    int wake_cp_cycle   = -1;
    int relock_cycle    = -1;
    int released_vcode  = -1;
    int state_list [$];

    always @(posedge ref_clk) begin
        if (rst_n === 1'b1)
            ref_cycles++;
        if (cmp_zero === 1'b1)
            zero_cycles++;
    end

    always @(state)
        if (rst_n === 1'b1 && (state_list.size() == 0 || state_list[$] != int'(state)))
            state_list.push_back(int'(state));

    always @(negedge mmd_rst)
        if (release_cycle < 0) begin
            release_cycle  = ref_cycles;
            released_vcode = vcode;
        end

    always @(posedge lock)
        if (lock_cycle < 0)
            lock_cycle = ref_cycles;
        else if (wake_cycle >= 0 && relock_cycle < 0)
            relock_cycle = ref_cycles;

    always @(state)
        if (state == 4'(S_STANDBY) && standby_cycle < 0)
            standby_cycle = ref_cycles;
        else if (state == 4'(S_WAKE) && wake_state_cycle < 0)
            wake_state_cycle = ref_cycles;

    always @(posedge dac_preset)
        if (wake_state_cycle >= 0 && wake_preset_cycle < 0)
            wake_preset_cycle = ref_cycles;

    always @(negedge dac_hold)
        if (wake_state_cycle >= 0 && wake_hold_fall_cycle < 0)
            wake_hold_fall_cycle = ref_cycles;

    always @(posedge cp_en)
        if (wake_state_cycle >= 0 && wake_cp_cycle < 0)
            wake_cp_cycle = ref_cycles;

    // ==============================================================
    // Run
    // ==============================================================

    initial begin
        string states_text;

        #10 rst_n = 1'b0;
        #(10 * REF_PS + REF_PS / 4) rst_n = 1'b1;

        // Forced start and lock
        for (int cycle = 0; cycle < MAX_REF_CYCLES && lock !== 1'b1; cycle++)
            @(posedge ref_clk);
        if (lock !== 1'b1)
            fail($sformatf("no LOCK within %0d REF cycles", MAX_REF_CYCLES));

        // SLEEP at once, then standby
        @(negedge ref_clk);
        sleep       = 1'b1;
        sleep_cycle = ref_cycles;
        for (int cycle = 0; cycle < SLEEP_TRACK_CYCLES + 100 && standby_cycle < 0; cycle++)
            @(posedge ref_clk);
        if (standby_cycle < 0)
            fail("no standby after SLEEP");
        repeat (2) @(posedge ref_clk);
        if (cp_en !== 1'b0 || dtc_en !== 1'b0 || ring_en !== 1'b0 || mmd_rst !== 1'b1 || dac_hold !== 1'b1)
            fail("standby lines");
        #(STANDBY_NS * 1000.0);
        if (state != 4'(S_STANDBY) || dac_hold !== 1'b1)
            fail($sformatf("left standby during the %0d ns: state %0d", STANDBY_NS, state));

        // Wake and relock
        @(negedge ref_clk);
        sleep      = 1'b0;
        wake_cycle = ref_cycles;
        for (int cycle = 0; cycle < MAX_REF_CYCLES; cycle++) begin
            @(posedge ref_clk);
            if (wake_cp_cycle >= 0 && ref_cycles >= wake_cp_cycle + AFTER_WAKE_CYCLES && relock_cycle >= 0)
                break;
        end

        // Order of the start and the wake
        if (release_cycle < 0)
            fail("the MMD reset was never released");
        if (zero_cycles != 0)
            fail($sformatf("ZERO was high for %0d REF cycles, so the comparator offset was searched",
                           zero_cycles));
        if (dut.logic_top.dac_control.cmp_offset != 8'(CMP_OFFSET)
            || dut.logic_top.dac_control.drive_offset != 8'(DRIVE_OFFSET))
            fail($sformatf("offsets %0d and %0d against %0d and %0d", dut.logic_top.dac_control.cmp_offset,
                           dut.logic_top.dac_control.drive_offset, CMP_OFFSET, DRIVE_OFFSET));
        if (released_vcode != VCODE - DRIVE_OFFSET)
            fail($sformatf("VCODE %0d at the release against %0d", released_vcode, VCODE - DRIVE_OFFSET));
        if (wake_state_cycle < 0 || wake_preset_cycle < 0 || wake_hold_fall_cycle < 0)
            fail("no wake with PRESET and HOLD");
        else if (wake_hold_fall_cycle - wake_preset_cycle != 2)
            fail($sformatf("HOLD fell %0d REF cycles after PRESET rose at the wake",
                           wake_hold_fall_cycle - wake_preset_cycle));
        if (wake_cp_cycle < 0)
            fail("CP_EN did not rise after the wake");
        if (relock_cycle < 0)
            fail("no LOCK after the wake");
        if (unknown_outputs != 0)
            fail($sformatf("unknown output bits on %0d REF edges", unknown_outputs));
        if (port_mismatches != 0)
            fail($sformatf("the ports differ from the named lines on %0d REF edges", port_mismatches));

        states_text = "";
        foreach (state_list[index])
            states_text = {states_text, $sformatf(" %0d", state_list[index])};

        $display("states =%s", states_text);
        $display("release_ref_cycles = %0d", release_cycle);
        $display("lock_ref_cycles = %0d", lock_cycle);
        $display("standby_after_sleep_ref_cycles = %0d", standby_cycle - sleep_cycle);
        $display("wake_state_after_sleep_fall_ref_cycles = %0d", wake_state_cycle - wake_cycle);
        $display("hold_after_preset_ref_cycles = %0d", wake_hold_fall_cycle - wake_preset_cycle);
        $display("cp_after_wake_ref_cycles = %0d", wake_cp_cycle - wake_cycle);
        $display("relock_after_wake_ref_cycles = %0d", relock_cycle - wake_cycle);
        $display("run_ref_cycles = %0d", ref_cycles);
        $display("comparator_offset_codes = %0d", dut.logic_top.dac_control.cmp_offset);
        $display("drive_offset_codes = %0d", dut.logic_top.dac_control.drive_offset);
        $display("released_vcode = %0d", released_vcode);
        $display("port_mismatches = %0d", port_mismatches);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
