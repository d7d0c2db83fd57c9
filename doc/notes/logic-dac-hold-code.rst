Held DAC code from a single decision
====================================

1. Failure
----------

In the model bench's relock scenario at ss_0v665_125c (N = 18 + 1/64,
seed 1, model jitter on, committed parameter files) the wake after
1 ms of standby took 1.13 us to lock detect, against the specification's
1 us. The phase walk had left 83 ps, which the loop took out in 0.1 us,
but the phase error then stayed 10 to 25 ps early for another 0.7 us.

2. Cause
--------

VC1 came out of standby at 0.2829 V and drained to 0.2823 V over
0.8 us. The held code was the tracked code of the last decision before
SLEEP, and at a step of one code the tracking moves by one LSB (0.68 mV)
at every decision, so the hold could be a whole LSB off the locked
VCTRL. At the ring's gain of some 2.3 GHz/V that is 1.4 MHz, which the
pump clears only as fast as the C1 charge leaks through the filter zero.

3. Fix
------

``rtl/dac_control.sv`` keeps a mean of the tracked code over about eight
fine decisions, in 1/16 LSB, and gives out its rounded value as the
code (offset removed) for the hold, the wake preset, the band-move test
and VCODE. Outside fine tracking the mean follows the code at once, so a
band move or a preset is not slowed. The same wake then took 0.77 us.

4. Run
------

``vvp`` of the model bench with ``+scenario=relock``, ``+nint=18
+frac_k=1 +frac_m=64``, seed 1, with a tracer module printing VCTRL, VC1
and the phase error at every REF edge, before and after the change.
