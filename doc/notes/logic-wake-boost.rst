Raised pump current at wake
===========================

1. Failure
----------

A raised pump current for the first 0.2 us of a wake was to win back the
relock margin that a smaller lock-test dither costs. The sequencer
raises the pump nine steps on its 8% scale (about twice the current,
the high range at the same code when the loop runs in the low range)
for the first ``WAKE_BOOST_CYCLES`` after the pump starts, and returns
to the calibrated code before the lock test. The first version ran the
raised current for 50 cycles ahead of the 25 cycles of settling, so the
first lock test came 0.2 us later. The wake of the directed loop bench
(``rtl_loop_tb`` case 0) went from 0.52 to 0.72 us, and the shortest of
the six relock cases of the model at ss_0v665_125c (seed 1, dither of 7
codes) went from 0.51 to 0.71 us.

With the raised current inside the settling time, the model's relock
scenario (N = 18.4, six standby cases a seed, seeds 1 to 5, the lock
test's dither at 5 codes in place of 7 to stand for the smaller dither)
gained nothing, as listed below.

=================  ===============  =============  ============  ==============
Corner             Raised, settle   Worst relock   Mean relock   Worst phase at
                   (REF cycles)     (us)           (us)          lock (ps)
=================  ===============  =============  ============  ==============
tt_0v70_25c        0, 25            1.038          0.836         7.34
tt_0v70_25c        25, 25           1.090          0.837         7.34
tt_0v70_25c        50, 50           1.094          0.839         7.58
ss_0v665_125c      0, 25            0.918          0.659         8.39
ss_0v665_125c      25, 25           0.930          0.658         8.23
ss_0v665_125c      50, 50           0.922          0.682         9.35
ff_0v735_m40c      0, 25            0.858          0.704         5.64
ff_0v735_m40c      25, 25           0.886          0.685         6.83
ff_0v735_m40c      50, 50           0.878          0.731         4.73
=================  ===============  =============  ============  ==============

While the current is raised, the loop equations give 54.6 to 57.0
degrees of phase margin at tt_0v70_25c, 48.3 to 53.3 at ss_0v665_125c
and 57.8 to 58.4 at ff_0v735_m40c (N = 16.25 to 19.2, at the codes of
the design note "Pump low range in the logic"), against 59.5 to 63.2 at
the calibrated code.

2. Cause
--------

The slow part of a relock is not the first pull of the phase. In the
worst tt case (seed 2, 10 us of standby) the phase error fell from
113 ps to zero within 70 ns, swung to -54 ps and then decayed with a
time constant near R C1 (240 ns), so the lock test passed 0.77 us after
the pump started. That swing is the charge that the start error leaves
on C1. A current k times larger pulls the phase in k times faster, so
it leaves the same charge, and C1 returns it through R at the same rate
once the current is back at its code.

3. Fix
------

The raised current stays in the logic with ``WAKE_BOOST_CYCLES`` = 0, so
the product is unchanged, and the logic bench checks it in a build with
25 cycles (group ``boost``). The relock margin has to come from a smaller
charge on C1, either through a smaller start error at the pump start
(the phase walk leaves up to one VCO period) or through a filter whose
zero moves up while the current is raised (R switched down as the
current goes up, which keeps the damping). Neither is in place.

4. Run
------

The model bench (``model/model_bench.sv``, relock scenario) compiled
with the RTL of this change and a ``defparam`` of ``WAKE_BOOST_CYCLES``,
``WAKE_LOCK_CYCLES`` and ``DITHER_CODE``, on the stand-in parameter
files of the design note "Pump low range in the logic", seeds 1 to 5.
The phase record of the worst case came from a copy of the bench that
printed the phase error at every DDIV edge of the wake.
