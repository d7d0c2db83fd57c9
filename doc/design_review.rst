.. ------------------------------------------------------------------
.. design_review.rst   findings of the plan reviews and their cover
.. ------------------------------------------------------------------

=====================
atiwakeclock review
=====================

1 Plan review
=============

The plan was reviewed by reading and arithmetic before any circuit was drawn. Every finding below was fixed in the plan, and no requirement was eased. The last column names the bench or run that covers the finding, or the part that will cover it once it is built (those parts are listed in signoff/pending).

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Loop designed to a 5 MHz crossover puts the -3 dB point of the closed loop at 7.6 MHz, above 7 MHz
     - high
     - C1 24 pF, C2 1.2 pF, R 10 k, Icp Kv 38 uA GHz/V, 4-bit pump code in 8% steps
     - model bench (bandwidth with the pump code one step high and low), not built yet
   * - DR-2
     - Preset reaches only C2, C1 drifts in standby, relock at ss takes 1.03 to 1.25 us
     - high
     - filter brings out VC1, DAC holds VC1 through standby, 8-bit DAC
     - DAC bench (hold drift), and model relock after 10 us, 1 ms and 100 ms of standby, not built yet
   * - DR-3
     - One-sided band search leaves VCTRL out of range for 35% of targets at ss
     - high
     - final pair of 256-cycle counts, fine range of at least 1.6 steps, band move on tracking
     - ring bench (band_overlap_pct), and model cold start over N, not built yet
   * - DR-4
     - BBPD threshold 2 to 3 ps from the pump's lock point stalls lock detect and LMS
     - high
     - bleed DAC on VCTRL trimmed from EARLY, dithered window lock detect, seeded jitter in the model
     - BBPD bench (offset_ps), and the PFD, pump and BBPD bench with the model, not built yet
   * - DR-5
     - State kept through standby is not a valid restart after SLEEP during search
     - high
     - calibrated flag, wake from a defined ring state with MMD and PFD on one REF edge
     - ring held state at EN low (ring bench), and the logic bench with SLEEP in every state, not built yet
   * - DR-6
     - DTC code changes while the edge is still inside the DTC
     - high
     - code loaded on the falling edge of DIV, DIV stretched, bridges with kit-cell delays
     - DTC step bench (dtc_step, step_error_max_lsb at ss and ff)
   * - DR-7
     - Bank span ignores the spread of its own capacitors, f_min at ff is 4.38 GHz
     - high
     - bank of at least 2.7:1 sized from ss and ff sweeps with cfactor
     - ring bench (f_min_ghz and f_max_ghz at every corner)
   * - DR-8
     - Transistor loop at 1 ps steps may take 110 minutes a corner
     - medium
     - loop run from a 40 ps step, CPU time recorded; the run was shortened to 200 ns after the first probe measured about 16 s of CPU a nanosecond (design note "CPU time of the transistor loop")
     - loop bench (settle_cpu_s, transistor_cpu_s and their time steps at each corner), and ``make loop-full`` at tt for the whole transistor run (datasheet, section 5)

2 Second review of the plan
===========================

A second reading of the plan and the specification gave the cases below. Each was taken to the shortest run that can show it where the part exists. Where the part is not built yet, the rule that fixes the case is written here and in the part's entry of signoff/pending, and the case stays on that list.

The cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - State
     - Fix or rule
     - Covered by
   * - R2-1
     - In perfect lock a same-sign run of 16 BBPD decisions comes about every 65,535 REF cycles (262 us), more often with ring noise correlated over about ten cycles, so loss of lock is declared falsely
     - built
     - a run of 16 only triggers a repeat of the dithered window test, and loss is declared when that test fails; the count check stays
     - logic bench locked run of 1 ms that must keep LOCK with no retest, and the model bench's retests_per_ms, 0 at every corner in the model step on the committed parameter files; a REF step in lock is still a listed miss (pending: lock_monitor_step)
   * - R2-2
     - Wake after a change of temperature or supply, or after NINT was written in standby, reuses a band that no longer reaches the target, and the sequencer stops with a status bit
     - built
     - wake that has not locked within a few microseconds, or a write of NINT during standby, clears the calibrated flag and runs a cold start
     - logic bench cases of a NINT write and a ring drift in standby (failures = 0 in the sign-off run of commit 9c2418e)
   * - R2-3
     - The comparator offset is stored in the tracked DAC code, so standby holds VC1 off by about two sigma of offset and relock takes over 1 us
     - built
     - at cold start the sequencer isolates VCTRL, steps the DAC until HIGHER flips and keeps the difference as a correction; the model's relock run carries a seeded comparator offset. The comparator as drawn has 6.25 mV sigma (8 fins at 84 nm, from the mismatch sigma of the repository), 25 MHz a sigma at the ring's 4 GHz/V
     - dac bench offset search with ZERO (cmp_zero_search_ok, cmp_zero_error_lsb) at every corner, and the model bench's relock cases with seeded offsets (relock met at every corner in the sign-off run of commit 9c2418e)
   * - R2-4
     - The DAC is too slow to preset C1 for the gain measurement, so Kv reads low and the pump code high
     - built
     - a strong preset drive during cold start (a low-resistance string or a switched buffer) and 0.3 us of settling after each code change, the DAC resistance in the model, and bandwidth taken at the calibrated pump code
     - dac bench row dac_preset_drive (VCTRL within 2 mV of the level 0.3 us after a step from 0.35 to 0.22 V), 0.37, 0.44 and 0.15 mV at tt, ss and ff in the sign-off run of commit 9c2418e; before the strong drive the preset left 81 mV at 300 ns at tt
   * - R2-5
     - At N = 18.5 with the DTC gain 40% off, EARLY alternates at every trim setting, so the offset trim learns nothing and LMS stalls
     - built
     - the offset trim runs together with LMS until both settle, the lock dither is independent of the residue's parity, and the logic bench adds N = 18.5 and 18.25
     - logic bench cases at N = 18.5 and 18.25 with the offset trim and LMS together (failures = 0 in the sign-off run of commit 9c2418e)

3 Review of the first loop
==========================

