CPU time of the transistor loop
===============================

1. Failure
----------

The first open-loop probe of the transistor loop at tt_0v70_25c ran
37.5 ns in 591 s: 18,917 time points, 70,993 Newton iterations, and 487 s
of the time in loading the device models. At that rate the planned
0.3 us loop run would take about 80 minutes a corner, and the four loop
runs of a sign-off (three corners and the doubled wire loads) would not
end inside CI's time.

2. Cause
--------

The loop holds about 780 FinFETs (628 in the blocks, and the kit buffers
and tie cells around the logic), twice the 400 budgeted, and every device
is evaluated at every Newton iteration whether it switches or not. The
step was held at its 2 ps maximum almost everywhere.

A longer maximum step was tried on copies of the probe deck. At 4 ps the
trapezoidal run stopped with "timestep too small" 2.5 ns into the run,
while the ring started, and with gear or with xmu = 0.45 it stopped at
0.53 ns. At 3 ps it ran at tt but stopped at 2.1 ns in the ring tuning
run at ff_0v735_m40c. Looser abstol and reltol did not reduce the
iterations (3.7 a point in each case).

3. Fix
------

The step stays at 2 ps. The static codes share one kit tie cell for each
level instead of one cell a bit. The open-loop probe runs six reference
cycles and is not repeated: its frequency and DTC-slope corrections move
the first DDIV edge by a few ps only, because that edge comes twelve VCO
periods after reset with code 0. The closed run lasts 200 ns from the
first REF edge instead of 300 ns, which still leaves the 32 cycles of the
lock window after the 40 ps step has settled (settle_ns is printed). The
CPU seconds and time points of every run are printed by the loop bench.

The open-loop probe of the transistor run was later cut from 4 skipped
and 6 fitted DIV edges (41.5 ns) to 2 and 5 (29.5 ns). VCTRL dips by
about 0.2 mV while the blocks start and is back within 10 ns, so the
third edge is already clear of it. Refitting the stored probe waveforms of
a loop bench run with the shorter window moved the fitted REF frequency
by 0.5 kHz at tt_0v70_25c and 1.3 kHz at ss_0v665_125c (under 25 kHz at
the VCO), the first DDIV edge by 0.01 and 0.10 ps, and the DTC slope
ratio by under 0.001. The residual of the fit went from 0.82 to 0.89 ps
at tt_0v70_25c and from 2.39 to 2.22 ps at ss_0v665_125c. The DTC span run now goes beside the band search, and the bleed
trim runs (about 50 s) are made by whichever lock run reaches its closed
deck first, while the other probes. The bench prints the CPU seconds of
each piece (band_search_cpu_s, probe_cpu_s and the like) and of each
run's chain with the presets (settle_path_cpu_s, transistor_path_cpu_s).

4. Run
------

Copies of the probe deck at tt_0v70_25c with 2, 3 and 4 ps maximum steps,
trap, gear and xmu = 0.45, and abstol of 1e-11 and 1e-10, each run once;
the ring tuning deck at ff_0v735_m40c at 2 and 3 ps.

The two-run bench at tt_0v70_25c with the shorter probe
(``signoff sim signoff/atiwakeclock.toml loop --corner tt_0v70_25c``, the
doubled-wire run stopped so that two ngspice processes ran at a time)
printed the CPU seconds below. The probe gave the same correction as the
longer one (-0.32 MHz against -0.33 MHz in the last run with 41.5 ns).

.. list-table::
   :header-rows: 1

   * - Piece
     - CPU (s)
   * - Band search, four ring decks
     - 163
   * - DTC span (beside the band search)
     - 26
   * - Bleed trim runs
     - 49
   * - Open-loop probe, 29.5 ns, 14,875 time points
     - 741
   * - Pump state
     - 68
   * - Closed transistor run, 22,453 time points
     - 961
   * - Transistor chain with the presets
     - 1,961
   * - Settling chain with the presets
     - 2,012

The bench took 2,052 s of wall time. The closed transistor run took 961 s
against 1,180 s in the earlier run for the same 22,453 time points, so
part of the drop comes from a less loaded machine.

