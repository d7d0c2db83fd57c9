Settling run of the loop
========================

1. Design
---------

The settling run holds every analog block on transistors except the ring,
its output buffers and the MMD. Those three are replaced by the phase of
the ring, held in VCO cycles on a 1 pF capacitor that a behavioural
current source charges at the ring's frequency. The frequency is the
quadratic fit of the transistor ring's frequency against VCTRL, taken at
0.2 V, VDD/2 and VDD - 0.2 V in the band that the loop bench chooses at
its own corner. DIV is a tanh of the phase less a whole cycle count
RISE_AT, followed by a kit BUFx2, so the rising edge is placed by the
analog solver and the ring's own edges never reach it.

The count comes from benches/cosim/settle_logic.sv, which holds the
accumulator of rtl/ and a phase divider. The divider moves RISE_AT on by
16 + P eight cycles after each rising edge, when a second tanh of the
phase tells it that the fall is due. P is the accumulator's output for the
cycle that the rising edge began, as the MMD takes it (design note "MMD:
divider interface and timing"). The DTC code reaches the DTC through the
same bridges and kit buffers as in the transistor loop.

The divider's delay is fitted to the MMD. The band runs of the loop bench
measure the delay from a falling DIVIN edge to the DIV edge that it
retimes (20.4 ps at tt_0v70_25c). The run's own open-loop cycles measure
the latency from the phase crossing to DIV (18.1 ps at tt_0v70_25c, every
edge within 0.05 ps of the mean), and the closed run places DIV at the
fitted delay by a fractional lead on RISE_AT.

2. Failure
----------

The settling run has a budget of 5 minutes of CPU. At tt_0v70_25c its
204 ns closed run took 980 s for 102,983 time points in the loop bench
of `signoff sim`, about 10 ms a point, which is 3.3 times that budget. Longer steps were tried on copies
of its open-loop deck. A 10 ps step limit stopped with "timestep too
small" 9 ps into the run and a 5 ps limit at the first DDIV edge. A step
limiter made of a gated sinusoid on a capacitor of its own held 40 ps
between the reference edges, but the windows around them needed 35 GHz
or more and ran at 1.3 ps, so the run had as many points as at a plain
2 ps limit.

3. Cause
--------

Most of the time goes to evaluating the BSIM-CMG devices of the PFD, pump,
DTC, BBPD, DAC and the kit cells at every point. The kit buffers need
steps of 2 ps or less through their edges (design note "DAC bench: solver
stalls"), and the edges of DIV, DDIV, REF and the code lines fill a large
part of every reference period.

4. Fix
------

None yet. The run keeps a 2 ps step limit and 200 ns from the phase step,
which leaves 32 reference cycles for the lock test after the 36 ns that
the offset takes to stay within 10 ps at tt_0v70_25c. The loop bench runs
it beside the transistor run, so the bench's wall time is that of the
longer of the two.
