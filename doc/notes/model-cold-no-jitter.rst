Cold start without jitter at N = 18 + 1/64
==========================================

1. Failure
----------

With the ring and REF jitter at 0, the model's cold start at
N = 18 + 1/64 (seed 1) reaches the offset trim (state 5, S_TRIM) 11.5 us
after reset and is still there at the 60 us time-out, so the spur case at
0 times the jitter prints no lock. At N = 16.25, 18.4 and 19.2 the same
cold start locks in 12.97 to 13.49 us. The run is the spur case of the
model step of ``benches/model.py`` on ``model/params/tt_0v70_25c.txt``.

2. Cause
--------

In that run the bleed trim alternates between 62 and 63 on every window
of 64 BBPD decisions from 12.3 us to the end. The window is as long as the
fraction's period, so without noise every window sees the same pattern of
decisions, and the step of one trim code carries the lock point across the
BBPD threshold each time. Why the sequencer does not leave S_TRIM after
the trim's reversals was not traced further. With the jitter at 1 and 2
times its estimate the same case locks in 12.99 and 13.23 us.

3. Fix
------

The RTL is not changed here. The model step now runs the cold start and
the spur at 0, 1 and 2 times the jitter estimate, and a case that does not
lock withholds the cold_start_us and spur_dbc figures, so both rows fail
until the trim and lock test finish without noise (pending rows
cold_start and fractional_spur).
