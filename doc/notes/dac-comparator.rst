DAC comparator: preamplifier, latch and offset check
====================================================

1 Design
--------

The comparator decides whether VCTRL is above the DAC output OUT. A
continuous preamplifier (an slvt pair of 16 fins at 84 nm with 80 k
loads, about 4 uA, gain 3 to 6) sits between both inputs and the
StrongARM latch, so the latch's kick reaches VCTRL only through the
gate-drain capacitance of the preamplifier pair. The latch is clocked
by CLK, which the analog top gates from REF while the DAC tracks. Two
inverters buffer the latch outputs into a NOR set-reset latch that
drives HIGHER. The preamplifier and the latch tail stop while EN is
low.

The preamplifier's VCTRL-side input CINP carries a 30 fF hold
capacitor and is selected by two transmission gates. It follows OUT
while PRESET is high, and VCTRL while PRESET and ZERO are both low.
While ZERO is high both gates are open, so CINP keeps the DAC level of
the last preset while the logic steps the code, and its seven-step
search finds the code at which HIGHER changes, which is the offset in
codes. The logic lowers PRESET and raises ZERO on one clock edge and
moves the code a cycle later. If PRESET fell first, CINP would meet
VCTRL (at the drive's level) for the skew between the two edges, and
move toward it with a time constant estimated at 0.1 to 0.2 ns (not
simulated). The
hold capacitor is 2.5% of C2 on VCTRL while the comparator tracks.

2 Failure
---------

The first comparator put the StrongARM pair directly on VCTRL and OUT.
It read HIGHER = 1 at a 2 mV underdrive at every corner (cmp_ok = 0 in
the dac bench). The note on kickback offset records that failure.

3 Attempts
----------

Every attempt below was run at the typical corner in a scratch deck of
the DAC and filter with ideal code and clock sources (schematic, no
mismatch). The attempts are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Preamplifier added ahead of the latch, latch pair 16 fins at
       42 nm, NAND set-reset latch on OM and OP as before
     - The preamplifier split PA and PB by 8.7 mV the right way at
       each sign, but HIGHER stayed high at -2 mV
   * - 2
     - Two inverters between OM, OP and a NOR set-reset latch
     - Right decisions at +2, -2 and +2 mV. Peak move of VCTRL
       +0.086 mV at the precharge edge and -0.047 mV at evaluation
   * - 3
     - Latch pair 4 fins at 42 nm
     - Right decisions, peak move of VCTRL about 0.05 mV

In attempt 1 the NAND latch loaded OM and OP by its own state (one NAND
had its pull-down stack conducting, the other floating), so the side
that had won last time discharged faster and the latch held its last
decision against a 9 mV split. Equal inverter loads removed that. The
smaller latch pair in attempt 3 couples less charge back into PA and
PB, and from there into VCTRL. Its larger offset (12.5 mV sigma) is
divided by the preamplifier gain.

4 Results
---------

The comparator is tested at code 512 (0.35 V). VCTRL is forced through
100 ohm 2 mV above OUT, then 2 mV below and 2 mV above again, one
decision each, and cmp_ok is 1 when all three decisions are right. The
kick is the largest excursion of VCTRL within a clock cycle with VCTRL
on the filter alone. The offset is found by bisection of VCTRL - OUT,
one decision a step (0.5 mV resolution, 0.75 mV in the seeded case).
For the ZERO check the bench starts in the strong preset at code 512
with VCTRL 20 mV off on the filter, and lowers PRESET and STRONG as
ZERO rises at 0.1 ns. A threshold shift of +3 mV and then -3 mV on the
VCTRL-side input device must give HIGHER high and then low while VCTRL
sits 20 mV the other way (cmp_zero_ok). In the seeded case (seed 1) the
bench makes the logic's search: each step starts in the strong preset
at code 512 with VCTRL where the seeded drive settled, ZERO rises as
PRESET falls, the code moves to 448 plus the trial value, and one
decision keeps or drops the trial bit. The offset found
(cmp_offset_zero_mv, the middle of the last code step) is compared
with the bisection (cmp_zero_error_lsb), and cmp_zero_search_ok is 1
when the search ends inside its range and within 1.5 LSB of the
bisection, whose own resolution is 0.75 mV. The designed sigma counts
the latch pair through the measured preamplifier gain.

The bench results are listed in the table below (schematic, no
mismatch except in the seeded case). Each column comes from
``signoff sim signoff/atiwakeclock.toml dac --corner CORNER`` with the bench as
committed with this note (runs r7). The offset search with ZERO finds
the bisection's offset within 0.5 LSB at every corner.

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
   * - cmp_decision_ps
     - 58.50
     - 83.48
     - 43.56
   * - cmp_kick_mv
     - 0.0096
     - 0.0089
     - 0.0184
   * - cmp_offset_mv
     - 0.25
     - 0.75
     - 0.25
   * - cmp_zero_ok
     - 1
     - 1
     - 1
   * - cmp_preamp_gain
     - 4.39
     - 3.16
     - 5.89
   * - cmp_offset_sigma_mv
     - 5.26
     - 5.93
     - 4.9
   * - cmp_offset_seed_mv
     - -4.12
     - -4.88
     - -4.12
   * - cmp_zero_code_offset
     - 70
     - 71
     - 69
   * - cmp_offset_zero_mv
     - -4.44
     - -4.85
     - -3.95
   * - cmp_zero_error_lsb
     - 0.462
     - 0.0447
     - 0.249
   * - cmp_zero_search_ok
     - 1
     - 1
     - 1

5 Open
------

1. The logic's search has not been run with the transistor DAC in the
   loop decks.
