Ring bench stop time
====================

1. Failure
----------

With five control levels a band and a frequency floor of 1.2 GHz, the
tuning run of band 1 stopped at its last time point with "Timestep too
small" at tt_0v70_25c and ff_0v735_m40c, and the bench exited with an
error. Band 0 and the higher bands ran.

2. Cause
--------

The level windows were computed from the floor frequency and were not a
whole number of picoseconds. The stop time of band 1 fell a fraction of a
femtosecond past the last accepted step, and ngspice could not take the
remaining step.

3. Fix
------

Each window is rounded to 10 ps, so every level edge and the stop time
fall on a multiple of 10 ps.

4. Run
------

Scratch runs of the tuning deck of band 1 at tt and ff failed before the
change and ran after it. Every later run of the ring bench used the fix.
