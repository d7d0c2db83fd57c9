BBPD operating point
====================

1. Failure
----------

At ff_0v735_m40c every run of the bbpd bench stopped at the operating
point ("Transient op failed, timestep too small"). ngspice reported a
singular matrix at the latch node ``early_int``. A nodeset on the latch
did not help. The same deck ran at tt_0v70_25c and ss_0v665_125c.

2. Cause
--------

The deck holds three bistable circuits with no defined DC state (the
output latch and the two latches of the sampling flop), and at the cold
fast corner Newton found none of their stable points.

3. Fix
------

Every transient of the bench first started with ``uic`` and an ``.ic``
that put EARLY low, with the first REF edge left unmeasured. That was
replaced by a fix in the circuit and a change of the testbench load,
described in the note BBPD at the fast corner (sections 2 and 3), and
every run now starts from the operating point.

4. Run
------

``signoff sim signoff/atiwakeclock.toml bbpd --corner ff_0v735_m40c``
failed. A 6 ns copy of the ff deck with ``uic`` ran and resolved EARLY.