The first transistor loop was reviewed from its netlists, benches and sign-off log, and its bench was rerun at tt with the supply's initial condition added. The revised plan was then read once more against the specification. The findings are listed in the table below, each with the test or run that covers it. Where a finding belongs to a part that is not built yet, that part is named in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 32 6 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-9
     - Under ``uic`` the supply node starts at 0 V, the pump's compensation capacitor lifts vbp to 1.18 V, and every closed run runs away from its 40 ps step
     - high
     - every deck that starts with ``uic`` gives its supplies ``.ic v(vdd)={vdd}`` (loop decks, flop timing, ring, MMD and BBPD benches)
     - loop bench at every corner (settling and transistor runs), ``make loop-full`` at tt
   * - DR-10
     - Kv of the bands in use is 3.7 to 5.3 GHz/V at tt and 5.5 to 6.8 at ff, so the lowest pump code gives 9.5 to 13 MHz of bandwidth
     - high
     - lower Kv to at most 3.2 GHz/V by the V-to-I degeneration and widen the bank to 2.7:1
     - ring bench row ring_kv (largest Kv of the bands in use over five control levels): 3.91 GHz/V at tt, 2.87 at ss, 4.72 at ff after three recorded attempts (design note "Ring oscillator gain"), pending with ring_bank_span; model bench bandwidth and phase margin at every corner with the calibrated pump code and one code either side
   * - DR-11
     - The closed transistor loop takes 51 minutes of CPU at tt, so four loop runs do not fit CI
     - high
     - the specification's two-run form at every corner, the whole run kept as ``make loop-full``
     - loop bench (settle_cpu_s, transistor_cpu_s, cpu_s), README section 3
   * - DR-12
     - The DAC comparator reads HIGHER = 1 at a 2 mV underdrive and kicks VCTRL at each decision
     - high
     - isolate the comparator from VCTRL and the DAC output, clock it only while tracking
     - dac bench rows dac_comparator, dac_kick and dac_preset_drive, met at every corner in the sign-off run of commit 9c2418e; the bench solves its operating points with a 1 G ohm shunt (pending: dac_rshunt)
   * - DR-13
     - The pump's operating point fails at code 0, and up and down currents differ by 7.4% at ss
     - medium
     - a defined path for every code tap, the replica's match mended at ss
     - cp bench row cp_matching (every code over 0.2 V to VDD - 0.2 V: 1.04% at tt, 3.63% at ss, 0.39% at ff) and cp_code0 bench row cp_code0 (PFD, pump and filter solved at all 16 codes at every corner); the loop runs still use code 1 or above
   * - DR-14
     - The BBPD bench stops at the operating point at ff
     - medium
     - mend the latch's operating point at ff
     - bbpd bench (ok, threshold_ps) and bbpd_lock bench (bbpd_offset_ps against the pump's lock point), rows bbpd_runs and bbpd_lock_runs at every corner
   * - DR-15
     - No SPICE top of the IP, so every deck can wire the blocks differently
     - medium
     - spice/atiwakeclock.sp wires every analog block, and decks include it
     - spice/atiwakeclock.sp, instantiated by both loop runs (atiwakeclock in the transistor run, atiwakeclock_core in the settling run)
   * - DR-16
     - Wake holds C1 within an 8-bit step and an uncorrected drive offset, relock 1.05 to 1.23 us at ss
     - high
     - offsets measured apart and applied where each acts, a finer hold step, divider restart on one REF edge
     - 10-bit DAC (dac bench, dac_lsb_mv), offsets applied apart in rtl/sequencer.sv and rtl/dac_control.sv, divider restart and phase walk on wake (rtl/phase_walk.sv); model bench relock_us and relock_phase_ps at every corner after 10 us, 1 ms and 100 ms of standby with seeded offsets; logic bench standby cases. The comparator's VCTRL-side input holds the last preset level while ZERO is high, and the dac bench reads the offset that the logic's search finds within half an LSB of the seeded offset at every corner
   * - DR-17
     - The band-move window is narrower than a band step, so the sequencer can move bands without end
     - medium
     - move a band only within 20 mV of either end of the control range
     - logic bench cases band_edge_t and band_edge_s (lock point 0.45 of a band step from a band centre, tt and ss parameters)
   * - DR-18
     - A band move leaves a stale DAC code behind the calibrated flag
     - medium
     - a DAC-code-valid bit, cleared by a band move, and tracking finished before standby
     - logic bench case band_move_sleep
   * - DR-19
     - The model is compared only with runs fitted to the same data
     - high
     - the model starts from the transistor run's own state and is compared with it cycle by cycle
     - loop bench model_error_pct (the model's step scenario from the transistor run's state, atiwake/agreement.py) and settle_model_error_pct, tests/test_agreement.py; at ff_0v735_m40c the transistor run starts under uic with its initial conditions held through the rest lead (design note "Transistor loop start at the fast corner", tests/test_loop_start.py)
   * - DR-20
     - Ten transistor cycles from 10 ps can't show the sign of the correction
     - medium
     - the start VCTRL corrected by open-loop cycles of the transistor ring, a 40 ps start, and the sign judged in each cycle from the filter charge against the edge order
     - loop bench transistor run (transistor_right_signs of transistor_judged_cycles), tests/test_correction.py with a pump of swapped UP and DN
   * - DR-21
     - The open-loop probe's VCTRL rises 6.5 mV at every REF edge through the disabled pump's switches, so the loop starts 45 MHz off
     - high
     - EN gates the pump's switch drives, the DAC's preset drive holds VCTRL during the open-loop cycles, the lock measurement drops crossings before the reference source starts
     - cp_switch bench (standby_charge_fc, charge_pulse_fc), loop bench (transistor_probe_drift_mv, transistor_close_error_mhz), tests of ``after`` in tests/test_lock.py

4 Review of the logic, model and corners
========================================

The design as landed (netlists, RTL, model and benches) was read once more, and short runs of the model on copies were checked by reruns of the model and the loop equations on the committed parameter files. A model figure now counts as met only when it holds over N = 16.25 to 19.2, over five seeds, and with the jitter at 0 to 2 times its estimate. The findings are listed in the table below with the test or run that covers each. Figures named there are in the datasheet with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 32 6 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-22
     - At ff the logic wants a pump code below 0 and clamps, and the bandwidth row is met only through the fit of Kv (7.8 to 9.0 MHz over N = 16.25 to 19.2 with the segment's 4.60 GHz/V)
     - high
     - a pump low range (LOW halves the output mirror, 6.3 to 20 uA), chosen by the logic where the high range can't reach its target; STATUS bit 7 for a clamp of more than one step; one Kv from a ring run at the lock VCTRL and ±10 mV for both the model's ring and the loop equations
     - cp bench (both ranges, mismatch_max_pct) and cp_code0 bench (codes 0 and 16); model bench bandwidth_mhz and phase_margin_deg as the worst over N = 16.25, 18.4 and 19.2 at every corner; logic bench groups pump and low_range
   * - DR-23
     - The lock test's dither is 7 DTC codes (8.4 to 12.0 ps), so LOCK asserts with the mean phase above 10 ps
     - high
     - dither sized from the DTC gain that the LMS holds, about 6 ps at every corner; wake error brought within a sixteenth to a thirty-second of a VCO period, plus the ring's drift on the held VCTRL, by a successive approximation through the accumulator's fine phase (design note "Fine delay at wake"); a raised pump current at wake was built and left off, because it did not shorten the relock (design note "Raised pump current at wake")
     - model bench relock_us and relock_phase_ps as the worst of nine relock cases (seeds 1 to 5, N = 16.25 to 19.2, jitter 0 to 2 times its estimate) at every corner
   * - DR-24
     - The spur figure reads a noise floor and depends on the seed, and the noise-free model slips cycles in lock
     - high
     - the slip came from a sticky offset-trim flag and a stalled LMS settle test in the logic (design note "Slip in lock and stall in the trim state"); the spur is read from the detrended phase folded over 512 fraction periods, with its floor printed, as the worst of five seeds and of the jitter at 0 and 2 times
     - model bench spur_dbc (seven cases a corner), tests/test_modelsim.py; logic bench long_lock_64 (300 us at N = 18 + 1/64, no jitter)
   * - DR-25
     - The loss-of-lock monitor retests every 1.2 us in steady lock
     - medium
     - a leaky up-down count of BBPD decisions (time constant 256 cycles, retest beyond 144) and the count check trigger a retest, and loss is declared only when it fails
     - logic bench long_lock (no retest and no loss in 1 ms), tests/cases/lock_monitor_tb.sv; model bench retests_per_ms and losses_per_ms; a 2 ns REF step does not start a retest (listed miss loss_step_retest, pending: lock_monitor_step)
   * - DR-26
     - Every wake starts the strong drive with its output switches closed, and ZERO gives only the sign of the comparator's offset
     - high
     - the drive's amplifier runs whenever EN is high with its feedback on its own output while idle; the comparator's VCTRL-side input holds the last preset level while ZERO is high; at a wake the sequencer keeps HOLD high for two REF cycles after PRESET and STRONG rise (WAKE_HOLD_CYCLES); a DAC_OFFSET register lets a forced start restore both offsets without a search; at a start from reset PRESET and STRONG wait 16 REF cycles after DAC_EN (DRIVE_START_CYCLES), because the drive's output starts at VSS
     - dac bench rows dac_drive_start (drive_dip_mv) and dac_drive_dip (drive_move_50ns_mv, HOLD falling 8 ns after DRIVE) and the offset search case (cmp_zero_search_ok) at every corner, dac bench row dac_reset_drive_start (reset_drive_throw_mv, PRESET and STRONG 64 ns after EN from reset) at every corner and the logic bench's check drive_start_wait; tests/test_wake_top.py checks that HOLD falls two REF cycles after PRESET rises, through benches/cosim/wake_top.sv in Icarus; the wake bench (benches/wake.py, make wake-state) ran at every corner (VCTRL within 0.42 mV and VC1 within 0.24 mV of their levels before standby at the pump's start, DDIV 3 to 10 ps from REF there), and the model bench's relock rows take its state files as a second set of start states; its own rows are not in the configuration because a run costs 5,175 to 6,892 s of CPU (pending: wake_transistors, wake_cpu, wake_lock_test)
   * - DR-27
     - The fast corner stops the solver: the dac bench's and the loop deck's operating points and the settling run's time step at a near-zero REF to DDIV offset
     - high
     - stack nodes of the DAC parked by devices, and the dac bench solved with rshunt 1 G (its standby figures carry that load); BBPD tail paths so that a near-threshold decision regenerates to the rails
     - bbpd_near bench (BBPD and PFD with DDIV from 0.5 ps ahead of REF to 1.5 ps behind it, up and down) at every corner; dac bench at ff; loop bench row lock_corners, met at ff in the CI run of commit a96ad89; the transistor deck's operating point still fails at ff (pending: loop_ff_op), so its run starts under uic with every initial condition held through the rest lead, and model_agreement read 3.15% there on the loop bench (design note "Transistor loop start at the fast corner")
   * - DR-28
     - Smaller findings: DTC table of ten codes, gain measurement against the supply, VC1 hold fit, a weak model comparison, CI time
     - low
     - the DTC table holds every code and the model bench prints its INL and DNL (the dtc bench keeps its 16 carry codes to save CPU); the supply factor was shown to be the smallest of the loop gain's four factors, so the logic was left unchanged (design note "Gain measurement and the supply"); the model holds VC1 through the hold switch and ladder, fitted from the dac bench's hold case; the first closed cycles' frequency and phase error are printed beside model_error_pct; every bench prints its CPU seconds
     - model bench parameter step (dtc_inl_max_lsb and dtc_dnl_max_lsb over every code), loop bench first-cycle figures; the parameter step fits dac_hold_ohm and dac_hold_offset_v from the hold case, and the dac bench prints hold_resistance_kohm and hold_leak_na; the drift key is the change of VC1 over 100 ms of standby from its operating point, printed with its resolution, and no drift is resolved at any corner (design note "DAC at a wake: drive start and VC1 hold", section 4); README records the CI time

5 Review of the wake work
=========================

The design after the wake bench's runs was read again, with the loop waveforms of a clean-clone CI run and model runs at fractions and restarts that the project's cases left out. The findings are listed in the table below with the test or run that covers each, or the pending key of the part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 32 6 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-29
     - Every restart of the pump brings its up source back 60 to 70 ns after its down source, because vbp starts from VDD through the 2 pF Cc at CP_EN, and the bleed's source returns after its sink
     - high
     - the pump's mirrors, replica, OTA and bleed run on BIAS_EN and only the up and down switches on CP_EN; the sequencer starts the pump at a wake no sooner than 36 REF cycles after BIAS_EN (PUMP_START_CYCLES); the wake bench holds BIAS_EN from its operating point (design note "Pump start after standby")
     - cp_start bench row cp_start_error_pct (UP and DN held on, bleed sink and full-scale source, CP_EN 144 ns after BIAS_EN) at every corner; logic bench check pump_start_wait at every rise of CP_EN; wake bench pump_run_max_ps and pump_run_mean_ps over the 100 ns after the pump's start (make wake-state, datasheet section 8)
   * - DR-30
     - The ring's tuning path alone may take 1.9 to 2.8 ps of the jitter, two to three times the ring's share
     - high
     - not built yet
     - the noise budget, which will print the tuning path's share (pending: noise_budget, tuning_path_noise)
   * - DR-31
     - DIV cycles run up to 5.8% shorter than REF, and the DTC code gets less time than dtc_step gives it
     - medium
     - not built yet
     - the flow's constraints with DIV at 3.7 ns, and dtc_step at ss with the product's window (pending: flow, div_constraints)
   * - DR-32
     - A stopped REF leaves LOCK high while VCTRL runs to the rail
     - medium
     - a two-bit Gray count of REF edges crosses to DIV; while the pump runs, four DIV cycles without a change stop the LMS and take LOCK and CP_EN low at their output gates with BIAS_EN kept on; when REF returns the sequencer relocks from the preset step of phase lock at the same band and tracked code and sets STATUS bit 12 (design note "Stopped reference and SLEEP in the fail state")
     - logic bench case ref_stop at every corner's parameters (REF stopped 2 us in lock: LOCK and CP_EN low 29 to 30 ns after the last REF edge, VCTRL held within 2.7 mV, relock without a search, STATUS bit 12 set and cleared); the model asserts that the watch never fires with REF running, and the model step at tt_0v70_25c ran its 40 cases with at most one quiet DIV cycle against the four that fire it
   * - DR-33
     - SLEEP is ignored in the fail state
     - low
     - SLEEP takes the fail state to standby with the calibrated flag cleared, so BIAS_EN, RING_EN and the preset drive go off and the next wake runs a cold start
     - logic bench case fail_sleep (standby outputs, calibrated bit low, band search and lock after the wake)
   * - DR-34
     - The DTC gain's LMS runs away at long fraction periods (N = 18 + 1/128), and LOCK stays asserted
     - high
     - the LMS correlates EARLY with the residue code after two one-pole high-passes that follow the loop's error transfer, each update weighted by that filtered value so that a bias of EARLY moves nothing; the initial gain is scaled by M N; STATUS bit 13 reads a gain outside 100 to 240 codes a VCO period, which stops the trim and locked states in the fail state (design note "DTC gain LMS at long fraction periods")
     - row spur_fractions of the model bench (eight fractions with M from 2 to 255, N = 18 + 1/128 among them, five seeds and jitter at 0, 1 and 2 times): -47.1, -48.4 and -42.6 dBc at tt, ss and ff in the sign-off model bench of this tree; logic bench cases long_fraction_128 and long_fraction_255 at every corner's parameters and gain_window at tt; cold start at most 19.91, 19.91 and 18.89 us over the 89 cases, the slowest at N = 16 + 1/255
   * - DR-35
     - Away from N = 18.4 the bandwidth row takes Kv from a quadratic fit of the band
     - medium
     - a ring run on transistors at each N's lock point after the cold starts, its lock pair added to the model's table, and a 5 ps REF step in the model at each N fitted by the loop equations
     - model bench rows bandwidth (Kv from each N's lock pair) and bandwidth_step_error_pct (at most 5%), 0.89, 0.50 and 1.35% at tt, ss and ff from ``ATIWAKE_MODEL=model signoff sim signoff/atiwakeclock.toml model --corner C`` on the committed parameter files (design note "Bandwidth at every N from its own lock point"); tests/test_stepfit.py, tests/test_params.py, tests/test_model_cases.py

6 Findings of later runs
========================

Runs after the wake work found the faults below, each with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 6 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F-1
     - At ss, 0.665 V and -40 °C the bias mirror leaves saturation, so the bandwidth falls to 2.57 MHz
     - high
     - slvt mirror, wider Nm1 and Nm2
     - rows bias_current, bias_current_range and bandwidth_ss_cold
   * - F-2
     - The datasheet omits the drive that D[7:0] needs and the early DIV edge after a release while DIVIN is low
     - low
     - both stated in the datasheet, section 3
     - dtc bench, kit BUFx2 on every code line; design note "MMD interface", section 4
   * - F-3
     - At ss and -40 °C the wake's preset and hold sit up to 1.4 mV high, so relock takes 1.094 us
     - high
     - unbiased hold code; drive offset searched at mid code
     - rows relock_ss_cold and relock_phase_ss_cold
   * - F-4
     - At ss and -40 °C, wakes at N = 16 + 1/255 miss the relock row
     - high
     - none yet; stated in the datasheet, section 7
     - signoff/pending: relock_fractions; the sign-off does not run these wakes
