PFD Newton iterations
=====================

1. Failure
----------

A 3 ns transient of the pfd bench took 30 s at tt_0v70_25c. ngspice
reported 41 087 iterations for 3 877 time points, so about ten Newton
iterations were spent on every step, including the steps where no node
moves. The kit buffers and inverters alone needed about one.

2. Cause
--------

The detector holds several nodes with only gate leakage and keeper
current, and their branch currents did not settle within the default
absolute current tolerance of 1 pA.

3. Fix
------

Both benches set ``.option abstol=1e-11``. The iteration count fell to two
a step and a 1 ns run went from 25 843 to 2 623 iterations. The 10 pA
tolerance is far below the microamp supply currents that the benches
measure. A deck that contains the detector and runs for long should carry
the same option.

4. Run
------

The counts above come from ``rusage`` on a copy of the composed tt deck
with ``tran 1p 1n 0 1p``, run with and without the option.
