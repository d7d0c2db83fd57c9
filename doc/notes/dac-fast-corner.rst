DAC at the fast corner and the dac bench's run time
===================================================

1 Design
--------

In the first drive, while the strong preset drive was idle (DRIVEB
high), its output stage was cut off at both ends. The rvt header Nhdr
opened the source of the 48-fin slvt device Ndsrc, whose gate DX1 was
also pulled to VDD, and the rvt footer Nftr opened the 20-fin sink
Ndsnk, whose gate DBIAS was pulled to VSS. The stack nodes DHEAD and
DFOOT were then held only by leakage. Section 7 gives the drive that
replaced it.

2 Failure
---------

At ff_0v735_m40c the dac bench stopped at its first operating point
("Transient op failed, timestep too small", with NaN on every node and
a singular-matrix warning on the thermal node of the output latch
device Nsn1). The 8-bit DAC of the first loop converged there, and the
whole loop deck failed its operating point with the new DAC in place.

3 Cause
-------

With the drive idle, Nhdr and Ndsrc are both off, so DHEAD sits at the
ratio of two leakage currents (0.632 V at ff and -40 C, 0.11 nS to the
rest of the circuit). The likely mechanism, not confirmed by a run, is
that Newton steps on such a node swing far past the rails until the
device models return NaN. A scratch deck of the DAC
alone with ideal inputs, VCTRL pulled through 1 G to 0.35 V and the
drive idle reproduced the failure in 40 s. The cause was located by
adding a 100 G resistor from chosen nodes to VSS in that deck and
trying it with VCTRL pulled to 0.1, 0.2 and 0.35 V. The results are
listed in the table below.

.. list-table::
   :header-rows: 1

   * - Nodes given 100 G
     - Operating point at 0.1, 0.2, 0.35 V
   * - DRV, DHEAD, DFOOT, DTAIL, DXD
     - converges at all three
   * - DHEAD alone
     - converges at all three
   * - DRV, DFOOT, DTAIL or DXD alone
     - fails at one to three
   * - stack nodes NORMID, PASSMID, DRMID1, DRMID2
     - fails at two
   * - comparator TAIL, PTAIL, DX, DY
     - fails at two
   * - output latch HIGHER, HIGHERB, SETMID, RESMID
     - fails at two
   * - VCTRL, VC1, CINP
     - fails at one

Single shunts elsewhere (on ladder nodes, for example) let some cases
converge and not others, so they only move the Newton path. The shunt
on DHEAD is the one change that made every case converge. Its
conductance (10 pS) is a tenth of the node's own, so it mends the
iteration rather than the circuit.

4 Attempts
----------

Two one-fin keepers were tried, which put DHEAD on VSS (nmos, gate
DRIVEB) and DFOOT on VDD (pmos, gate DRIVE) whenever the drive is idle.
Each attempt was run in scratch decks cut from the
bench (first operating point only, ``ngspice -b``) and then as a whole
bench. The attempts are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Keeper on DHEAD (nmos, gate DRIVEB) and on DFOOT (pmos, gate
       DRIVE)
     - Scratch deck converges with VCTRL pulled to 0, 0.1, 0.2, 0.35,
       0.5 and 0.7 V. The bench's first operating point at ff converges
       in 5 s. Whole bench at ff (run ff1, bench before the time cuts):
       every run of the three rows converged, but the seeded drive
       run, the second seeded bisection step, the seeded ZERO run and
       the standby run failed their operating points. Whole bench at tt (run a1): the first operating point and
       most later ones failed. Whole bench at ss (run a1): every run
       converged
   * - 2
     - Attempt 1, and nodesets on the kit buffer outputs at their logic
       levels
     - tt first operating point converges in the scratch deck, ff
       without the keepers still fails there. Whole bench (runs a2 and
       a3): ss converged everywhere, tt failed only the first step of
       the seeded bisection, ff failed the comparator run and at least
       four later operating points

Every failing operating point ends with NaN on every node, and the
transient operating point then stops at the input gate node of the kit
buffer on V0. Small changes of the deck (a 10 pS shunt on one node, a
lower gmin, a nodeset more or less) move a case between converging and
failing, so the Newton iteration itself is marginal from a cold start.
The keepers remove the one node that failed every case tried, but they
do not make every operating point of the bench converge, and with them
the bench no longer ran cleanly at tt_0v70_25c, where it had met its
rows before. They were therefore taken out again, with the nodesets,
and the DAC is as it was. Nothing short of a start that needs no
operating point (``uic`` with every state node given) was found to be
robust, and that has not been tried. Sections 5 to 7 give the changes
that made the bench run at ff_0v735_m40c.

