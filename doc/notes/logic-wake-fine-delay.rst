Fine delay at wake
==================

1. Failure
----------

After the weighted LMS landed, the sign-off model bench at tt_0v70_25c
read relock_us = 1.002 us against the specification's 1 us (fifth wake
of N = 18.4, seed 2: 100 ms of standby, restart phase 0). The nine relock
cases on this tree's own tt parameter file spread their 54 wakes from
0.466 to 1.002 us, and small changes of the logic or the parameters had
moved single wakes by up to 0.2 us before.

2. Cause
--------

The phase walk left the error at the pump's start anywhere within half a
VCO period (-102 to +115 ps over the five seeds). A trace of the worst
wake (leak_vc1_v_per_s set to 0, where that wake took 1.122 us) started
the pump 99.6 ps late. The loop pulled the phase to zero in 84 ns and
raised VC1 by 0.47 mV, to 0.66 mV above its final level, which then
drained through the filter zero, holding the mean phase 5 to 14 ps early from 0.3 to 0.7 us.
The lock test failed until 1.12 us. Setting the drift to 0 therefore did
not help. In a copy of the model bench (not the product), which moved
the ring's phase at the pump's start so that the error was within half of
1/8, 1/5 or 1/4 of a period, the worst of five seeds at N = 18.4 came to
0.678, 0.658 and 0.718 us.

3. Fix
------

``phase_walk`` follows its whole-period steps with a successive
approximation of what is left, in jumps of a fine phase that the
accumulator now carries, 4 bits below its count of 1/M periods. A jump
moves every later DDIV edge, and the carries that it causes (-1 to 2)
go into P of that cycle, so the DTC code stays within one period. A
jump that would take P below 0 waits for a cycle with a carry. Each trial
bit stays unless DDIV turns late with it, four trials cover every M
(from the largest power of two below one period down to the first bit
of at least a sixteenth), and half the last bit is added at the end. The old half-period DTC probe
edge is gone. The first read of the decision four DIV cycles after a jump
was checked against the phase in a traced run.

4. Run
------

The nine relock cases of the model bench (``benches/model.py``
RELOCK_CASES, six wakes each) on the parameter files that the parameter
step wrote in this change's runs, first with the drift figure of its old
1 us window (17.1, -4.5 and -4.0 mV/s) and then with its new 100 ms
window, in which no drift is resolved (design note "DAC at a wake: drive
start and VC1 hold"). The logic before the fix was that of commit
092b3dc.

===============  ==============  ==============  ==============  ==============
Corner           Before, 1 us    After, 1 us     Before, 100 ms  After, 100 ms
===============  ==============  ==============  ==============  ==============
tt_0v70_25c      1.002 us        1.002 us        1.122 us        0.702 us
ss_0v665_125c    not run         0.702 us        not run         0.702 us
ff_0v735_m40c    not run         0.790 us        not run         0.790 us
===============  ==============  ==============  ==============  ==============

With the fix and the old drift figure, the slow wakes at tt_0v70_25c were
those after 100 ms of standby, where 17.1 mV/s moved VC1 by 1.7 mV. The
shortest wake rose from 0.466 to 0.51 us, the time of the trials. The
logic bench (``python3 benches/logic.py``) printed failures = 0, and the
accumulator bench (``tests/test_accumulator.py``) checks the jumps at
both latencies.

5. Drift of the ring during the trials
--------------------------------------

While the trials run, VCTRL is held by the preset drive, whose level is
off the lock level by the DAC's step and the drive's offset, so the ring
drifts. On transistors (design note "Wake bench", section 6) DDIV moved
about 3 ps a REF cycle later, and the error at the pump's start was 45
and 50 ps at tt_0v70_25c and ss_0v665_125c. The logic bench, whose
comparator and drive offsets come from seed 1, now prints the error and
the drift of every wake (``case wake_start``). Of its 28 wakes, 27
drifted by at most 1.9 ps a REF cycle and started the pump -94.7 to
-1.2 ps from REF, and the one with a ring moved in standby drifted by
156 ps a cycle and started at +156 ps. With the parameter files measured on the
bias of design note "Bias headroom at the low supply and -40 °C", the 27
wakes drifted by at most 4.7 ps a REF cycle and started the pump -81.9
to -1.6 ps from REF. A trial read on the edge that it
first moves is right for that edge, but the drift over the next trial
can carry the error beyond what the smaller bits can reach.

A search that moves at every decision in the direction of the latest
sign and halves its step only when the sign turns follows the drift.
In a trace of the logic bench's standby cases its errors were -31 to
-57 ps where the approximation's were -35 to -97 ps, but on the nine
relock cases of the model, with the parameter files of the 100 ms drift
window, it took 0.898, 0.818 and 0.986 us at tt_0v70_25c, ss_0v665_125c
and ff_0v735_m40c, against 0.702, 0.702 and 0.790 us with the
approximation, because it spends more trials. It was not kept. A wake
that leads the drift, measured over the walk's first edges, is not built
(signoff/pending: wake_start_error).

Wakes at long fraction periods were run apart from the sign-off (model
step relock scenario, committed parameter files, seeds 1 and 2). They
took at most 0.830 us at tt_0v70_25c and 0.990 us at ff_0v735_m40c, the
slowest at N = 16 + 1/255, where P = 0 between carries makes a trial
that moves DDIV earlier wait for a carry that comes once in 255 DIV
cycles, so the walk ends short. At slow transistors and -40 °C the same
wakes at N = 16 + 1/255, with the model and logic of this tree, fail
the relock row: over 1 us at 0.665 and 0.70 V, and a mean phase over
10 ps at lock detect at 0.735 V (model step relock scenario, seeds 1 to
5 at the jitter estimate and seed 1 at 0 and 2 times, parameter files
of the parameter step at ss_0v665_125c with -40 °C). No fix is built
(signoff/pending: relock_fractions).
