Pump at code 0
==============

1. Failure
----------

A deck of the PFD, bias, pump and filter at tt_0v70_25c, with DDIV 40 ps
late, fails its operating point (singular matrix) with every code bit low.
The same deck converges at codes 1, 2, 3, 4 and 7, and moves 0.58, 0.63,
0.67, 0.72 and 0.90 fC a cycle against 0.55, 0.59, 0.63, 0.68 and 0.86 fC
from the DC currents of the cp bench.

2. Cause
--------

Not yet found inside the pump. At code 0 every switch of the cascaded code
mirrors is off, which leaves their tap nodes with no defined current.

3. Fix
------

The loop bench uses code 1 or above until the pump is mended, and the
fault stays on the pending list (cp_code0). The runaway of the loop that
first drew attention to code 0 had another cause, the start of the deck
(design note "Start of the loop from initial conditions").

4. Run
------

The PFD, bias, pump and filter deck at codes 0, 1, 2, 3, 4 and 7, 9 ns
each (41 ns at code 7), at tt_0v70_25c.
