Time step of the block decks
============================

1. Failure
----------

The first decks of the parameter step drove every clock and control
through a kit BUFx2, as the loop decks do. With a maximum step of 5 ps the
ring deck stopped with "timestep too small" at the EN edge, in the gate
node of the enable buffer, at tt_0v70_25c. The deck of the PFD, pump and
BBPD stopped at its first REF edge in the gate node of the REF buffer,
and with a 2 ps step it took 110 s of CPU for six 4 ns cycles. The DAC
comparator deck stopped at its first clock edge, first in a static code
buffer and then, with the codes tied, in the tie cell.

Later runs met the same failure in four other places. The BBPD sweep at
1 ns cycles stopped at a REF edge at ff_0v735_m40c with a 2 ps step, and
the comparator deck stopped at a clock edge there with a 5 ps step. The
ring deck of band 3 at ss_0v665_125c stopped on its very last step. The
bias deck stopped at its EN edge at ff_0v735_m40c with any maximum step
above 1 ps, with trap and with gear, and with a 100 ps edge too.

2. Cause
--------

The extracted kit cells hold nodes of a few attofarads, and the step
control can't pass a fast input edge through them with a long step.
Static buffers are no exception, because the clock edges couple into
them. The cost of the PFD deck came from the eleven static buffers of
the pump code and trim, which are evaluated at every step.

3. Fix
------

Static controls of the block decks are tied straight to one kit tie cell
for each level, as the loop decks tie them. Clocks of the PFD, BBPD,
comparator and bias decks come from a source through 1 kohm, a real
source impedance with a 20 ps edge. Where the code lines load the block
(the DTC), each still has its own kit buffer. The ring, DTC and
comparator decks keep a 2 ps step, and the BBPD sweeps at 1 ns cycles take
1 ps. The ring run goes on 30 ps past its last window. The EN edge of
the bias deck is written in 1 ps points over 200 ps, which holds the step
short while the bias and pump turn on and lets it grow after that (7 s of
CPU for the 300 ns run at ff_0v735_m40c). With these changes the PFD deck took 34 s for the same six
cycles.

4. Run
------

The model bench with ``ATIWAKE_MODEL=params`` at tt_0v70_25c,
ss_0v665_125c and ff_0v735_m40c, and copies of the failing decks run on
their own.
