PFD complement skew
===================

1. Failure
----------

At tt_0v70_25c the falling edge of UPB crossed 3.7 ps after the rising edge
of UP. The pump switches are driven by UP and DNB or by their
complements, so this skew adds charge at every comparison.

2. Cause
--------

UP is driven through a pass gate and one inverter, UPB through two
inverters. The first inverter of the UPB path also drives the reset NAND
and the output keeper, so it was slower than the 2-fin pass gate.

3. Fix
------

The pass gates were cut to 1 fin each. The cross-coupled pair on the
outputs was kept at 1 fin.

4. Run
------

``signoff sim signoff/atiwakeclock.toml pfd --corner tt_0v70_25c`` printed
``complement_skew_ps = 3.699`` before the change and 1.428 after it.
