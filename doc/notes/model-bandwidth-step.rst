Bandwidth at every N from its own lock point
============================================

1. Failure
----------

The bandwidth row took Kv from the lock pair only within two lock spans
of the lock point at N = 18.4. At N = 16.25 and 19.2 it took the slope of
a quadratic through the band's five ring points. A fit of the loop
equations to the model's own 5 ps REF step at N = 18 needed the loop
gain scaled by 1.15 at tt, 1.01 at ss and 1.19 at ff, so the row's upper
margin at tt and ff was about 15% smaller than printed.

2. Cause
--------

A quadratic through five points 0.1 V or more apart misses the slope at
the lock point by several percent. In the model step of this tree the
quadratic gave 2.96 and 3.29 GHz/V at the lock points of N = 16.25 and
19.2 at tt_0v70_25c, and 4.27 and 4.17 GHz/V at ff_0v735_m40c, where ring
runs at those lock points gave 3.16, 3.48, 4.53 and 4.48 GHz/V. The model
ring interpolates its own table, so its gain at those points differed
from both, and neither the row nor the model used the slope of the
transistor ring at the lock point.

3. Fix
------

After the cold starts the model step runs the ring on transistors at the
mean lock VCTRL of each N and band, at the level and LOCK_SPAN either
side, and adds that lock pair to the ring table (params_loop.txt in the
run folder). The cold starts run on the file as it is, so the pairs move
no other row. The bandwidth row reads the loop equations at each N with
Kv from its own pair. A model step on its own has no transistor decks,
so it withholds the bandwidth rows wherever a lock point has no pair.

The model then runs a 5 ps REF step at each N, started at the band, pump
code and trim of the cold start of seed 1 without jitter, with the table
that holds the pairs. atiwake/stepfit.py fits the equations to 256 REF
cycles of that record with one free factor on the loop gain and gives
the bandwidth of the fitted loop. The project row
bandwidth_step_error_pct judges the worst difference over N against 5%.
At ff the lock run of band 0 at N = 16.25 stopped with "timestep too
small" at 2 ps steps, so a lock run that stops is run again at 1 ps.

4. Runs
-------

``ATIWAKE_MODEL=model ATIWAKE_MODEL_WORKERS=3 signoff sim
signoff/atiwakeclock.toml model --corner C`` on this tree, on the
committed parameter files with the lock runs on the schematic, gave the
figures below (68 to 98 s wall and 180 to 208 s of CPU a corner).

========================  ==============  ==============  ==============
N = 16.25 / 18.4 / 19.2   tt_0v70_25c     ss_0v665_125c   ff_0v735_m40c
========================  ==============  ==============  ==============
Kv, GHz/V                 3.16/3.16/3.48  1.50/2.16/1.31  4.53/4.48/4.48
equations, MHz            5.46/5.11/5.07  4.69/5.97/3.42  5.81/5.60/5.39
step fit, MHz             5.51/5.15/5.12  4.71/6.00/3.43  5.88/5.68/5.45
bandwidth_step_error_pct  0.89            0.50            1.35
========================  ==============  ==============  ==============

The gain factors of the fits are 1.003 to 1.013 with misfits of 0.022 to
0.030 ps rms. The bandwidth row reads 5.46, 3.42 and 5.81 MHz. At ss the
lock point of N = 19.2 sits near the top of band 14 (0.439 V), where Kv
falls to 1.31 GHz/V, so that N holds the row's margin to its 3 MHz limit.
