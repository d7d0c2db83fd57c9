Model agreement with the loop runs
==================================

1. Design
---------

The model is checked against the transistor loop by running its step
scenario from the transistor run's own state and comparing the phase error
of the two, one sample a REF cycle. The state is taken at the first closed
REF edge, after the run's open-loop cycles have measured the ring and the
DTC. model_error_pct is the largest difference of the two records over all
cycles, as a percentage of the 40 ps phase step, and its limit is 20 %.
The same comparison against the settling run is printed under that run's
name. Both records give the REF to DDIV offset with DDIV late positive, as
the loop bench measures it.

model_error_pct follows the loop's gain only weakly. A Kv 30% off moves
the ten-cycle correction by about 6 ps, 15% of the step. The first closed
cycles are therefore also compared, as the figures below. The frequency of
a cycle is N / (T_REF + d), where d is the change of the offset over that
REF cycle, so a Kv 30% off moves it by about 30% of the run's own change
(unit test ``test_kv_error_shows_in_the_first_cycles``).

===================================  ====================================================
Figure                               Definition
===================================  ====================================================
model_first_phase_error_ps           largest difference of the offsets, model less run,
                                     over samples 0 to 4
model_first_freq_error_mhz           largest difference of the VCO frequency, model less
                                     run, over the four cycles between those samples
settle_model_first_phase_error_ps    the same against the settling run
settle_model_first_freq_error_mhz    the same against the settling run
===================================  ====================================================

The figures are sizes. The bench log gives each worst with its sign and
cycle, and the frequencies of both records cycle by cycle.

The model runs without jitter (seed 1), with the logic's registers forced
to the run's band, pump code, bleed trim and DTC gain. It is closed and
locked, and waits until its phase error is steady. Then the filter is set
to the run's VCTRL and VC1, the ring is moved to the run's frequency, and
REF is moved so that the next DDIV edge lags it by the run's first offset.
The model then prints as many samples as the run holds.

2. Start state
--------------

``atiwake.agreement.compare(params_path, state, offsets, workdir, name)``
takes the corner's parameter file and the run's offsets (s, one a REF cycle
from the first closed edge, at least five). The start state is a dict with
the keys below, and every key must be present.

=================  ======  ======================================================
Key                Unit    Value from the run
=================  ======  ======================================================
``vctrl``          V       VCTRL a quarter REF period before the first closed
                           REF edge, where the filter charges are sampled
``vc1``            V       VC1 at the same time
``band``                   band code
``pump_code``              pump code
``trim``                   bleed trim code (64 is no bleed)
``dtc_gain``               DTC gain of the closed run, after the slope correction
``start``          s       first offset of the run
``ring_error_hz``  Hz      ring frequency less N F_REF (VCO side) from the
                           open-loop cycles
``ring_vctrl``     V       mean VCTRL of those open-loop cycles
=================  ======  ======================================================

For the transistor run ``ring_error_hz`` is the probe's ``1 / period -
F_REF`` times N, and ``ring_vctrl`` the probe's mean VCTRL. For the
settling run the oscillator follows its fit exactly, so ``ring_error_hz``
is the fit at the start VCTRL less N F_REF, with ``ring_vctrl`` equal to
``vctrl``.

The function returns ``error_pct``, ``worst_cycle``, the model's offsets
``model_offsets`` (s), the model's start frequency ``start_hz`` and the
comparison of the first cycles ``first`` (from ``first_cycles``). It
raises ``AgreementError`` on a missing, unknown or out-of-range key, on
fewer than five offsets, on an offset that is not finite or reaches half a
REF period, when the model run fails, and when the model prints a
different number of cycles.

3. Step scenario
----------------

The inputs of the step scenario are listed below. Those not given keep
their defaults, and without ``ring_error_hz`` the ring follows its own
table.

==================  =====================================================
Plusarg             Meaning
==================  =====================================================
``vctrl``, ``vc1``  filter state set at the step (V)
``band``            forced band
``pump_code``       forced pump code
``trim``            forced bleed trim
``dtc_gain``        forced DTC gain
``start_ps``        REF to DDIV offset of the first sample (ps)
``cycles``          samples printed, one a REF cycle
``ring_error_hz``   measured ring frequency less N F_REF (Hz)
``ring_vctrl``      VCTRL of that measurement, the start VCTRL by default
==================  =====================================================

The band's table is scaled by 1 + ``ring_drift`` so that it passes through
the measured point, and keeps its own Kv from there to the start VCTRL.

The first sample is a DDIV edge of residue 0, as the first edge after a
reset is in the loop runs. The step is placed 0.2 ns after the DDIV edge
before it, once that edge's pump pulse has ended. The error of residue 0
must repeat within 10 fs from one fraction period to the next before the
step, and a loop that is not steady after 2000 periods stops the run. Up
to the divider crossing of the first sampled edge the ring already runs at
the start frequency, so that edge moves by the frequency change over about
3.6 ns. That movement is predicted and put into the REF shift. The first
sample then lands 0.05 ps from ``start_ps`` at the transistor run's start
and 0.13 ps from it with the ring 5 MHz fast. The REF shift also uses the
offset of the last edge of residue 0, so that the model's own residue
pattern (1.3 ps peak to peak at tt_0v70_25c) stays out of the first
sample.

