Real-number model
=================

1. Design
---------

The model in ``model/`` wraps the unchanged logic top ``atiwakeclock_logic``
with SystemVerilog models of the analog blocks, one block a file. The model
bench builds it with Verilator 5.046 and the logic bench runs it in Icarus
Verilog 13 (design note "Model bench run time and its simulator"); the
text below was first run in Icarus alone. It is event driven, and nothing is
evaluated at the VCO rate. The ring's phase is integrated in cycles between
events, and the divider places each DIV edge where that phase reaches
16 + P cycles past the last one, plus the MMD delay. The filter is solved
exactly between events, so its only fixed step (4 ns) is there to give the
ring a fresh VCTRL when nothing else happens.

At a divider edge the MMD model waits for the crossing at the present
frequency, then asks the filter and the ring for their state at that moment
and repeats until the phase is within 1e-5 cycles. Pump pulses that fall
between the prediction and the crossing are therefore counted in the edge
time.

Every parameter comes from the corner's parameter file
(``model/params/CORNER.txt``), read at time 0 from ``+params=PATH``.
A missing key, a band or pump code with fewer than five points, or a DTC
table without a row for every code from 0 to 255 stops the run with
``model_error``.

2. Blocks
---------

The blocks and the equation that each one follows are listed below.

=============  ======================================================================
File           Model
=============  ======================================================================
bias.sv        READY rises ``bias_start_s`` after EN and falls with it.
ring.sv        f is the band's table at VCTRL (linear between points) times
               1 + drift, and the phase is its trapezoid integral. The lock
               band's pair of points 20 mV apart gives the measured Kv
               about the lock point. EN low
               holds the phase, and the ring restarts at the next whole cycle
               plus ``restart_phase``, ``ring_start_s`` after EN.
mmd.sv         DIV rises ``mmd_delay_s`` after the phase crosses the count.
               The first edge comes 12 cycles after RST, DIV stays high for
               8 cycles, and P is latched 4 cycles after the edge.
dtc.sv         DDIV is DIV delayed by the DTC table's row for the code.
pfd.sv         Tri-state PFD. UP and DN reset ``pfd_reset_s`` after both are
               high, with a path skew fitted to the pump's lock point.
cp.sv          I = Iup(code, VCTRL) UP - Idn(code, VCTRL) DN
               + (trim - 64) ``bleed_step_a``. The charge is the current
               times the pulse width.
lpf.sv         C2 dVCTRL/dt = I + Gdrive (Vdrive - VCTRL) - (VCTRL - VC1) / R
               and C1 dVC1/dt = (VCTRL - VC1) / R + Ghold (Vhold - VC1).
bbpd.sv        EARLY = 1 when DDIV rises later than REF by more than
               ``pump_lock_offset_s`` + ``bbpd_offset_s``.
dac.sv         The level is ``dac_offset_v`` + code ``dac_lsb_v``. The preset
               drive on VCTRL carries its own offset, the weak hold on VC1
               the offset of its standby level, and the clocked comparator
               its own.
=============  ======================================================================

Three values are fitted at time 0 rather than read:

- The strong preset drive is a resistance on VCTRL chosen by bisection so that
  the filter comes within 2 mV of a 0.13 V step at ``preset_settle_s``, with
  C1 charging through R behind it. The weak drive uses
  ``dac_source_ohm``, and the hold its own ``dac_hold_ohm``.
- The PFD's path skew puts the pump's zero-charge point at
  ``pump_lock_offset_s`` for pump code 7 at VDD / 2. The overlap of the up
  and down pulses already accounts for Iup (dt + tr) = Idn tr, and the rest
  is skew.
- The comparator's and the preset drive's offsets are the file's values
  plus one seeded draw each from ``cmp_offset_sigma_v`` and
  ``drive_offset_sigma_v``.

With ``cmp_zero`` high, the comparator's VCTRL input is shorted to the DAC
output and keeps that level on its sampling capacitor, so a sweep of the code
from there finds the comparator's offset in codes. The logic measures the
offset this way, and the model follows it.

The hold pulls VC1 toward the DAC level plus ``dac_hold_offset_v``, the
standby level that the leaks on VC1 and VCTRL set, and in standby VC1
drifts at ``leak_vc1_v_per_s`` on top of it. A
bench that shortens a standby sets ``standby_scale`` so that the drift of the
whole time is applied.

3. Noise
--------

The ring carries white period jitter of ``ring_jitter_s`` rms a VCO period,
which accumulates as a random walk of the phase (drawn once for every 4 ns
or more of phase). REF edges carry white jitter of ``ref_jitter_s`` rms on an
absolute grid. Both values are estimates from the noise budget, and every run
prints them as such on its ``jitter_note`` line. ``jitter_scale``
(``+jitter=``, default 1) multiplies both, so a run can take them at 0, 1 or
2 times the estimate. Without jitter the BBPD sees no dither, and LMS and the
lock test rely on the loop's own limit cycle. The seeds are fixed
(``+seed=N``, default 1), one stream for the ring, one for REF and one for the
offsets.

