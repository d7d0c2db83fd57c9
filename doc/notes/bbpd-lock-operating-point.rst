BBPD lock deck operating point
==============================

1. Failure
----------

The first bbpd_lock run at tt_0v70_25c stopped at the operating point
("Transient op failed, timestep too small", trouble at node
``xrefbuf.n_m0_g``) after gmin and source stepping had failed. A tenfold
pivot threshold (``pivrel=1e-2``) then got the deck through at every
corner in ``signoff sim``, but in the clean-clone CI run of commit
14d3546 the same deck stopped in the same way at ff_0v735_m40c. The
outcome changed with small edits of the deck.

2. Cause
--------

The operating point was tried on copies of the deck with REF and DDIV
low, at each corner and with eight small edits that leave the circuit as
it is: an unconnected resistor added at the end or at the start of the
netlist, the PFD and BBPD lines swapped, 1 aF added on VC1, VC1 started
at 0.36 V, every wire load raised by 5% and the first DDIV edge moved
by 1 ps. With the three PFD nodesets and ``pivrel=1e-2`` the operating
point failed in 1 of 5 such decks at tt_0v70_25c and in 3 of 5 at
ff_0v735_m40c. It never failed at ss_0v665_125c.

Where it failed, ngspice reported a singular matrix at the inner nodes
of PFD devices (the reset driver ``Nrn5`` at ff_0v735_m40c, the arm
devices ``Nup2`` and ``Ndp2`` at tt_0v70_25c) before gmin stepping gave
up, and every node was nan. Removing the pump and bias still failed at
ff_0v735_m40c (5 of 5), while the PFD alone or the BBPD alone with the
same buffers solved in 5 of 5. A 100 nS shunt on every node
(``rshunt=1e7``) solved the failing decks, but with UP and DN both high,
so with the shunt the PFD settled in a state other than idle. A nodeset
only starts the first iterations, so Newton can still leave the idle
state. Nodesets on every PFD and BBPD
node, a 1 Gohm shunt, KLU, more gmin and source steps, more iterations
and other pivot thresholds each left some decks stopped. The cold corner
was the worst and ss_0v665_125c never failed, which suggests nodes held
only by leakage, but no single node was found.

3. Fix
------

The deck holds the PFD in its idle state and the BBPD latch in its rest
state through the operating point with ``.ic`` lines (REF and DDIV low,
UP and DN low, the reset low, the arm and output nodes high, EARLY_INT
low), and starts the transient from there. The held values are 1 mV
inside the rails. The ``pivrel`` option is dropped. Holding the PFD
alone solved every ff_0v735_m40c deck but stopped 3 of 8 at
tt_0v70_25c. Holding the BBPD latch as well solved all 24 decks (eight
edits at each corner).

4. Run
------

Scratch copies of the deck's operating point as listed above, and
``signoff sim signoff/atiwakeclock.toml bbpd_lock --corner CORNER`` at
each corner, three times in a row at ff_0v735_m40c (results in the BBPD
design note, section 3).
