Accumulator bench reset at time zero
====================================

1. Failure
----------

The first run of ``tests/cases/accumulator_tb.sv`` reported X on
``mmd_p`` and ``dtc_code`` after every edge (3012 unknown outputs) and 202
failures.

2. Cause
--------

The bench declared ``rst_n`` with the initial value 0. That value is set
before any process starts, so no falling edge of ``rst_n`` ever reached the
asynchronous reset, and writing 0 again at the start of each case is no
change either. The registers kept X.

3. Fix
------

``rst_n`` starts as X and the bench drives it to 0 at time zero, which is a
falling edge. The RTL was not changed. After the fix the bench reported no
failure and no unknown output at ``P_LATENCY`` 0, and the remaining failures
at 1 came from the bench's own model of the first cycle, which runs at the
reset ratio before any P arrives. The bench now skips those cycles from the
residue and checks them for the reset ratio and code 0.

4. Run
------

``iverilog -g2012 -Paccumulator_tb.P_LATENCY=0`` and ``=1`` on the bench
and ``rtl/accumulator.sv``, then ``vvp -n``, before and after.
