Whole logic in the loop's co-simulation
=======================================

1. Design
---------

``loop_top`` in ``benches/cosim/loop_top.sv`` wraps ``atiwakeclock_logic``
unchanged for one ``d_cosim`` instance in Icarus. The presets of the loop
are parameters of the wrapper and become the reset values of the register
block, with both force bits set in CTRL. From the release of RST_N the
sequencer therefore runs the product's own forced start with forced trims:
bias start, both DAC offsets loaded from DAC_OFFSET at its reset value of
zero without a search, the preset of the loop start, and then phase lock
with the MMD released. The register bus is tied idle. A defparam sets the reset values,
because the top passes on only GAIN_RESET, TRIM_RESET and VCODE_RESET, and
Verilator refuses a defparam two levels down, so the wrapper runs in Icarus
only. Reset values skip the range checks of a register write, so the
wrapper stops at elaboration on a preset out of range. GAIN_RESET also
sets the reset gain of the LMS, because the accumulator forms its first DTC
codes before the loaded gain has crossed into the DIV domain.

The vectors are listed below in ``d_cosim`` order, most significant bit
first. The Icarus shim passes at most 32 bits a port (section 4.1), so
VCODE, the DAC and comparator lines (DAC_EN, PRESET, STRONG, HOLD, CMP_EN,
ZERO) and LOCK stay inside the wrapper and the deck keeps its ties for them.
``wake_top`` carries them on a second output port (design note "Whole logic
in the wake's co-simulation").

=========  =====  ============================================================
Vector     Bits   Nodes, first to last
=========  =====  ============================================================
inputs     6      REF, DIV, RST_N, EARLY, HIGHER, SLEEP
outputs    32     P[3:0], D[7:0], MMD_RST, B[3:0], C[3:0], T[6:0],
                  BIAS_EN, RING_EN, CP_EN, DTC_EN
=========  =====  ============================================================

The parameters are listed below. The timing parameters pass to the top of
the same name, and their defaults are the product's.

=====================  ========  ==============================================
Parameter              Default   Use
=====================  ========  ==============================================
NINT, FRAC_K, FRAC_M   18, 2, 5  N = NINT + K/M
DTC_GAIN               9275      DTC_GAIN register and LMS reset gain
BAND, ICP              8, 5      BAND and ICP registers
TRIM, VCODE            64, 512   OFFSET and VCODE registers
LMS_ENABLE             1         CTRL bit 1
BIAS_CYCLES            50        bias start
PRESET_CYCLES          25        preset before the loop start
DRIVE_SETTLE_CYCLES    550       drive offset search, not run by this start
PHASE_LOCK_CYCLES      375       phase lock before the trim and LMS
DAC_STEP_CYCLES        6         cycles a DAC decision
DAC_SETTLE_CYCLES      16        first DAC decision of a mode
P_LATENCY              0         divider latency
=====================  ========  ==============================================

The program is compiled with ``loop_top.sv`` first, so that the RTL takes
its time scale:

.. code-block:: none

   iverilog -g2012 -o loop_top.vvp -s loop_top -Ploop_top.BAND=9 ... \
     benches/cosim/loop_top.sv rtl/*.sv

2. Start
--------

The MMD reset is released from a flop on a rising REF edge, and CP_EN and
DTC_EN rise on the same edge. The release comes a fixed number of REF
cycles after RST_N, which the bench of section 3 measured. Because both
force bits are set, the start runs neither offset search nor the drive's
settling, and both offsets are zero. The shortest timing is BIAS_CYCLES =
PRESET_CYCLES = 1.

=====================================  ===============  =================
Timing                                 REF cycles       Time
=====================================  ===============  =================
product                                81               0.32 us
shortest (above)                       8                0.03 us
=====================================  ===============  =================

Before the forced start loaded its offsets from DAC_OFFSET, it searched
both, and the release came 744 REF cycles after RST_N at product timing
and 96 at the shortest timing that still read both offsets right
(DAC_SETTLE_CYCLES = 3 with the comparator model of section 3).

3. Against loop_logic
---------------------

``tests/cases/loop_top_tb.sv`` runs ``loop_logic`` and ``loop_top`` at the
same N, fraction and gain, each with the behavioural divider of
``loop_logic.sv`` on one 4.6 GHz VCO. EARLY follows an LFSR and HIGHER the
comparator model. It records, on every DIV rising edge, the VCO periods of
the cycle and the DTC code that delays the edge, and compares the two edge
by edge. ``tests/test_loop_top.py`` runs it at N = 18.4 (product and
shortest timing) and 17 + 200/255, with a wrong reference gain that must
fail and a preset out of range that must stop. At N = 18.4 the two agree on
379 edges at product timing and 382 at the shortest, until the LMS first
moves the gain (392 and 379 while the start still searched the offsets).
Every output stays known after reset.

The differences are listed below.

==========================  ==================  =================================
Item                        loop_logic          loop_top
==========================  ==================  =================================
P change                    at the DIV rising   the same, through ``phase_walk``
                            edge                unchanged (no walk at cold start)
D change                    at the DIV falling  the same, after two falling-edge
                            edge                flops and an adder
D value                     residue code        residue code + 7, the pedestal of
                                                the lock-test dither
DIV-domain reset            RST_N directly      RST_N through two DIV flops, and
                                                DIV runs only after the MMD
                                                release, so the first two DIV
                                                cycles run at P = NINT - 16 with
                                                D = 7 and the sequence lags by
                                                two DIV edges
MMD release                 the deck's own      a REF rising edge, 81 REF
                            source              cycles after RST_N (section 2)
DTC gain                    fixed               held through phase lock (375 REF
                                                cycles after the release), then
                                                moved by the LMS from EARLY
Divider latency             P_LATENCY = 0       the same
==========================  ==================  =================================

The LMS starts in the trim state. Its run flag crosses two DIV flops, and
each update uses the EARLY decision of the edge three DIV edges back, so the
gain first moved 15.6 ns after the trim state began. A new gain reaches the
code two DIV edges later. The lock test that follows the trim adds ±7 codes
of dither.

4. Failures met
---------------

4.1 Output port wider than 32 bits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first wrapper had one 49-bit output vector. ngspice never left the
first time step, with the main thread spinning in the shim's ``step()``. A
test program that copies the inputs into 33 output bits also hung, as did a
49-bit one with its upper bits set, while 32 bits ran. The shim keeps one
32-bit ``aval`` and ``bval`` pair per port. The output vector was cut to the
32 bits above.

4.2 Constant HIGHER at a forced start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch deck of the wrapper alone (shortest timing, HIGHER tied low)
gave no MMD release in 470 ns and left band 8, pump code 0 and trim 64 on
its outputs. In Icarus the same wrapper with HIGHER low ends in the fail
state with the calibration failure bit set, because the comparator offset
search keeps code 448, the end of its range. With HIGHER toggling
every 8 ns the MMD was released at 382 ns, on the 96th REF edge after RST_N,
as in the Icarus bench. The transistor DAC gives only the sign of its offset
while ZERO is high (the note "Control logic: sequencer, calibration and
registers", section 9), so the forced start on it would stop in the same
way. A forced start with both force bits set no longer searches (section
2), so a constant HIGHER no longer stops it.

5. Runs
-------

The figures above come from the RTL in Icarus (``python3 -m pytest -q
tests/test_loop_top.py``, and the bench compiled as in that test) and from
the scratch decks of section 4 in ngspice 45 with ``simulation="ivlng"``.
The release counts of section 2 and the matched edges of section 3 for the
start that loads DAC_OFFSET come from the same test after that change. The
loop bench was not run with the wrapper, and no deck of the loop uses it
yet.

6. Open points
--------------

The first DIV edge after the release comes twelve DIVIN falls later. At
4.6 GHz with the MMD delay of 20.4 ps at tt that is about 2.6 ns after the
REF edge, so the first DDIV comes some 1.4 ns, less the DTC delay, ahead of
the next REF edge (an estimate), against the 40 ps step of the lock runs. The step can't be set by moving REF, because REF also times the
release.

A start with both offsets at zero leaves the comparator and drive offsets
of the transistor DAC uncorrected in the preset and in tracking. A deck
that needs them sets them through ``wake_top``, which takes both as
presets.
