Pump at code 0
==============

1. Failure
----------

A deck of the PFD, bias, pump and filter at tt_0v70_25c, with DDIV 40 ps
late, fails its operating point (singular matrix) with every code bit low.
The same deck converges at codes 1, 2, 3, 4 and 7, and moves 0.58, 0.63,
0.67, 0.72 and 0.90 fC a cycle against 0.55, 0.59, 0.63, 0.68 and 0.86 fC
from the DC currents of the cp bench.

2. Cause
--------

At code 0 every switch of the cascaded code mirrors is off. Each tap node
was then held only by its own mirror device at zero Vds, with no defined
current, and by the off switch.

The operating point of this deck is also fragile outside the pump. Every
code needed gmin stepping, and the singular matrix warnings pointed at the
reset node of the PFD, whose nodeset named three nodes only. With that
nodeset, scratch copies of the cp_switch deck solved for all 16 codes
failed at single codes that changed with the corner and the options: the
pump as it was failed at code 10 at tt_0v70_25c, and the pump with the
fix below at code 12 at tt_0v70_25c and code 7 at ff_0v735_m40c.

3. Fix
------

Each tap is tied to a rail through a one-fin rvt device gated by its own
code bit (Ntie0 to Ntie3). The pmos taps are held at VDD, where their
mirrors carry no current. The nmos tap (tap2) is also tied to VDD, so its
mirror keeps running into the tie and C2 needs no inverter. The standby
pulls of the design note "Pump up/down matching" give the remaining inner
nodes a path while EN is low.

The cp_switch bench now sets a nodeset on every node of the PFD at rest and
solves the transient operating point at every code before its switching
runs, with C1 at its initial condition of 0.35 V and the options of the
loop decks (``abstol=1e-11 vntol=1e-5 rshunt=1e9``). It prints ``code0_ok``
for code 0 and ``op_codes``, the number of codes solved, and the project
row cp_code0 holds ``code0_ok`` at 1. With the full nodeset, the same
scratch deck solved all 16 codes at every corner, while the pump as it
was still failed at code 10 at tt_0v70_25c.

The check sits in the cp_switch bench and not in the cp bench. A second
pump with its own PFD, bias and filter in the cp deck made the operating
points of the DC sweeps fail at ff_0v735_m40c at codes that either pump
solved alone, whether the second pump was enabled, parked or unpowered.

4. Run
------

The table gives the operating point check at each corner. The tt figures
come from ``signoff sim signoff/atiwakeclock.toml cp_switch --corner
tt_0v70_25c`` (schematic). The ss and ff figures come from scratch decks
composed like that bench, with the same pump, nodeset, options and check
but without the switching runs. Every code needed dynamic gmin stepping,
and no singular matrix was reported.

=====================  ==========  ==========
Corner                 code0_ok    op_codes
=====================  ==========  ==========
tt_0v70_25c            1           16
ss_0v665_125c          1           16
ff_0v735_m40c          1           16
=====================  ==========  ==========

The check costs about 5 minutes of the bench at tt_0v70_25c. With it the
bench ran past the default 30 minutes on the shared machine, during its
third (standby) run, so the bench now has 60 minutes. The two runs that
finished agree with the figures before the change: 5.538 against
5.543 mV/us at 20 ps, 0.230 against 0.234 mV/us at zero offset, about
-0.87 against -0.88 ps of lock offset and 0.0214 against 0.0217 fC a
cycle, worked out by hand from the measures in the log. The standby
charge was not measured after the change.

The loop bench still starts from code 1 or above (PUMP_CODE_MIN). It has
not been run with code 0.
