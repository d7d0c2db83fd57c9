Lock test dither in picoseconds
===============================

1. Failure
----------

The model bench's relock scenario (committed parameter files, N = 18.4,
seed 1) read a mean phase error at lock detect of 10.95 ps at
tt_0v70_25c and 12.49 ps at ss_0v665_125c against the specification's
10 ps, and 6.71 ps at ff_0v735_m40c.

2. Cause
--------

The lock test dithered the DTC by a fixed 7 codes. The DTC's LSB is
1.41 ps at tt, 1.71 ps at ss and 1.20 ps at ff in the model, so the
dither was 9.9, 12.0 and 8.4 ps. A window test passes once the mean error
sits inside the dither, and a loop that is still settling from the wake
passes it at about the dither's size, so the figures followed the
dither corner by corner.

3. Fix
------

The dither is now sized from the gain that the LMS holds. One code is
Tref 256 / (M N gain), so 6 ps takes

    D = round(6 ps M N gain / (256 Tref))

codes, with M N = M NINT + K. ``rtl/lms.sv`` forms the product in two
registered steps, rounds it and holds it within 1 to 7 codes. The
pedestal stays a fixed 7 codes, so a change of D is never a phase step
of the loop. The sign still comes from the 15-bit LFSR, independent of
the residue. In the model this gives 4 codes at tt (5.7 ps) and 5 at ff
(6.0 ps). At ss the ideal is 3.5 codes, so the dither takes 3 or 4 codes
(5.1 or 6.9 ps) with the gain that the LMS holds.

A smaller dither makes the test wait longer for the slow tail of the
wake (the charge that the first error leaves on C1 leaks out through the
filter zero with a time constant near R C1, 240 ns). To win that time
back, the phase walk at wake now ends within half a VCO period instead
of a whole one (note "Wake start error of the divider"), using one
probe edge with half a VCO period of extra DTC delay while the pump is
still off, and the held DAC code is a mean of the fine tracking codes
(note "Held DAC code from a single decision"). A raised pump current
after wake would not help here,
because the loop is overdamped (damping about 1.2 at tt) and its slow
pole moves towards 1 / (R C1) as the current grows.

4. Results
----------

The worst figures of five seeds are listed below for each corner, N and
setting of the model's jitter (an estimate from the noise budget). Each
relock run holds six wakes (standby of 10 us, 1 ms and 100 ms, each at
two restart phases of the ring).

==============  ============  ======  ==========  ===========  ===========
Corner          N             Jitter  Relock      Relock       Cold start
                                      (us)        phase (ps)   (us)
==============  ============  ======  ==========  ===========  ===========
tt_0v70_25c     18.4          off     0.866       6.10         15.54
tt_0v70_25c     18.4          on      1.126       6.96         14.26
tt_0v70_25c     18 + 1/64     off     0.958       5.72         13.74
tt_0v70_25c     18 + 1/64     on      0.914       6.82         15.79
ss_0v665_125c   18.4          off     0.850       7.01         15.28
ss_0v665_125c   18.4          on      0.878       8.65         15.79
ss_0v665_125c   18 + 1/64     off     0.930       6.88         16.30
ss_0v665_125c   18 + 1/64     on      0.926       6.91         16.06
ff_0v735_m40c   18.4          off     0.714       7.11         12.97
ff_0v735_m40c   18.4          on      0.786       6.68         14.00
ff_0v735_m40c   18 + 1/64     off     0.826       6.50         13.23
ff_0v735_m40c   18 + 1/64     on      0.838       5.21         14.51
==============  ============  ======  ==========  ===========  ===========

Over the 360 wakes the relock took 0.66 us on average and 1.126 us at
most, and that one wake (tt_0v70_25c, N = 18.4, jitter on, seed 3,
10 us of standby, restart phase 0.5) is the only one above the
specification's 1 us. With single trim steps, no mean DAC code and no
probe edge, the same sweep had six wakes above 1 us (1.006 to 1.130 us)
and a worst phase of 7.32 ps. The phase is taken, as in the model bench,
over the 32 REF cycles before LOCK rises, which hold the dither.
At seed 1, N = 18.4 and jitter on (the model bench's own case) the relock
took 0.746, 0.718 and 0.666 us with mean phases of -6.97, 8.66 and
6.62 ps at tt, ss and ff. All are model figures on the committed
parameter files.

5. Run
------

``atiwake.modelsim.run`` with the relock and cold scenarios at the three
corners, N = 18.4 and 18 + 1/64, seeds 1 to 5, with the model's jitter
on and off, 120 runs a version of the RTL (about 500 s of CPU a sweep).
The table is from the RTL of commit 0854d61, and the RTL of commit
083ef50 gave the same figures.
