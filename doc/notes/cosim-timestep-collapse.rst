Time step collapse near lock
============================

1. Failure
----------

The first full runs of ``benches/loop_behavioural.sp`` stopped with
"Timestep too small; time = 2.87779e-07, timestep = 1.25e-24: trouble with
node vdd#branch", and, after the divider delay below was raised, at
4.37943e-08 s. Both times fall on a rising edge of REF (the first REF edge
is at 3.779 ns and the period is 4 ns), when DDIV was within a few
picoseconds of it.

2. Cause
--------

The step was driven down to 1e-24 s by break points closer together than
any step can resolve. Near lock, the REF and DDIV input bridges, the PFD
flops and the pump bridges all post break points within a few picoseconds
of one another. Which two came closest was not traced.

3. Fix
------

``.option minbreak=10f`` merges break points closer than 10 fs, which is far
below the 1 ps maximum step and moves no edge by a measurable amount. The
behavioural divider's ``d_cosim`` delay had been raised from 1 ps to 10 ps
first, which alone did not help but is kept. With a delay under a few time
steps, ``d_cosim`` can ask for a break point that has already passed, and
its source then retries in thousandths of the interval. The 10 ps moves
every DIV edge by the same amount and does not change the loop.

4. Run
------

A 46 ns cut of the failing deck with ``minbreak=10f`` ran past 43.79 ns in
50 s, and ``python3 benches/loop_behavioural.py`` was then run in full.
