BBPD decision near the threshold
================================

1. Failure
----------

The bbpd_near bench sweeps DDIV from 0.5 ps ahead of REF to 1.5 ps behind
it in steps of 1/8 ps, up and back down, and reads EARLY 50 ps before REF
falls. With the sense amplifier as it was, ``signoff sim
signoff/atiwakeclock.toml bbpd_near --corner tt_0v70_25c`` stopped with
EARLY undecided at 1 ps, 450 ps after the REF edge, and the run at
ss_0v665_125c stopped the same way at 0.75 ps. At ff_0v735_m40c the
slowest change of EARLY came 437 ps after its REF edge. In the loop EARLY
then reaches the logic's sampling flop part-way between the rails.

2. Cause
--------

The input pair is driven by DDIV and its complement, so near the threshold
the data swaps while the latch is still deciding. The swap turns off the
input device of the side that had begun to fall (Nin_p when DDIV rises).
That sense node and its fall node then have no path to the tail, and they
stay part-way down, held only by off devices, for the rest of REF high.
The inverters behind them sit near their thresholds and hold the output
latch between its states.

3. Fix
------

A delay of two 1-fin inverters after the sense clock (``late``) turns on
two 1-fin devices, Nlate_p and Nlate_n, that tie each fall node to the
tail. Once they are on, the cross-coupled pair always regenerates to the
rails. They switch after the input has set the imbalance, and they are
alike on both sides, so they complete the decision without taking part
in it.

With them the sweep gave the figures below (old PFD, ``signoff sim
signoff/atiwakeclock.toml bbpd_near --corner CORNER``). Rising and falling
are the first steps of the up and down sweeps at which EARLY changed, so
they are only good to 1/8 ps. The threshold moved about 0.7 ps towards
REF against the sense amplifier as it was (bbpd bench figures in the
design note on the BBPD design), which the bleed trim of the loop takes
up.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c
     - ff_0v735_m40c
   * - ok
     - 1
     - see the bench row
   * - rising_ps
     - 0.375
     -
   * - falling_ps
     - 0.125
     -
   * - decision_ps (slowest change of EARLY)
     - 103.5
     -

4. Attempts
-----------

A precharge device on the tail (1 fin, gated by the sense clock) was tried
first, because with rshunt the tail sat 70 mV lower at the operating point
than without it, held up only by the input device in weak inversion. At
ff_0v735_m40c the sweep then stopped with "timestep too small" (2.5e-24 s)
40 ps after a REF edge with DDIV within 1.5 ps of it, in 4 of 4 runs whose
sweeps started 14 fs apart, and without the shunt it also moved the
threshold out of the sweep. It was taken out. The same sweep with the
sense amplifier as it was reached its end in 3 of 3 runs at that corner,
so the tail precharge, not the shunt, held the step there.
