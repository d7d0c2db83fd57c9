BBPD hysteresis
===============

1. Failure
----------

The bbpd bench tests every skew twice, once after a decision of 1 and once
after a decision of 0. At tt_0v70_25c the threshold moved by between 0.5
and 1.5 ps with the previous decision, and the decision at 1 ps past the
threshold took 193 ps because the input was close to the other threshold.

2. Cause
--------

The sense nodes drove the NAND latch gates directly. The gate capacitance
of a stacked NAND input depends on whether the device below it is on, so
the load on SET_N and RESET_N followed the stored state.

3. Fix
------

Each sense node now drives one 1-fin inverter, and the inverters set the
output latch. The load on both sense nodes is the same in either state.

4. Run
------

``signoff sim signoff/atiwakeclock.toml bbpd --corner tt_0v70_25c``
printed ``offset_ps = -0.75`` and ``decision_ps = 193.252`` with the NAND
latch.
