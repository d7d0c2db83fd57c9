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
standby (52 ns), and raises DONE 21 REF cycles after CP_EN rises again at
the wake. ngspice stops on DONE (``stop when``). The logic's own wake
timing is the product's.

2. Presets and start
--------------------

Every preset comes from the committed parameter file of the corner,
``model/params/CORNER.txt``. The model's cold start at N = 18.4 (seed 1)
gives the band, the pump code and range, the bleed trim and the DAC code.
Its cold scenario prints no DTC gain, so the gain is read from the spur
scenario, which runs the same cold start and holds lock for 0.1 us. The
comparator and drive offsets of DAC_OFFSET are the parameter file's
offsets (``cmp_offset_v``, ``drive_offset_v``, schematic, no mismatch) in
whole DAC codes, which is where each search finds HIGHER changing. No
DAC deck runs the logic's search here.

The oscillator's frequency against VCTRL is a quadratic through the
band's lock pair in the parameter file's ring table, with the lock pair's
frequency and slope at its centre and the curvature of a quadratic through
every point of the band. VCTRL and VC1 start at the level where that
frequency is 18.4 times 250 MHz.

The logic starts from RST_N with both force bits set, so the sequencer
takes the forced start that loads both offsets from DAC_OFFSET and skips
both searches. Its start timing is cut as listed below, because the run
starts in lock and the waits only cost CPU here. None of these
parameters acts in standby or at a wake. LMS_ENABLE is 0, since the LMS
settling test alone would add 64 DIV cycles before the first lock test,
and the gain preset is the one the model's LMS settled on.

=====================  =========  ========  ===================================
Parameter              Product    Bench     Reason
=====================  =========  ========  ===================================
BIAS_CYCLES            50         4         the bias starts in 21 ns (tt) to
                                            36 ns (ss) before the pump
PRESET_CYCLES          25         1         VCTRL starts at its lock level
DRIVE_SETTLE_CYCLES    550        1         not used by this start
PHASE_LOCK_CYCLES      375        1         the first lock test slides until
                                            it passes
