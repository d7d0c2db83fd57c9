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

4. Run
------

Copies of the probe deck at tt_0v70_25c with 2, 3 and 4 ps maximum steps,
trap, gear and xmu = 0.45, and abstol of 1e-11 and 1e-10, each run once;
the ring tuning deck at ff_0v735_m40c at 2 and 3 ps.