4. Checks
---------

The model stops or reports an ``ERROR`` line on these conditions.

=====================================================  ==========
Condition                                              Block
=====================================================  ==========
VCTRL or VC1 outside 0 to VDD by more than 10 mV       lpf, ring
band, P, DTC, pump, trim or DAC code unknown           each block
logic output unknown out of reset                      model top
sequencer state outside 0 to 9                         model top
preset drive on while the pump is enabled              model top
UP and DN both high longer than the reset plus 20 ps   pfd
DTC code changes while an edge is in the DTC           dtc
BBPD threshold outside the model's 200 ps pipe         bbpd
=====================================================  ==========

The DTC check allows a code change on the REF edge that also disables the
DTC, which happens at the entry to standby when the MMD reset cuts DIV short.

5. Settings for benches
-----------------------

Benches set these variables of the model top by hierarchical name.

==================  ============  ==================================================
Variable            Default       Use
==================  ============  ==================================================
``ring_drift``      0             relative change of the ring's frequency
``restart_phase``   0             phase (cycles) at which the ring restarts
``standby_scale``   1             VC1 drift time over simulated standby time
``ref_shift_s``     0             shift of every later REF edge (a phase step)
``ref_ahead_s``     2 ns          time before it is due that a REF edge is scheduled
``jitter_scale``    1             multiple of the ring and REF jitter estimates
==================  ============  ==================================================

The filter's state can be set with ``lpf.set_state(vctrl, vc1)``. A change
of ``ref_shift_s`` made more than ``ref_ahead_s`` before a REF edge is due
moves that edge, and a later one the edge after. By default each edge is
scheduled on the falling edge before it.

6. Scenarios
------------

``model/model_bench.sv`` runs one scenario, chosen by ``+scenario=``, and
prints ``name = value`` lines that ``atiwake/modelsim.py`` reads
(``run(params_path, scenario, workdir, seed=1, program=None, **options)``).
A run that stops, prints ``model_error`` or an assertion, or misses a figure
raises ``ModelError``, which keeps the figures printed before a
``model_error``. Every scenario but step begins with the cold start and
prints its figures.

==========  ======================================================  ========================================
Scenario    Run                                                     Figures
==========  ======================================================  ========================================
cold        RST_N released, N written, until LOCK                   cold_start_us, band, pump_code, dac_code,
                                                                    trim, vctrl_v, kv_ghz_per_v
relock      cold start, then standby of 10 us, 1 ms and 100 ms,     relock_us, relock_phase_ps (worst), and
            each with ring restart phase 0 and 0.5. SLEEP lands     case_standby_us, case_restart_phase,
            where the kept residue is M - 1                         case_relock_us, case_phase_ps each case
wake_state  cold start, then two wakes after 10 us of standby       as relock, and each wake's levels before
            (restart phase 0 and 0.5), each started from a given    standby, its own start state and the
            state at the pump's start                               placed offset (case_start_offset_ps)
spur        N = 18 + 1/64, 20 us after LOCK, output phase at        spur_dbc, spur_floor_dbc and each line
            every REF edge over 512 periods of the fraction;        with its floor (computed in Python);
            with ``+hold_us`` the run goes on to that time          with ``+hold_us`` the lock events too
            after LOCK
locked      cold start, then ``+hold_us`` (default 1000) more       locked_span_us, retests, losses,
                                                                    lock_at_end
step        registers forced, lock, then VCTRL and VC1 set and      step_error_ps, one a REF cycle;
            REF moved by the start error                            step_start_hz, step_ring_drift
==========  ======================================================  ========================================

A standby longer than 10 us is simulated as 10 us with ``standby_scale`` set,
so that VC1 drifts as it would over the whole time. The REF-domain logic is
idle in standby, so the shortened run changes nothing else.

The spur is read from the output phase with its mean frequency removed,
folded (averaged) over the fraction's period for 512 periods or more. Line j
of the folded mean, of peak amplitude phi_peak, reads 20 log10(phi_peak / 2)
dBc. The residual about the folded mean is the noise that folding leaves
out, and the rms of its spectrum within half a line spacing of line j,
scaled as a line, is printed beside it as the floor. A line near its floor
is noise, and a line well above it is a spur. From the first LOCK on, each
rising edge of ``logic_top.lms.dither_on`` while LOCK is high counts as a
retest, and each fall of LOCK as a loss of lock. In the step scenario the loss monitor is held off
from LOCK on, and a dither or code change in a sampled cycle stops the run
(design note "Model agreement with the loop runs").

7. Speed
--------

With parameter files made from the datasheet figures, a locked run cost
about 12 s of CPU per 100 us of model time at N = 18.4, and a cold start
about 1.3 s. Most of the time goes to the processes of the blocks at each
pump pulse and divider edge, not to the RTL, which alone runs 100 us in
about 1 s.
