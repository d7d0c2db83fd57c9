Model: divider edges lost between ring updates
==============================================

1 Failure
---------

In the first closed-loop run of the model (N = 18, band 8, pump code 7,
development parameters) VCTRL rose to the top of its range while the printed
phase error stayed at +35 ps. DIV edges came exactly every 4.000 ns, on the
filter's time step, while the ring's phase ran ahead of the divider's count
by about six cycles a microsecond.

2 Cause
-------

The divider looked for its next crossing only when the ring reported an
update. While it was busy with one edge (the MMD delay, the P sample and the
8-cycle high time) it ignored updates, and after the edge the next update
could come up to one filter step later, past the next crossing. Each late
edge then fired at the next update, so the count fell behind for good, and
the phase error printed was the stale value of the last DDIV edge.

A first fix that only predicted crossings further ahead placed edges up to
8 ns early on a frequency that the pump pulses in between would still
change, an error near 1 ps an edge at a 40 ps step.

3 Fix
-----

After an edge the divider checks again at once, before it lets go, and
places every edge by waiting for the predicted crossing, asking the filter
and the ring for their state at that time, and repeating until the phase is
within 1e-5 cycles (at most 8 times). The same run then locked with a phase
error of 1 to 3 ps.

4 Run
-----

A throwaway stand-in for the logic, with fixed band, pump code and DTC code
0, around the model in Icarus, before and after the change.
