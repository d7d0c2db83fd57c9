MMD: no operating point
=======================

1 Failure
---------

The first run of the testbench (``signoff sim ... mmd --corner
tt_0v70_25c``) stopped before the transient with every node of the kit
buffers at NaN. Gmin and source stepping failed. After that deck was
mended, a divider transient at ff_0v735_m40c failed in the same way,
pointing at the mode flop of cell 1.

2 Cause
-------

In the first deck the P register was made of kit flops, which have two
stable states and no unique DC solution. The divider has the same problem
without a clock. With the input clock low, the TSPC output nodes are held
only by the reset clamps, and several stack nodes float.

3 Fix
-----

The transient starts with ``uic`` from the reset state instead of from an
operating point. RST is high at time zero, so the clamps and the input
gate set every state node within the first input period. The P register
was also replaced by kit inverters driven from timed sources, which cut
the run time of the first frequency step from about 8 minutes to about
3 minutes. Kit BUFx2 cells on the four P lines made the transient about
five times slower than INVx1 cells (an 8.3 ns run took over 100 s against
21 s), so the testbench uses INVx1 drivers.

The rerun of the testbench reached the end of every transient at all three
corners.
