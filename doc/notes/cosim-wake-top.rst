Whole logic in the wake's co-simulation
=======================================

1. Design
---------

``wake_top`` in ``benches/cosim/wake_top.sv`` wraps ``atiwakeclock_logic``
unchanged for one ``d_cosim`` instance in Icarus and carries every line
that the analog top needs. Its presets pass to the reset-value parameters
of the top, and CTRL resets with enable, both force bits and the LMS
enable of the preset. From the release of RST_N the sequencer runs the
forced start with forced trims, so the whole calibration, both DAC offsets
included, comes from the presets and no search runs. The register bus is
tied idle. The sequencer's state is not a port of the top and is read by
its hierarchical name, so the wrapper has only been run in Icarus.

The Icarus shim of ``d_cosim`` passes at most 32 bits a port (design note
"Whole logic in the loop's co-simulation", section 4.1), so the outputs
are split over two ports. ``d_cosim`` joins the output ports in the order
in which they are declared, each most significant bit first, and the deck
lists all 54 output nodes in one bracket, ``loop_lines`` first. The ports
are listed below.

==========  =========  =====  ================================================
Port        Direction  Bits   Nodes, first to last
==========  =========  =====  ================================================
inputs      input      6      REF, DIV, RST_N, EARLY, HIGHER, SLEEP
loop_lines  output     32     P[3:0], D[7:0], MMD_RST, B[3:0], C[3:0], T[6:0],
                              BIAS_EN, RING_EN, CP_EN, DTC_EN
dac_lines   output     22     V[9:0], DAC_EN, PRESET, STRONG, HOLD, CMP_EN,
                              ZERO, CP_LOW, LOCK, STATE[3:0]
==========  =========  =====  ================================================

``loop_lines`` is the output vector of ``loop_top``. STATE follows the
codes of the sequencer (1 bias start, 4 phase lock, 5 trim, 6 locked,
7 standby, 8 wake, 9 fail).

The parameters are listed below. Their defaults are the product's. The
wake timing (WAKE_START_CYCLES, WALK_TIMEOUT_CYCLES, WAKE_LOCK_CYCLES and
WAKE_HOLD_CYCLES) keeps the product's values and is not a parameter of the
wrapper.

=====================  ========  =============================================
Parameter              Default   Use
=====================  ========  =============================================
NINT, FRAC_K, FRAC_M   18, 2, 5  N = NINT + K/M
DTC_GAIN               9275      DTC_GAIN register and LMS reset gain
BAND                   8         BAND register
ICP                    5         ICP register, bit 4 the pump's low range
TRIM                   64        OFFSET register
VCODE                  512       VCODE register
CMP_OFFSET             0         DAC_OFFSET bits 7:0 (DAC codes)
DRIVE_OFFSET           0         DAC_OFFSET bits 15:8 (DAC codes)
LMS_ENABLE             1         CTRL bit 1
BIAS_CYCLES            50        bias start
PRESET_CYCLES          25        preset before the loop start
DRIVE_SETTLE_CYCLES    550       drive offset search, not run by this start
PHASE_LOCK_CYCLES      375       phase lock before the trim state
TRIM_MIN_CYCLES        256       trim state before a lock test
SLEEP_TRACK_CYCLES     100       tracking before standby without a valid code
DAC_STEP_CYCLES        6         cycles a DAC decision
DAC_SETTLE_CYCLES      16        first DAC decision of a mode
P_LATENCY              0         divider latency
=====================  ========  =============================================

Reset values skip the range checks of a register write, so the wrapper
stops at elaboration on a preset out of range. The offsets must satisfy
the rule of the DAC_OFFSET register in section 2.

The program is compiled with ``wake_top.sv`` first, so that the RTL takes
its time scale:

