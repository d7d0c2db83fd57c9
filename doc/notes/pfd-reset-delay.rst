PFD reset delay
===============

1. Failure
----------

With two 1-fin stages of twice the minimum length in the reset line, the
pfd bench printed ``reset_pulse_ps = 68.791`` at tt_0v70_25c, above the
40 to 60 ps wanted for the minimum UP and DN pulse.

2. Cause
--------

Each long stage added about 12 ps, more than the first estimate.

3. Fix
------

Both stages were set to the minimum length. The pulse fell to 63 ps after
the first stage was changed and to 59 ps after the second.

4. Run
------

``signoff sim signoff/atiwakeclock.toml pfd --corner tt_0v70_25c`` before
and after the change.
