DTC step bench run time
=======================

1. Failure
----------

In the clean-clone CI run of commit 14d3546 the dtc_step bench took 1,100
to 1,190 s of wall time at each corner, beside seven other benches. CI
as a whole ran about 87 minutes against its budget of 60.

2. Cause
--------

The bench runs 11 DIV cycles of 3.3 ns in one transient. The kit flops,
buffers and the DTC need about two Newton iterations a time point, and
the time step stayed at its 1 ps limit from start to end, through the
edges as well (34,664 time points for 34.5 ns). Nearly all of the time
goes to evaluating the device models, so the run time follows the
number of time points. A scratch copy of the deck cut at 3.9 ns took
83.2 s of CPU at 1 ps and 45.4 s at 2 ps. A 10 uV voltage tolerance
(``vntol=1e-5``) saved no iterations.

3. Fix
------

The step limit is 2 ps, the limit that the loop decks use through the
same kit cells, and the run stops at 33.6 ns, 0.4 ns after the last DIV
edge, where it ran to 34.5 ns. The stimulus, the codes and the
measurements are unchanged.

4. Run
------

The table below compares the figures of ``signoff sim
signoff/atiwakeclock.toml dtc_step --corner CORNER`` before (CI run,
same deck) and after the change (schematic).

==================  =======  =======  =======  =======  =======  =======
Figure              tt       tt       ss       ss       ff       ff
                    before   after    before   after    before   after
==================  =======  =======  =======  =======  =======  =======
step_error_max_lsb  0.0572   0.0527   0.4431   0.4668   0.0201   0.0153
step_161_40_lsb     0.0140   0.0164   0.1273   0.1293   0.0060   0.0084
step_0_255_lsb      0.0572   0.0527   0.4431   0.4668   0.0201   0.0153
step_255_0_lsb      0.0253   0.0243   0.3044   0.3032   0.0105   0.0083
step_lsb_ps         1.3855   1.3858   1.6808   1.6812   1.1766   1.1766
CPU time (s)                 333               299               284
==================  =======  =======  =======  =======  =======  =======

The edge delays moved by 0.09 ps at most. The worst step error at
ss_0v665_125c rose by 0.024 LSB (0.04 ps), because the first edge at
code 255 moved 0.04 ps further from the second. It stays below the
0.5 LSB of the row. The CPU time before, estimated from the cut scratch
deck at the same time points a nanosecond, is about 735 s at
tt_0v70_25c.
