PFD operating point
===================

1. Failure
----------

The pfd bench stopped before its first time step at tt_0v70_25c once the
reset delay line was shortened to two 1-fin stages. Gmin stepping, source
stepping and the transient operating point all failed, and every node of
the deck was reported as nan.

2. Cause
--------

The reset path closes a loop through both flops. With REF and DDIV low the
idle state (UP_N and DN_N high, RST low) is the only stable DC solution,
but the loop also has an unstable one near mid-supply, which Newton reached
from the all-zero start.

3. Fix
------

The bench sets ``.nodeset v(xdut.up_n)={vdd} v(xdut.dn_n)={vdd}
v(xdut.rst)=0``. Every deck that instantiates ``pfd`` must set the same
nodesets on its own instance path.

4. Run
------

``signoff sim signoff/atiwakeclock.toml pfd --corner tt_0v70_25c`` failed
with "Transient op failed, timestep too small" and passed after the
nodesets were added.
