Relock from the wake start state
================================

1. Design
---------

The relock rows of the model bench (``relock_us`` and ``relock_phase_ps``)
are judged over two sets of cases. The first set is the model's own wake
(scenario ``relock``), in which standby, the DAC hold, the drive and
comparator offsets and the ring's restart phase are all the model's. In the
second set (scenario ``wake_state``) the model's wake runs as before, but at
the pump's start the state is replaced by the one that the wake bench
measured on transistors at the same corner. The transistor run is the
reference for what standby and the wake leave behind, so the file's state
is applied even where the model's own wake reaches the pump's start with a
different phase or different filter levels.

The state comes from ``model/params/wake_CORNER.txt``, written by the wake
bench and read by ``atiwake/wakestate.py``. The bench takes the corner from
``SIGNOFF_CORNER``, or from the parameter file's ``corner`` line when the
model step runs on its own. The file is read before the first block run,
and a missing file, a missing, repeated, unknown or unparsed key, a value
that is not a finite number, a corner line for another corner, a VCO period
that is not positive or an offset of more than half a REF period stops the
bench with a non-zero exit. The parameter step alone (``ATIWAKE_MODEL=params``,
``make model-params``) needs no state file.

2. Start state in the model
---------------------------

Three of the file's keys enter the model, as plusargs of the model bench.

======================  =====================  ==========================================
Key                     Plusarg                Use in the model
======================  =====================  ==========================================
vctrl_error_mv          ``+vctrl_error_mv``    added to the model's own VCTRL before standby
vc1_error_mv            ``+vc1_error_mv``      added to the model's own VC1 before standby
pump_start_offset_ps    ``+start_offset_ps``   DDIV less REF of the first DDIV edge after
                                               CP_EN rises
======================  =====================  ==========================================

The other keys are printed beside the figures and are not used. The errors
are added to the model's own levels rather than to the file's, because the
model locks at its own VCTRL (0.3637 V at tt_0v70_25c on the committed
parameter file), and the file's levels would carry the difference between
the model's ring table and the transistor loop into the start error.

Each wake of the scenario proceeds as follows:

