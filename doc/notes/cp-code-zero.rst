Pump at code 0
==============

1. Failure
----------

The transistor loop at tt_0v70_25c chose pump code 0 (the ring's Kv of
4.86 GHz/V asks for 7.8 uA, below the lowest code). VCTRL then fell by
about 0.3 mV a cycle while REF led DDIV by 35 to 100 ps, which should
have raised it, and the 40 ps step grew to 122 ps before the loop turned.
A 26 ns copy of the loop moved VCTRL by about 19 fC a cycle against the
1 fC that the pulse-width difference gives.

2. Cause
--------

Not yet found inside the pump. A deck of the PFD, bias, pump and filter
with DDIV 40 ps late shows the split: with every code bit low its
operating point fails (singular matrix), while codes 1, 2, 3, 4 and 7
converge and move 0.58, 0.63, 0.67, 0.72 and 0.90 fC a cycle against
0.55, 0.59, 0.63, 0.68 and 0.86 fC from the DC currents of the cp bench.
At code 0 every switch of the cascaded code mirrors is off, which leaves
their tap nodes with no defined current.

3. Fix
------

The loop bench uses code 1 or above until the pump is mended, and the
fault stays on the pending list (cp_code0). This did not cure the loop: a
45 ns copy of the loop at tt_0v70_25c with code 1 and the pump started
from its settled voltages showed the same runaway (the offset grew from 33
to 154 ps in 11 cycles while VCTRL fell by 3 mV). The loop's own fault is
therefore elsewhere, and stays open with the lock rows.

4. Run
------

The loop bench at tt_0v70_25c with doubled wire loads, a 26 ns copy of it,
and the PFD, bias, pump and filter deck at codes 0, 1, 2, 3, 4 and 7,
9 ns each (41 ns at code 7), at tt_0v70_25c.
