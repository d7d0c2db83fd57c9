Lock retest hold-off
====================

1. Failure
----------

In the directed loop bench (``tests/cases/rtl_loop_tb.sv``, case 0,
behavioural plant with 0.5 ps rms of jitter a DIV period) the lock
monitor started 142 retests in 40 us of lock, and the DTC code carried
the lock-test dither for 45% of the locked cycles. With 1 ps of jitter
three of the retests failed and declared a loss of lock, although the
loop had not moved.

2. Cause
--------

The loop's phase error is correlated over several tens of REF cycles,
and the trim leaves the pump's lock point a fraction of a picosecond off
the BBPD threshold. Runs of 16 equal EARLY decisions are therefore normal
in lock, and each one started a retest. Back-to-back retests also added
their dither to the loop's own excursions.

3. Fix
------

After a retest that passed, the run check rests for 256 REF cycles
(parameter ``RETEST_HOLDOFF`` of ``atiwakeclock_logic``). The count
check still runs during the rest, and a failed retest is still a loss.
With the rest the same runs gave 31 retests and 9.9% dither at 0.5 ps,
and 33 retests, 10.5% dither and no loss at 1 ps.

The run trigger and its rest were later replaced by a leaky count of the
decisions (note "Loss-of-lock monitor").

4. Run
------

``rtl_loop_tb`` case 0 with ``RETEST_HOLDOFF`` 0 and 256, and with the
plant's ``JITTER_PS`` at 0.5 and 1.0, counting the retests and the
dithered cycles in the locked state.
