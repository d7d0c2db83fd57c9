Loop start from the operating point
===================================

1. Failure
----------

In the first ten-cycle transistor run at tt_0v70_25c, started with `uic`,
the loop filter lost charge in each of the first five cycles while REF led
DDIV by 23 to 28 ps (-0.27 fC in the first cycle, -0.14 fC in the fifth),
so the correction had the wrong sign where the pump's UP pulses alone give
about +0.3 fC. The settling run showed the same at its start: -0.035 fC in
its first cycle with REF 40 ps ahead. Between the reference edges the pump
sank a steady 148 to 162 nA from VCTRL over the first 13 ns, while the same
pump settled on its own sources 14 nA.

2. Cause
--------

Under `uic` the inner nodes of every BSIM-CMG device (the internal drain
node ``#di`` of the OSDI model) start at 0 V, and an initial condition
can't reach them. A gate node held at its settled voltage is then kicked
at the first step. A single 18-fin diode with a 64-fin mirror on a 31 nA
bias, started with its gate at 0.539 V, stood at 1.239 V at the first
time point and at 0.932 V 1 ns later. In the pump this is the bleed DAC's
source mirror gate (bleedp, 145 fins on 31 nA), which was kicked from
0.539 V to 1.10 V. Every bleed source bit is then off while the 128 nA
sink runs, and the mirror takes tens of nanoseconds to come back.

3. Fix
------

The closed and open-loop decks of the loop bench, and the bias and pump
settling run, start from the operating point with their initial
conditions held, not from `uic`. A 3.5 ns copy of the settling deck at
tt_0v70_25c then started with bleedp at 0.539 V and the pump sourcing 7 nA.

The operating point of the whole transistor deck does not converge at
ff_0v735_m40c, through gmin and source stepping, with the ring held by EN
low. The BBPD testbench fails its own operating point at that corner, so
the latch is the first suspect. The transistor run at ff gives no figure
until that is mended.

The slow recovery of bleedp is also a property of the pump. In standby a
parking device holds bleedp at VDD, so after every wake the bleed sources
are off for a while and the sink pulls VCTRL down by about 128 nA. This is
not yet measured in a wake run.
