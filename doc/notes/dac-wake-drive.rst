DAC at a wake: drive start and VC1 hold
=======================================

1 Design
--------

Through standby the logic keeps EN and HOLD high. The hold's one-fin
transmission gate connects VC1 to the ladder output OUT, so VC1 sits on
the main capacitor C1 at the standby level of the held code. At a wake
the logic raises PRESET and STRONG, which closes the strong drive's
output switches (DRIVE = EN PRESET STRONG) onto VCTRL, and lowers HOLD
two REF cycles (8 ns) later. HOLD therefore opens only once the drive
holds VCTRL. The drive's amplifier already runs whenever EN is high
(design note "Strong preset drive at enable"), so neither stage starts
at the edge.

VC1 sees the hold switch in series with the ladder's 17.5 k (times
rfactor). The model used to hold VC1 through the ladder's source
resistance alone, read through the plain preset switch, and put VC1 on
the DAC level with no offset. It now takes the hold's own resistance
and standby level from a run of the hold case in the parameter step of
the model bench.

2 Drive start case
------------------

The dac bench starts at code 512 in standby, with VCTRL and VC1 on the
filter at the standby levels that its hold case found (section 3).
DRIVE rises at 1 ns and HOLD falls at 9 ns, both through kit buffers,
and the run goes on to 51 ns at a 5 ps step limit. The figures of the
case are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - drive_dip_mv
     - largest excursion of VCTRL from 1 to 21 ns beyond both its level
       at 0.95 ns and its level at 21 ns (row dac_drive_start, at most
       0.5 mV)
   * - drive_start_shift_mv, drive_start_vc1_mv
     - VCTRL and VC1 at 21 ns less each one at 0.95 ns
   * - drive_move_vctrl_mv, drive_move_vc1_mv
     - largest move of VCTRL and of VC1 from 1 to 51 ns against each
       one at 0.95 ns
   * - drive_move_50ns_mv
     - the larger of the two moves (row dac_drive_dip, at most 2 mV)

The move includes the drive's own offset and the gap between the
standby level and OUT, which the dip leaves out. The logic takes the
drive's measured offset out of the preset code, which the bench does
not do. The architecture holds VC1 within 1 mV through standby,
because an 8-bit step of 2.7 mV alone gave a relock of 1.0 to 1.2 us
at ss. The row allows the first 50 ns twice that budget on either
node, still below the 8-bit step (2 mV is 7.8 to 9.4 MHz at the 3.9 to
4.7 GHz/V of the bands in use).

3 Hold case
-----------

The bench holds code 512 with EN and HOLD high and forces VCTRL
through 100 ohm 1 mV below and then 1 mV above the static level of the
code, 1 us each. The force's current reaches the hold through the
filter resistor, and the leaks of the two nodes hardly change over
2 mV, so the hold's resistance is the change of VC1 over the change of
that current. The standby levels of VC1 and VCTRL are where the
current would be zero. A third run opens HOLD, forces VCTRL at its
standby level with VC1 started at its own, and reads the current that
the two nodes draw there, which the hold supplies in standby. The
figures of the case are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - hold_resistance_kohm
     - source resistance that VC1 sees through the hold switch and the
       ladder
   * - hold_level_mv
     - standby level of VC1 less the level of code 512 in the static
       sweep
   * - hold_leak_na
     - current that VC1 and VCTRL draw at their standby levels with
       HOLD open
   * - hold_drift_mv_per_us
     - change of VC1 from 0.1 to 1.1 us, started at the standby levels
       with the force let go (signed)
   * - standby_uw
     - DAC supply power in that run, EN high

Every node of the bench carries the 1 G shunt of its options (design
note "DAC at the fast corner and the dac bench's run time"). At VC1
and VCTRL the shunts draw about 0.35 nA each, which hold_leak_na
includes. They change the resistance by less than 0.01%. A copy of the
hold case at tt_0v70_25c with -1 G on VC1 and on VCTRL to cancel them
gave the same resistance and a leak 0.70 nA lower, but its operating
points converged only by source stepping after gmin stepping failed.
The bench therefore keeps the shunts.

The first version of the case forced VC1 itself through a second source.
Its resistance came out 0.4% below that of the VCTRL force at
tt_0v70_25c, 1.9% below at ss_0v665_125c and equal at ff_0v735_m40c
(25.60, 31.85 and 20.26 k). That source changed the netlist of every
run, and one step of the seeded comparator bisection at tt_0v70_25c then
failed its operating point ("timestep too small" at the kit buffer on
V0), although the same run had converged before. The bench now forces
VCTRL through its existing source, so its netlist is that of the earlier
bench, and every later run sees the same parameters as before.

