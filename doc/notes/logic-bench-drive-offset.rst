Logic bench: drive offset measured before C1 settles
====================================================

1 Failure
---------

Every cold start of the logic bench from a discharged filter ended in the
fail state with the calibration failure bit set, about 0.8 us after RST_N.
In the run at the typical corner the comparator offset measured -1 code,
and the preset drive offset measured -63 codes, the end of its range, which
the logic takes as a failed measurement. The model's own drive offset in
that run was -1.4 codes.

2 Cause
-------

The sequencer preset VCTRL to mid-code with the strong drive for 50 REF
cycles (0.2 us), measured the comparator offset with the drive off, drove
again for 25 cycles, and then measured the drive offset with VCTRL left
floating. The strong drive holds VCTRL, but C1 charges through the 10 k
filter resistor (240 ns at the typical corner, 317 ns at the slow corner
with rfactor and cfactor of 1.15). After about 0.3 us of drive VC1 has
reached only about 0.27 V of 0.35 V, and once the drive lets go VCTRL
falls to the shared level of C1 and C2 within a few tens of nanoseconds.
The comparator then sees VCTRL 80 mV below the preset level and the
successive approximation runs to its end.

A cold start that began from a filter left charged by an earlier case
passed, but its drive offset was still wrong by 13 to 18 codes, since VC1
was a few millivolts off its final level. The bench therefore discharges
the filter at the start of every case.

3 Fix
-----

The drive must hold VCTRL until VC1 is within half a DAC step (0.34 mV) of
the preset level before the drive offset is measured. From 0 V that takes
about 6.9 time constants of R C1, which is 1.7 us at the typical corner and
2.2 us at the slow corner. A copy of the RTL with the bias start stretched
to 600 REF cycles (2.4 us) locked every cold start of the logic bench within
14.9 to 18.0 us at the typical corner, and read offsets of -1 and -1 codes
against the model's -0.5 and -1.4.

The sequencer now measures the drive offset right after the upper count of
the gain measurement, for which the strong drive has held VCTRL for several
microseconds, and a start with the band forced first drives for 550 REF
cycles (2.2 us). With the RTL in the tree the cold starts of the logic bench
lock in 12.70 to 13.73 us at the typical corner.

4 Run
-----

``python3 benches/logic.py`` with parameter files made from the datasheet
figures, on the RTL before and after the change, and the same bench on a
copy of the earlier RTL with the longer bias start.
