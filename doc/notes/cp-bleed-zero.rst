Bleed DAC offset at code 64
===========================

1 Failure
---------

At code 64 the bleed DAC gave +19.7 nA instead of zero, and the range was -131 nA to +168 nA (cp bench, tt_0v70_25c).

2 Cause
-------

The unit mirror Nnbu runs in weak inversion at a drain voltage near VDD - 0.25 V, while its diode Nnbd sits at its own gate voltage. Drain-induced barrier lowering makes the unit current about 15% high, so every source bit is high by the same share.

3 Fix
-----

The source diode Npbd was raised from 16 to 18 fins. The current at each code is the unit current times the fins of the set bits divided by 18.
