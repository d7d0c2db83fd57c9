DTC operating point
===================

1. Failure
----------

The first dtc bench never reached its first time step at tt_0v70_25c. A
kit BUFx2 driving a kit INVx1 failed in the same way on its own, so the
fault was not in the DTC. Once that was mended, single codes still failed
at the operating point ("Transient op failed, timestep too small"), first
at ff_0v735_m40c (codes 15, 63 and 255) and later at tt_0v70_25c (codes 7
and 31) after the restoring stage was gated by DIV.

2. Cause
--------

With the default absolute current tolerance of 1 pA, Newton did not settle
on the gate leakage of the kit cells. The later failures come from idle
nodes that only leakage sets, such as the ramp stack below the restoring
gate while DIV is low. Which code fails moves with the corner and with the
order of the runs.

3. Fix
------

Both DTC benches set ``.option abstol=1e-11 rshunt=1e9`` and nodesets for
the idle state before a DIV edge (start and sharp high, ramp, gated and
DDIV low). The 1 Gohm shunt moves delays by less than 0.1 ps. The standby
power that the dtc bench prints includes the shunt current of the nodes
held at VDD, so it overstates the DTC leakage.

4. Run
------

``signoff sim signoff/atiwakeclock.toml dtc`` at ff_0v735_m40c and
tt_0v70_25c printed ``measurement failed at code`` for the codes above.
Copies of the composed decks ran clean at the same codes once the shunt
was added.
