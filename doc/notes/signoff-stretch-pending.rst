Stretch row on the pending list
===============================

1. Failure
----------

The clean-clone run of ``.ci/run`` on commit a96ad89 ended SIGNOFF FAIL.
Every item of its spec check that missed was covered by signoff/pending
but one, ``pending/standby_power``: "nothing fails under the pending row
atiwakeclock:spec:standby_power: remove the row".

2. Cause
--------

standby_power is a stretch row. A stretch row that misses, or has no bench
yet, is printed as a note and never fails, so a pending row on it covers
nothing, and signoff counts a row that covers nothing as a failure of its
own.

3. Fix
------

The row was taken out of the rows of the check and stands under the
project key ``standby_power``, beside ``power_bench``, whose power bench
will print it. The other items of that run were all covered, so the same
sign-off is expected to end SIGNOFF OPEN. It has not been run again.
