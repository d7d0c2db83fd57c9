DAC at the fast corner and the dac bench's run time
===================================================

1 Design
--------

While the strong preset drive is idle (DRIVEB high), its output stage
is cut off at both ends. The rvt header Nhdr opens the source of the
48-fin slvt device Ndsrc, whose gate DX1 is also pulled to VDD, and the
rvt footer Nftr opens the 20-fin sink Ndsnk, whose gate DBIAS is pulled
to VSS. The stack nodes DHEAD and DFOOT are then held only by leakage.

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
robust, and that has not been tried. The dac bench stays without a
figure at ff_0v735_m40c (dac_ff in the pending list).

5 Run time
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

6 Results
---------

The row figures of those runs are listed in the table below (schematic,
no mismatch). They equal the figures before the cuts.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - cmp_ok
     - 1
     - 1
     - no figure
   * - cmp_kick_mv
     - 0.0472
     - 0.0295
     - no figure
   * - preset_strong_error_300ns_mv
     - 0.433
     - 0.596
     - no figure

With the keepers of attempt 1 and the bench before the cuts (run ff1),
the three rows at ff gave cmp_ok = 1, a kick of 0.0767 mV and a preset
error of 0.272 mV, while the seeded runs after them failed their
operating points.

7 Offset against a held level
-----------------------------

The comparator offset measurement of the logic (seven
successive-approximation steps of the DAC code around the preset code,
with ZERO high) needs the VCTRL-side input to keep the level that it
had when ZERO rose. As built, ZERO moves that input onto OUT, so both
inputs follow the code and HIGHER keeps one value at every step. The
search then ends at an end value, which the logic treats as a failed
measurement. No run of the logic with the transistor DAC was made to
confirm this. VCTRL itself can serve as the held level, because with
the pump and the drive off it sits on the filter. For this the input
select would leave CINP on VCTRL, and VCTRL would be preset through the
plain switch at the preset code before the search.