TRIM_MIN_CYCLES        256        1         the trim is forced
DAC_SETTLE_CYCLES      16         3         least that reads a clocked
                                            comparator (design note "Whole
                                            logic in the loop's
                                            co-simulation")
DAC_STEP_CYCLES        6          6         least that reads right
SLEEP_TRACK_CYCLES     100        100       a time-out only
=====================  =========  ========  ===================================

An Icarus run of ``wake_top`` alone (``benches/cosim/wake_start_tb.sv``)
gives the REF edges on which RING_EN rises and the MMD is released
(edges 3 and 10 from the first REF edge at 2 ns). The phase starts at the
fraction of a cycle, and the divider's first count is the whole number of
cycles, that put the first whole count 25 ps after the release edge, the
earliest after the MMD's release. The DIV-domain reset then gives two
cycles at P = NINT - 16, 0.8 VCO cycles short, so the third DDIV edge
meets its REF edge with the offset of the first less 174 ps: at code 7 of
the DTC that is about 33 ps late at tt_0v70_25c, 114 ps at ss_0v665_125c
and 22 ps early at ff_0v735_m40c (from the printed delays). A first DDIV
1.4 ns from REF, as the MMD's 12 cycles would give, would take the run
far longer to pull in.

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

No run of the bench has finished yet, so no figure of the wake is given
here and no state file is committed. The runs below were made with the
bench as committed (``signoff sim signoff/atiwakeclock.toml wake
--corner C``, schematic), three at a time on a machine shared with other
runs. They printed these presets.

=====================  ============  ==============  ==============
Preset                 tt_0v70_25c   ss_0v665_125c   ff_0v735_m40c
=====================  ============  ==============  ==============
band                   9             14              2
pump code, range       0, high       6, high         5, low
bleed trim             64            45              65
DAC code               535           500             485
DTC gain               7941          6488            9347
offsets (codes)        0, 0          0, 0            0, 1
lock VCTRL (V)         0.36367       0.32305         0.34586
divider latency (ps)   18.14         23.19           14.36
=====================  ============  ==============  ==============

Every run reached the trim state 46 ns after the start, with the lock
test started, and none passed its first lock test. The runs at
tt_0v70_25c and ff_0v735_m40c were ended by the bench's time-out of the
time (90 minutes) at 683 ns and 694 ns, still in the trim state, so they
wrote no waveforms. The run at ss_0v665_125c was stopped at 329 ns to
free its core. Through the lock test the deck cost 7.5 s of CPU a
simulated nanosecond at tt_0v70_25c (6.0 to 9.9 s over two-minute spans,
on a loaded machine), and its first 256 ns took 2,046 s with the
operating point.

The run cannot meet a budget of 15 minutes of CPU a corner. The bench is listed in the sign-off configuration, so that `signoff sim` and ``make wake-state`` can run it, but no row reads its figures yet, so the sign-off does not run it. Its rows (VC1 within 1 mV and VCTRL within 2 mV of their levels before standby at the pump's start, the start phase, the state sequence, its CPU and the match of the committed state file) come with a run that finishes inside CI's time. The wake
at the product's timing takes 20 REF cycles of preset, the phase walk
(54 REF cycles in the wrapper's Icarus bench with a behavioural plant) and
the 21 cycles after the pump starts, about 380 ns, and standby takes
52 ns, so at 7.5 s a nanosecond these alone cost about 3,200 s. The first
lock test of the forced start slides until the static phase error sits
well inside the lock test's dither of about 6 ps, which took 516 ns after
the trim state began in an Icarus check of ``wake_deck.sv`` with a
first-order stand-in for the loop (not a figure of the PLL). A shorter
run needs a cheaper deck a nanosecond, or a start in standby with a
calibrated logic, which the wrapper does not offer.

5. Failures met
---------------

5.1 Drive throw at the forced start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The forced start with forced trims raises DAC_EN, PRESET and STRONG on
one REF edge and, with both offsets preset, skips the drive's settling.
The drive's amplifier then starts from off with its output switches
closed. A short deck of the DAC and filter at tt_0v70_25c (code 535,
VCTRL and VC1 at 0.3637 V, EN, PRESET and STRONG rising together at 1 ns)
took VCTRL down to 0.144 V within 12 ns and back to VC1 after about
30 ns, and VC1 fell by 15 mV. This is the case of DR-26 at a forced
start instead of a wake. With EN high from the operating point and
PRESET and STRONG rising at 10 ns, the same deck took VCTRL smoothly to
the DAC level (0.3657 V, 2 mV above the start) and moved VC1 by
0.2 mV in 30 ns.

The bench therefore enables the DAC from the start of the run: DAC_ON
drives the core's DAC_EN, high from the operating point until the logic's
DAC_EN rises at the forced start and equal to it after that. DAC_EN stays
high through standby and the wake, so the wake itself runs the product's
lines. The forced start of the product is unchanged and still throws
VCTRL.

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

The forced start's first lock test did not pass in any run (section 4).
A run at tt_0v70_25c on a copy of the bench with the lock test's progress
in the log (``wake_deck.sv`` as committed) and the first whole count
placed so that the third DDIV edge meets REF at code 7 gave 2 matches of
the dither sign in its first 10 dithered edges (126 ns) and 7 in the
last 32 of 43 (254 ns), against 28 to pass. A static error beyond the
dither would give about half, so the BBPD's decisions run against the
dither sign that the lock test pairs them with. The same logic with a
first-order stand-in for the loop, EARLY high when DDIV follows REF as
the BBPD netlist gives it, passed its lock test in Icarus. The cause in
the deck was not found: the BBPD's sense at the logic's falling-edge
sample, the pairing of each decision with its dithered edge, and the
DTC's response to the dither codes through the kit buffers are the
candidates, and none was checked in a waveform, because no run wrote its
waveforms before it was stopped. The loop bench judges lock from the
waveforms in Python, so the logic's lock test had not been run against
the transistor BBPD before.
