Wake start error of the divider
===============================

1. Failure
----------

In the model bench's relock scenario (N = 18.4, development parameter
files) the first DDIV edge after a wake came 500 to 630 ps after REF at
tt_0v70_25c. The loop crossed zero after about 0.06 us, overshot to about
-110 ps and then took another 0.7 us to come within 8 ps, so relock took
1.01 to 1.04 us at tt_0v70_25c and 1.01 to 1.36 us at ss_0v665_125c,
against the specification's 1 us.

2. Cause
--------

After its reset the divider gives its first edge a fixed number of DIVIN
periods after the release (12 in the model), not one REF period later as
in lock. The first edge and every one after it are therefore off by a
fixed part of the cycle plus the ring's restart phase and the kept
residue, here almost three VCO periods. The pump then integrates the
whole error onto C1, and the slow tail of the relock is the discharge of
that charge through the filter zero.

3. Fix
------

At wake the divider and the DTC now start with the pump still off and
VCTRL still held by the preset drive. The DIV-domain block
``phase_walk`` reads the sign of the first BBPD decisions and shortens
or lengthens one divider cycle by one VCO period (P - 1 or P + 1) every
fourth DIV cycle until EARLY changes sign. The error is then within one
VCO period, and the pump starts on the next REF edge together with the
release of the preset. At tt_0v70_25c the first error of 630 ps was
walked to -30 ps in three steps. With the walk, and with acquisition
tests that slide over several windows (see the note "Control logic:
sequencer, calibration and registers", section 5.6), the same scenario
relocked in 0.59 to 0.87 us at tt_0v70_25c, ss_0v665_125c and
ff_0v735_m40c.

4. Run
------

The model bench (``model/model_bench.sv``) with ``+scenario=relock`` at
tt_0v70_25c and ss_0v665_125c before the change, and at all three
corners after it, with a monitor on the phase error and the walk.
