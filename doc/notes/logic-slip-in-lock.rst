Slip in lock and stall in the trim state
========================================

1. Failure
----------

Two runs of the model bench (``model/model_bench.sv``) with the model's
jitter off, N = 18 + 1/64 and seed 1, on the committed parameter files,
failed.

* At ss_0v665_125c the spur scenario locked at 13.54 us, and at 35.30 us
  the logic declared loss of lock. The relock that followed started from
  the preset with the MMD reset, and the phase error swung from -1.0 ns
  to +1.9 ns, a slip of some 14 VCO cycles inside the spur record
  (lock_at_end = 1, -8.4 dBc).
* At tt_0v70_25c the cold start stayed in the trim state (state 5) from
  11.7 us to the end of the run at 60 us. The loop itself was locked,
  with the phase error within 6 ps.

2. Cause
--------

A trace of every REF cycle gave three causes, all in the logic.

At tt the LMS never reported settled. Without noise the sign-sign
updates at K/M = 1/64 fall into a cycle of two 64-cycle windows, with
window sums of +29 and -29 and the gain moving between 623 and 653. The
settle test asked for a window sum of 16 or less, so the trim state
never started its lock test.

At ss the offset trim's settled flag was sticky. It was set at 12.2 us
while the LMS was still pulling the gain from 724 to 581, and the trim
then walked from 62 to 58 before the lock test passed. In lock the trim
was frozen, and the loop's lock point settled about 7 ps before the
BBPD threshold as the gain kept moving. EARLY was then 0 on 95 to 100% of
the cycles from 13.5 us on. The sign-sign LMS saw no error, and its gain
walked on its dead band from 597 to 499. The monitor's 16-decision run
started a retest every 1 us, and at 35.3 us the retest's 7-code dither
(12 ps at ss) against the grown residue error failed and declared the
loss. The band, the DAC tracking and the model were not involved (band
14 and VCTRL 0.282 V throughout).

3. Fix
------

* The LMS also settles when the sign of its window sum has reversed in
  two successive windows (``rtl/lms.sv``).
* The offset trim reports settled only while its last window was inside
  the dead band or it reverses at every step, and it keeps running in
  lock with a dead band of 16 of 64 (``rtl/offset_trim.sv``, wired in
  ``rtl/atiwakeclock_logic.sv``), so the lock point stays on the BBPD
  threshold while the gain moves. Outside lock a window with more than
  48 or fewer than 16 ones moves the trim by two codes. The trim now walks
  some 20 codes at ss before the test can pass, and single steps had
  taken the cold start there to 19.4 us (worst of five seeds, N = 18.4,
  jitter on) against 16.1 us with the double step.
* The lock test dither is sized in picoseconds, and the loss monitor
  retests only on a leaky decision count (notes "Lock test dither in
  picoseconds" and "Loss-of-lock monitor").

With these changes the same runs locked at 13.74 us (tt) and 17.60 us
(ss) and held lock with no retest and no loss. The ss spur record read
-48.7 dBc without jitter and -37.9 dBc with it, and the tt record -37.8
and -43.2 dBc (seed 1, model, spur figure as the bench computes it).

4. Run
------

``vvp`` of the model bench with ``+scenario=spur`` (ss_0v665_125c) and
``+scenario=cold`` (tt_0v70_25c), ``+jitter=0``, ``+nint=18 +frac_k=1
+frac_m=64``, with a tracer module printing the sequencer state, EARLY,
the gain, the trim and the phase error at every REF edge, before and
after the change.
