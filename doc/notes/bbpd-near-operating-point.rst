Operating points of the short decks at the fast corner
======================================================

1. Failure
----------

The first bbpd_near deck held the DTC, bias, pump and filter around the
PFD and BBPD, as the loop has them. At ff_0v735_m40c its transient
operating point failed through gmin and source stepping ("trouble with
node xdivbuf.n_m1_d", the kit buffer that drives DIV into the DTC), in
every run of a 16-step sweep. With the DTC replaced by a kit buffer on
DDIV the same deck solved. The deck of PFD, BBPD and kit cells alone
then solved or failed with changes that do not touch its DC state: the
stimulus written as a PWL source or as behavioural sources, a held
initial condition dropped, one more device that is off at rest. Each
failure ended with "trouble with node xrefbuf.n_m0_g", the input gate of
the kit buffer on REF.

2. Cause
--------

The failures are not in one block. With the shunt and without initial
conditions, the operating point solved and the PFD's idle latch sat at
its unstable point (design note "PFD idle state under the shunt"). With
the loop's held initial conditions it failed with the shunt and solved
without it, and the plain operating point did the reverse. Dropping the
shunt or the held initial conditions, or adding nodesets, did not make it
solve in every form of the deck. The DTC with its input buffer failed both
with and without the shunt, which is consistent with the DTC load devices
named in the warnings of the loop deck (design note "Loop at the fast
corner").

3. Fix
------

The bbpd_near bench keeps the kit buffers on REF and DDIV, INVx1 loads
for the pump switch gates and the logic's flop, and the options and step
limit of the loop decks, and it starts from its initial conditions (uic)
with the supply's own initial condition and 1 ns at rest before the first
REF edge. The DTC's operating point at ff_0v735_m40c is left to the DTC
and loop work, since no change inside the BBPD or PFD can mend it.
