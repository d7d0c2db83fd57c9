Ring bench run time
===================

1. Failure
----------

In the clean-clone CI run of commit 14d3546 the ring bench took 820 to
935 s of wall time at each corner, beside seven other benches, against
a share of about 8 minutes. CI as a whole ran about 87 minutes against
its budget of 60.

2. Cause
--------

The bench runs 47 transients one after another: 16 tuning runs of 7.4 to
3.9 ns at a 2 ps step limit and 31 quadrature runs (nominal and 30
seeds) of 1.85 ns at 1 ps. The step stays at its limit throughout, so
the run time follows the simulated time. The CI timestamps give about
22 s a tuning run and 16 s a quadrature run at tt_0v70_25c, of which
about 1 s is the start of ngspice.

The stored CI waveforms were measured again with shorter windows. Each
tuning level needs its 0.25 ns of settling: measured from 0.15 ns after
the step, the frequencies moved by up to 0.36%. The quadrature runs need
their 0.45 ns of start-up: from 0.35 ns, single seeds moved by up to
0.17 deg. Five periods in place of six moved single seeds by at most
0.010 deg and the three-sigma figure by +0.003, -0.003 and -0.001 deg
at tt, ss and ff.

3. Fix
------

The quadrature runs measure five periods (1.64 ns a run in place of
1.85 ns). Five is a whole number of periods, so the power average over
the window is not biased. Nothing else changed. The step limits stay at
2 ps (about 70 steps a cycle at 7 GHz) and 1 ps (208 steps a cycle at
4.8 GHz), and every seed keeps its own run.

4. Run
------

The table below gives ``signoff sim signoff/atiwakeclock.toml ring
--corner tt_0v70_25c`` before (CI run) and after the change (schematic).

=======================  ==========  ==========
Figure                   Before      After
=======================  ==========  ==========
f_min_ghz                2.7191      2.7191
f_max_ghz                7.0873      7.0873
band_overlap_pct         180.14      180.14
quad_error_3sigma_deg    2.4027      2.4063
kv_max_ghz_per_v         3.9104      3.9104
power_mw                 1.6802      1.6813
CPU time (s)                         913
=======================  ==========  ==========

The tuning figures are unchanged. The three-sigma quadrature error rose
by 0.0036 deg, as the stored waveforms predicted, and the power by
0.07%. The run took 913 s of CPU and 939 s of wall time on its own, so
the bench stays well above its share of about 8 minutes. Below that
share the windows or the step limits would have to be cut further than
the settling above allows.
