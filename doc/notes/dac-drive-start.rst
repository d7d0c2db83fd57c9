Strong preset drive at enable
=============================

1. Failure
----------

In the loop bench's open-loop probe at tt_0v70_25c, with PRESET, HOLD and
STRONG high and EN rising at 0.2 ns, VCTRL fell from the preset 0.364 V to
0.163 V within 11 ns and came back to 0.36 V only after about 30 ns
(`signoff sim signoff/atiwakeclock.toml loop --corner tt_0v70_25c`, probe
run, before the change below). The probe reported a VCTRL drift of
93.7 mV and the closed run started 115 ps off.

2. Cause
--------

The drive's output switches close as soon as EN, PRESET and STRONG are
high, while its two-stage amplifier is still starting from the off state,
so the unsettled output stage pulls VCTRL down.

3. Fix
------

The drive's amplifier now runs whenever EN is high, and while the drive
is idle its feedback input is moved onto its own output DRV, so DRV is
settled on OUT before the output switches close (note "DAC at the fast
corner and the dac bench's run time", section 7). At the moment PRESET
and STRONG rise, the feedback input moves to VCTRL, which already sits
within the drive's offset of OUT, so neither stage has to start.

A short deck of the DAC and filter with ideal code and mode sources at
code 512 showed the change (schematic, no mismatch). It started in
standby (EN and HOLD high) with VCTRL and VC1 at the DAC level, and at
1 ns HOLD fell as PRESET and STRONG rose. The largest fall of VCTRL
below its start within 60 ns is listed in the table below.

.. list-table::
   :header-rows: 1

   * - Drive
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - Before the change (10 ps step)
     - 12.6 mV
     - not run
     - not run
   * - Running with EN (2 ps step)
     - 0.056 mV
     - 0.75 mV
     - 0.06 mV

At ss_0v665_125c the 0.75 mV is the drive moving VCTRL by its own
offset, with no throw at the edge. The drive's output stage pulls OUT
by up to 18 mV for about 0.2 ns as the switches change, and VCTRL by
less than 0.1 mV.

4. Figure
---------

The dac bench measures the start in its drive start case (drive_dip_mv,
project row dac_drive_start). The bench starts in standby as above, with
the code and modes through kit buffers, and raises PRESET and STRONG as
HOLD falls at 1 ns. The dip is the largest excursion of VCTRL beyond
both its level before the edge and its level 20 ns after it, so the
drive's own offset, which the logic corrects through the drive offset
measurement, is left out. drive_start_shift_mv gives that move, and
drive_start_vc1_mv the move of VC1.

The architecture's budgets (section 5) hold VC1 within 1 mV through
standby, because an 8-bit step alone (2.7 mV) gave a relock of 1.0 to
1.2 us at ss. The row allows half of that, 0.5 mV, to the drive's
start. At the Kv of the bands in use, which the ring bench reads as
3.91 GHz/V at tt_0v70_25c and 4.72 GHz/V at ff_0v735_m40c, 0.5 mV is
2.0 to 2.4 MHz.

The bench results of that order, with HOLD falling on the edge of
PRESET and STRONG, are listed in the table below (schematic, no
mismatch), each column from ``signoff sim signoff/atiwakeclock.toml
dac --corner CORNER`` (runs r7). The bench now lets HOLD fall 8 ns
after DRIVE rises, as the logic does at a wake, and starts from the
standby levels of its hold case. The design note "DAC at a wake: drive
start and VC1 hold" gives the figures of that order.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - drive_dip_mv
     - 0.0496
     - 0.0379
     - 0.127
   * - drive_start_shift_mv
     - 0.177
     - 0.581
     - 0.0733
   * - drive_start_vc1_mv
     - 0.0075
     - 0.021
     - 0.0023

The loop decks still preset VCTRL through the plain ladder switch with
STRONG low. They can now use the strong drive, which has not been run
in a loop deck.
