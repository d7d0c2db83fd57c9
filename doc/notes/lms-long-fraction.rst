DTC gain LMS at long fraction periods
=====================================

1. Failure
----------

At N = 18 + 1/128 and tt_0v70_25c the sign-sign LMS ended at a DTC gain
of 527 and 420 against about 315, the folded spur read +2.4 and +1.7 dBc
and LOCK stayed high. The first repair, which correlated EARLY with the
sign of the residue code after two one-pole high-passes (a = 1 - 2^-4 and
1 - 2^-5), converged there (314 and 318, spur -55.4 and -52.6 dBc, seeds
1 and 5), but its cold starts took 21.2 and 23.0 us at ss_0v665_125c in
the logic bench (M = 128 and 255) and up to 31.2 us in the model.

2. Cause
--------

The loop follows the DTC's error below its bandwidth, so EARLY carries
the error through 1 / (1 + G), which turns the tone of a long fraction
by 90 degrees or more. The high-passes restore the phase, but their sign
is not balanced: beyond the 16-code dead zone three quarters of the
signs at 18 + 1/128 were positive. A bias of EARLY (the offset trim still
moving, the phase-lock transient) then drove the gain by half the
updates, and at ff_0v735_m40c a cold start at 18 + 254/255 first took the
gain from 181 to 156 for 177. The initial gain, 46377 / M, was also 15 to
21% high at tt and 39 to 46% high at ss, and the trim state waited for the trim and
the LMS to read settled in the same cycle, while each flickers.

3. Fix
------

Each update is weighted by the filtered residue in whole codes (up to
511, step gain 2^-shift times weight / 64), which has no mean over a
period, so a bias of EARLY no longer moves the gain. The finest gear is
one bit finer from M = 128, and a gain load starts three bits coarser.
The initial gain is 39680 18 / (M NINT + K), the slope at tt scaled by N.
The sequencer keeps each settle flag from its first settled window after
the trim's wait. At the finest gear one reversal of a window's net reads
settled, because near the optimum each net comes from a few wraps and is
large. Recorded attempts in 54 model cold starts (three corners, M = 5,
16, 64, 128 and 255 at NINT = 18 and 16 + 1/255, seeds 1 to 3): weight /
128 was slow (31.7 us at ss, M = 128); weight / 32 threw the gain out of
its window at M = 16; a fast gear only two bits coarser, or the LMS
already in the phase-lock settle, let M = 128 settle 13 to 16% high at
ss; two successive reversals at the finest gear took 20.93 us at
16 + 1/255. The chosen set locks within 19.91 us with the gain at LOCK
within 2.5% of the slope at NINT = 18.

4. Run
------

The attempts ran the cold scenario of model/model_bench.sv alone on the
committed parameter files. With the chosen set `python3 benches/logic.py`
printed failures = 0 (165 s of CPU), its long fraction cases locking in
14.8 to 18.4 us with the gain within 1.4% of the slope. The model bench
under `signoff sim ... model --corner C` read spur_fractions -47.1, -48.4
and -42.6 dBc and spur_dbc -48.2, -49.1 and -48.9 dBc at tt, ss and ff
(-39.5, -45.0 and -41.6 in the model step before the change), and cold
starts of at most 19.91, 19.91 and 18.89 us, the slowest at
N = 16 + 1/255.
