Model parameters from block runs
================================

1. Design
---------

The model bench (``benches/model.py``, bench ``model``) runs every analog
block on its own at the corner of the run, through the signoff header and
netlist, and writes ``params.txt`` in the folder of the run. The deck
builders and fits are in ``atiwake/params.py``. The runs go one after
another on one ngspice thread. Any run that fails, or any parameter that
can't be measured, stops the bench with a non-zero exit and no
``params.txt``. The measured values then go to ``params_partial.txt`` for
inspection only.

With ``ATIWAKE_MODEL=params`` the bench stops after the parameter file.
``make model-params`` runs it so at each corner and copies each file to
``model/params/CORNER.txt``, which the logic bench reads. Otherwise the
bench goes on to the model (section 4).

2. Runs
-------

The runs and what each gives are listed below. Control inputs come from
kit tie cells or from sources through kit buffers, as the logic drives
them. Clocks of the PFD, BBPD and comparator decks come from a source
through 1 kohm instead, because static kit buffers in those decks stalled
the step at every clock edge (see "Time step of the block decks").

=================  ==========================================================  =========================================
Run                Deck                                                        Parameters
=================  ==========================================================  =========================================
ring_band00..15    ring and outbuf, VCTRL stepped through 5 levels from 0.20   ring, ring_start_s (lock band)
                   V to VDD - 0.20 V by a stiff source, 30 fF on each output
ring_lock_bandNN   the same deck at the band whose lock VCTRL is nearest       ring (lock pairs), Kv at the lock
                   mid-range and at the nearest on the other side, VCTRL at    point
                   its lock point and 10 mV either side, windows of 5 floor
                   periods
divider            MMD at N = 18, DIVIN at 4.6 GHz through 1 kohm              mmd_delay_s
dtc_0..3           one DTC, code lines through kit buffers, PFD and BBPD       dtc
                   inputs as loads, each code of the group (every fourth)
                   from its own operating point
pump               bias and pump, DC sweeps of a stiff VCTRL source at every   cp_up, cp_dn, bleed_step_a
                   code (idle, UP, DN) and at trims 0, 64 and 127
lock_pump          PFD, bias, pump and BBPD on one REF and DDIV, six 4 ns      pump_lock_offset_s, pfd_reset_s
                   cycles with DDIV -20 to +20 ps behind REF, VCTRL held
lock_bbpd_coarse   the same deck at 1 ns cycles, -8 to +8 ps in 2 ps steps     first estimate of the BBPD threshold
lock_bbpd_fine     0.5 ps steps over +-1 ps about it, up and down              bbpd_offset_s
dac_static         DAC and filter, operating points                            dac_lsb_v, dac_offset_v, dac_source_ohm,
                                                                               drive_offset_v
dac_settle         strong preset from 0.35 V to 0.22 V with the filter         preset_settle_s
dac_comparator     VCTRL forced through 100 ohm in 0.5 mV steps about the      cmp_offset_v
                   DAC level, CLK at 2 ns
dac_standby        EN and HOLD high, pump and bias off, VC1 forced through     dac_hold_ohm, dac_hold_offset_v,
                   100 ohm 1 mV either side of the model's level at mid code,  leak_vc1_v_per_s
                   then 100 ms from the standby operating point
bias_start         bias and pump from standby, EN through 1 kohm               bias_start_s
=================  ==========================================================  =========================================

The remaining keys are not simulated. The filter values are read from
the ``lpf`` subcircuit with rfactor and cfactor applied. The offset sigmas
of the comparator and the preset drive are designed values from the
device sizes by the project's mismatch rule. Each is found as the pair of
matched devices with mismatch that share a source node and have one gate
on the DAC output, and the matched devices that load the pair's drains
are counted at the pair's weight. The jitters are estimates from the
noise budget of the plan. The ring's 1.0 ps outside a 5 MHz loop is
turned into rms jitter a period by the white-FM relation
sqrt(2 pi^2 fc sigma^2 / f0), and REF carries the 0.4 ps of the
reference path on each edge.

