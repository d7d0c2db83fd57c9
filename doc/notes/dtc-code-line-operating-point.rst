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
buffer then pulled D7 down during the transient, and the charge of the
133-fin load on it slowed the ramp. Nothing in the deck checked the code lines, so the delay went into
the table.

3. Fix
------

Each run of the deck prints the summed error of the eight code lines at
the start of its transient, and the bench stops when it exceeds 5 mV. A
``.nodeset`` of every code line at its level fixed code 225, but the next
run at ff_0v735_m40c stopped at code 145 with the lines 265 mV off, and a
run at ss_0v665_125c with a 5 mV limit stopped at code 180 (7.1 mV). With
``.option gminsteps=0`` the operating point goes to source stepping
instead of gmin stepping, and every one of those codes came out right.
The dtc bench got the same options and the same check, against its line
sources.

4. Run
------

Scratch copies of the deck (``params.dtc_deck``) gave the delays and line
errors below (ps, mV).

=============  ====  ========================  =======================
Corner         Code  gmin stepping             source stepping
=============  ====  ========================  =======================
ff_0v735_m40c  145   299.551, 265.0            273.666, 0.05
ff_0v735_m40c  225   408.554 (no nodeset)      370.482, 0.07
ss_0v665_125c  115   420.153, 8.96             420.402, 0.26
ss_0v665_125c  125   437.582, 8.02             437.590, 0.30
ss_0v665_125c  180   532.307, 7.07             532.155, 0.22
tt_0v70_25c    69    247.026 (committed file)  247.421, 0.10
=============  ====  ========================  =======================

At the other codes tried with both (ss 111, 119; tt 68, 70) the two
solutions agreed within 0.002 ps. With source stepping the summed line
error stayed at 0.04 to 0.31 mV. Scratch copies of the dtc bench cut to
three codes ran with the options in ngspice at tt_0v70_25c (codes 0 to 2)
and ff_0v735_m40c (codes 144 to 146, 273.665 ps at code 145), their power
and standby runs included.

5. State of the parameter files
-------------------------------

The files in model/params were rewritten at all three corners by the
parameter step of the committed model bench (``make model-params``), with
source stepping and the line check at every code. The model benches of the
clean-clone CI run of commit a96ad89 measured the same tables at each
corner.
