Whole transistor run and the bench time-out
===========================================

1. Failure
----------

`make loop-full` at tt_0v70_25c gave no figure. Its closed run, every
block on transistors from a 40 ps phase step, reached 249 ns of its 304 ns
after 93 minutes. `signoff sim` then ended the loop bench at its 110-minute
time-out, which covers the band runs, the open-loop cycles and the bias run
as well.

2. Cause
--------

The whole loop costs about 16 s of CPU a simulated nanosecond unloaded,
so 300 ns alone needs about 80 minutes. Two clean-clone runs of `.ci/run`
shared the machine for most of the run and slowed it to about 2.2 ns a
minute. The deck writes its waveforms only after the run, so nothing was
kept of the 249 ns.

3. Fix
------

Not yet made. The run must fit the bench's time-out with margin on a
loaded machine, either by closing for about 200 ns (the settling run at
tt_0v70_25c stays within 10 ps from 36 ns) or by writing its waveforms as
it goes, and it must then be run again on a machine of its own. It stands
in signoff/pending as loop_full.
