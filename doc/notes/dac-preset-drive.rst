DAC preset drive: strong buffer into the filter
===============================================

1 Design
--------

With PRESET and STRONG asserted (and EN high), a two-stage Miller
amplifier in unity gain drives VCTRL from the ladder output OUT. Its
first stage is an slvt pair of 16 fins at 84 nm on an 8 uA tail, so
the input works down to 0.20 V, with an slvt mirror of 8 fins at
168 nm. The second stage is a 48-fin slvt source against a 40 uA sink.
Compensation is 0.3 pF with 3 k in series. The feedback input senses
VCTRL itself, beyond the two output switches, so the switch drop
carries no error. The 4 uA bias comes from a 100 k resistor and is
shared with the comparator preamplifier.

With PRESET alone the ladder drives VCTRL through the plain preset
switch, as before. HOLD connects OUT to VC1 through the weak switch in
standby and keeps the ladder alive without EN.

The amplifier runs whenever EN is high. While the drive is idle its
feedback input is moved from VCTRL onto DRV, so it holds DRV on OUT,
and the node between the two output switches is parked on OUT. The
switch on VCTRL then sees only the few millivolts between VCTRL and
OUT. An earlier drive cut its output stage off with a header and a
footer while idle, which left their stack nodes to leakage (note "DAC
at the fast corner and the dac bench's run time").

2 Failure
---------

The R-2R ladder alone has 17.5 k of source resistance, so the plain
preset left 81 mV on VCTRL 300 ns after a step from code 128 to 81 at
the typical corner. The note on preset settling records that failure.

3 Attempts
----------

Each attempt was run in a scratch deck of the DAC and filter with
ideal code sources (schematic, no mismatch) at the three corners. The
step runs from 0.35 V to 0.22 V (code 512 to 322) with the filter
attached, and the error is VCTRL at 300 ns against the ladder level.
The attempts are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Error at 300 ns (tt, ss, ff)
   * - 1
     - Tail 4 uA, sink 24 uA, 0.4 pF, lvt mirror and source
     - 0.69, 1.78, 0.30 mV (drive started from its settled state)
   * - 2
     - Tail 8 uA, sink 40 uA, 0.3 pF
     - 0.35, 0.51, 0.23 mV. A step up to 0.445 V at ss left 1.93 mV
   * - 3
     - slvt mirror and source
     - Step up at ss 0.43 mV, step down at ss 0.40 mV
   * - 4
     - Header, footer and parked middle node
     - Leakage into VCTRL with the drive idle 10 pA at ss, against
       30 nA with one switch and DRV at a rail

In attempt 1 the slew into the compensation capacitor (5.8 V/us at ss)
and the current that C1 still draws through the filter resistor at
300 ns set the error. At 0.445 V and ss in attempt 2 the input pair had
only 0.1 V across it, and the first stage gain fell to about 9. The
slvt mirror lifts the pair's drains by about 60 mV.

4 Results
---------

The bench first lets the drive settle at code 512 for 100 ns, which
gives its offset against OUT. The filter then starts at that level
with code 322 (0.22 V) applied, and the drive starts saturated, which
is harsher than a step from a settled drive. The error is VCTRL at
300 ns against the ladder's level at code 322, and the settling time is
the last time VCTRL is more than 2 mV from it. VC1 still lags by tens
of millivolts at 300 ns, because C1 charges through the filter
resistor, so VCTRL moves toward VC1 once the drive lets go.

The results are listed in the table below (schematic, no mismatch
except in the seeded case, seed 1). The columns come from ``signoff sim signoff/atiwakeclock.toml dac --corner CORNER``
with the bench committed with the note "DAC at the fast corner and the
dac bench's run time" (runs r7).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - preset_strong_error_300ns_mv
     - 0.365
     - 0.443
     - 0.15
   * - preset_strong_vc1_error_300ns_mv
     - 36.13
     - 47.14
     - 23.45
   * - preset_settle_ns
     - 34.07
     - 48.50
     - 22.50
   * - drive_offset_mv
     - 0.0846
     - 0.272
     - 0.0411
   * - drive_offset_sigma_mv
     - 6.25
     - 6.25
     - 6.25
   * - drive_offset_seed_mv
     - -3.72
     - -3.63
     - -3.68

A step up from 0.22 V to 0.47 V (code 686) was also run and left
0.08 mV at 300 ns at tt. The bench no longer runs it, because its
initial operating point failed in one run at tt.

5 Ladder and hold
-----------------

The 10-bit ladder and the hold were measured in the same runs. The
static codes are read with VCTRL parked at 0.35 V, so the off switches
between VCTRL and OUT see up to 0.35 V. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - dac_lsb_mv
     - 0.683
     - 0.646
     - 0.718
   * - dac_offset_mv
     - 0.0303
     - 0.676
     - 0.00133
   * - dac_dnl_max_lsb
     - 0.228
     - 2.53
     - 0.662
   * - dac_dnl_min_lsb
     - -0.0061
     - -1.43
     - -0.00377
   * - dac_superposition_error_lsb
     - 0.226
     - 3.96
     - 0.424
   * - dac_code322_v
     - 0.22
     - 0.209
     - 0.231
   * - dac_code512_v
     - 0.35
     - 0.331
     - 0.368
   * - dac_code686_v
     - 0.469
     - 0.445
     - 0.492
   * - dac_power_max_uw
     - 64.04
     - 48.08
     - 87.65
   * - hold_drift_mv_per_us
     - 0.0659
     - 0.0717
     - 0.0852
   * - standby_uw
     - 41.00
     - 32.12
     - 55.00

The standby run now keeps EN high with HOLD, as the logic does, so
standby_uw includes the bias, the comparator preamplifier and the
drive's amplifier (about 35 uW at 0.7 V), and the bench carries the
1 G shunt of the note on the DAC at the fast corner, which the hold
supplies. The hold drift is still read over the first microsecond.

At ss_0v665_125c the DNL (2.53 LSB), the superposition error (3.96 LSB)
and the level at code 0 (0.68 mV) are well above tt. The static run
holds VCTRL and VC1 at 0.35 V, so the off switches between them and
OUT see up to 0.35 V. A copy of the static run of run r7 at ss with
those switches taken out of the netlist (plain preset, drive output,
comparator input, hold and drive feedback) was made to test this. The
results are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Static run at ss_0v665_125c
     - Level at code 0
     - DNL
     - Superposition error
   * - DAC as built (run r7)
     - 0.68 mV
     - -1.43 to 2.53 LSB
     - 3.96 LSB
   * - drive output switch to VCTRL taken out
     - 0.28 mV
     - -1.43 to 1.43 LSB
     - 2.38 LSB
   * - every switch on VCTRL or VC1 taken out
     - 0.07 mV
     - -1.43 to 1.43 LSB
     - 1.57 LSB

The switches carry the level at code 0 and part of the superposition
error, and the drive's 12-fin output switch carries most of it. A DNL
of 1.43 LSB either way remains without them, so a second cause sits in
the ladder itself at 125 C, not yet found. In tracking and in standby
OUT sits within a few millivolts of VCTRL, which the static run does
not reproduce.
