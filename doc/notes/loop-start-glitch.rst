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

Not yet made. The measurement must drop edges before the reference source
starts, together with the `.ic v(vdd)` start of the loop decks. The lock
rows stay on the pending list until both have been through a loop run.

4. Run
------

The loop bench in the clean-clone sign-off run of commit ff45e53.