1. While SLEEP is high, VCTRL and VC1 are averaged over each REF cycle (eight
   samples of the filter's exact state) until the REF edge on which the
   sequencer enters standby, which gives the levels before standby.
2. After the wake the logic runs its preset and phase walk unchanged. On
   the REF edge on which the sequencer leaves the walk, CP_EN is known to
   rise on the next edge.
3. 1.6 ns before that next edge is due, the time of the coming DDIV edge is
   predicted from the divider's count, the ring's phase and frequency, the
   MMD delay and the DTC code, which is settled once the DIV edge before has
   ended. Every later REF edge is then moved (``ref_shift_s``) so that the
   DDIV edge lands ``start_offset_ps`` after it.
4. On the rise of CP_EN the filter is set to the levels before standby plus
   the given errors (``lpf.set_state``).
5. For a negative offset that DDIV edge comes before CP_EN, so the first
   DDIV edge after CP_EN is the next one, and step 3 is repeated for it.

The offset that was reached is read from the REF and DDIV edges and printed
as ``case_start_offset_ps``, with the model's own offset, its own VCTRL and
VC1 errors and its levels before standby. The phase record is not used for
this, because it folds with the REF period, which the shift changes for one
cycle. Without jitter the placement is exact to 0.01 ps for a positive
offset, and to 0.2 ps for a negative one after a 5 mV VCTRL step, where
VCTRL moves during the cycle before the placed edge. With jitter the REF
edge's own draw and the ring's over the last 4 ns sit on top of the placed
offset, about 1.5 ps rms at twice the estimates. The bench therefore
withholds the relock rows when a wake starts more than 8 ps from the
file's offset, or when the model echoes another state than the one given.

The REF generator of the model top schedules each edge on the fall of the
one before, 2 ns ahead. At N = 16.25 the DIV edge before stays high for
8 VCO periods, about 2 ns, so the DTC code of the coming edge is not always
settled by then. The scenario therefore sets the model's ``ref_ahead_s`` to
1.5 ns, and the edges are then scheduled 0.5 ns after the fall. The edges
are the same (one jitter draw an edge from the same stream), and the other
scenarios and the logic bench keep the default, so a phase step made on a
falling REF edge still moves the edge after next. A relock run at seed 1
and N = 18.4 printed the same figures and ended at the same time with the
model top of this change as before it.

3. Cases
--------

Every relock case (N, seed and jitter scale) runs again from the state,
with two wakes a case, after 10 us of standby and at ring restart phases of
0 and 0.5. Standby of 1 ms and 100 ms is left out of this set, because the
state at the pump's start replaces what standby leaves, and the two wakes
still differ in the phase walk and the logic's state. A case costs about
half of an own relock case. The bench prints the figures of each set and
their worst over both, as listed below.

==================================  ===============================================
Figure                              Worst of
==================================  ===============================================
relock_us                           both sets, longest
relock_phase_ps                     both sets, largest size
relock_phase_signed_ps              the case of relock_phase_ps, signed
relock_own_us, relock_phase_own_ps  the nine own cases
relock_wake_state_us                the nine wake_state cases
relock_phase_wake_state_ps          the nine wake_state cases
relock_cases                        number of cases of both sets (18)
model_wake_state_cpu_s              CPU seconds of the wake_state cases
==================================  ===============================================

A case without a figure in either set withholds the combined rows and
that set's rows.

4. Trial runs
-------------

The model step of commit 0a340f6 was run alone at tt_0v70_25c on the
committed parameter file with ``ATIWAKE_MODEL_WORKERS=2``, on a machine
shared with other runs, with two trial state files written by hand in
``/tmp`` (not from the wake bench), as follows::

    python3 benches/model.py --params model/params/tt_0v70_25c.txt \
        --out /tmp/relock/trial_zero/run --wake-state /tmp/relock/trial_zero/wake_tt_0v70_25c.txt
    python3 benches/model.py --params model/params/tt_0v70_25c.txt \
        --out /tmp/relock/trial_error/run --wake-state /tmp/relock/trial_error/wake_tt_0v70_25c.txt

The figures of both runs are listed below (model, on the parameter file of
the schematic block runs).

====================================  ===============  =====================
Figure                                No errors, 0 ps  +2 mV VCTRL,
                                                       -0.5 mV VC1, +50 ps
====================================  ===============  =====================
relock_own_us                         1.026            1.026
relock_phase_own_ps                   6.615            6.615
relock_wake_state_us                  0.598            0.694
relock_phase_wake_state_ps            3.762            4.967
relock_us                             1.026            1.026
relock_phase_ps                       6.615            6.615
placed offset, range (ps)             -0.85 to +1.25   +49.15 to +51.38
model_wake_state_cpu_s                29               35
model_cpu_s                           360              330
====================================  ===============  =====================

The own set is the same in both runs, and its worst case (N = 18.4,
seed 1, jitter at twice the estimate) is the one of the pending row. In the
wake_state set the slowest case took 0.598 us with no errors (seed 1,
jitter at twice the estimate) and 0.694 us with the errors (seed 4, jitter
at the estimate). The nine cases add 29 to 35 s of CPU to the model step,
8 to 11% of it. An earlier version of the change, which scheduled the REF
edges 1.5 ns ahead in every scenario, printed the same figures in both
runs.

The model's own state at the pump's start, printed by the same runs
(18 wakes a run), differs from the trial states. Its start offsets spanned
-119.5 to +87.7 ps, its VCTRL errors -0.42 to +1.11 mV and its VC1 errors
-0.41 to +0.74 mV. In scratch runs of the scenario alone at N = 18.4,
seed 1 and no jitter, the own VC1 error and offsets of that seed's two
wakes (0.6 mV, -21 and +88 ps) took 0.71 to 0.88 us, near the own case's
0.70 and 0.79 us, against 0.58 us with no error. 5 mV on VC1 took 1.11 to
1.13 us, and 5 mV on VCTRL alone 0.58 us.

5. Tests
--------

``tests/test_wake_state.py`` reads a good file and fails on each missing
key, garbled values, a wrong corner line and a missing file.
``tests/test_model_bench.py`` and ``tests/test_model_cases.py`` cover the
corner of a run on its own, the read ahead of the block runs, the exit on a
missing file, the case set and the rows in both orders and over both sets.
``tests/test_model_wake_state.py`` runs the scenario in Icarus at
N = 18.4, seed 1 and no jitter (about 16 s of CPU). It checks each placed
offset (+20 and -20 ps) within 0.5 ps, the levels before standby within
2 mV of the lock point, a zero state no slower than the own wake of the
same standby and restart phase, 5 mV on VC1 slower than the zero state by
at least 0.2 us, and 5 mV on VCTRL within one lock test (0.128 us) of the
zero state.

The 0.2 us follows from the filter. The 120 fC that 5 mV leaves on C1 must
flow out through R, a mean pump current of 5 mV / R = 0.5 uA, or about
160 ps of pulse a cycle at the 12.6 uA of pump code 0. That falls with
R C1 = 240 ns and is within the lock test's 8 ps window only after
ln(160 / 8) R C1 = 0.72 us of pump, while the zero state locks 0.58 us after
the wake. A VCTRL error alone shares onto C1 within about 11 ns and leaves
5 mV C2 / (C1 + C2) = 0.24 mV on both nodes.

6. Runs from the wake bench's states
------------------------------------

The wake bench ran at every corner with the logic of commit 0edd857
(``signoff sim signoff/atiwakeclock.toml wake --corner C``, schematic), and
its state files are committed as ``model/params/wake_CORNER.txt``. The
nine wake_state cases of each corner were then run on their own on those
files, with the model step's case list and the committed parameter files.

==============  ===============  =================  ======================
Corner          Relock (us)      Mean phase (ps)    State: VCTRL, VC1 (mV),
                                                    DDIV at the pump (ps)
==============  ===============  =================  ======================
tt_0v70_25c     0.482 to 0.558   within 3.64        -0.160, +0.047, +3.0
ss_0v665_125c   0.498 to 0.598   within 3.96        -0.420, -0.239, +5.5
ff_0v735_m40c   0.482 to 0.526   within 4.44        -0.352, -0.174, +10.1
==============  ===============  =================  ======================

Every case started from its state (no start miss). The transistor wakes
reach the pump's start closer to lock than the model's own wakes, whose
nine cases took up to 0.918, 0.914 and 0.762 us in the model step of the
same logic, so the own set still sets the relock rows.

