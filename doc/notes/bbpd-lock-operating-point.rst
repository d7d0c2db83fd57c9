BBPD lock deck operating point
==============================

1. Failure
----------

The first bbpd_lock run at tt_0v70_25c stopped at the operating point
("Transient op failed, timestep too small", trouble at node
``xrefbuf.n_m0_g``) after gmin and source stepping had failed. The same
deck solved at ss_0v665_125c and ff_0v735_m40c.

2. Cause
--------

Not found. The deck of the cp_switch testbench solves at tt_0v70_25c, and
adding the BBPD to it, even on its own REF buffer, stops Newton. The
BBPD of the first cut with its sense pair inputs swapped stops it too,
while the unchanged first cut solves. Nodesets on every top-level net or
on every BBPD node, other current tolerances, a larger or smaller gmin, a
1 Gohm to 1 Tohm shunt, KLU and more gmin and source steps all left the
deck stopped. A 50 ohm source resistance on REF and DDIV, or a precharge
of the sense-amplifier tail, let one deck through and stopped another.
The outcome turns on small changes of the deck, which points at Newton
on the extracted kit cells, whose netlists hold resistors down to
0.03 ohm, rather than at one node of the BBPD.

3. Fix
------

The bbpd_lock testbench sets ``pivrel=1e-2`` (the default is 1e-3).
Scratch copies of its deck then solved at all three corners. This is not
a general cure, because the cp_switch deck with the BBPD added still
stopped with it, and so did the lock deck with ``pivrel=1e-1``. The bbpd
testbench solves at all three corners without it.

4. Run
------

``signoff sim signoff/atiwakeclock.toml bbpd_lock --corner tt_0v70_25c``
failed as above without the option. The runs with it are in the BBPD
design note, section 3.