3. Definitions
--------------

Every time is taken at half supply at the block pins. The signs follow
the model's use of each value.

=====================  ================================================================================
Key                    Definition
=====================  ================================================================================
ring_start_s           EN to the first CK0 rising edge, lock band, lowest VCTRL
mmd_delay_s            falling DIVIN to the rising DIV that it clocks
ring (lock pairs)      frequency at the lock VCTRL - 10 mV and + 10 mV of each band with a lock run,
                       which replaces that band's inner points within 30 mV of the lock VCTRL
dtc                    DIV rising to DDIV rising, first edge from the operating point with DIV low,
                       every code from 0 to 255
cp_up, cp_dn           current into and out of VCTRL with UP or DN held, less the idle current
bleed_step_a           (I(trim 127) - I(trim 0)) / 127 into VCTRL at VDD / 2, code 7
pump_lock_offset_s     DDIV minus REF time at which the charge a cycle (the integral of the VCTRL
                       source current over 1 ns before to 3 ns after REF) is zero, from a line fit
pfd_reset_s            time with UP and DN both above half supply at zero skew
bbpd_offset_s          DDIV minus REF time at which EARLY changes, mean of the rising and falling
                       sweeps, less pump_lock_offset_s
dac_lsb_v              slope of a line through six codes, plain preset, no load
dac_offset_v           plain preset level at code 0
dac_source_ohm         change of VCTRL over +-1 uA into VCTRL at mid code, plain preset
drive_offset_v         strong preset level less plain preset level at mid code
cmp_offset_v           minus the VCTRL step from the DAC level at which HIGHER changes, so that the
                       model's decision (VCTRL - level + offset > 0) matches
preset_settle_s        strong preset step from the code nearest 0.35 V to the code nearest 0.22 V,
                       VCTRL within 2 mV of its final level for good
dac_hold_ohm           change of VC1 over the change of its current with VC1 forced 1 mV either side
                       of the model's level at mid code, hold switch and ladder together
dac_hold_offset_v      VC1 at the standby operating point less the model's level at mid code
leak_vc1_v_per_s       change of VC1 in 100 ms from the standby operating point, divided by 100 ms
bias_start_s           EN to the reference current within 2% of its value at 300 ns
=====================  ================================================================================

The DTC delays from the operating point come out 0.9 to 1.0 ps below the
delays of the second edge of a run from ``uic`` with a 4 ns DIV period
(tt_0v70_25c, codes 0 to 255), which is nearly a constant offset. The
span differs by 0.1 ps. The fine BBPD sweep resolves 0.5 ps, so
bbpd_offset_s carries up to 0.25 ps of quantisation.

