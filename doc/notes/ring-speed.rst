Ring speed of the first cut
===========================

1. Failure
----------

The first cut of the ring used rvt devices of twice the minimum length
(4 and 3 fins) and 0.8 fF bank units. In a deck with the bench loads at
tt_0v70_25c, band 15 ran at 4.42 GHz at VCTRL = 0.35 V, and band 0 at
about 0.7 GHz. The slow corner runs at about 0.75 times the typical speed,
so band 15 must reach well over 6 GHz at tt.

2. Cause
--------

At 0.7 V the rvt overdrive is small, and the long devices load each node
with twice the gate capacitance. The bank units were about five times the
intrinsic node capacitance, so the bank spanned about 6:1.

3. Fix
------

Every device in the ring path was changed to slvt. The inverters and the
cross-coupled pairs keep twice the minimum length, because the later
mismatch fix needed the area, and the ring was widened until the bank
units could be set against its own capacitance (2.4 fF units against
64 and 48 fin inverters). The stack devices of the gated inverters, which
hardly move the quadrature error, stay at the minimum length.

4. Run
------

Scratch decks of ring and outbuf with the bench loads at tt, ss and ff,
one band and one VCTRL a run, before and after the change.
