Logic bench: wake took the result of a lock test cut short by standby
=====================================================================

1 Failure
---------

In the model's relock scenario at the typical corner (development
parameters, seed 1) LOCK rose 0.326 us after SLEEP fell, with a mean phase
error of 87.6 ps over the 32 REF cycles before it, and loss of lock followed
0.22 us later. The logic bench's case of SLEEP during a window test (a 40 ps
REF step in lock, then SLEEP after 8 to 28 REF cycles) gave three such locks,
with mean phase errors of -93 to -99 ps from the BBPD's threshold over the 32
cycles after LOCK rose.

2 Cause
-------

The REF side asked the DIV side for a window test by a single toggle, and
took a test as done when the echo toggle matched it. A window test that was
running, or had just been requested, when the MMD reset of standby stopped
DIV never finished, so its echo never came and the REF side timed out. At
wake the next request toggled back to the value that the old echo still
held, the REF side found a match at once, and it read the old test's pass as
the wake's result.

3 Fix
-----

Requests are now numbered by a two-bit Gray count, and the DIV side echoes
the number of the test that it finished, so a lost request can't alias with
the next one. With that RTL the bench's case passed at every one of its 21
delays, and every LOCK of the bench was followed by a mean phase error within
10 ps of the threshold.

The bench keeps the case (``sleep_retest``) and checks the phase after every
rising edge of LOCK (``lock_phase``).

4 Run
-----

``model/model_bench.sv`` with ``+scenario=relock`` and the logic bench's
standby cases, with parameter files made from the datasheet figures, on the
RTL before and after the change.