The earlier hold_drift_mv_per_us (0.0659 mV/us at tt_0v70_25c, runs r7)
started VC1 at the static level and read its absolute change over the
first microsecond. That was the pull of the hold onto its standby
level, with a time constant of about 0.6 us, and not a drift. From the
standby levels the change left is 5 to 8 uV/us. A scratch run of the
case at tt_0v70_25c that went on for 3 us settled 10 uV from the
fitted level, so this is the pull left by the fit's error, not a leak.
The hold figures read the DAC with VC1 on its hold switch, so they
describe the switch and the ladder together, not the ladder alone.

4 Model's hold
--------------

The parameter step of the model bench runs the hold case in its own
deck (run dac_standby, ``params.hold_deck``): the DAC and the filter
with the pump and bias off on VCTRL, the code and modes from kit tie
cells, and HIGHER loaded by a kit inverter. The pump is there because
its standby leakage loads VCTRL in the analog top. VC1 is forced
through 100 ohm 1 mV either side of the model's level at mid code for
100 ns each, and ``params.hold_fit`` takes the resistance from a line
through the two points. The force is then let go. The standby
operating point gives VC1's standby level, and a run from it over
100 ms, the longest standby of the model's relock cases, gives the
drift. That run takes steps of at most 1 ms, because nothing in the
deck switches. The keys are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Key
     - Definition
   * - dac_hold_ohm
     - change of VC1 over the change of its current between the two
       forced points
   * - dac_hold_offset_v
     - VC1 at the standby operating point less the model's level at
       mid code (dac_offset_v + code dac_lsb_v)
   * - leak_vc1_v_per_s
     - change of VC1 in 100 ms from the standby operating point,
       divided by 100 ms (signed)

In the model the hold drives VC1 through ``dac_hold_ohm`` toward the
code's level plus ``dac_hold_offset_v``, with the drift on top. The
plain preset drive and the bound of the strong drive's fit keep
``dac_source_ohm``. The offset is taken at mid code and applied at
every code.

The parameter files model/params/CORNER.txt were written again by
``ATIWAKE_MODEL=params ATIWAKE_MODEL_WORKERS=1 signoff sim
signoff/atiwakeclock.toml model --corner CORNER`` on commit a26da12, the
three corners side by side, and copied as the Makefile's model-params target copies them.
The parameter step now takes its number of parallel block runs from
ATIWAKE_MODEL_WORKERS as the model step does (default 4), so that the
three corners fit three cores. Against the files before, only the hold's
keys changed: dac_hold_ohm and dac_hold_offset_v are new, and
leak_vc1_v_per_s moved. Every other line, the ring, DTC and pump tables
included, is the same. The hold's keys are listed in the table below
(schematic).

.. list-table::
   :header-rows: 1

   * - Key
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - dac_source_ohm (unchanged)
     - 19.53 k
     - 23.10 k
     - 16.20 k
   * - dac_hold_ohm
     - 25.60 k
     - 31.83 k
     - 20.25 k
   * - dac_hold_offset_v
     - -81.4 uV
     - -183.3 uV
     - +188.7 uV
   * - standby level by the forced points, against the model's level
     - -89.6 uV
     - -193.1 uV
     - +181.6 uV
   * - leak_vc1_v_per_s by a 1 us slope, before
     - +0.0124 V/s
     - +0.0099 V/s
     - -0.0077 V/s
   * - leak_vc1_v_per_s by a 1 us slope, after
     - +0.0099 V/s
     - -0.0084 V/s
     - -0.0135 V/s
   * - CPU of the parameter step
     - 1,249 s
     - 1,501 s
     - 1,294 s

The hold switch adds about 8.1 k at tt_0v70_25c, 11.7 k at
ss_0v665_125c and 5.4 k at ff_0v735_m40c to the ladder's 17.5 k times
rfactor. dac_source_ohm counts the plain preset switch of about 2 k
instead, so the hold's resistance is 25 to 38% above it. The offset at
ff_0v735_m40c is positive because the model's level, from code 0 and
the slope of a line through six codes, sits 0.35 mV below the dac
bench's static level of code 512 there, and not because the leak
changes sign.

The drift used to be the least-squares slope of VC1 from 0.1 to 1.1 us
of the same run. It changed sign at ss_0v665_125c with no change to the
circuit but the force's source in the deck. Over that window it was a
change of about 10 nV, which is solver noise and not a leak, and the
relock cases multiplied it by up to 1e5 through standby_scale, into
about 1 mV over 100 ms.