The bench holds the logic's loss-of-lock monitor off from LOCK on, because
the loop runs carry no lock detect. With the monitor running, the model at
ss_0v665_125c (trim 64) locks at about -10 ps, fails its retests and
relocks every 2 us. Without the hold the step landed in such a relock, and
the first sample of the settling run's comparison there was 4.9 ps off its
start. A lock test dither, a change of the sequencer state, of the divider
code from the accumulator's, or of the DTC gain, trim, band or pump code
in any sampled cycle stops the run with ``model_error``.

4. Results
----------

The comparison was run on the waveforms of the loop bench in the CI run of
commit 14d3546 (transistor run and settling run at tt_0v70_25c and
ss_0v665_125c), with the committed parameter file of each corner. The loop
bench itself did not run it. At ff_0v735_m40c that CI run wrote no
transistor waveforms, and its settling run stopped with "timestep too
small". The start states are given below.

==========  =============  =========  ========  ====  ====  ====  ========  ==========  ============
Run         Corner         VCTRL (V)  VC1 (V)   Band  Pump  Trim  DTC gain  Ring (Hz)   at VCTRL (V)
==========  =============  =========  ========  ====  ====  ====  ========  ==========  ============
transistor  tt_0v70_25c    0.363327   0.363527  9     1     64    7921      -328,103    0.363422
settling    tt_0v70_25c    0.364341   0.364379  9     1     64    7904      -125,422    0.364341
transistor  ss_0v665_125c  0.322765   0.322878  14    5     64    6571      -1,601,486  0.322110
settling    ss_0v665_125c  0.322505   0.322470  14    5     64    6538      72,778      0.322505
==========  =============  =========  ========  ====  ====  ====  ========  ==========  ============

The offsets of each run and of the model from its state are listed below,
in ps.

==========  =============  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Run         Corner         0      1      2      3      4      5      6      7      8      9
==========  =============  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
transistor  tt_0v70_25c    39.76  39.37  37.79  35.87  33.31  31.37  27.77  24.87  22.22  19.50
model                      39.71  37.91  36.97  34.42  32.53  30.96  27.22  25.08  21.88  19.80
settling    tt_0v70_25c    39.66  38.89  37.21  35.36  32.92  31.21  27.82  25.16  22.82  20.33
model                      39.66  37.59  36.46  33.79  31.81  30.20  26.44  24.30  21.12  19.06
transistor  ss_0v665_125c  38.63  39.70  37.85  35.08  33.73  29.45  26.47  23.03  19.18  17.30
model                      38.61  37.71  36.24  32.36  31.48  27.04  23.78  20.73  15.85  14.58
settling    ss_0v665_125c  39.11  39.90  38.09  35.32  32.37  29.99  27.22  23.97  20.29  16.95
model                      39.11  38.15  36.66  32.77  30.21  27.56  24.38  21.42  16.63  13.72
==========  =============  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The figures are listed below.

=======================  =============  ======  ===========  ======================================
Figure                   Corner         Value   Worst cycle  Note
=======================  =============  ======  ===========  ======================================
model_error_pct          tt_0v70_25c    3.64 %  1            model 1.46 ps below the transistor run
settle_model_error_pct   tt_0v70_25c    4.25 %  8            model 1.70 ps below the settling run
model_error_pct          ss_0v665_125c  8.32 %  8            model 3.33 ps below the transistor run
settle_model_error_pct   ss_0v665_125c  9.15 %  8            model 3.66 ps below the settling run
=======================  =============  ======  ===========  ======================================

The model corrects faster than the runs. Its error falls 1.3 to 2.0 ps
further than the run's in the first cycle, and it then stays below the
settling run's by 0.75 to 1.7 ps at tt_0v70_25c and below both runs' by
1.4 to 3.7 ps at ss_0v665_125c. Against the transistor run at tt_0v70_25c
the difference is within 0.35 ps either way over the last three cycles.
With the deck's initial VCTRL and VC1 (0.36353 V both) instead of the
sampled ones, model_error_pct at tt_0v70_25c reads 5.34 %, because VCTRL
has fallen 0.2 mV below VC1 by the first closed edge.

The first-cycle figures were not printed by that run. ``first_cycles``
applied to the offsets of the table above (two decimals, N = 18.4) gives
the values below.

=============  ==========  ===========================  ===========================
Corner         Against     first phase error (ps)       first frequency error (MHz)
=============  ==========  ===========================  ===========================
tt_0v70_25c    transistor  -1.46 at sample 1            +1.62 in cycle 0
tt_0v70_25c    settling    -1.57 at sample 3            +1.50 in cycle 0
ss_0v665_125c  transistor  -2.72 at sample 3            +2.27 in cycle 0
ss_0v665_125c  settling    -2.55 at sample 3            +2.01 in cycle 0
=============  ==========  ===========================  ===========================

In cycle 0 the model's VCO runs 1.5 to 2.3 MHz faster than the runs',
which run -1.2 to +0.9 MHz off N F_REF in that cycle. The model thus
leaves the step faster than the runs, as section 4 found from the
offsets.

5. Ring frequency
-----------------

Without ``ring_error_hz`` the model started from the transistor run's state
at tt_0v70_25c reads 72 %. Its band 9 table gives 4.5951 GHz at 0.3634 V, 4.5 MHz below the
4.5997 GHz that the transistor ring ran at in the open-loop cycles. That
moves the phase 3.9 ps a REF cycle, against the loop's correction of about
2 ps a cycle. The quadratic fit of the loop bench's own ring runs gives
4.5971 GHz there, between the two. The model's own lock is at 0.3651 V,
1.5 mV above the transistor loop's start, because its table reaches
4.6 GHz only there.
