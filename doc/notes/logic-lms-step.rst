LMS step at a long modulus
==========================

1. Failure
----------

At N = 17 + 200/255 the directed loop bench (``tests/cases/rtl_loop_tb.sv``,
case 6, behavioural plant) took 12 us in the trim state, locked, and
declared a loss of lock 0.5 us later. The DTC gain moved between 165 and
245 against an ideal of 188.

2. Cause
--------

The LMS added or removed a fixed step of 16 gain units at each update.
The gain is in 1/256 of a code per accumulator count, so it scales with
1/M. A step of 16 is 0.17% of the gain at M = 5 (9275) but 9% at M = 255
(about 188), and the gain then dithered by several codes at the largest
residues.

3. Fix
------

The step is a fixed fraction of the gain, gain / 2^LMS_STEP with at
least one unit, and LMS_STEP holds the shift (1 to 15, 9 after reset,
0.2% a step). At M = 255 the trim state then took 2.5 us and the loop
held lock for the rest of the case, while N = 18.4 is unchanged (cold
start 13.5 us, gain 9275 to 9311).

4. Run
------

``rtl_loop_tb`` case 6 (N = 19.2, 16 and 17 + 200/255) and case 0, before
and after the change.
