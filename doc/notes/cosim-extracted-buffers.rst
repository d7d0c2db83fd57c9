Extracted buffers in the co-simulated loop
==========================================

1. Failure
----------

With the kit's extracted BUFx2_ASAP7_75t_R on the twelve logic outputs,
``benches/loop_behavioural.sp`` advanced from 50 ps to 90 ps of simulated
time in 6 minutes, with time steps near 10 fs. The same deck ran at the 1 ps
maximum step once the buffers were removed, and twelve extracted buffers
ran at 1 ps in a deck with no XSPICE device.

2. Cause
--------

ngspice sets trtol to 1 whenever the deck holds an XSPICE device ("Reducing
trtol to 1 for xspice 'A' devices"), and a later ``.option trtol=7`` does not
restore it. The likely cause is that, with a sevenfold tighter truncation
error, the small resistors and capacitors of the extracted parasitic
networks hold the step near 10 fs. This was not traced further. An extracted buffer with no load on its output also
forced very small steps in a deck without XSPICE (a 1 ns run of 13 buffers
did not finish in 11 minutes, and took 0.8 s with 1 fF on each output).

3. Fix
------

The behavioural loop takes BUFx2_ASAP7_75t_R from the kit's schematic
netlist (``asap7sc7p5t_28_R.cdl``, four devices and no parasitics), with
the port order of the extracted netlist, and every buffer output carries
its wire load and 0.5 fF for the next stage. The flop timing that sets the
bridge delays is still simulated on the extracted cells, in a deck without
XSPICE devices. The transistor loop will meet the same limit wherever an
extracted cell shares a deck with ``d_cosim``.

4. Run
------

Scratch decks of the loop with the extracted and the schematic buffers
(0.3 ns with twelve buffers: no result in 60 s against 0.26 s), before
``python3 benches/loop_behavioural.py``.
