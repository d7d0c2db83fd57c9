Loss of lock in the spur record
===============================

1. Failure
----------

At twice the jitter estimate the spur record at N = 18 + 1/64 (seed 1,
model step of ``benches/model.py`` on ``model/params/tt_0v70_25c.txt``)
read a largest line of -39.2 dBc beside a floor of -26.2 dBc, where the
records at 1 times the estimate read floors of -54.4 to -54.8 dBc. The
output phase left N cycles a REF cycle by 40.8 VCO cycles peak to peak,
with the first jump of about 12 cycles 48 us into the record, and LOCK was
high again at its end.

2. Cause
--------

At 81.2 us the lock monitor's retest failed and the sequencer left
S_LOCKED for S_PHASE_LOCK. Its loop preset resets the MMD, so the output
phase restarts at an arbitrary cycle, and LOCK was back 1.8 us later. The
same happened at 136.6 and 150.4 us. The retests come from the loss
monitor (design review finding DR-25), and a retest that fails in steady
lock is a false loss.

At ss_0v665_125c the five spur runs at the jitter estimate lost lock 124
times in their 1 ms of locked time together. Four of their five records
and both outer-scale records slipped by 69 to 472 cycles, while the 1 ms
run at N = 18.4 did not lose lock. The design review found a slip of this
kind in the record behind the earlier single-record figure of -29.9 dBc at
ss (finding DR-24).

3. Fix
------

Folding alone reads such a slip as a raised floor and can still print a
low line. The spur measurement now also takes the peak-to-peak excursion
of the output phase from N cycles a REF cycle, and a case above 0.5 cycles
withholds spur_dbc, as a case with LOCK low at its end does. The floor
beside each line is printed, so a line that stands at its floor shows as
noise. The false losses themselves are for the loss monitor's rules to
remove, and the spur row stays failed until they are gone.
