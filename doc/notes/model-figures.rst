Model figures over N, seeds and jitter
======================================

1. Design
---------

The model step of ``benches/model.py`` judges each model row over a set of
runs, not one. A row's figure holds only when it holds at N = 16.25 to
19.2, for seeds 1 to 5, and with the ring and REF jitter at 0, 1 and 2
times its estimate (``+jitter=`` of the model bench, ``jitter_scale`` of
the model top). Every run starts from reset, so each one also gives a cold
start. The runs go side by side, four at a time
(``ATIWAKE_MODEL_WORKERS``), each in a work folder of its own, from one
compiled model.

The runs of one corner are listed below.

========  =================  ======  ============  ====================================
Scenario  N                  Seeds   Jitter scale  Length
========  =================  ======  ============  ====================================
locked    18.4               1       1             1 ms after LOCK
spur      18 + 1/64          1 to 5  1             200 us after LOCK, 512-period record
spur      18 + 1/64          1       0 and 2       512-period record
relock    18.4               1 to 5  1             six standby cases
relock    18.4               1       0 and 2       six standby cases
relock    16.25              2       2             six standby cases
relock    19.2               3       0             six standby cases
cold      16.25, 18.4, 19.2  1 to 5  1             to LOCK (those not run above)
cold      16.25, 18.4, 19.2  1       0 and 2       to LOCK (those not run above)
========  =================  ======  ============  ====================================

Each relock case runs a second time in the wake_state scenario, with the
pump started from the wake bench's start state of the corner (design note
"Relock from the wake start state"). Relock runs cost about four cold
starts, so they cover each axis rather than the whole cross product. Every cold start of every run counts for the
cold start row, the spur runs' at N = 18 + 1/64 included.

2. Figures
----------

The bench prints one line a case (scenario, N, seed, jitter scale, figure
and CPU seconds) and then each row's figure from its worst case. A case
that does not lock, or that stops for any other reason, withholds the
figure of every row it belongs to, and the bench says which case did. A
run that fails other than by not locking also makes the bench exit
non-zero after its rows.

The rows and their figures are listed below.

=====================  ==========================================================
Figure                 Worst case of
=====================  ==========================================================
bandwidth_mhz          the loop equations at the lock point (band, VCTRL, pump
                       code) of every cold start at N = 16.25, 18.4 and 19.2,
                       with Kv from ``params.kv_at``; the one furthest outside
                       the row's range or nearest its edge, and each N printed
phase_margin_deg       the same lock points, smallest
cold_start_us          every run, longest
relock_us              relock and wake_state runs, longest
relock_phase_ps        relock and wake_state runs, largest size (the signed value
                       beside it)
spur_dbc               spur runs, largest line
retests_per_ms         retests over the locked time at N = 18.4
losses_per_ms          falls of LOCK over the same time
retests_per_ms_spur    the same over the five 200 us spans at N = 18 + 1/64
losses_per_ms_spur     the same
=====================  ==========================================================

The spur is read from the output phase folded over 512 periods of the
fraction (design note "Real-number model", section 6), with the floor
beside each line. A spur case whose phase leaves N cycles a REF cycle by
more than 0.5 cycles, or whose LOCK is low at its end, withholds the row
(design note "Loss of lock in the spur record"). retests and losses are
printed figures and gate nothing yet.

3. Run time
-----------

The model step runs alone on a parameter file with::

    python3 benches/model.py --params model/params/tt_0v70_25c.txt --out build/model_step

and prints ``model_cpu_s``, the CPU seconds of all its runs. A first set
with a 1 ms locked run at both N (37 runs at tt_0v70_25c, 31 at
ss_0v665_125c, two at a time on a machine loaded to about 11 of its 8
cores) took 625 s at tt and 730 s at ss, against a budget of about 600 s a
corner. The runs cost 0.17 to 0.21 s of CPU a microsecond of locked model
time, so the two 1 ms runs alone took 426 s at ss. The locked time at
N = 18 + 1/64 is therefore taken from the five spur runs, which go on to
200 us after LOCK, rather than from a run of its own.

The CPU and wall time of the model step in its present form (31 runs, two
at a time, same machine load) are listed below.

==============  ==========  ==========
Corner          CPU, s      Wall, s
==============  ==========  ==========
tt_0v70_25c     552         318
ss_0v665_125c   621         432
ff_0v735_m40c   487         279
==============  ==========  ==========

The 1 ms locked run at N = 18.4 takes 171 to 226 s of these and sets the
step's shortest wall time at four runs at a time.
