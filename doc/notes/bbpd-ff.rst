BBPD at the fast corner
=======================

1. Failure
----------

At ff_0v735_m40c the bbpd testbench ran only with ``uic``, and the
operating point of the whole transistor loop deck failed there through
gmin and source stepping. The BBPD was the first suspect.

2. Cause
--------

Operating points of scratch decks at ff_0v735_m40c, with REF low and the
BBPD between two kit BUFx2 cells, showed two separate faults.

The kit DFFHQNx1 that sampled EARLY in the testbench has no operating
point at that corner, even alone between two BUFx2 cells, with its clock
low or high. Every node was reported as nan. The same deck solved at
tt_0v70_25c.

With the flop replaced by an INVx1, the operating point of the BBPD
solved, but Newton stopped on the unstable solution of the NOR latch
with DDIV high, and at both DDIV levels with a 1 Gohm shunt on every
node. There ``early_int`` and ``early_int_n`` both sat at 0.372 V and
EARLY at 0.05 V. The latch is symmetric, so a start from zero stays on
its symmetric solution. The stacked PMOS nodes of the NOR latch
(``set_mid``, ``reset_mid``) were held only by leakage.

3. Fix
------

The NOR latch was replaced by a pair of 2-fin NMOS pull-downs, driven by
the set and reset inverters, and a keeper of two cross-coupled inverters
with long PMOS devices, so that every latch node is driven by a device
that is on. A long 1-fin PMOS of the SRAM threshold flavour (``Nrest``)
pulls ``early_int_n`` towards VDD while REF is low. This gives EARLY low
as the rest state, and the operating point lands there at every corner.
The pull is off while REF is high, so it never meets a decision, and the
keeper holds EARLY high against it through REF low. The node names
``early_int`` and ``early_int_n`` were kept, so the initial conditions of
the loop decks still apply and select the same state.

Note that the latch still has two stable states while REF is low, as any
latch that holds a decision must. The rest pull makes the operating
point deterministic, but it does not make the state unique. While EARLY
is high and REF is low the pull draws a crowbar current through the
keeper, up to its own saturation current of 30 uA at ff_0v735_m40c, and
this shows in the power figure.

The sense pair inputs were swapped at the same time, so that EARLY is 1
when the REF edge comes before the DDIV edge, as the logic expects.

The testbench loads EARLY with an INVx1 in place of the kit flop, and
every run starts from the operating point with no solver option beyond
the 10 pA current tolerance that the other block benches use.

4. Attempts
-----------

The attempts are listed below in order. The last column gives the
operating point of the scratch deck (BBPD, BUFx2 on REF and DDIV, INVx1 on
EARLY, ``abstol=1e-11``) at ff_0v735_m40c, with DDIV low and high, each
with and without ``rshunt=1e9``.

===  ==========================================  =================================
No.  Change                                      Operating point at ff_0v735_m40c
===  ==========================================  =================================
0    NOR latch as before                         unstable point in 3 of 4 cases
1    NMOS set and reset, long keeper, rest pull  rest state with the shunt. Without
     of rvt flavour                              it each DDIV level failed in one
                                                 of two near-identical decks (once
                                                 in the REF buffer) and reached
                                                 the rest state in the other
2    as 1, a 2-fin keeper NMOS on ``early_int``  shifted unstable point in 3 of 4
     in place of the rest pull                   cases
3    as 1, rest pull of SRAM flavour             rest state in 4 of 4 cases, and
                                                 in 12 of 12 over the three
                                                 corners
4    as 3, rest pull as two devices in series,   either stable state, changing
     or as an always-off leaking PMOS            with corner and DDIV level
5    as 3, rest pull in series with a PMOS       a stable state in 12 of 12 cases
     gated by ``early_int``                      over the three corners, EARLY
                                                 high at tt and ff, either state
                                                 at ss
===  ==========================================  =================================

Attempt 0 ran at ff_0v735_m40c only with ``uic``. ``signoff sim
signoff/atiwakeclock.toml bbpd --corner ff_0v735_m40c`` printed
``offset_ps = -0.75`` (in the old sign, positive when DDIV leads, so a
REF to DDIV time of 0.75 ps), ``decision_ps = 60.3`` and ``power_uw =
0.83``.

Attempt 1 held EARLY high through REF low, but the rvt rest pull drew
9.06 uA from the BBPD supply over two cycles at ff_0v735_m40c, against
1.13 uA in attempt 0. Attempt 3 draws almost as much (8.0 uA), because
the SRAM device of 1 fin at 42 nm is only 15% weaker at that corner.
Attempts 4 and 5 were tried to cut that current. Attempt 5 draws no
crowbar current by construction and never stops on the unstable point, but the state it
starts in changes with corner and DDIV level, so the rest state is not
defined. Attempt 3 is the design, and its crowbar current is the price
of a defined rest state.

5. Run
------

The testbench figures of attempt 3 at every corner are in the BBPD design
note, section 3. The operating point of the whole transistor loop deck at
ff_0v735_m40c has not been rerun with this latch.
