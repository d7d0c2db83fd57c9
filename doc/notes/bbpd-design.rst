BBPD
====

1. Design
---------

The bang-bang phase detector (``spice/bbpd.sp``) is a sense-amplifier flop
clocked by REF with DDIV as data. A StrongARM sense amplifier with
precharged internal nodes makes the decision on the rising edge of REF,
and an output latch holds it while REF is low. EARLY is 1 when the REF
edge came before the DDIV edge and 0 when DDIV was already high, and it
holds until the next REF edge.

REF and DDIV each enter through an identical 2-fin inverter, so both nets
carry the same load. The data path has two more inverters than the clock
path, which moves the sampling instant onto the REF edge. The sense nodes
each drive one 1-fin inverter, so their load does not depend on the
stored state. The inverters drive a pair of NMOS pull-downs into a keeper
of two cross-coupled inverters. A weak PMOS pulls the keeper towards
EARLY low while REF is low, which gives the operating point a defined
rest state and keeps it off the keeper's unstable solution. The keeper
holds EARLY high against that pull through REF low, and draws a crowbar
current while it does.

The sense pair and the regenerative pairs carry ``delvtrand`` with a
sigma of ``avt/sqrt(fins)``, scaled by ``mismatch``, so a deck that uses
the block must include ``spice/mismatch.inc``.

2. Ports
--------

The ports are listed below in subcircuit order.

========  =========  ==================================================
Port      Direction  Function
========  =========  ==================================================
VDD, VSS  supply     0.665 to 0.735 V
REF       in         reference, the rising edge samples
DDIV      in         DTC output, sampled
EARLY     out        1 when the REF edge came before the DDIV edge, low
                     at rest
========  =========  ==================================================

3. Results
----------

Delays are given as the REF to DDIV time, positive when DDIV trails REF.
The rising threshold is the delay above which EARLY goes high after a
decision of 0, and the falling threshold the delay below which it goes
low after a decision of 1. The threshold is their mean and the
hysteresis their difference. The offset is the threshold less the pump's
lock point, the delay at which the pump's net charge a cycle is zero,
and is the figure that the offset trim removes.

The bbpd testbench (``benches/bbpd.sp``) feeds REF and DDIV through
BUFx2_ASAP7_75t_R and loads EARLY with an INVx1_ASAP7_75t_R. It checks
the decisions at -8 and +8 ps and bisects both thresholds to 1/8 ps in
the same runs, and it checks in every run that EARLY holds through
1.9 ns of REF low. The decision time runs from REF at the detector input
to EARLY, both at half supply, with 1 ps of overdrive past each
threshold, and the slower edge is given. Power is taken over two cycles
at 250 MHz, in which EARLY is high through two phases of REF low.

The bbpd_lock testbench (``benches/bbpd_lock.sp``) drives the PFD, the
bias, the pump (code 7, trim 64, EN high), the loop filter and the BBPD
from the same REF and DDIV. The lock point is the zero of the straight
line through the net filter charge a cycle, read through a 0 V source
over the second and third cycles, at delays of -10 and +10 ps. Both
thresholds are bisected between those delays to 0.08 ps in the same
deck. The operating point holds the PFD idle and the latch at rest
(design note "BBPD lock deck operating point").

The threshold runs of both testbenches take a 2 ps step limit, and the
pump runs and the decision-time run keep 1 ps. At 2 ps the pump charge
a cycle came out 3.5% high, because the reset pulses are short.

The table below holds the figures of both testbenches (schematic, runs
of ``signoff sim signoff/atiwakeclock.toml BENCH --corner CORNER``). The
bbpd_lock rows and the bbpd column at tt_0v70_25c come from runs with
the 2 ps step limit in the threshold runs (design note "BBPD bench run
times"), and the bbpd columns at ss_0v665_125c and ff_0v735_m40c from
runs at 1 ps.

==============================  ===========  =============  =============
Figure                          tt_0v70_25c  ss_0v665_125c  ff_0v735_m40c
==============================  ===========  =============  =============
bbpd threshold_ps               1.00         1.25           0.94
bbpd hysteresis_ps              0.38         0.38           0.25
bbpd decision_ps                76.2         127.9          53.2
bbpd power_uw                   6.54         4.03           11.33
bbpd_lock bbpd_threshold_ps     1.13         1.33           1.05
bbpd_lock bbpd_hysteresis_ps    0.16         0.08           0.16
bbpd_lock pump_lock_point_ps    -1.02        -7.56          -0.64
bbpd_lock bbpd_offset_ps        2.16         8.89           1.69
==============================  ===========  =============  =============

At ss_0v665_125c the pump's lock point lies 7.5 ps on the side of DDIV
first, because the up and down currents of the pump differ most at that
corner, and the offset is 8.9 ps. The net charge a cycle changes by
20.1 aC for each picosecond of delay there, so the trim must supply
about 45 nA of bleed current, against 11 nA at tt_0v70_25c and
ff_0v735_m40c. All three are inside the trim range of about 120 nA
either way. The hysteresis is below the 0.5 ps to which the offset must
be trimmed. The two testbenches place the threshold within 0.2 ps of
each other. The bbpd testbench bisects in steps of 1/8 ps, and in the
lock deck the PFD also loads REF and DDIV.

Most of the power is the crowbar current of the rest pull while EARLY
is high and REF is low (the note BBPD at the fast corner, section 3).
EARLY falls through the long keeper PMOS, so the falling edge is the
slower one at ss_0v665_125c.

4. Integration
--------------

The detector contains 36 FinFETs. EARLY is valid from about 130 ps after
the REF rising edge at the slow corner until the next REF rising edge.
A deck that starts from the operating point needs no initial condition
on the latch, and the loop decks' initial conditions on ``early_int``
and ``early_int_n`` select the same rest state.
