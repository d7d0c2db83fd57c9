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
     - loop run of 0.3 us from a 40 ps step, CPU time recorded
     - loop bench (cpu_s and time steps at each corner)
