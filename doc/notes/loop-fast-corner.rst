Loop at the fast corner
=======================

1. Failure
----------

With the analog top at ff_0v735_m40c, neither lock run gives a figure
(`signoff sim signoff/atiwakeclock.toml loop --corner ff_0v735_m40c`).
The transistor deck's operating point fails through gmin and source
stepping, and ngspice's transient operating point (optran, 10 ns at a 2 ps
step) then ends with VCTRL at 0.136 V and VC1 at 0.096 V, against the
0.382 V that the DAC presets. The open-loop cycles run the ring slow and
give too few DIV edges for the fit. The settling deck reaches its
operating point by source stepping and then stops with "timestep too
small" at 164.2 ns of its 204 ns.

The settling run was sound up to that point. Its offset fell from 39.6 ps
to within 10 ps by the twelfth REF cycle and stayed between -1.6 and
+0.5 ps over the last 20 cycles before the stop, with VCTRL at 0.3820 V.
The lock test needs 32 cycles at the end of the full run, so the run gave
no figure.

2. Cause
--------

The transient operating point holds the sources but not the initial
conditions, and 10 ns is far short of the 0.4 us in which the ladder's
17.5 k charges C1, so it returns a state that is not at rest. At tt_0v70_25c
and ss_0v665_125c the same decks also fail gmin stepping and then solve
by source stepping.

Why the plain operating point fails at ff_0v735_m40c is not known. The
attempts below ruled out the starting values of the nets. Every failing
run names internal drain and thermal nodes in its singular-matrix
warnings, mostly of the DTC's load capacitors (Nc0 to Nc7, drain and
source on one code line), but the operating point also fails with those
devices removed, so they are not the cause either. The dac bench's own
operating point also fails at ff (dac_ff in signoff/pending).

The cause of the settling run's step collapse at ff is not known. The
rerun with the bleed trim preset (trim 68, design note "Bleed trim preset
of the lock runs") ran further, to 192.2 ns, and stopped the same way
("timestep too small", 2.5e-24 s, cause unrecorded). Both stops came
18.0 ps after a REF edge that DDIV met within 0.6 ps (offsets of -0.2 and
-0.6 ps), while DIV was high and the PFD and BBPD were resolving the two
edges. Smaller offsets of either sign passed earlier in both runs, so the
block that holds the step was not found. Over the last 32 cycles before
the stop the rerun held a mean offset of -2.05 ps (5.9 ps peak to peak).

3. Attempts
-----------

Each attempt is an operating point of the composed open-loop deck of the
transistor run at ff_0v735_m40c (band 1, VCTRL preset 0.382 V), copied
from the loop bench and run by hand with `ngspice -b`.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Nodesets of the DTC's idle state before a DIV edge, as the dtc
       bench sets them (start and sharp high, ramp, gated and DDIV low)
     - Gmin and source stepping fail
   * - 2
     - As 1, with pivrel = 1e-2 and pivtol = 1e-20
     - Gmin and source stepping fail
   * - 3
     - Nodesets of all 1,832 nets from a 30 ns run of the same deck from
       uic with every stimulus held at its start value (42 s of CPU, VCTRL
       0.3820 V and the bias at rest at its end)
     - Gmin and source stepping fail
   * - 4
     - As 3, with 40 steps of plain gmin stepping, 60 source steps and
       itl1 = 400
     - Both fail
   * - 5
     - The same 1,832 voltages as initial conditions, held during the
       operating point
     - Gmin and source stepping fail, so Newton fails inside the devices
       and not on the nets
   * - 6
     - Attempt 1 without the DTC load capacitors, in a scratch copy of the
       netlist
     - Gmin and source stepping fail, with the warnings now in the output
       buffers

4. Fix
------

The rest run of attempt 3 showed that the deck settles at ff from its
initial conditions when every stimulus is held. The loop bench now reads
the log of the open-loop run, and where gmin and source stepping have
failed it runs the open-loop and closed decks again from their initial
conditions (uic) with every stimulus held for the first 20 ns. The rest period
gives the pump's bleed mirror, which uic kicks above VDD (design note
"Loop start from the operating point"), time to come back before EN
rises. The bench prints the rest period it used (transistor_rest_lead_ns), which
is zero where the operating point solves.

5. Run
------

