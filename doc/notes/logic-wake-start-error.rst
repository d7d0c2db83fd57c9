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

5. First cycle of the walk
--------------------------

5.1 Failure
~~~~~~~~~~~

After the preset drive was made to wait 16 REF cycles after DAC_EN at a
start from reset (design note "Drive start after reset"), the cold starts
of the model bench ended with slightly different trims and gains, and the
worst relock at tt_0v70_25c went from 0.986 us to 1.010 us against the
specification's 1 us (seed 1 with the jitter at twice its estimate, 100 ms
of standby, restart phase 0.5).

5.2 Cause
~~~~~~~~~

The MMD's first edge after its release comes 12 VCO periods after the
release's REF edge, so at N = 18.4 the first DDIV edges sit about six VCO
periods ahead of REF, less the delays and the ring's restart phase. The
walk steps one period every fourth DIV cycle, so most of the walk is
spent on an error that is known before it starts. The relock cases had
little margin for that.

5.3 Fix
~~~~~~~

``phase_walk`` now lengthens the first divider cycle of the walk by
NINT - 12 VCO periods (P + NINT - 12, held within 15), on the DIV edge on
which the walk leaves its idle state. The walk's settling edges then read
the sign of what the fraction, the MMD and DTC delays and the restart
phase leave, which is within about one period, and the steps, the probe
and the end are unchanged. At N = 16.25 the step is 4 periods and at
N = 19.2 it is 7, with P at most 11.

5.4 Run
~~~~~~~

The model step on the committed parameter files with the logic of commit
5dc7442 (``ATIWAKE_MODEL_WORKERS=1 python3 benches/model.py --params
model/params/C.txt``) gave these relock rows, with the figures of the
same step on the logic of commit e5a8734, which has the drive wait
without the first-cycle step, at tt_0v70_25c beside them.

==============  ==================  =================  ===================
Corner          Relock, worst of 9  Relock phase (ps)  e5a8734, relock
==============  ==================  =================  ===================
tt_0v70_25c     0.918 us            5.73               1.010 us
ss_0v665_125c   0.914 us            8.20               not run
ff_0v735_m40c   0.762 us            6.78               not run
==============  ==================  =================  ===================

The logic bench printed failures = 0 and unknown_outputs = 0 with the
change (``python3 benches/logic.py``, 364 s of CPU).
