MMD: dip on the retimed output
==============================

1 Failure
---------

In the transient at tt_0v70_25c, 4.8 GHz and P = 0 (schematic), the
internal node ``div_b`` of the output flop dipped to 0.34 V at every rising
edge of ``clock0`` while it had to stay high. DIV itself moved by only
20 mV, because its driver switches low, but ``div_b`` crossed mid-supply
40 times in 16 ns against four real edges.

2 Cause
-------

This is the known glitch of the TSPC output stage. When the clock rises
and the flop has to hold a high output, the precharged ``fast_y`` is still
high for a few ps, and the output stack pulls the output down until
``fast_y`` has fallen. The precharge stage had 2 fins against 2 fins in
the output stack, so the race was nearly even.

3 Fix
-----

The evaluate and foot devices of the precharge stage were raised to
3 fins, and the output stack and the precharge PMOS cut to 1 fin. This
makes ``fast_y`` fall well before the output stack can move ``div_b``.
The same change was made in the first retiming flop (2 fins against 1).
The DIV driver keeps its low threshold as a second guard.

The rerun showed four crossings of ``div_b`` in 16 ns, one for each
DIV cycle.
