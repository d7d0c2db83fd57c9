BBPD decision near the threshold
================================

1. Failure
----------

The bbpd_near bench sweeps DDIV from 0.5 ps ahead of REF to 1.5 ps behind
it in steps of 1/8 ps, up and back down, and reads EARLY 50 ps before REF
falls. With the sense amplifier as it was, ``signoff sim
signoff/atiwakeclock.toml bbpd_near --corner tt_0v70_25c`` stopped with
EARLY undecided at 1 ps, 450 ps after the REF edge, and the run at
ss_0v665_125c stopped the same way at 0.75 ps. Those two runs had the
PFD rest pull-ups of the design note "PFD idle state under the shunt",
which do not reach EARLY. At ff_0v735_m40c, with both blocks as they
were, the slowest change of EARLY came 437 ps after its REF edge. In the loop EARLY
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
rails. They are alike on both sides and switch after the input has begun
to set the imbalance, but they shorten the time in which the input can
still move the decision, and the threshold moved (table below).

The bbpd and bbpd_lock benches gave the figures below with the late tail
paths (``signoff sim signoff/atiwakeclock.toml bbpd --corner CORNER`` and
the same for bbpd_lock, on the schematic), beside those of the design note
on the BBPD design in parentheses. The threshold moved 0.5 to 1.25 ps
closer to zero delay, and the bbpd offset against the pump fell at every
corner. In REF low the tail is held only by an input device near its
threshold, and the bbpd bench's operating point at tt_0v70_25c failed
until it was given a nodeset on the tail (the bbpd_lock bench has the same
nodeset).

==============================  ==============  ==============  ==============
Figure                          tt_0v70_25c     ss_0v665_125c   ff_0v735_m40c
==============================  ==============  ==============  ==============
bbpd threshold_ps               0.31 (1.00)     0 (1.25)        0.44 (0.94)
bbpd hysteresis_ps              0 (0.38)        0.13 (0.38)     0 (0.25)
bbpd decision_ps                68.5 (76.2)     97.2 (127.9)    49.3 (53.2)
bbpd power_uw                   6.37 (6.54)     3.80 (4.03)     11.29 (11.33)
bbpd_lock bbpd_threshold_ps     0.39 (1.13)     0.12 (1.33)     0.39 (1.05)
bbpd_lock bbpd_hysteresis_ps    0.23 (0.16)     0.16 (0.08)     0.08 (0.16)
bbpd_lock pump_lock_point_ps    -1.02 (-1.02)   -7.56 (-7.56)   -0.64 (-0.64)
bbpd_lock bbpd_offset_ps        1.41 (2.16)     7.68 (8.89)     1.03 (1.69)
==============================  ==============  ==============  ==============

The bbpd_near figures at each corner are in the run section below.

4. Attempts
-----------

A precharge device on the tail (1 fin, gated by the sense clock) was tried
first, because with rshunt the tail sat 70 mV lower at the operating point
than without it. At ff_0v735_m40c the sweep then stopped with "timestep
too small" (2.5e-24 s) 40 ps after a REF edge with DDIV within 1.5 ps of
it, in 4 of 4 runs whose sweeps started 14 fs apart, and without the
shunt it also moved the threshold out of the sweep. It was taken out.
The same sweep with the sense amplifier as it was reached its end in 3 of
3 runs at that corner.

The late devices were then tied to VSS instead of the tail, to keep two
more off devices off the tail at rest. That sweep stopped the same way at
ff_0v735_m40c, 40 ps after the REF edge with DDIV 1.0 ps behind, in its one
run, so the tie to the tail was kept. The step collapse comes in cycles
with DDIV within 1.5 ps of REF, at the time the PFD's reset and the
BBPD's decision overlap, but which device holds the step was not found.

5. Run
------

``signoff sim signoff/atiwakeclock.toml bbpd_near --corner CORNER`` with
the late tail paths and the PFD as it was, on the schematic. Rising and
falling are the first steps of the up and down sweeps at which EARLY
changed, so they are good to 1/8 ps. The CPU seconds are ngspice's
analysis time.

.. list-table::
   :header-rows: 1

   * - Figure (bbpd_near)
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - ok
     - 1
     - 1
     - 1
   * - rising_ps
     - 0.375
     - 0
     - 0.5
   * - falling_ps
     - 0.125
     - -0.25
     - 0.375
   * - decision_ps
     - 103.5
     - 143.3
     - 83.3
   * - analysis CPU seconds
     - 65.9
     - 64.9
     - 71.0