In standby the hold switch pulls VC1 onto a standby level a little off
the preset level, with a time constant of microseconds. A first version
of the bench read the drift 2 to 3 us after a start at the preset level
and found -1.9 uV/us at tt_0v70_25c and -28 uV/us at ss_0v665_125c,
which is that pull and not a drift. The model carried it linearly through
100 ms of standby, and VC1 ran below 0 V. The drift is now read from the
standby operating point. The offset of the standby level is the key
dac_hold_offset_v (design note "DAC at a wake: drive start and VC1
hold").

4. Model rows
-------------

After the parameter file the bench runs the model (``atiwake/modelsim.py``)
in its cold, relock and spur scenarios and prints the rows. Bandwidth and
phase margin come from ``atiwake/loopeq.py``: the open loop
G(s) = (Icp / 2 pi) Z(s) 2 pi Kv / (N s) with the second-order filter and
2 ns of sampling delay, at N = 18.4, with Kv of the lock band at the
model's locked VCTRL and Icp
the mean of up and down at the pump code that the logic picked. The
figures are repeated with the code one step either side. The area
estimate is printed first (``atiwake/area.py``).

5. Results
----------

The committed files ``model/params/CORNER.txt`` were written by the
parameter step (``ATIWAKE_MODEL=params signoff sim
signoff/atiwakeclock.toml model --corner C``) at each corner, by the
versions of the bench listed in the design note "DTC code lines in the
operating point", section 5. Selected values of the files are listed
below (schematic). The lock point is the bench's own, used for the pump
code of the lock decks and for the ring start.

==============================  =============  =============  =============
Figure                          tt_0v70_25c    ss_0v665_125c  ff_0v735_m40c
==============================  =============  =============  =============
lock band, Kv (GHz/V)           9, 3.164       14, 2.158      1, 4.025
other lock band, Kv (GHz/V)     (not run)      (none)         2, 4.480
ring_start_s (ps)               96             287            98
mmd_delay_s (ps)                28.4           36.5           23.0
DTC at code 0, span (ps)        150.2, 359.9   223.6, 437.7   100.3, 306.2
DTC INL, DNL (LSB)              -0.38, +0.38   -0.39, -0.33   -0.75, -0.74
pump_lock_offset_s (ps)         -0.55          -9.70          +1.46
bbpd_offset_s (ps)              +1.56          +10.46         -0.20
pfd_reset_s (ps)                56             80             42
bleed_step_a (nA)               2.15           2.34           2.52
dac_lsb_v (mV)                  0.683          0.648          0.718
dac_source_ohm (kohm)           19.5           23.1           16.2
cmp_offset_v (mV)               -0.246         -0.246         -0.246
drive_offset_v (mV)             +0.180         -0.333         +0.404
preset_settle_s (ns)            36.6           48.6           26.6
standby level offset (uV)       -57            -366           +218
leak_vc1_v_per_s (V/s)          +0.014         -0.016         +0.005
bias_start_s (ns)               21.1           36.4           11.6
CPU of the DTC runs (s)         492            1,126          243
CPU of the step (s)             1,353          1,912          1,055
==============================  =============  =============  =============

INL is against a least-squares line and DNL the largest step error, both
in LSB of that line (``params.dtc_linearity``). At ff_0v735_m40c both
worst values are at the step to code 128. The CPU times were taken with
the machine loaded by other runs, at ss_0v665_125c most heavily. The same
step with ten DTC codes took 892 s at tt_0v70_25c on the same machine.
The target of about 8 minutes a corner is not met. The DTC runs take
23 to 59% of the time, and the ring's 16 bands most of the rest.

The model rows below predate the files above. With the new files the
model's cold start locked in band 9 at 0.3637 V (tt_0v70_25c), band 14 at
0.3229 V (ss_0v665_125c) and band 2 at 0.3459 V (ff_0v735_m40c), and the
loop equations gave 5.11, 6.01 and 7.60 MHz with Kv of 3.164, 2.158 and
4.480 GHz/V, equal to the model's own (model, scratch runs of
``modelsim.run`` and ``loop_rows``).

The model rows below come from the model step of the bench run on the
committed files (model, with the parameters of the schematic runs).
Bandwidth and phase margin are from the loop equations.

==============================  =============  =============  =============
Row                             tt_0v70_25c    ss_0v665_125c  ff_0v735_m40c
==============================  =============  =============  =============
pump code, band                 0, 7           6, 14          no lock
Kv at the lock point (GHz/V)    3.13           2.08
bandwidth_mhz                   5.07           5.79
phase_margin_deg                63.0           60.9
cold_start_us                   14.19          16.24
relock_us                       1.362          1.538
relock_phase_ps                 4.58           10.08
spur_dbc                        -45.7          -30.4
==============================  =============  =============  =============

At ff_0v735_m40c the model's cold start ends in the fail state (design
note "Cold start of the model at the lowest pump code"), so the bench
exits non-zero there and prints no model row.

The committed parameter files were written again by ``make model-params``
after the pump's low range and the BBPD's late tail paths were added, and
the model rows on them are in the datasheet, section 7.
