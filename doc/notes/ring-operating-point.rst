Ring bench operating point
==========================

1. Failure
----------

At ff_0v735_m40c the deck with ring and outbuf stopped before the first
time step. Gmin stepping, source stepping and the transient operating
point all failed, and the supply node was reported as nan. The same deck
ran at tt and ss.

2. Cause
--------

Not found. A lone inverter of the same devices solves at ff and -40 C, so
the failure comes from the coupled ring, buffers and bias rather than
from the model cards.

3. Fix
------

The bench starts every run with ``uic`` while EN is held low for 150 ps.
EN low puts the ring into its held state and the bias settles within that
time, so no operating point is needed. Because of ``uic``, VCTRL comes
from a stiff source, since any capacitor on it would start at 0 V.

4. Run
------

A scratch deck of the bench at ff_0v735_m40c failed as above with the
default operating point, with more gmin and source steps, and with
``rshunt``, and ran with ``uic``.
