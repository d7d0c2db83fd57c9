Model: PFD path skew of the wrong sign
======================================

1 Failure
---------

With the slow corner's development parameters the logic bench's band-edge
case lost lock every 2 to 5 us after its cold start, and over the locked
stretches EARLY was 1 in 230 to 249 of every 250 REF cycles. The bleed trim
had moved from 63 to 79, one step a 64-cycle window, and was still moving
when the sequencer left the trim state.

2 Cause
-------

The PFD model places the part of the pump's lock point that the pulse
overlap does not explain (``pump_lock_offset_s`` less
tr (Idn - Iup) / Iup) as a path skew. The delay was put on the wrong input,
so the model locked at +6 ps where the parameter file gives -6 ps, 12.75 ps
from the BBPD's threshold instead of 0.75 ps. At about 0.25 ps a trim step
the trim needed some 50 steps.

The long trim also showed how the logic treats a trim that is still moving.
Its settled flag is set by the first window in which EARLY is balanced within
the dead band, and it stays set until the trim is loaded again. In this run
it was set 0.25 us into the trim state, while the phase error was passing
through zero after phase lock, and the sequencer left the trim state as soon
as its minimum time was over, about 16 steps short. A corner whose lock point
is more than a few steps from the threshold would stop short in the same way.

3 Fix
-----

The skew now delays REF when the lock point is later than the overlap term
and DDIV when it is earlier. With a stand-in for the logic at N = 18, band 11
and trim 64, the model locked at -6.89 ps at ss (-6 ps plus -0.89 ps from the
up and down mismatch at that VCTRL) and at -1.05 ps at tt. The logic bench's
cases at ss then passed, with the trim within 10 steps of 64.

4 Run
-----

The logic bench with parameter files made from the datasheet figures, on a
copy of the RTL with the longer bias start of the design note "Logic bench:
drive offset measured before C1 settles", before and after the change.
