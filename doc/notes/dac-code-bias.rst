DAC code bias at a wake
=======================

1. Failure
----------

At slow transistors and -40 °C the model bench's relock row missed 1 us:
1.094 us at 0.70 V (N = 18.4, seed 2) and 1.006 us at 0.735 V (N = 16.25,
seed 2, jitter 2), with the slow corner's passives (project rows
relock_ss_cold and relock_phase_ss_cold). At the pump's start the model's
own wakes put VCTRL -0.16 to +1.36 mV and VC1 -0.23 to +1.10 mV from their
levels before standby, nearly all of it above, and DDIV -117 to +8 ps from
REF, so the ring ran some 4 MHz fast through the phase walk.

2. Cause
--------

A trace of the wake levels and codes (seed 2, 0.70 V) showed three biases,
all upward:

- The comparator offset's search returns the code below the crossing:
  -13 codes for an offset of -12.21 codes, so every code with the offset
  removed reads on average half an LSB high (0.79 LSB in this seed).
- The tracked code's mean, in 1/16 LSB, sat at 547.44 or 547.50 for a
  one-LSB dither between 547 and 548, and was rounded, so where it sat on
  547.50 the hold and the preset went one whole code (0.68 mV) higher.
- The drive's offset was searched after the 2 us count at the upper gain
  code, where C1 still lagged the step from the lower code. VCTRL sat
  9.08 LSB above the code for a drive offset of 9.36 LSB, the search read
  -4 codes for -2.85 and every wake's preset carried one code more. The
  strong drive is slowest at slow transistors and -40 °C (its settling
  time 68.6 ns there against 46.6 ns at ss_0v665_125c).

3. Fix
------

``dac_control`` gives out the whole part of the tracked code's mean less
the comparator offset. A dither's mean lies half an LSB above its lower
code and the search's offset on average half an LSB below the offset, so
that code errs by less than one LSB and by none on average. The sequencer
searches the drive's offset first in the gain state, at the mid code that
the drive has held through the whole band search, and then counts at the
two gain codes through the drive with that offset. The gain state's
length is unchanged.

4. Run
------

The model step on the parameter files of the failing run
(``python3 benches/model.py --params``, 2 workers each) put VCTRL -0.55 to
+0.98 mV and VC1 -0.53 to +0.32 mV at the pump's start and DDIV -32 to
+34 ps from REF, and relock took 0.918 us at 0.70 V and 0.854 us at 0.735 V.
On the committed parameter files relock took 0.874, 0.710 and 0.798 us at
tt_0v70_25c, ss_0v665_125c and ff_0v735_m40c (0.894, 0.714 and 0.718 us
before). The logic bench printed failures = 0 (386 s of CPU). The sweep
over every crossing of the ranges is in the datasheet, section 7.
