DTC glitch on a code change
===========================

1. Failure
----------

In the dtc_step bench at tt_0v70_25c the delays of the edges after the
step from code 0 to code 255 could not be measured. DDIV carried one more
rising edge than DIV, so every later measurement paired the wrong edges
and gave negative delays.

2. Cause
--------

The new code reaches the code lines just after DIV falls. When the lines
rise, the inverted load bank couples them into ramp, and the two fins
that hold ramp low can't sink that charge at once. Ramp rose above the
low threshold of the restoring inverter and sent a short pulse to DDIV.

3. Fix
------

The restoring stage is a NAND of ramp and DIV. While DIV is low, sharp is
held high and DDIV low whatever ramp does, and ramp settles long before
the next rising edge. The DIV transistor in the stack has the same 16
fins as the ramp transistor to keep the threshold.

4. Run
------

``signoff sim signoff/atiwakeclock.toml dtc_step --corner tt_0v70_25c``
printed ``measurement failed at edge 7`` to edge 10 before the change.
