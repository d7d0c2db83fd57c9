Loop runs at ss and ff in the sign-off
======================================

1. Failure
----------

In the clean-clone sign-off run the loop bench gave no figure at two corners.
At ss_0v665_125c the lock measurement stopped with "no divided edge within
half a period of the reference edge at 3.737e-12 s". At ff_0v735_m40c
ngspice stopped at 132 ns of 204 with no message but the iteration count
of its last point, as one earlier tt run did at 196 ns.

2. Cause
--------

Under `uic` the kit buffer that drives REF crosses VDD/2 once in the first
few picoseconds while its nodes come up from 0 V, and the measurement takes
that crossing as a reference edge. The ff stop was not traced.

3. Fix
------

The lock measurement takes an ``after`` time and drops every reference
crossing at or before it. The loop bench passes the delay of the reference
source, so only edges of the source itself are counted. The tests in
tests/test_lock.py put a spurious crossing at 4 ps and show that it is
dropped with ``after`` and fails the measurement without it. The ff stop
of this run was not traced. The loop decks have since changed to start from
the operating point (design note "Loop start from the operating point").

4. Run
------

The loop bench in the clean-clone sign-off run of commit ff45e53.
