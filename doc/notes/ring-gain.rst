Ring oscillator gain
====================

1. Failure
----------

The first cut tuned each band over four to six band steps. Kv of the bands
in use was 3.7 to 5.3 GHz/V at tt_0v70_25c and 5.5 to 6.8 GHz/V at
ff_0v735_m40c, taken as the chord over the control range, against 0.9 to
3.2 GHz/V. With pump code 0 the loop bandwidth then reaches 9.5 MHz at tt
and 13 MHz at ff. The ring bench now sweeps five control levels a band
and reports the steepest segment. By that measure the first cut reached
6.0 GHz/V at tt (band 8), 4.5 GHz/V at ss_0v665_125c (band 13) and
6.7 GHz/V at ff (band 0) in scratch runs.

2. Cause
--------

Rdeg of 4 k is close to 1/gm of the V-to-I device, so the degeneration is
weak. The fine range can't simply be cut to a third, for the reasons
below, which the attempts in section 3 found.

* At the same band, the relative fine range at ss is about half
  that at ff. At ss the header has only 0.17 V across it, and its current
  follows only about 60% of the V-to-I step as VDDR rises. The V-to-I itself
  also moves 1.4 times more current at ff, relative to its total.
* The band overlap row covers every pair of bands. The top pair at ss has
  the largest relative step (about 10% with the first-cut bank), and the
  fine range there must stay above 1.3 of it. The fine range at ff is
  about twice that floor, and it sets Kv there.
* The quadrature error rises when the ring runs at a lower VDDR at 4.8 GHz,
  because the output buffers were set for a ring swing near 0.5 V.

3. Attempts
-----------

The attempts and their figures are listed below. Scratch runs used the
ring bench's own tuning and quadrature functions on selected bands.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Rdeg 20 k, Rfix 10 k, bank units 3.6 fF
     - Scratch runs of bands 0, 8, 14 and 15. Kv of band 8 at most 1.10
       (tt), 0.68 (ss) and 1.71 GHz/V (ff). Bands 14 and 15 overlap by
       -66% at ss and -34% at tt, because the relative fine range is only
       0.055 at ss. Bank span 2.40:1 at ff.
   * - 2
     - Band bits also switch four binary header segments (84 fins and
       11 fins a band step), bank units 1.1 fF, Rdeg 15 k, Rfix 12 k
     - Ring bench at tt: kv_max_ghz_per_v 2.60, bank_span 3.00,
       fine_range_min_steps 1.77, band_overlap_pct 84.4, but
       quad_error_3sigma_deg 3.35. VDDR at 4.8 GHz fell from 0.51 V to
       about 0.41 V, with the ring at 0.47 mW. Scratch runs at ss and ff
       gave Kv in use of at most 2.04 and 2.98 GHz/V (66 fins and 9 fins a
       step) and an overlap of bands 14 and 15 of 37% at ss.
   * - 3
     - First-cut ring and bank, a fixed 4 fF load on each node, Rdeg
       5.5 k, Rfix 12 k
     - Kept. Figures in section 4.

Note that every mismatch draw of a deck is taken in netlist order. The
devices added in attempt 2 moved the draws of every later device, the
output buffers among them, so its seeds did not repeat the first cut's
offsets. Attempt 3 adds no device, so its seeds do.

4. Fix
------

Rfix holds the first cut's mid-range current, so VDDR at 4.8 GHz and the
quadrature error stay where they were. Rdeg of 5.5 k lowers the V-to-I
step to 0.75 of the first cut. The fixed load lowers the top band step at
ss, so that the overlap row still holds with the smaller fine range. The
range rows limit both changes. The load slows band 15 at ss (5.25 GHz at
the top of the control range), and a smaller fine range would keep band 0
at ff above 4.0 GHz (3.70 GHz now). Kv of the bands in use fell to 0.6 to
0.7 of the first cut's.

The ring bench gave the figures below at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - f_min_ghz
     - 2.72
     - 1.95
     - 3.70
   * - f_max_ghz
     - 7.09
     - 5.25
     - 8.98
   * - band_overlap_pct
     - 180.1
     - 40.7
     - 383.8
   * - bank_span
     - 2.12
     - 2.37
     - 1.84
   * - fine_range_min_steps
     - 2.71
     - 1.35
     - 4.74
   * - quad_error_3sigma_deg
     - 2.40
     - 2.63
     - 2.22
   * - Bands in use
     - 6 to 10
     - 12 to 15
     - 0 to 3
   * - kv_min_ghz_per_v
     - 1.92
     - 1.21
     - 2.79
   * - kv_max_ghz_per_v
     - 3.91
     - 2.87
     - 4.72
   * - power_mw
     - 1.68
     - 1.39
     - 2.18

Kv stays above 3.2 GHz/V at tt and ff. The bank spans less than 2.7:1,
and the fine range of the top bands at ss is below 1.6 steps. Attempt 2
met Kv and the span at every corner in scratch runs, with about 1.4 steps
of fine range at the top of the bank at ss, but it lost the quadrature
row. Meeting every target needs either a quadrature error that holds at a
ring swing near 0.4 V, or a header that keeps the fine range at ss with
the ring near 0.5 V. Neither was tried.

5. Run
------

``signoff sim signoff/atiwakeclock.toml ring --corner C --out build/ring_kv/C``
at each corner with attempt 3, and at tt with attempt 2. With one ngspice
process at a time, the runs of attempt 3 took 739 s of CPU at tt, 500 s
at ss and 600 s at ff. Attempt 1 and the ss and ff figures of attempt 2
come from scratch runs of the bench's functions, five control levels a
band.