In standby the deck is time-invariant, so its operating point is a DC
equilibrium. A run from it can only move through something that the
operating point does not settle, or through the solver. The drift is
therefore taken as the change of VC1 over the whole 100 ms that the
model applies, and ``params.standby_drift`` gives it with its
resolution. The resolution is the spread of VC1 about the straight line
from the first point of the run to the last, and never finer than the
last of the nine digits that wrdata writes (1 nV at 0.35 V). A drift
counts as resolved only when it exceeds that resolution. The bench
prints both, and the parameter file's notes repeat them.

The Newton tolerance at VC1 (reltol 1e-3 of 0.35 V plus vntol 10 uV,
0.36 mV in all) does not limit the run. Scratch copies of run
dac_standby at tt_0v70_25c, with only the last run changed or a
current added on VC1, gave the following results.

- With reltol 1e-6, vntol 1 nV and abstol 1e-14 A, VC1 stayed within
  -2 to +47 nV of its operating point over 100 ms, as with the bench's
  options (-11 to +46 nV), and the operating point moved by 6 nV. With
  reltol 1e-8 the operating point did not converge.
- Gear integration gave -6 to +29 nV, and steps of at most 100 us gave
  -11 to +46 nV at twice the CPU.
- A current into VC1 that ramps from 0 to 39.06 pA over the 100 ms
  should move VC1 by +1.000 uV through the 25.60 k of the hold, and
  VC1 moved +1.006 uV. A ramp to -7.81 pA (-0.200 uV) moved it
  -0.204 uV.

The run therefore resolves a few tens of nanovolts over 100 ms, and the
tolerances do not set that limit.

