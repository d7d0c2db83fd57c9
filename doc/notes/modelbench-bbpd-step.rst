BBPD lock runs of the parameter step at the low supply and -40 °C
=================================================================

1. Failure
----------

At tt transistors, 0.665 V and -40 °C the model bench's parameter step
stopped in its fine BBPD lock run (``lock_bbpd_fine``) with "Timestep
too small" at 11 ns, on a REF edge, with the node of the source that
holds VCTRL named. No parameter file was written, so the model gave no
figure at that crossing. The same deck with the bias before the slvt
mirror stopped at the same edge.

2. Cause
--------

The BBPD runs step at 1 ps at most, because at 2 ps the 1 ns cycles
stopped on a REF edge at ff_0v735_m40c. At this crossing 1 ps is still
too coarse for one edge of the fine run. A copy of the deck ran through
at 0.5 ps and at 0.8 ps. With gear integration it stopped at 10.5 ns.

3. Fix
------

A BBPD lock run (coarse or fine) that stops with "Timestep too small" is
run again once at half the step, 0.5 ps, under the name of the run with
``_half_step`` added, and the bench says so in its log. Any other stop,
or a second stop at half the step, still fails the bench. A run that
goes through at 1 ps is not run again, so the figures of every corner
and crossing that ran before are unchanged. tests/test_model_bench.py
checks both paths and the failures.

4. Run
------

``signoff sim signoff/atiwakeclock.toml model --corner tt_0v70_25c --at
temp=-40 --at vdd=0.665`` on this tree ran the fine run again at 0.5 ps
(55.8 s of CPU) and gave a bandwidth of 5.60 MHz worst over N, a cold
start of 18.89 us and a relock of 0.938 us (model, lock runs on the
schematic, 1,592 s of CPU). At ss, 25 °C, 0.665 and 0.70 V and at ff,
-40 °C, 0.665 V the parameter step stops in the DTC table instead, whose
operating point fails at code 252 or 253, and those crossings have no
model figure (signoff/pending: crossings).
