Wake bench
==========

1. Design
---------

The wake bench (``benches/wake.py``, figures in ``atiwake/wake.py``) runs
one standby and wake of the analog core with the whole logic at one
corner. The deck holds ``atiwakeclock_core`` on transistors, a
behavioural oscillator and divider in place of the ring, its buffers and
the MMD, and the logic in one ``d_cosim`` instance of Icarus. The
oscillator and divider are those of the settling run (design note
"Settling run of the loop"): the ring's phase in VCO cycles on a 1 pF
capacitor, charged at the ring's frequency against VCTRL, and DIV high
while that phase is past the count RISE_AT, through a kit BUFx2 into the
core. The phase current is scaled by RING_EN, so the phase stops in
standby and runs on from where it stood at the wake, as the ring does.

``benches/cosim/wake_deck.sv`` is the Icarus top. It holds ``wake_top``
(design note "Whole logic in the wake's co-simulation"), the phase
divider and the bench sequence in one program, because every Icarus
instance in one ngspice process shares a single libvvp (design note "Two
co-simulated models in one deck"). Its vectors are listed below, most
significant bit first.

==============  =========  =====  =============================================
Port            Direction  Bits   Nodes, first to last
==============  =========  =====  =============================================
inputs          input      6      REF, DIV, RST_N, EARLY, HIGHER, RING_CLK
loop_lines      output     32     as wake_top
dac_lines       output     22     as wake_top
bench_lines     output     16     SLEEP, DONE, DAC_ON, RISE_AT[12:0]
==============  =========  =====  =============================================

RING_CLK rises at each whole cycle of the phase, so the divider counts the
phase's whole part. While MMD_RST is high, RISE_AT sits 12 cycles past
that count, and at the release the first DIV edge comes on the 12th whole
cycle after it, as the model's MMD gives it (``model/mmd.sv``). Eight
cycles after each rise RISE_AT moves on by 16 + P. The divider's delay
is fitted as in the settling run: a short deck of the phase ramp, the
tanh and the kit buffer into the DTC measures the latency from a whole
count to DIV, and a fractional lead on RISE_AT places DIV at the MMD delay
of the parameter file (``mmd_delay_s``).

The DTC code reaches the core through kit buffers, as in the settling run.
Every other line of the logic drives the core from its output bridge,
which carries the kit flop's clock to Q and edge (section 5.2).

The bench sequence raises SLEEP on the first REF edge on which the state
is locked and the DAC code is valid, lowers it after 13 REF cycles of
standby (52 ns), and raises DONE 27 REF cycles after CP_EN rises again at
the wake. ngspice stops on DONE (``stop when``). The logic's own wake
timing is the product's.

2. Presets and start
--------------------

Every preset comes from the committed parameter file of the corner,
``model/params/CORNER.txt``. The model's cold start at N = 18.4 (seed 1)
gives the band, the pump code and range and the bleed trim. Its cold
scenario prints no DTC gain, so the gain is read from the spur scenario,
which runs the same cold start and holds lock for 0.1 us. The comparator
and drive offsets of DAC_OFFSET are the parameter file's offsets
(``cmp_offset_v``, ``drive_offset_v``, schematic, no mismatch) in whole DAC
codes, which is where each search finds HIGHER changing. No DAC deck runs
the logic's search here.

The oscillator's frequency against VCTRL is a quadratic through the
band's lock pair in the parameter file's ring table, with the lock pair's
frequency and slope at its centre and the curvature of a quadratic through
every point of the band. The lock level is where that frequency is 18.4
times 250 MHz.

The DAC code is the one exception to the model's presets. The model's cold
start ends three codes above the code whose level on the schematic's
ladder (``dac_offset_v`` plus the code times ``dac_lsb_v``) lies nearest
the lock level, at every corner, and the preset drive holds VCTRL at the
code's level for the last cycles before the MMD's release. The bench takes
the ladder's code and steps it as the start below needs. The held code of
the wake comes from the logic's own tracking in the run, not from this
preset.

The logic starts from RST_N with both force bits set, so the sequencer
takes the forced start that loads both offsets from DAC_OFFSET and skips
both searches. Its start timing is cut as listed below, because the run
starts in lock and the waits only cost CPU here. None of these
parameters acts before the run ends at the wake: the wake's preset, walk
and pump timing are the product's, and its own lock test would begin
WAKE_LOCK_CYCLES (25) after the pump starts, two REF cycles before the
run ends, and is not read.
LMS_ENABLE is 0, since the LMS settling test alone would add 64 DIV cycles
before the first lock test, and the gain preset is the one the model's LMS
settled on.

=====================  =========  ========  ===================================
Parameter              Product    Bench     Reason
=====================  =========  ========  ===================================
BIAS_CYCLES            50         4         the bias and the pump's OTA run
                                            from the operating point (below)
DRIVE_START_CYCLES     16         4         the DAC runs from the operating
                                            point (below)
PRESET_CYCLES          25         1         VCTRL starts at its lock level
DRIVE_SETTLE_CYCLES    550        1         not used by this start
PHASE_LOCK_CYCLES      375        1         the first lock test slides until
                                            it passes
TRIM_MIN_CYCLES        256        1         the trim is forced
TEST_CYCLES            32         8         the start settles within about
TEST_MATCHES           28         7         12 edges, so a short window
                                            serves the first lock test
DAC_SETTLE_CYCLES      16         3         least that reads a clocked
                                            comparator (design note "Whole
                                            logic in the loop's
                                            co-simulation")
DAC_STEP_CYCLES        6          6         least that reads right
SLEEP_TRACK_CYCLES     100        100       a time-out only
=====================  =========  ========  ===================================

The d_cosim outputs are low while ngspice solves the operating point, so
the logic's DAC_EN and BIAS_EN cannot hold the DAC and the pump's bias on
there. The deck drives the
core's DAC_EN from the larger of the logic's line and a start source that
is high from the operating point until 2 ns after RING_EN rises, on the
edge on which the logic raises DAC_EN. The drive's amplifier has then
settled on the ladder before PRESET rises (section 5.1).

An Icarus run of ``wake_top`` alone (``benches/cosim/wake_start_tb.sv``)
gives the REF edges on which RING_EN and PRESET rise and the MMD is
released (edges 3, 7 and 10 from the first REF edge at 2 ns). The first
DIV edge is placed 10 ps after DTC_EN has reached the supply, since a DIV
edge ahead of DTC_EN would leave the DTC to time DDIV from its enable. The
DIV-domain reset then gives two cycles at P = NINT - 16, each K / M = 0.4
VCO periods short, so the first three DDIV edges lie a, a - 87 ps and
a - 174 ps from REF (at 4.6 GHz), where a is the first edge's delay with
the DTC at code 7. From the printed delays a is 244 ps at tt_0v70_25c,
353 ps at ss_0v665_125c and 174 ps at ff_0v735_m40c.

A loop started at the lock level from those errors settles on the slow
tail of R C1. A linear model of the pump and filter (``edge_errors`` in
``atiwake/wake.py``, with the pump current, Kv and filter below) gave
errors of up to 15 ps at tt and 63 ps at ss over the forty edges after the
tenth, against a lock-test dither of about 6 ps. The start therefore sets two levels from that model
(``start_levels``): VC1 and VCTRL start at an offset from the lock level,
and the preset code is stepped by whole codes within 12 of the ladder's
code, so that the drive leaves VCTRL at another level at the release. The
pair is the one that minimises the squared errors from the sixth edge on,
with the pump's current at its code and the lock level from the parameter
file's tables, the filter's R, C1 and C2, and Kv from the fit. The phase's
start then accounts for the ring running at the start level until PRESET
rises and at the preset level after. In the linear model the tt start
stays within 4.5 ps from the tenth edge on. At ss the step reaches its
limit of 12 codes, and the error is still 43 ps at the tenth edge and
falls below 6 ps at the nineteenth.

=========================  ============  ==============  ==============
Start                      tt_0v70_25c   ss_0v665_125c   ff_0v735_m40c
=========================  ============  ==============  ==============
first errors (ps)          244, 157, 70  353, 266, 179   174, 87, 0
VC1 start offset (mV)      -0.80         -1.37           +0.20
preset code step           +7            +12             -4
=========================  ============  ==============  ==============

3. Figures
----------

The figures are read from STATE, CP_EN and MMD_RST as the bridges give
them and from the REF, DDIV, VCTRL and VC1 waveforms.

=========================  ====================================================
Figure                     Meaning
=========================  ====================================================
states_ok                  1 when the state went locked, standby and wake, in
                           that order, and CP_EN rose after the wake
vctrl_error_mv,            VCTRL and VC1 at the REF edge on which CP_EN rises
vc1_error_mv               after the wake, less their mean over the last REF
                           cycle before standby
first_offset_ps            t(DDIV) - t(REF) of the first DDIV edge after the
                           MMD's release at the wake, against the nearest REF
                           edge
pump_start_offset_ps       the same for the first DDIV edge after CP_EN rises
\*_periods                 the offsets in VCO periods at the VCTRL before
                           standby
pump_run_max_ps,           the largest REF to DDIV offset, with its sign,
pump_run_mean_ps           and the mean over the DDIV edges of the 100 ns
                           after CP_EN rises at the wake
state_current              1 when the run's state file matches
                           model/params/wake_CORNER.txt within 0.05 mV and
                           1 ps
cpu_s                      CPU seconds of the bench and of every ngspice and
                           Icarus run it waited for
=========================  ====================================================

The bench also prints the times of each state entry, the standby time,
the presets and the CPU of the lock, standby and wake phases. The phase
CPU is the run's CPU apportioned by time points, an approximation, since
the cost of a point differs between phases. The run's state file
(``wake_CORNER.txt``, format of the model's relock) is written only by a
run without failures, and ``make wake-state`` copies it into
``model/params/``. The bench also writes ``wake_traces.txt``, the few
traces that ``scripts/plot_wake.py`` plots (``make plots``).

4. Results
----------

The bench ran at every corner with the pump of design note "Pump start
after standby" and the logic of this tree (``make wake-state``, which
runs ``signoff sim signoff/atiwakeclock.toml wake --corner C`` at every
corner side by side, schematic, 2 ps steps). Each run went locked,
standby and wake in that order and wrote its state file, which the
target copied into ``model/params/``.

=================================  =============  ==============  ==============
Figure                             tt_0v70_25c    ss_0v665_125c   ff_0v735_m40c
=================================  =============  ==============  ==============
band, pump code and range          9, 0 high      14, 6 high      2, 5 low
bleed trim, DTC gain               63, 7956       44, 6477        65, 9419
DAC code (model's code)            539 (535)      510 (500)       478 (486)
locked, standby, wake at (ns)      494, 610, 678  214, 466, 534   134, 346, 414
MMD release, pump start at (ns)    766, 882       622, 754        502, 602
VCTRL, VC1 before standby (V)      0.36453,       0.32396,        0.34618,
                                   0.36420        0.32364         0.34605
vctrl_error_mv                     -0.858         -0.990          -0.520
vc1_error_mv                       -0.325         -0.360          -0.458
first_offset_ps (VCO periods)      -1067 (-4.91)  -878 (-4.04)    -1297 (-5.97)
pump_start_offset_ps (periods)     +105.5 (0.49)  +74.3 (0.34)    +100.3 (0.46)
pump_run_max_ps, 100 ns            +106.5         +77.8           +100.3
pump_run_mean_ps, 100 ns           +64.9          +47.2           +53.6
CPU of lock, standby, wake (s)     2,458, 273,    1,846, 268,     1,293, 253,
                                   1,281          1,322           1,128
cpu_s                              4,024          3,450           2,687
=================================  =============  ==============  ==============

The DAC codes are the ladder's codes for the lock level, stepped by the
start (section 2). The phase CPU is apportioned by time points. Standby
lasted 68 ns from the state's entry to the wake's. The pump started 188
to 220 ns after the wake, past the sequencer's least of 36 REF cycles of
BIAS_EN. The walk left DDIV 74 to 105 ps late at the pump's start, within
half a VCO period as it is built to (signoff/pending: wake_start_error),
and the loop then pulled it in steadily: at tt_0v70_25c from 106 ps to
16 ps over the 100 ns after the pump's start with VCTRL rising by 2 mV,
at ss_0v665_125c from 78 ps to 17 ps and at ff_0v735_m40c from 100 ps to
16 ps. The drift to 84 to 99 ps late that the earlier pump gave after
its start (section 5.6) is gone.

The run cannot meet a budget of 15 minutes of CPU a corner. The bench is
listed in the sign-off configuration, so that ``signoff sim`` and ``make
wake-state`` can run it, but no row reads its figures, so the sign-off
does not run it. The forced start's loop closes at 42 ns and passed its
lock test 92 ns later at ff_0v735_m40c and 172 ns later at
ss_0v665_125c, against 228 and 244 ns with the earlier pump, and 452 ns
later at tt_0v70_25c as before (section 5.8).

5. Failures met
---------------

5.1 Drive throw at the forced start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The forced start with forced trims raised DAC_EN, PRESET and STRONG on
one REF edge. The drive's amplifier then started from off with its output
switches closed. A short deck of the DAC and filter at tt_0v70_25c (code
535, VCTRL and VC1 at 0.3637 V, EN, PRESET and STRONG rising together at
1 ns) took VCTRL down to 0.144 V within 12 ns and back to VC1 after about
30 ns, and VC1 fell by 15 mV. This is the case of DR-26 at a forced start
instead of a wake. With EN high from the operating point and PRESET and
STRONG rising at 10 ns, the same deck took VCTRL smoothly to the DAC level
(0.3657 V, 2 mV above the start) and moved VC1 by 0.2 mV in 30 ns.

The same deck with EN rising at 1 ns and PRESET and STRONG 4, 8, 12, 40,
60 and 80 ns later gave the cause and the wait. The drive's output DRV,
parked at VSS while EN is low, stays there for about 10 ns and reaches the
ladder's level about 40 ns after EN. With 4 to 12 ns of wait VCTRL still
fell to 0.16 to 0.21 V and VC1 by 13 to 8 mV, and with 40 ns or more
VCTRL moved only between its start and the DAC level and VC1 by 0.4 mV.
The sequencer now holds PRESET and STRONG for DRIVE_START_CYCLES (16 REF
cycles, 64 ns) after DAC_EN at every start from reset (design note
"Drive start after reset"), and the logic bench checks that wait at every
start it runs (drive_start_wait). DAC_EN stays high through standby, so a
wake needs no wait.

The first wake deck meant to enable the DAC from the operating point with
a line of the bench sequence (DAC_ON), but the d_cosim outputs are low
while ngspice solves the operating point, so the DAC was off there and the
throw still happened. The saved waveforms of a 150 ns copy of that deck at
tt_0v70_25c show PRESET rising at 14.08 ns, VCTRL down to 0.230 V at 20 ns,
and VC1 and VCTRL at 0.3565 V, 7 mV below the start, at 40 ns, two cycles
before the loop closed. The ring had lost about 6.5 cycles by the release,
so the first DDIV edge came 1.60 ns after its REF edge, and the 27 DDIV
edges of the run lay 1.24 to 1.71 ns after theirs. The deck now holds DAC_EN on from the operating
point with a voltage source (section 2).

5.2 Kit buffers on every line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first deck put a kit BUFx2 on each of the 39 lines into the core.
Its first 10 ns took 138 s of transient CPU for 5,083 time points
(27 ms a point), against about 10 ms a point in the settling run. With
kit buffers only on the DTC code, the rate fell to about 7 s a simulated
nanosecond. The other lines change a few times a run, or once in six
REF cycles for the DAC code, and drive the core from their bridges.

5.3 Width of dac_lines
~~~~~~~~~~~~~~~~~~~~~~

The deck was first written for a 24-bit dac_lines and stopped with
"Too many iterations without convergence" at the first REF edge after
reset, after d_cosim had warned "mismatched XSPICE/co-simulator output
counts: 69/71". The port carries 22 bits, and the deck now lists 70
output nodes.

5.4 Lock test against the transistor BBPD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The forced start's first lock test did not pass in any run of the first
deck. A run at tt_0v70_25c on a copy of the bench with the lock test's
progress in the log gave 2 matches of the dither sign in its first 10
dithered edges and 7 in the last 32 of 43, against 28 to pass, which read
as a BBPD running against the dither. The 150 ns copy of section 5.1,
with each checked edge of the test in the log, settled it: EARLY was high
on all 16 checked edges from 87 ns to 147 ns, so the BBPD said REF first,
and DDIV was in fact 1.2 to 1.7 ns after REF there. The test counted a
match only on the edges where the dither was positive, 2 of the 16. The
test's 15-bit LFSR leaves the DIV-domain reset holding a single 1, so its
sign bit is low for 13 of its first 14 shifts, which is why so few edges
matched. The
BBPD and the pairing were right, and the cause was the drive throw of
section 5.1.

5.5 Maximum time step
~~~~~~~~~~~~~~~~~~~~~

Copies of the first deck at tt_0v70_25c with 4 and 5 ps maximum steps
ran 150 ns at 4.2 and 3.3 s of CPU a simulated nanosecond against about
7 s at 2 ps, on a loaded machine. Their DDIV edges came 1.8 to 2.4 ps (5 ps)
and 2.3 to 3.3 ps (4 ps) earlier than at 2 ps over the 27 edges, REF
within 0.17 ps, and VCTRL and VC1 within 0.06 mV. A 10 ps step stopped
with "Timestep too small" at the first REF edge. With the start of
section 2, a 5 ps step stopped the same way at 2.03 ns at ff_0v735_m40c and
at 74 ns at tt_0v70_25c, and a 4 ps step at 6.0 ns at ff_0v735_m40c, while
3 ps ran the first 12 ns at ff_0v735_m40c. The bench keeps the 2 ps step
of the other transistor decks.

5.6 Slow start after the release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 200 ns copy of the bench's deck at tt_0v70_25c (3 ps step, the start of
section 2 with the logic of commit 0edd857, waveforms written at its end)
gave first DDIV errors of 272, 174 and 79 ps against 244, 140 and 38 ps
from the start model, and the error then stayed at 73 to 81 ps to 78 ns,
grew to 141 ps at 130 ns and fell to 44 ps at 198 ns. The DTC cancelled
the residue within about 5 ps over each five-edge pattern of the fraction,
so the drift is the ring's: from 60 to 100 ns VCTRL sat at 361.6 to
363.8 mV, up to 1.4 mV below VC1 and 2 mV below the lock level, while
DDIV was 73 to 116 ps late. With the pump pumping up for about 300 nA on
average and about 140 nA flowing from C1 into VCTRL, some 0.4 uA left the
VCTRL node elsewhere. A copy with BIAS_EN also held high from the
operating point gave the same edges to 0.1 ps. In that pump the OTA
and the bleed started with CP_EN, not with BIAS_EN, so the copy could
not show the pump's own start, which section 5.8 found to be the cause.
The bleed's source was then thought the likely one and was not checked
in a waveform. The wake bench's runs at
2 ps reached the locked state at 286 ns at ss_0v665_125c and 270 ns at
ff_0v735_m40c, and at tt_0v70_25c the start's lock test had 4 of its 8
edges matching at 254 ns.

5.7 Mid-code drive at the forced start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 160 ns copy of the deck at tt_0v70_25c (3 ps step, the start of
section 2 before commit 0edd857) gave a first DDIV edge 392 ps after REF
against 244 ps planned, and errors of 255 to 405 ps to its end. VCTRL was
at 349.4 mV at 40 ns, against a preset code seven steps above the lock
level. The sequencer drove mid-code (512) through the whole bias start,
forced start or not, and the forced start's written code only from its
one preset cycle, so the drive took VCTRL towards 0.35 V for the two
cycles before that. A forced start with both force bits now drives its
written code from the drive's start (commit 0edd857), and the logic bench
printed failures = 0 with it (``python3 benches/logic.py``, 409 s of CPU).

5.8 Pump start and the forced start at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The net sink of section 5.6 was the pump's own start: its up source came
back 60 to 70 ns after its down source, because vbp started from VDD at
CP_EN (design note "Pump start after standby"). With the pump's bias on
BIAS_EN and the deck holding BIAS_EN from its operating point, the
forced start at ss_0v665_125c and ff_0v735_m40c passed its lock test
about twice as soon. A 260 ns copy of the tt_0v70_25c deck with EARLY,
UP and DN written gave DDIV within 4 ps of REF from 90 to 150 ns, and
3 to 9 ps late from 150 to 260 ns while VC1 still rose by about 0.1 mV
on the tail of R C1. EARLY stayed high on every edge through the lock
test's dither of about 6 ps, so no window passed before 494 ns. The
linear loop model of section 2 had placed the tt start within 4.5 ps
from the tenth edge on; why the run sat 3 to 9 ps late instead was not
found (signoff/pending: wake_lock_test).


6. Wake with the fine delay
---------------------------

``make wake-state`` ran again with the fine delay of the phase walk
(design note "Fine delay at wake") and the pump and logic of this tree,
the three corners side by side. The runs at tt_0v70_25c and
ss_0v665_125c went locked, standby and wake and wrote their state files,
which replaced the earlier ones. The run at ff_0v735_m40c stopped with
"Timestep too small" at 251.7 ns, in the forced start before standby,
where the fine delay takes no part. Its state file is still that of
section 4. The logic of commit 092b3dc, which has no fine delay, was not
run there, so whether the stop is new is not known
(signoff/pending: wake_transistors).

The figures are listed in the table below (schematic, 2 ps steps).

=================================  =============  ==============
Figure                             tt_0v70_25c    ss_0v665_125c
=================================  =============  ==============
locked, standby, wake at (ns)      494, 610, 678  218, 466, 534
MMD release, pump start at (ns)    766, 950       622, 822
vctrl_error_mv                     -0.858         -0.853
vc1_error_mv                       -0.378         -0.416
pump_start_offset_ps (periods)     +44.6 (0.21)   +49.9 (0.23)
pump_run_max_ps, 100 ns            +48.8          +51.7
pump_run_mean_ps, 100 ns           +43.1          +38.7
CPU of lock, standby, wake (s)     1,867, 207,    1,412, 205,
                                   1,181          1,217
cpu_s                              3,263          2,843
=================================  =============  ==============

The fine delay halved the error at the pump's start, from 105 to 45 ps
at tt_0v70_25c and from 74 to 50 ps at ss_0v665_125c, but not to the
few picoseconds that the model reaches. With VCTRL held 0.86 mV below its
level before standby, the ring ran slow, and DDIV drifted later by about
3 ps each REF cycle through the walk (from the run's waveforms at
tt_0v70_25c). Each trial of the approximation takes six DIV cycles, so
every decision was about 18 ps stale by the next trial, and the last one
16 ns before the pump's start. The model's ring drifts a quarter to a
third as fast at its own wake. The pump stopped the drift within
20 ns (DDIV at most 48.8 ps late), and DDIV then came in slowly, still
33 ps late 110 ns after the pump's start at tt_0v70_25c.
The pump started 68 ns later than with the half-period probe at
tt_0v70_25c and ss_0v665_125c.