A 27 ns copy of the open-loop deck at ff_0v735_m40c with the 20 ns lead
(band 1, DAC code 133, VCTRL 0.382 V) ran in 414 s of CPU for 13,546 time
points. VCTRL rose to 0.3831 V at the first step, from the uic kick, was
back at 0.3820 V by 15 ns and stayed within 0.2 mV of it after EN rose.
The first DIV edge came 3.89 ns after the rest period (3.94 ns at tt_0v70_25c),
so the ring ran at the preset. With the project's transient operating
point (optran of 10 ns at a 2 ps step) the failed first open-loop run
still went on to the end, which cost about 700 s at this corner. The
open-loop run is now made without that optran line, so ngspice tries its
own short transient operating point, which fails, and stops. A copy of
the ff open-loop deck run that way stopped after 79 s of CPU with "The
operating point could not be simulated successfully". The CPU of that
failed run is not counted in probe_cpu_s. At tt_0v70_25c and
ss_0v665_125c the open-loop deck solves by source stepping, so the
change does not touch them.

The two-run bench at ff_0v735_m40c with this fallback and the trim
preset (``signoff sim signoff/atiwakeclock.toml loop --corner
ff_0v735_m40c``, the doubled-wire run stopped) gave the transistor
figures below and no settling figure, because the settling run stopped
at 192.2 ns as described in section 2. The bench therefore exits with
an error and prints no locked figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_0v735_m40c
   * - transistor_locked
     - 1
   * - transistor_right_signs (of 10 judged)
     - 10
   * - transistor_vco_count (184.0 expected)
     - 184
   * - transistor_first_offset_ps, transistor_last_offset_ps
     - 48.30, 35.81
   * - transistor_probe_error_mhz
     - +4.71
   * - transistor_close_error_mhz
     - -4.51
   * - transistor_probe_residual_ps
     - 1.90
   * - probe_cpu_s (both open-loop runs)
     - 1,639
   * - transistor_cpu_s (32,418 time points)
     - 1,138
   * - transistor_path_cpu_s
     - 2,993

The closed run started 4.5 MHz slow where the open-loop run had
corrected a 4.7 MHz fast ring, so its step began at 48.3 ps instead of
40 ps. VCTRL of the closed deck is not held during the rest period while the
enabled pump recovers from the uic kick, which is the likely cause, but
this was not measured.


6. Rerun with the late tail paths of the BBPD
---------------------------------------------

The short deck of the PFD and BBPD (bbpd_near bench) found that the BBPD
left EARLY part-way between the rails for the rest of REF high when DDIV
came within about 1 ps of its threshold (design note "BBPD decision near
the threshold"). With the late tail paths that mend it, the two-run bench
at ff_0v735_m40c (``signoff sim -j 1 signoff/atiwakeclock.toml loop
--corner ff_0v735_m40c``, the doubled-wire run stopped) ran the settling
run to its end and printed ``locked = 1``. The figures are from the
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_0v735_m40c
   * - settle_locked
     - 1
   * - settle_mean_offset_ps, settle_offset_pp_ps
     - -2.247, 3.234
   * - settle_settle_ns
     - 44.00
   * - settle_vco_count (570.4 expected)
     - 570
   * - settle_cpu_s (102,959 time points)
     - 1,557
   * - settle_model_error_pct
     - 5.31
   * - transistor_locked, transistor_right_signs (of 10)
     - 1, 10
   * - transistor_first_offset_ps, transistor_last_offset_ps
     - 48.30, 35.81
   * - transistor_probe_error_mhz, transistor_close_error_mhz
     - +4.71, -4.51
   * - model_error_pct
     - 41.69
   * - settle_path_cpu_s, transistor_path_cpu_s
     - 2,042, 2,328
   * - cpu_s, wall_s
     - 4,204, 2,654

The loop decks leave EARLY unconnected, so the BBPD reaches these runs
only through its loads and the solver. The step collapse of the earlier
run was not reproduced in a short deck with the BBPD as it was, and
stops of the same kind (2.5e-24 s, 40 ps after a REF edge with DDIV
within 1.5 ps) came and went in the short deck with small changes of the
BBPD. That the settling run now reaches its end is therefore not proof
that the cause is gone. The transistor run, which starts from its
initial conditions, gave the same figures as before to the printed
digits, and the model still differs from it by 41.69% because its start
is 4.5 MHz slow (section 5).

The operating point of the transistor deck still fails at this corner.
Its singular-matrix warnings name devices on the PFD's ``up_n``, the
BBPD's ``early_int_n`` (both held as initial conditions) and the DTC's
load devices Nc2 and Nc3, and no node of the DAC. The settling deck solved
by dynamic gmin stepping.
