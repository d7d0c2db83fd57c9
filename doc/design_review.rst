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
     - loop bench (loop_cpu_s and loop_time_steps at each corner, in the README)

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
     - not built
     - a run of 16 only triggers a repeat of the dithered window test, and loss is declared when that test fails; the count check stays
     - logic bench and a long locked run of the model, with the loss-of-lock detect (pending: lock_detect)
   * - R2-2
     - Wake after a change of temperature or supply, or after NINT was written in standby, reuses a band that no longer reaches the target, and the sequencer stops with a status bit
     - not built
     - wake that has not locked within a few microseconds, or a write of NINT during standby, clears the calibrated flag and runs a cold start
     - logic bench case with drift during standby (pending: sequencer)
   * - R2-3
     - The comparator offset is stored in the tracked DAC code, so standby holds VC1 off by about two sigma of offset and relock takes over 1 us
     - open
     - at cold start the sequencer isolates VCTRL, steps the DAC until HIGHER flips and keeps the difference as a correction; the model's relock run carries a seeded comparator offset. The comparator as drawn has 6.25 mV sigma (8 fins at 84 nm, from the mismatch sigma of the repository), 25 MHz a sigma at the ring's 4 GHz/V
     - DAC bench, and the model relock run (pending: sequencer, model, dac_comparator)
   * - R2-4
     - The DAC is too slow to preset C1 for the gain measurement, so Kv reads low and the pump code high
     - open, shown
     - a strong preset drive during cold start (a low-resistance string or a switched buffer) and 0.3 us of settling after each code change, the DAC resistance in the model, and bandwidth taken at the calibrated pump code
     - DAC bench at tt: after a step from 0.35 to 0.22 V the preset leaves 118 mV on VCTRL at 32 ns and 81 mV at 300 ns (pending: dac_preset_drive)
   * - R2-5
     - At N = 18.5 with the DTC gain 40% off, EARLY alternates at every trim setting, so the offset trim learns nothing and LMS stalls
     - not built
     - the offset trim runs together with LMS until both settle, the lock dither is independent of the residue's parity, and the logic bench adds N = 18.5 and 18.25
     - logic bench with the offset trim and LMS (pending: lms)
