Model bench at the crossings of the ranges
==========================================

1. Failure
----------

``make model-crossings`` ran the model bench at the 27 crossings of ss,
tt and ff transistors with 0.665, 0.70 and 0.735 V and -40, 25 and
125 °C, each with its corner's passives. The bandwidth and phase margin
held wherever it ran, but other rows missed:

=========================  ================================================
Crossing                   Miss
=========================  ================================================
ss, -40 °C, 0.70 V         cold start 20.93 us (N = 16 + 1/255), relock
                           1.094 us (N = 18.4, seed 2)
ss, -40 °C, 0.735 V        cold start 20.93 us (N = 16 + 1/255), relock
                           1.006 us (N = 16.25, seed 2, jitter 2)
ff, -40 °C, 0.70 V         cold start 20.44 us (N = 18 + 1/16, no jitter)
ss, 25 °C, 0.735 V         no lock within 60 us at N = 18 + 1/128, seed 1,
                           no jitter, so no cold start or spur over
                           fractions is printed
ss, 25 °C, 0.665, 0.70 V   no model run
ff, -40 °C, 0.665 V        no model run
=========================  ================================================

2. Cause
--------

Where no model ran, the parameter step stopped in its DTC table: the
operating point of code 252 or 253 ended with "Timestep too small" at
the initial time point, after singular matrix warnings at the DTC's load
devices. The cold start and relock misses were not analysed. The cold
starts at the long fraction periods leave less than one LMS window of
margin at the sign-off corners too (datasheet, section 7).

3. Fix
------

The relock misses at ss and -40 °C came from a bias of the DAC's hold
and preset codes, mended in the logic (design note "DAC code bias at a
wake"). The other misses stand in signoff/pending under crossings.

4. Run
------

``make model-crossings`` on commit 8d04349 (model, lock runs on the
schematic, 1,571 to 1,906 s of CPU a run), and the crossing of tt,
0.665 V and -40 °C on the next tree, whose BBPD lock runs are run again
at half the step (design note "BBPD lock runs of the parameter step at
the low supply and -40 °C"). The figures of every crossing are in the
datasheet, section 7.
