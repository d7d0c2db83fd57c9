PFD idle state under the shunt
==============================

1. Failure
----------

The plain operating point of the bbpd_near deck at ff_0v735_m40c (REF and
DDIV low, no initial conditions) solved with ``rshunt=1e9`` and put
``up_n``, ``dn_n``, ``up_int`` and ``dn_int`` at 0.36 V. The same deck
without the shunt and with the initial conditions of the loop decks held
those nodes at the rails. Every other net of the BBPD and PFD moved by less
than 50 mV between the two, except the BBPD tail (0.63 V against 0.70 V).

2. Cause
--------

In idle the arm node is high, so Nup3 and the evaluate stack are both off,
and only the long keeper (Nup6, Nun6) drives ``up_n``. With its inverter
(Nup7, Nun7) it forms a latch, whose unstable point Newton reached from the
all-zero start. The DN side is the same. The PFD design note on its
operating point already sets the idle state by nodesets or initial
conditions on ``up_n``, ``dn_n`` and ``rst`` in every deck, and the loop
decks hold them as initial conditions.

3. Attempt
----------

A long 1-fin PMOS of the SRAM flavour from ``up_n`` to VDD, gated by REF
(and its twin on ``dn_n``, gated by DDIV), gave the idle state in the
circuit. It is off through every UP pulse shorter than REF high, and the
keeper holds longer ones against it. With it the plain operating point
of the bbpd_near deck at ff_0v735_m40c no longer reported singular
matrices at ``up_n`` and ``dn_n``, but the pfd bench
(``signoff sim signoff/atiwakeclock.toml pfd --corner tt_0v70_25c``) then
failed its operating point through gmin and source stepping, with
singular matrices at ``rst`` and ``dn_n``. The pair was taken out, and
the idle state is still set by the decks.
