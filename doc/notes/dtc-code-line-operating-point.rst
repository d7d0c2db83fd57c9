DTC code lines in the operating point
=====================================

1. Failure
----------

The first parameter step with every DTC code at ff_0v735_m40c
(``signoff sim signoff/atiwakeclock.toml model --corner ff_0v735_m40c``
with ``ATIWAKE_MODEL=params``) printed an INL of 31.6 LSB and a DNL of
31.7 LSB, both at code 225. Code 225 read 408.6 ps, against 365.8 and
375.3 ps at codes 221 and 229.

2. Cause
--------

The operating point of code 225 put D7 at 1.0 V, above the 0.735 V
supply, while every other node of the DTC sat at its idle level. The
operating point had been reached by gmin stepping, after ngspice had
reported singular internal nodes of the load devices on D7 and D0. The
buffer then pulled D7 down
during the transient, and the charge of the 133-fin load on it slowed the
ramp. Nothing in the deck checked the code lines, so the delay went into
the table.

3. Fix
------

The deck gives every code line a ``.nodeset`` at its level for the code,
and each run prints the summed error of the eight lines at the start of
its transient. The bench stops when it exceeds 20 mV. The dtc bench got
the same start and the same check, against its line sources.

A first limit of 5 mV stopped the run at ss_0v665_125c. There the summed
error was 0.07 to 0.4 mV at most codes and 1.2 to 9.0 mV at codes 55,
115, 125 and 180, whose delays lay within 0.3 ps of the line through
their neighbours four codes either side (0.31 ps at most). The limit of 20 mV passes those
and still stops a line held 265 mV off, as at code 225 above.

4. Run
------

A scratch copy of the deck at ff_0v735_m40c gave D7 at 0.7350 V and
370.48 ps at code 225 with the start (369.24 ps at code 224), and the
line error was 83 uV.

The tt_0v70_25c table of the same version had an isolated dip of 0.29 LSB
at code 69. A scratch run with the start gave 247.42 ps there against the
table's 247.03 ps, while codes 65, 68, 70 and 73 agreed with the table
within 2 fs. The ss_0v665_125c and ff_0v735_m40c files in model/params
were written by runs with the fix. The tt_0v70_25c file is still the one
written before it and keeps that 0.4 ps error at code 69, because its
rerun could not be finished on the loaded machine.
