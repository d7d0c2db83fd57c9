Drive start after reset
=======================

1 Failure
---------

At every start from reset the sequencer raised DAC_EN, PRESET and STRONG
on one REF edge. A short deck of the DAC and the loop filter at
tt_0v70_25c showed what that does to VCTRL. It held code 535 on kit
tie cells, started VCTRL and VC1 at 0.3637 V by initial condition with
the DAC off at the operating point, and raised PRESET and STRONG from
ideal sources at several delays after EN (schematic, no mismatch). The results are
listed in the table below.

.. list-table::
   :header-rows: 1

   * - EN ahead of PRESET and STRONG
     - VCTRL after the drive starts
     - VC1 after the drive starts
   * - 4 ns
     - down to 0.161 V
     - down to 0.3509 V
   * - 8 ns
     - down to 0.184 V
     - down to 0.3534 V
   * - 12 ns
     - down to 0.212 V
     - down to 0.3560 V
   * - 40 ns
     - 0.3636 to 0.3659 V
     - 0.36369 to 0.36410 V
   * - 60 ns
     - 0.3636 to 0.3659 V
     - 0.36368 to 0.36411 V

The DAC level of the code is 0.3657 V, so with 40 ns or more VCTRL only
moves from its start to that level.

2 Cause
-------

While EN is low the drive's bias, tail and sink are off and its output
DRV is parked at VSS. When EN rises the bias takes about 10 ns to start,
and DRV then slews up to the ladder level OUT, which it reaches about
35 to 40 ns after EN at tt_0v70_25c. Output switches that close before
then connect VCTRL to a DRV far below OUT, and the filter's C2 and C1
discharge into it. The drive start from standby does not have this
problem, because EN stays high through standby and DRV is already
settled on OUT (design note "Strong preset drive at enable").

3 Fix
-----

The sequencer now holds PRESET and STRONG low for DRIVE_START_CYCLES
after DAC_EN rises at a start from reset. The value is 16 REF cycles,
or 64 ns at 250 MHz. The wait runs inside the bias start, which keeps
its length of BIAS_CYCLES (50 REF cycles). The logic bench judges the
wait on every start from reset (check drive_start_wait).

4 Bench case
------------

The dac bench's drive start after reset holds code 512 with the DAC off
at the operating point, HOLD low, and VCTRL and VC1 on the filter at
the static level of the code. EN rises at 1 ns, and PRESET and STRONG
rise at 65 ns, all three through kit buffers, and the run ends at 95 ns.
The figures of the case are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - reset_drive_throw_mv
     - largest excursion of VCTRL from 65 to 95 ns beyond both its
       level at 64.95 ns and its level at 95 ns (row
       dac_reset_drive_start, at most 0.5 mV)
   * - reset_drive_vc1_mv
     - largest move of VC1 from 65 to 95 ns against its level at
       64.95 ns
   * - reset_drv_settle_ns
     - time from EN crossing half the supply to the last time before
       64.95 ns that DRV is more than 5 mV from OUT

The throw has the form of drive_dip_mv for the start from standby, so
the drive's own offset and the gap between the static level and the
drive's level are left out. The settling time is read only before the
edge, because closing the output switches pulls OUT for a fraction of
a nanosecond. If DRV is still more than 5 mV from OUT at 64.95 ns, the
bench prints an error line in place of the figure, so the run fails.

The case runs at a 5 ps step limit like the other runs with kit-buffer
edges. At 10 ps a scratch copy of the case stopped with "timestep too
small" at the kit buffer on V0 at ff_0v735_m40c, 45 ps after the
PRESET edge, while tt_0v70_25c and ss_0v665_125c ran through.

5 Results
---------

The figures of the case are listed in the table below (schematic, no
mismatch). Each column comes from ``signoff sim
signoff/atiwakeclock.toml dac --corner CORNER`` on the bench of commit
233d383, with the three corners side by side. The row is met at every
corner and no run failed. The bench's 38 other figures came out the
same as in the runs recorded in the design note "DAC at a wake: drive
start and VC1 hold", section 5. cpu_s is the bench's own figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - reset_drive_throw_mv (at most 0.5)
     - 0.0492
     - 0.0374
     - 0.0758
   * - reset_drive_vc1_mv
     - 0.0157
     - 0.034
     - 0.0087
   * - reset_drv_settle_ns
     - 34.9
     - 49.3
     - 23.4
   * - cpu_s of the whole bench
     - 874
     - 957
     - 913
   * - cpu_s before the case
     - 706
     - 773
     - 759

The case adds 154 to 184 s of CPU a corner.

6 Margin of the wait
--------------------

Scratch copies of the case with a shorter wait between EN and PRESET
and STRONG were run at ss_0v665_125c, where DRV settles last, and one
at tt_0v70_25c to check that the case sees the failure. Each copy is the case
alone in the deck that signoff writes for the dac bench, with the
static level of code 512 from the bench's run, and moves the edge and
every window of the case by the same amount (schematic, no mismatch). The results are
listed in the table below, with the bench's own runs at 64 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wait
     - reset_drive_throw_mv
     - reset_drive_vc1_mv
     - reset_drv_settle_ns
   * - tt_0v70_25c
     - 12 ns (3 cycles)
     - 148.9 (VCTRL down to 0.2008 V)
     - 7.50
     - not settled
   * - tt_0v70_25c
     - 64 ns (16 cycles, bench)
     - 0.0492
     - 0.0157
     - 34.9
   * - ss_0v665_125c
     - 40 ns (10 cycles)
     - 10.09
     - 0.420
     - not settled
   * - ss_0v665_125c
     - 48 ns (12 cycles)
     - 2.44
     - 0.093
     - not settled
   * - ss_0v665_125c
     - 52 ns (13 cycles)
     - 1.08
     - 0.038
     - 49.3
   * - ss_0v665_125c
     - 56 ns (14 cycles)
     - 0.394
     - 0.012
     - 49.3
   * - ss_0v665_125c
     - 60 ns (15 cycles)
     - 0.0746
     - 0.026
     - 49.3
   * - ss_0v665_125c
     - 64 ns (16 cycles, bench)
     - 0.0374
     - 0.034
     - 49.3

Note that DRV within 5 mV of OUT does not mean that the start is clean.
At 52 ns DRV had been within 5 mV for 2.7 ns and VCTRL was still thrown
by 1.08 mV, so the wait is judged by the throw and not by the settling
time. At ss_0v665_125c 14 cycles is the least whole number that
meets the row, with almost none of the 0.5 mV to spare, and 15 cycles
leaves a throw of 0.075 mV. The 16 cycles of the sequencer are two
cycles past the least that meets the row at ss, where the throw is
about a thirteenth of the limit. tt_0v70_25c and ff_0v735_m40c were
not run with a shorter wait, but DRV settles there 14 and 26 ns sooner
than at ss.
