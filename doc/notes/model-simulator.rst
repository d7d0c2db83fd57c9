Model bench run time and its simulator
======================================

1. Failure
----------

The clean-clone ``.ci/run`` of commit 3bbf9d8 did not end within 120
minutes. It was still in the spec check after 114 minutes, with the three
model bench runs at slow transistors and -40 C left and the faults after
them. The model bench took 4,147 to 4,596 s of CPU a run there, of which
the model step took 2,736 to 2,901 s, and the sign-off ran the bench nine
times (three corners, three crossings, the filter fault at three corners).

2. Cause
--------

The model step ran in Icarus Verilog 13, and 2,500 s of each run went to
the 56 spur cases over eight fractions: their records are 512 fraction
periods long, up to 130,560 REF cycles at M = 255, and vvp took about
0.6 ms of CPU a REF cycle. A perf profile of one such case put a third of
vvp's time in its own dynamic casts and the string compares behind them,
and a loop of one real product and sum took 1.6 us an iteration in the
same vvp. The record is not what can be cut: at N = 18 + 254/255, seed 4,
jitter 1 the spur read -49.51 dBc over 512 periods and -53.25 dBc over
128, so a shorter record reads the spur low.

3. Fix
------

The model step builds the model, the unchanged RTL and the model bench
with Verilator 5.046 (``--binary --timing``, atiwake/modelsim.py) and runs
the same cases. The logic bench and its reset test stay in Icarus.

In a scratch module Verilator took ``$realtime`` in a product as whole
time units: ``$realtime * 1e-9`` gave 1e-9 at 1.2345 ns, while a
difference or a quotient was exact. The first cold start under Verilator
therefore read the ring's phase and the phase error at whole nanoseconds,
and its trim ended in the fail state.
The model now reads time as ``$realtime / 1e9`` (and ``/ 1e3`` in us),
which both simulators give alike.

Verilator prints a failed ``$error`` as ``[time] %Error: ...`` and stops
at the first one; the runs pass ``+verilator+error+limit+1000000`` so
that every check is printed, and modelsim.assertion_lines finds both
forms (tests/test_modelsim.py).

4. Run
------

Model step on the parameter file of the CI run of commit 3bbf9d8 at
tt_0v70_25c (``python3 benches/model.py --params``, six workers): 149 s of
CPU and 51 s of wall time, against 2,872 s in that CI run. The cases
without jitter gave the same cold starts and the same spur to 0.001 dB
(spur_dbc -50.683 against -50.682, spur_fractions_dbc -47.064 against
-47.065). The ring's jitter is drawn at its integration steps, whose
count follows the order of events, so the seeded jitter takes another
draw sequence: the worst relock of the 18 cases read 0.710 us against
0.874 us in Icarus, and the jittered cold starts moved by up to 2 us
either way (cold_start_us, the worst of 89, 18.887 us in both).
