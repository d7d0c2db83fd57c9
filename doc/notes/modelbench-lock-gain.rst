Oscillator gain at the lock point
=================================

1. Failure
----------

The loop equations took Kv from the slope of a quadratic through the lock
band's five points, 75 to 84 mV apart, while the model's ring ran on the
straight segments between the same points. The two disagreed at every
corner. At ff_0v735_m40c the bandwidth row read 6.98 MHz with the fitted
4.14 GHz/V, while the segment that holds the lock point gives 4.60 GHz/V.

2. Cause
--------

Five points over the control range do not fix the slope at one VCTRL. A
quadratic and a straight segment through them differ by the curvature of
the band, and both inherit the error of the short windows of the band
runs. In a scratch run at tt_0v70_25c (band 9), the lock band ran
4.9 MHz faster at 0.3655 V than the table's segment gave there, and the
quadratic's 3.03 GHz/V was 4% below the 3.16 GHz/V of points 10 mV either
side.

3. Fix
------

The parameter step runs the lock band again (run ``ring_lock``) at the
VCTRL of the quadratic and 10 mV either side, over windows of 5 periods of
the frequency floor after 0.5 ns of settling. Kv is the slope between the
outer two levels, and the lock VCTRL is where a line of that slope
through the middle level reaches N F_REF. The outer two points go into
the ring table in place of that band's inner points within 30 mV, so the
model's ring runs at exactly that Kv about the lock point, and
``params.kv_at`` gives the same slope within 20 mV of the pair. Elsewhere
it keeps the quadratic, and the five-point tables still serve the band
search and band moves.

4. Run
------

Scratch runs of ``benches/model.py``'s ``ring_lock`` on the netlist of the
bench at tt_0v70_25c, band 9, levels 0.3555, 0.3655 and 0.3755 V, are
listed below. The longer windows moved Kv by 0.14%, so 5 periods were
kept.

=================  ===========================  ==========  ============  =======
Windows, settling  Frequencies (GHz)            Kv (GHz/V)  Lock VCTRL    CPU (s)
=================  ===========================  ==========  ============  =======
5 periods, 0.5 ns  4.57415, 4.60607, 4.63737    3.1609      0.36358 V     31.7
10 periods, 1 ns   4.57419, 4.60626, 4.63732    3.1565      0.36352 V     59.0
=================  ===========================  ==========  ============  =======

The parameter step (``ATIWAKE_MODEL=params signoff sim
signoff/atiwakeclock.toml model --corner C``, schematic) gave the lock
points below.

=============  ====  ==========================  ==========================
Corner         Band  Quadratic: VCTRL, Kv        Lock run: VCTRL, Kv
=============  ====  ==========================  ==========================
tt_0v70_25c    9     0.3655 V, 3.027 GHz/V       0.3636 V, 3.164 GHz/V
ff_0v735_m40c  1     0.3829 V, 3.802 GHz/V       0.3808 V, 4.025 GHz/V
=============  ====  ==========================  ==========================

With the tt_0v70_25c file the model's cold start locked in band 9 at
0.3637 V and printed a Kv of 3.1644 GHz/V, and the loop equations took
3.1643 GHz/V there (5.11 MHz, 63.0 degrees at pump code 0, model).

At 0.3634 V the lock run gives 4.5995 GHz. The transistor loop's ring ran
at 4.5997 GHz there in the open-loop cycles of the CI run of commit
14d3546, where the committed five-point table gave 4.5951 GHz (design
note "Model agreement with the loop runs", section 5).

5. Band of the model's lock
---------------------------

The first version ran the lock run in the band that ``params.lock_point``
picks, the one whose lock VCTRL is nearest mid-range. At ff_0v735_m40c
that was band 1 (0.3808 V), but the model's band search, started from the
file of that run, locked in band 2 at 0.3468 V. Band 2 had no lock pair,
so the loop equations took 4.137 GHz/V from its quadratic while the
model's ring ran at 4.596 GHz/V on its segment (6.98 MHz, 62.2 degrees at
pump code 0, model). The search keeps whichever of two neighbouring bands
has the smaller frequency error at mid-code, so the step now makes a lock
run in the nearest band on each side of mid-range
(``params.lock_candidates``) and puts a pair in both. The first of them
still sets the lock VCTRL of the other block runs.
