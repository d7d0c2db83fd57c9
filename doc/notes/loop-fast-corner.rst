Loop at the fast corner
=======================

1. Failure
----------

With the analog top at ff_0v735_m40c, neither lock run gives a figure
(`signoff sim signoff/atiwakeclock.toml loop --corner ff_0v735_m40c`).
The transistor deck's operating point fails through gmin and source
stepping, and ngspice's transient operating point (optran, 10 ns at a 2 ps
step) then ends with VCTRL at 0.136 V and VC1 near it, against the
0.382 V that the DAC presets. The open-loop cycles run the ring slow and
give too few DIV edges for the fit. The settling deck reaches its
operating point by source stepping and then stops with "timestep too
small".

2. Cause
--------

The transient operating point holds the sources but not the initial
conditions, and 10 ns is far short of the 0.4 us in which the ladder's
17.5 k charges C1, so it returns a state that is not at rest. Why the
plain operating point fails is not known. At tt the same deck converged
with either the first loop's DAC or its BBPD in place of the new one, and
failed with both new blocks; the dac bench's own operating point also
fails at ff (dac_ff in signoff/pending). The cause of the settling run's
step collapse at ff is not known either; it stopped the same way with the
first loop's blocks.

3. Fix
------

None yet. Both stand in signoff/pending under lock_corners.
