Pump bias run after the supply initial condition
================================================

1. Failure
----------

Once the loop decks gave the supply its own initial condition, the 1 us
run that settles the idle bias and pump before the loop stopped with
"Timestep too small" 25 ps into the run, at the gate node of the kit
TIEHI cell (tt_0v70_25c, 20 ps step limit).

2. Cause
--------

With the supply at VDD from the first step, the tie cells' internal nodes,
which start at 0 V under `uic`, switch within the first few picoseconds.
A 20 ps step limit lands the solver in the middle of that edge. Before the
supply had its initial condition the supply and the cells came up together
and the edge was slow.

3. Fix
------

The run first took a 10 ps step limit, which passed at tt_0v70_25c (a 1 us
copy took 165 s of CPU, and 341 s at 5 ps) but stopped at the same node
19 ps into the run at ff_0v735_m40c. It now starts from the operating
point instead of `uic`, as the loop decks do (design note "Loop start from
the operating point"), with a 10 ps limit, and runs 0.3 us. Every node of
the bias and pump moved less than 0.1 mV over the last tenth of a 0.3 us
run from `uic` at tt_0v70_25c (the largest, 81 uV, on a bleed DAC bit
node), so 0.3 us is enough from either start.