5 Nodes held by leakage
-----------------------

The failure was reproduced in a short deck of the DAC and filter alone
with ideal code and mode sources at ff_0v735_m40c (operating point
only, 35 s of CPU), which stopped with "timestep too small" at NORMID.
The committed bench at ff_0v735_m40c stopped at its first operating
point as before (``signoff sim signoff/atiwakeclock.toml dac --corner
ff_0v735_m40c``, run ff0). Every node was then read for a path through
an on device or a resistor in each mode of the bench. The nodes held
only by leakage or by off devices are listed in the table below with
the change made to each.

.. list-table::
   :header-rows: 1

   * - Node
     - State that leaves it to leakage
     - Change
   * - DHEAD, DFOOT
     - drive idle: header and Ndsrc, or footer and Ndsnk, both off
     - header and footer removed, the amplifier runs whenever EN is
       high (section 7)
   * - DRV
     - drive idle: every device on it off
     - driven by the amplifier closed on itself while idle, parked on
       VSS by a 1-fin nmos while EN is low
   * - DTAIL, DXD
     - drive idle: no tail current
     - tail current flows whenever EN is high
   * - NORMID
     - EN high: the top pmos off, the lower one passing a low level
     - 1-fin nmos to VSS, gate EN
   * - PASSMID
     - PRESET low
     - 1-fin nmos to VSS, gate PRESETB
   * - DRMID1, DRMID2
     - PRESET or STRONG low
     - 1-fin pmos to VDD on each, gates PRESET and STRONG
   * - SVMID (new input select)
     - ZERO high
     - 1-fin nmos to VSS, gate ZERO
   * - TAIL of the latch
     - CLK low: tail device off, input pair without current
     - none kept (below)

With these changes the short deck converged by dynamic gmin stepping in
under 1 s at every corner, in eight states: idle with VCTRL at 0.1,
0.35 and 0.7 V, standby (EN and HOLD high), plain and strong preset,
EN low with HOLD high and both low.

6 Bench operating points
------------------------

