Start of the loop from initial conditions
=========================================

1. Failure
----------

Every closed run of the transistor loop ran away from its 40 ps step:
VCTRL fell while REF led, and at tt_0v70_25c with the pump at code 1 the
offset grew from 33 to 154 ps in 11 cycles. The pump, PFD and filter alone
moved the charge that their pulse widths predict.

2. Cause
--------

The loop starts with `uic`, so every node without an initial condition
starts at 0 V, the supply node among them, while the supply source holds
VDD from the first step. A capacitor from an internal node to VDD then
starts with the wrong voltage across it, and the node jumps by VDD when
the supply comes up. The pump's compensation capacitor Cc (2 pF from vbp
to VDD) is one: vbp, preset to 0.484 V, stood at 1.183 V after the first
step, which turns the up source off, and the OTA then slews it back at
about 1 V/us (2 uA into 2 pF). For the first few hundred nanoseconds the
pump only sinks, which is the runaway seen. The bias mirror node IREF
jumped the same way (0.527 V to 0.982 V).

3. Fix
------

The loop decks must give the supply its own initial condition,
`.ic v(vdd)={vdd}`, so that the capacitors to VDD start with the preset
voltages across them. A 30 ns copy of the tt run with that one line added
kept the offset between 33 and 37 ps over its seven cycles, with VCTRL
turning upwards by the end, where the same run without it had reached
about 100 ps. Every deck that starts with `uic` now carries that line,
the loop decks, the flop timing run and the ring, MMD and BBPD testbenches
among them. The closed loop decks have since moved from `uic` to the
operating point (design note "Loop start from the operating point"), and
keep the line there too.

4. Run
------

10 ns and 30 ns copies of the closed loop deck of the sign-off at
tt_0v70_25c (code 1, pump preset), with and without `.ic v(vdd)`.
