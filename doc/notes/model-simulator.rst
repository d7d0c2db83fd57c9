Model bench run time and its simulator
======================================

1. Failure
----------

The clean-clone ``.ci/run`` of commit 3bbf9d8 did not end within 120
minutes: after 114 it was still in the spec check. The model bench took
4,147 to 4,596 s of CPU a run there, 2,736 to 2,901 s of it in the model
step, and the sign-off ran it nine times (three corners, three crossings,
the filter fault at three corners).

2. Cause
--------

The model step ran in Icarus Verilog 13, and 2,500 s of each run went to
the 56 spur cases over eight fractions, whose records of 512 fraction
periods reach 130,560 REF cycles at M = 255, at about 0.6 ms of vvp CPU a
REF cycle. A perf profile of one case put a third of vvp's time in its own
dynamic casts and the string compares behind them. A shorter record was
tried and left out: at N = 18 + 254/255, seed 4, jitter 1 the spur read
-49.51 dBc over 512 periods and -53.25 dBc over 128, so it reads low.

3. Fix
------

The model step builds the model, the unchanged RTL and the model bench
with Verilator 5.046 (``--binary --timing``, atiwake/modelsim.py); the
logic bench and the reset test stay in Icarus. Verilator takes
``$realtime`` in a product as whole time units (``$realtime * 1e-9`` gave
1e-9 at 1.2345 ns in a scratch module), so the first cold start read the
ring's phase at whole nanoseconds and its trim ended in the fail state;
the model now reads time as ``$realtime / 1e9``. Verilator prints a
failed ``$error`` as ``[time] %Error: ...`` and stops at the first, so the
runs pass ``+verilator+error+limit+1000000`` and modelsim.assertion_lines
finds both simulators' forms. The filter fault is caught by
bandwidth_ss_cold, one model run, instead of phase_margin at three.

4. Run
------

Model step at tt on the parameter file of that CI run: 149 s of CPU
against 2,872 s. Cases without jitter agree (spur_dbc -50.683 against
-50.682 dBc, cold_start_us 18.887 us in both). The ring's jitter is drawn
at its integration steps, whose count follows the order of events, so the
jittered cases draw another sequence: the worst relock of 18 read 0.710
us against 0.874 us. With C2 at 12 pF bandwidth_ss_cold read 2.53 MHz.
The clean-clone ``.ci/run`` of commit c1603ae took 87 minutes on 8 cores
(seven model bench runs of 1,079 to 1,722 s of CPU, spec check 4,450 s,
faults 388 s) and ended SIGNOFF OPEN with both faults caught.