.. code-block:: none

   iverilog -g2012 -o wake_top.vvp -s wake_top -Pwake_top.BAND=9 ... \
     benches/cosim/wake_top.sv rtl/*.sv

2. Forced start with DAC_OFFSET
-------------------------------

DAC_OFFSET (address 11) reads the comparator offset (bits 7:0) and the
drive offset (bits 15:8) that the DAC control holds, as signed DAC codes.
It accepts a write only while CTRL bit 3 (force trims) is set. Each
search ends inside -63 to +62 codes or fails, and the drive's search
finds the sum of the two offsets, so a pair is accepted only when the
comparator offset and that sum both lie within -63 to +62. Any other
write is ignored and sets the register failure bit.

A forced start with CTRL bits 2 and 3 set loads both offsets from
DAC_OFFSET at the end of the bias wait and goes straight to the preset
of the loop start. It skips the comparator search, the drive's 550
cycles of settling and the drive search, and ZERO never rises. With CTRL
bit 3 clear the forced start searches both offsets as before, and a cold
start always does. A calibration read back after a cold start (BAND, ICP,
OFFSET, DTC_GAIN, VCODE and DAC_OFFSET) is therefore restored by writing
CTRL = 12, then those six registers, then CTRL = 15, as the logic bench's
case forced_trims does.

3. Start and wake
-----------------

``tests/cases/wake_top_tb.sv`` runs the wrapper through its ports with a
behavioural plant: bands 0.25 GHz apart with band 8 at 4.6 GHz at mid-code,
Kv 2 GHz/V, the filter's R and C1, a pump of 12.6 uA times 1.08 to the
code, a drive that holds VCTRL while C1 follows, a 1.2 ps DTC LSB, a 3 ps
BBPD offset, comparator and drive offsets of +4 and -6 mV, 0.5 ps rms of
white jitter a DIV period and a VC1 leak of 200 V/s in standby. EARLY
comes from the phase of DDIV against REF and HIGHER from a comparison of
levels while CMP_EN is high. The plant is not fitted to any block run, and
its cycle counts are not figures of the PLL.

The bench sets BIAS_CYCLES, PRESET_CYCLES, DRIVE_SETTLE_CYCLES,
PHASE_LOCK_CYCLES and TRIM_MIN_CYCLES to 1, DAC_SETTLE_CYCLES to 3,
VCODE to 520 and the offsets to +6 and -9 codes. It releases RST_N,
raises SLEEP as soon as LOCK is high, holds standby for 50 ns, lowers
SLEEP and runs until 20 REF cycles after CP_EN has risen again and LOCK
has returned. It checks the states in order, that ZERO never rose, that
the DAC control holds the preset offsets, that VCODE at the release is
VCODE less the drive offset, that HOLD falls two REF cycles after PRESET
rises at the wake, that no output is unknown, and that each port bit
equals the line of the same name inside the wrapper. The counts below
are the same with LMS_ENABLE at 0 and 1.

=======================================  ==========
Event                                    REF cycles
=======================================  ==========
RST_N release to MMD release             8
RST_N release to LOCK                    273
SLEEP rise to standby (state 7)          29
SLEEP fall to wake (state 8)             3
SLEEP fall to CP_EN rise                 74
SLEEP fall to LOCK                       144
=======================================  ==========

The states ran 1, 4, 5, 6, 7, 8, 6. The time to LOCK did not change with
PHASE_LOCK_CYCLES from 1 to 100, because the first lock test of a start
slides over up to 16 windows and passes once the plant's loop has
settled. At product timing the MMD release comes 81 REF cycles after
RST_N (``loop_top``, design note "Whole logic in the loop's
co-simulation").

``tests/test_wake_top.py`` runs the bench with LMS_ENABLE at 0 and 1, on a
copy of the wrapper with HOLD and CMP_EN swapped in ``dac_lines``
(``tests/cases/wake_top_dac_swap.patch``), which must fail, and with three
presets out of range (ICP = 32, CMP_OFFSET = 63, offsets -40 and -30),
each of which must stop. The swapped copy ended in the fail state without
a lock and differed from the named lines on 5334 REF edges.

4. Wake order
-------------

At a wake PRESET and STRONG rise on the first REF edge of the wake state,
and HOLD now stays high for WAKE_HOLD_CYCLES = 2 more REF cycles (8 ns).
The drive therefore holds VCTRL before the hold switch opens, and C1 is
not left to a drive whose output switches close while its amplifier is
still starting. The sequencer refuses a WAKE_HOLD_CYCLES that is not below
WAKE_START_CYCLES, because the hold ends inside the preset step. In the
model (``model/dac.sv``) the drive and the hold then act together for two
cycles. The model's drive is a fitted resistor that holds VCTRL at once,
so the model cannot show what the change saves. The transistor drive's dip
is measured by the dac bench, not here.

The model step at tt_0v70_25c (``python3 benches/model.py --params
model/params/tt_0v70_25c.txt``, one worker) was run on this tree and on the
tree before the change. Every printed figure was the same except the
relock, whose worst case of nine moved from 1.026 us (N = 18.4, seed 1,
jitter at twice its estimate) to 1.006 us (N = 16.25, seed 2, jitter at
twice its estimate). The nine cases moved by -0.140 to +0.040 us, with no
common sign, which looks like a shift in the timing of the lock tests
rather than a systematic effect of the hold. That was not analysed
further. The model step took 384 and 403 s of CPU. It was not run at
the other corners.

5. Scratch decks
----------------

Two decks in ngspice 45 with ``simulation="ivlng"`` checked the ports
before the wrapper was handed on. ``scripts/cosim_ports.py`` writes and
runs both:

.. code-block:: none

   python3 scripts/cosim_ports.py --out /tmp/ports

The first deck runs ``benches/cosim/port_order.sv``, which drives a walking
one on three output ports of 32, 22 and 8 bits, one bit further at every
REF edge. Sampled 1 ns after each of 64 REF edges, all 62 nodes were as
expected in 3968 samples, so the ports arrive in declaration order, most
significant bit first. A first version of the deck, with ports of 32, 24
and 8 bits, had no miss either, and reading its first port in reverse
order found 128 misses. The second deck runs
``wake_top`` with BAND 9, ICP 22, VCODE 520, offsets +6 and -9 and the
shortest timing. The MMD was released on the eighth REF edge after RST_N
with VCODE 529, band 9 and ICP 22 (low range, code 6), the states ran 0,
1, 4, 5 and ZERO stayed low, as in Icarus. Listing the two ports in two
brackets gave the same decoded lines at 14 REF edges. The decks took 3.6
and 1.2 s of CPU in one run.

6. Failures met
---------------

6.1 Width of dac_lines
~~~~~~~~~~~~~~~~~~~~~~

The port was first declared with 24 bits. The lines that it carries add
up to 22, so V[9:0] landed two bits above the place that the bench read
and VCODE read a quarter of its value (128 for 512). The port was cut to
22 bits, with no unused bits.

6.2 Unknown check in the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``$isunknown`` of the two ports, called in the bench's check on every REF
edge, returned 1 on every edge in this Icarus while the printed values
held no X or Z bit, and the same call in a small test program returned 0.
The bench uses a reduction XOR compared with X instead.

7. Runs
-------

The figures come from the RTL in Icarus (``python3 -m pytest -q
tests/test_wake_top.py`` and the bench compiled as in that test), from
the decks of section 5 and from the logic bench (``python3
benches/logic.py``, failures = 0 and unknown_outputs = 0, 393 s of CPU),
whose standby group (96 checks) relocks the model after standby with the
new wake order. No deck of the analog top was run with the wrapper here.
