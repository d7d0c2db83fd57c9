BBPD bench run times
====================

1. Failure
----------

In the clean-clone CI run of commit 14d3546 the bbpd_lock bench took
1,507 s of wall time at tt_0v70_25c and ss_0v665_125c and the bbpd bench
230 to 290 s, beside seven other benches. CI as a whole ran about 87
minutes against its budget of 60.

2. Cause
--------

Both benches hold the step at its 1 ps limit from start to end, with
about two Newton iterations a time point, and the device models take
most of the time. The bbpd_lock deck simulated 247 ns: two pump runs of
65 ns, each averaging cycles 4 to 15, and eight threshold runs of
14.6 ns. One pump run of 65 ns at tt_0v70_25c took 362 s of CPU on its
own.

The net charge a cycle of that run (DDIV 10 ps late) is listed below.
After the first cycle it stays within 0.25 aC (0.1%) of its final
value. Cycle 7 is 0.6 aC low, which was not looked into.

=========  ==============
Cycle      Charge (aC)
=========  ==============
0          236.15
1          234.82
2          234.89
3          234.95
4 to 6     234.99 to 235.04
7          234.43
8 to 15    235.05 to 235.06
=========  ==============

3. Fix
------

The pump runs average cycles 1 and 2 and stop at 12.2 ns. The mean of
cycles 1 and 2 lies 0.14 aC (0.06%) below that of cycles 4 to 15, which
moves the lock point by about 0.003 ps. The first REF edge comes at
0.3 ns in place of 1 ns, and each decision is read 1 ns after its REF
edge in place of 1.5 ns, so a threshold run lasts 13.4 ns. The threshold
runs of both benches take a 2 ps step limit, the limit of the loop decks
through the same blocks and kit cells. The pump runs keep 1 ps, because
at 2 ps the charge a cycle came out 3.5% high (243.5 aC in cycles 8 to
15), and the decision-time run of the bbpd bench keeps 1 ps as well.

A threshold run of three edges was also tried, with the rising
threshold decided from the rest state of the operating point in place
of a first decision of 0. It put the rising threshold 0.16 ps higher
than the same deck with four edges at tt_0v70_25c and was not kept.

4. Run
------

The table below compares the figures of ``signoff sim
signoff/atiwakeclock.toml BENCH --corner tt_0v70_25c`` before (CI run,
same deck) and after the change (schematic).

==============================  =============  =============
Figure                          Before         After
==============================  =============  =============
bbpd_lock bbpd_threshold_ps     1.0547         1.1328
bbpd_lock bbpd_hysteresis_ps    0.1563         0.1563
bbpd_lock pump_lock_point_ps    -1.0229        -1.0242
bbpd_lock bbpd_offset_ps        2.0776         2.1570
bbpd_lock charge_early_fc       -0.19138       -0.19122
bbpd_lock charge_late_fc        0.234995       0.234857
bbpd_lock CPU time (s)          about 1,370    383
bbpd threshold_ps               0.9375         1.0000
bbpd hysteresis_ps              0.2500         0.3750
bbpd decision_ps                76.49          76.23
bbpd power_uw                   6.595          6.543
bbpd CPU time (s)                              106
==============================  =============  =============

In the bbpd bench the rising threshold moved up by one bisection step
(0.125 ps) with the 2 ps step limit, and the falling threshold stayed.
The decision time and power moved with it, because that run sits 1 ps
past each threshold. The bbpd bench was not rerun at 1 ps on its own,
so its CPU time before is known only from CI (230 to 290 s of wall
time beside other benches).

At tt_0v70_25c both bbpd_lock thresholds moved up by one bisection step
(0.078 ps), the resolution of the figure. At ss_0v665_125c the threshold
moved from 1.45 to 1.33 ps and the hysteresis from 0.16 to 0.08 ps, and
at ff_0v735_m40c the threshold from 0.98 ps (an older run) to 1.05 ps.
The pump lock point moved by 0.006 ps at most. The threshold moves came
with the 2 ps step limit and the earlier first edge together, and the two
were not run apart. Threshold runs at 1 ps would take an estimated
740 s of CPU at tt_0v70_25c.

The CPU time before is the pump run above, twice, and eight threshold
runs of 14.6 ns at the same 5.6 s a nanosecond. After the change the
bbpd_lock bench passed at each corner, three times in a row at
ff_0v735_m40c, and took 467 s of CPU at ss_0v665_125c and 420 to 486 s
at ff_0v735_m40c with the same number of time points as at tt_0v70_25c.