The parameter files were written again by ``ATIWAKE_MODEL=params
ATIWAKE_MODEL_WORKERS=1 signoff sim signoff/atiwakeclock.toml model
--corner CORNER`` on commit fb9c724, with the three corners side by side,
and copied as the Makefile's model-params target copies them. The
drift at each corner is listed in the table below (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - change of VC1 in 100 ms
     - -2.0 nV
     - +14.0 nV
     - -11.0 nV
   * - spread about the line (resolution)
     - 61.0 nV
     - 60.0 nV
     - 34.1 nV
   * - leak_vc1_v_per_s
     - -2.0e-8 V/s
     - +1.4e-7 V/s
     - -1.1e-7 V/s
   * - resolution of leak_vc1_v_per_s
     - 6.1e-7 V/s
     - 6.0e-7 V/s
     - 3.4e-7 V/s
   * - leak_vc1_v_per_s by a 1 us slope, before
     - +0.0099 V/s
     - -0.0084 V/s
     - -0.0135 V/s
   * - CPU of run dac_standby
     - 2.2 s
     - 1.9 s
     - 2.4 s
   * - CPU of the parameter step (parameter_cpu_s)
     - 488 s
     - 605 s
     - 513 s

No drift is resolved at any corner. The relock cases now carry 2 to
14 nV into a wake after 100 ms of standby, and the resolution bounds
that at 61 nV, against the 1 mV within which the architecture holds VC1
(section 2). The run costs about 2 s of CPU a corner, less than the
1.1 us run at 2 ns steps that it replaces.

Of the other keys, only those of runs with the pump moved beyond their
last digits, since the pump's schematic changed after the files before
(design note "Pump start after standby"). pump_lock_offset_s and
bbpd_offset_s moved by 0.003 ps at tt_0v70_25c and by less at the other
corners, and the pump tables, bleed_step_a and bias_start_s by at most
2e-5 of their values. dac_hold_ohm and dac_hold_offset_v moved by less
than 0.01%. The ring and DTC tables are unchanged.

The model step on the new files (``python3 benches/model.py --params
model/params/CORNER.txt --out DIR``, ATIWAKE_MODEL_WORKERS=1, the three
corners side by side) gave the figures in the table below (model, with
the parameters of the schematic runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - relock_us (at most 1.0)
     - 1.122
     - 0.730
     - 0.742
   * - relock_phase_ps (at most 10)
     - 6.86
     - 7.84
     - 6.43
   * - model_cpu_s
     - 1,168 s
     - 1,223 s
     - 1,127 s

At tt_0v70_25c the worst wake is the one after 100 ms of standby at
seed 2 with the jitter at its estimate. The same step at tt_0v70_25c on
the files before read 0.950 us, and on the new file with the earlier
leak_vc1_v_per_s (+0.0099 V/s) put back it read 1.114 us in the same
wake. The rise above 1.0 us therefore follows the pump's keys and not
the drift, which moved that wake by 8 ns. The relock spread is the one
that the relock line of the pending list describes.

5 Results
---------

The dac bench results are listed in the table below (schematic, no
mismatch except in the seeded case, seed 1). Each column comes from
``signoff sim signoff/atiwakeclock.toml dac --corner CORNER`` on the
bench of commit 57eb658, whose later changes touch only comments, with
the three corners side by side. Every row of the bench is met at every
corner, every figure is printed, and no run failed. cpu_s is the
bench's own figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - drive_dip_mv (at most 0.5)
     - 0.049
     - 0.0373
     - 0.0654
   * - drive_start_shift_mv
     - 0.329
     - 0.502
     - 0.242
   * - drive_start_vc1_mv
     - 0.0134
     - 0.0163
     - 0.0138
   * - drive_move_vctrl_mv
     - 0.330
     - 0.529
     - 0.248
   * - drive_move_vc1_mv
     - 0.0424
     - 0.0556
     - 0.0408
   * - drive_move_50ns_mv (at most 2)
     - 0.330
     - 0.529
     - 0.248
   * - hold_resistance_kohm
     - 25.71
     - 32.45
     - 20.26
   * - hold_level_mv
     - -0.105
     - +0.111
     - -0.124
   * - hold_leak_na
     - 6.21
     - 5.71
     - 6.61
   * - hold_drift_mv_per_us
     - 0.0067
     - 0.0079
     - 0.0050
   * - standby_uw
     - 41.0
     - 32.1
     - 55.0
   * - drive_offset_mv
     - 0.0846
     - 0.272
     - 0.0411
   * - cmp_offset_seed_mv (bisection)
     - -4.125
     - -4.875
     - -4.125
   * - cmp_offset_zero_mv (ZERO search)
     - -4.44
     - -4.85
     - -3.95
   * - cmp_zero_code_offset (0 to 127)
     - 70
     - 71
     - 69
   * - cmp_zero_error_lsb
     - 0.462
     - 0.0447
     - 0.249
   * - cmp_zero_search_ok
     - 1
     - 1
     - 1
   * - cpu_s
     - 706
     - 773
     - 759

Most of the move is VCTRL going from its standby level up to the
drive's level at code 512 (drive_start_shift_mv), which differ by the
drive's offset and by the drops of the leak across the hold and the
filter resistor. VC1, released at
9 ns, follows VCTRL through the filter resistor by 0.04 to 0.06 mV
within 50 ns. The dip, the throw beyond both levels, stays at 0.04 to
0.07 mV with HOLD falling 8 ns after the drive closes. The earlier
order, with HOLD falling on the same edge, gave 0.050, 0.038 and
0.127 mV (runs r7). At ss_0v665_125c hold_level_mv is positive because
the sweep's static level of code 512 reads 0.3 mV below that of a run
of the code alone. The cause was not looked for, and the ladder's
levels at ss_0v665_125c are open already (dac_leak_ss on the pending
list).

The comparator offset that the logic's search finds with ZERO lies
within half an LSB of the seeded bisection at every corner, and the
search ends inside its range (codes 69 to 71 of 0 to 127).

The model step on the new parameter files
(``python3 benches/model.py --params model/params/CORNER.txt --out
DIR``, ATIWAKE_MODEL_WORKERS=1) gave the relock figures in the table
below (model, with the parameters of the schematic runs). The figures
before are those of the committed files before this change.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - relock_us, before (at most 1.0)
     - 1.026
     - 0.834
     - 0.858
   * - relock_us, now
     - 0.954
     - 0.902
     - 0.862
   * - relock_phase_ps, before (at most 10)
     - 6.62
     - 9.84
     - 6.57
   * - relock_phase_ps, now
     - 6.77
     - 7.72
     - 7.41
   * - CPU of the model step (model_cpu_s)
     - 373 s
     - 356 s
     - 310 s

Bandwidth, phase margin, cold start and spur came out as before at every
corner, since the hold acts only in standby. The worst relock case at
tt_0v70_25c moved. Seed 1 with the jitter at twice its estimate took
1.026 us before and 0.782 us now, and seed 2 at its estimate, now the
worst, took 0.954 us. The relock cases with jitter move by tens of
nanoseconds between runs whose parameters differ slightly, so the drop
below 1.0 us is not a margin that the hold fit alone explains. At
ss_0v665_125c the worst case rose from 0.834 to 0.902 us. Its cause
was not separated from the same spread.

These runs were made before the sequencer kept HOLD two REF cycles into
the wake's drive. With both changes the model step on the committed
parameter files gave 0.986, 0.902 and 0.882 us at tt_0v70_25c,
ss_0v665_125c and ff_0v735_m40c (worst at tt: seed 4 with the jitter at
its estimate), and the sign-off run of the clean-clone CI on commit
9c2418e printed the same figures.

6 Open
------

1. No wake has been run on transistors, so the drive start and the
   hold are checked only in the dac bench and in the model.
2. The bench and the parameter step force different nodes (VCTRL and
   VC1), which gave resistances up to 1.9% apart at ss_0v665_125c.