With the nodes of section 5 defined, the whole bench still stopped at
some operating points, with NaN on every node and "timestep too small"
at the input gate of the kit buffer on V0. Which runs failed changed
with every small change of the deck: removing the INVx1 load, the code
buffers or the mode buffers each made the first operating point at
ff_0v735_m40c converge, and the DAC alone with ideal sources converged
in every state tried. The warnings of the converging runs name the
inner nodes of single devices (``n.xdut.nsn1#t``, ``n.xdut.nsap#t``,
``n.xdut.nfdn#di``) as singular. The attempts are listed in the table
below. Each was run in decks cut from the bench, at the corner named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - 1-fin pmos precharging the latch TAIL with the clock
     - comparator run at ff converges, first operating point at tt
       fails, and at ff the comparator run stops 47 ps after the clock
       edge, while the clock buffer's output rises. Taken out
   * - ``rshunt=1e11``
     - tt first operating point and ff comparator run converge, ff
       first operating point fails
   * - ``rshunt=1e10``
     - ff first operating point converges, ff comparator run fails
   * - gmin of 1e-10 or 1e-14, KLU, ``pivrel=1e-2``, ``abstol=1e-12``,
       ``.optran``
     - none made both failing cases converge
   * - a second try of a failed run with another nodeset
     - the second try converged, but signoff counts the first failure's
       error lines against the whole bench. Taken out
   * - nodesets on the drive's nodes near their solution, with 1e11
     - ff first operating point converges. In the whole bench at ff the
       comparator run failed (run r6), and at tt three runs failed
   * - as above, ``gminfactor=2``
     - 2 of 28 operating points fail at ff
   * - as above, ``rshunt=1e9``
     - 28 of 28 operating points converge at each corner

The last row was tried in a copy of the bench with every run cut to
10 ps after its operating point and the levels set from the static run.
The bench carries ``.option rshunt=1e9`` and the nodesets. The shunt
draws 0.35 nA from each of VC1 and VCTRL at 0.35 V, which the hold
supplies in standby, so the standby figures carry it. On the 30 fF
hold capacitor of the comparator input it moves the held level by about
0.02 mV in the 1.6 ns that one step of the offset search holds it. The
other figures measure currents of microamperes or charges that settle
within nanoseconds, against which 1 G is negligible.

7 Drive that runs with EN
-------------------------

The preset drive's amplifier now runs whenever EN is high. While the
drive is idle its feedback input FB is moved from VCTRL onto its own
output DRV by a pair of transmission gates, so the amplifier holds DRV
on OUT. When PRESET and STRONG rise, FB moves to VCTRL and the output
switches close with DRV already at the level that VCTRL should take.
This removes the start from off that threw VCTRL at every wake (design
note "Strong preset drive at enable"). While EN is low the bias, tail
and sink are off, DX1 is pulled to VDD and DRV is parked on VSS.

The amplifier's 8 uA tail and 40 uA sink now flow whenever EN is high,
about 35 uW at 0.7 V. The logic keeps EN high in standby, so this is
part of the standby power (stretch limit 0.3 mW for the whole IP).

8 Run time
----------

The bench's CPU time is spent mostly in the clocked runs, which need a
2 ps step limit (about 9 s of CPU a simulated nanosecond at ff). The
time of each run at ff before the changes below is listed in the table
(run ff1, the bench with the keepers, ``rusage`` before every ``tran``).

.. list-table::
   :header-rows: 1

   * - Run
     - CPU at ff
   * - Static codes, 72 ns at 5 ps
     - 166 s
   * - Comparator at 2 mV, 12.5 ns
     - 114 s
   * - Kick, 13 ns
     - 140 s
   * - Offset bisection, 4 runs of 2 ns
     - 79 s
   * - ZERO check, 2 runs of 2 ns
     - 35 s
   * - Preamplifier gain, 2 runs of 5 ns
     - 19 s
   * - Strong drive, 100 ns and 300 ns
     - 44 s
   * - Seeded drive, 100 ns
     - 17 s
   * - Seeded bisection, 6 runs of 2 ns, and ZERO
     - 165 s
   * - Standby, 1.1 us
     - 11 s

The clock now rises at 0.5 ns in place of 1 ns, because every run
starts from a solved operating point, and each one-decision run ends
0.5 ns after the edge (1 ns in place of 2 ns). The three-decision run
ends 1 ns after its third edge (9.5 ns in place of 12.5 ns). The kick
is read over one whole cycle after the second edge instead of two
cycles, because both cycles see the same input (8.5 ns in place of
13 ns). The bisection limits and step counts are unchanged, so the
offsets keep their 0.5 mV and 0.75 mV resolution.

The static codes were not shortened. At ss_0v665_125c, OUT 1.3 ns into
a code still differed from its level at 2.8 ns by up to 38 uV
(0.06 LSB), which would move the DNL figures.

Each one-decision run reads HIGHER 1 ns after the start and runs on to
1.05 ns, and the three-decision run reads at 9.5 ns and runs to
9.55 ns, because a read at the very end of a run was refused as out of
interval in some runs at tt_0v70_25c.

The CPU time of the whole bench after these cuts, with the DAC without
keepers, is listed in the table below, from ``signoff sim
signoff/atiwakeclock.toml dac --corner CORNER`` (user time of the
command, with other runs beside it).

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU time
   * - tt_0v70_25c
     - 842 s
   * - ss_0v665_125c
     - 492 s
   * - ff_0v735_m40c
     - 485 s, operating points failed

The bench with the drive start case, the offset search and the shunt
(runs r7) took the times in the table below, read as the wall time of
its ngspice process, which ps showed near one whole core at ss
(587 s of CPU in 589 s). ``rusage cputime`` at the end of the deck
prints nothing in this ngspice build.

.. list-table::
   :header-rows: 1

   * - Corner
     - Time of the ngspice run
   * - tt_0v70_25c
     - 696 s
   * - ss_0v665_125c
     - 634 s
   * - ff_0v735_m40c
     - 757 s

9 Results
---------

The row figures of runs r7 are listed in the table below (schematic, no
mismatch except cmp_zero_search_ok, seed 1). Every row of the dac bench
is met at every corner, and no operating point failed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - cmp_ok
     - 1
     - 1
     - 1
   * - cmp_kick_mv
     - 0.0096
     - 0.0089
     - 0.0184
   * - preset_strong_error_300ns_mv
     - 0.365
     - 0.443
     - 0.15
   * - drive_dip_mv
     - 0.0496
     - 0.0379
     - 0.127
   * - cmp_zero_search_ok
     - 1
     - 1
     - 1

Before the changes the bench gave no figure at ff_0v735_m40c. With the
keepers of attempt 1 and the bench before the time cuts (run ff1), the
three rows at ff gave cmp_ok = 1, a kick of 0.0767 mV and a preset
error of 0.272 mV, while the seeded runs after them failed their
operating points.
