Control logic: sequencer, calibration and registers
===================================================

1. Design
---------

The logic (``rtl/``, top ``atiwakeclock_logic``) runs in two clock
domains. The DIV domain holds the accumulator, ``lms`` (the sign-sign
update of the DTC gain against the residue and the dither of the lock
test) and ``phase_walk``, which moves the divider's phase after a wake.
The REF domain holds the sequencer, the band counter, the DAC control
with its offset measurement and tracking, the offset trim, lock detect
and the registers. Each domain has its own reset synchroniser, so
``rst_n`` asserts every flop at once and is released on two edges of the
domain's own clock. DIV stops while the MMD is held in reset, and the DIV
domain keeps its state through standby.

Signals cross as follows. Single bits (SLEEP, HIGHER, run, settle and
walk flags, load and snapshot toggles) pass two-flop synchronisers. The
DIV count and the lock-test request and echo cross as Gray codes. Buses that travel with a
toggle (gain load, gain read-back) are held still for several cycles of
the receiving clock after the toggle. The DIV-domain settings (N, K, M
and the LMS step) are changed only while the MMD has been held in reset
for at least 20 REF cycles, so DIV is stopped when they change.

EARLY is taken on the falling REF edge. In lock that is half a period
away from the REF edge at which the BBPD decides and from the DIV rising
edge, so the REF domain and the DIV domain both sample it with a full
half period of margin. The decision on an edge reaches the LMS three DIV
edges later, and the LMS keeps the residue sign and the dither sign of
each edge in a three-stage pipe to match.

2. Ports
--------

The ports are listed below in module order.

===========  =========  =====  ===========================================
Port         Direction  Width  Function
===========  =========  =====  ===========================================
ref_clk      in         1      REF, 250 MHz
div_clk      in         1      DIV from the MMD, stops in standby
rst_n        in         1      asynchronous reset, active low
sleep        in         1      standby request
early        in         1      BBPD output, 1 when REF came first
higher       in         1      comparator output, 1 when VCTRL is above
                               the DAC level
reg_addr     in         4      register address
reg_wdata    in         16     register write data
reg_we       in         1      register write, sampled on ref_clk
reg_rdata    out        16     read data, combinational from reg_addr
lock         out        1      lock detect
band         out        4      ring band, 15 is the fastest
mmd_p        out        4      MMD code, N = 16 + P
mmd_rst      out        1      MMD reset, released on one REF edge
dtc_code     out        8      DTC code, changes on the falling DIV edge
icp          out        4      pump code
icp_low      out        1      pump low range, halves every code
trim         out        7      bleed trim, 64 is zero
vcode        out        10     DAC code
dac_en       out        1      DAC and comparator enable
dac_preset   out        1      DAC drives VCTRL
dac_strong   out        1      strong preset drive
dac_hold     out        1      weak hold of VC1 (standby)
cmp_en       out        1      comparator clock enable, one REF cycle a
                               decision
cmp_zero     out        1      comparator offset measurement
bias_en      out        1      bias enable
ring_en      out        1      ring and output buffer enable
cp_en        out        1      pump enable
dtc_en       out        1      DTC enable
===========  =========  =====  ===========================================

Every output except ``reg_rdata``, ``mmd_p`` and ``dtc_code`` leaves a
flop. ``mmd_p`` is the accumulator's code, changed by one during a step
of the phase walk, and it settles after the DIV rising edge as the
accumulator's own code does. ``cmp_en`` leaves a falling-edge flop, so REF gated by it gives
whole high phases. ``dtc_code`` is the accumulator code plus the dither
and its pedestal (section 5.6), added after two falling-edge flops, and
it settles while DIV is low.

3. Registers
------------

The registers are listed below. Registers 4 to 8 and 11 read the values
in use and accept a write only while the matching force bit is set. A
write of a value out of range, to a read-only field or to addresses 12 to
15 is ignored and sets the register failure bit.

=======  ==========  ======  ====================  ===================  =======
Address  Register    Bits    Field                 Range                Reset
=======  ==========  ======  ====================  ===================  =======
0        CTRL        0       enable                0, 1                 1
0        CTRL        1       LMS enable            0, 1                 1
0        CTRL        2       force band and ICP    0, 1                 0
0        CTRL        3       force OFFSET,         0, 1                 0
                             DTC_GAIN, VCODE and
                             DAC_OFFSET
0        CTRL        15:4    none                  0                    0
1        NINT        4:0     integer part N        16 to 19             18
2        FRAC_K      7:0     numerator K           below M              2
3        FRAC_M      7:0     modulus M             K + 1 to 255         5
4        BAND        3:0     band                  0 to 15              8
5        ICP         3:0     pump code             0 to 15              0
5        ICP         4       pump low range        0, 1                 0
6        OFFSET      6:0     bleed trim            0 to 127             64
7        DTC_GAIN    15:0    DTC gain              0 to 65535           9275
8        VCODE       9:0     VCTRL as a DAC code,  0 to 1023            512
                             comparator offset
                             removed
9        STATUS      0       lock                  read only            0
9        STATUS      1       loss of lock,         write 1 to clear     0
                             sticky
9        STATUS      2       calibrated            read only            0
9        STATUS      3       DAC code valid        read only            0
9        STATUS      4       search failure        read only            0
9        STATUS      5       calibration failure   read only            0
9        STATUS      6       register failure,     write 1 to clear     0
                             sticky
9        STATUS      7       pump code clamped by  read only            0
                             more than one step
9        STATUS      11:8    sequencer state       read only            0
9        STATUS      12      REF stopped with the  write 1 to clear     0
                             pump on, sticky
10       LMS_STEP    3:0     LMS step, gain        1 to 15              9
                             divided by 2^step
11       DAC_OFFSET  7:0     comparator offset,    -63 to +62           0
                             DAC codes, signed
11       DAC_OFFSET  15:8    drive offset, DAC     sum with bits 7:0    0
                             codes, signed         in -63 to +62
=======  ==========  ======  ====================  ===================  =======

The written values of registers 4 to 8 and 11 reset to 8, 5, 64, 9275,
512 and 0. DAC_OFFSET reads the two offsets that the DAC control holds,
which the last cold start measured or the last forced start loaded. Its
range is the reach of the two searches (section 5.2). The drive's search
finds the sum of both offsets, so a pair is accepted only when the
comparator offset and that sum both lie within -63 to +62 codes.
ICP reads the calibrated code and range. STATUS bit 7 is written at every
choice of the pump code, cleared by a forced start and by a restart from
CTRL.
The range of FRAC_K and FRAC_M is checked against the other one as it
stands, so a new fraction is written as M first when K grows past the old
M. A valid write of NINT, FRAC_K or FRAC_M restarts the cold start in
every active state, and in standby it clears the calibrated flag. A write
of CTRL restarts the sequencer from reset when it leaves the fail state
or changes the enable or force bits. A change of the LMS enable alone
acts at once. The LMS step and the fraction reach the DIV domain at the
next loop start.

4. Sequencer
------------

4.1 States
~~~~~~~~~~

The states and their exits are listed below. The code is the value of
STATUS bits 11:8.

====  ============  ==================================  ========================================
Code  State         Action                              Exit
====  ============  ==================================  ========================================
0     reset         everything off, MMD held            enable set: bias start
1     bias start    bias, ring and DAC on, VCTRL        comparator offset measured: band search;
                    preset at mid-code; initial DTC     with force band, 550 more cycles of
                    gain 39680 18 / (M N); comparator   preset and the drive offset, then phase
                    offset                              lock; an offset out of reach: fail
2     band search   N = 18, DAC at mid-code with the    pair done: gain measurement; band 15
                    strong drive, four SAR steps of     still slow: fail (search failure)
                    128 cycles, then 256-cycle counts
                    of the SAR band and the next one
3     gain          512-cycle counts at codes 300 and   pump code chosen: phase lock; count
      measurement   720, 75 cycles of settling each,    difference not positive, drive offset
                    then the drive offset at 720        out of reach or pump code beyond the
                                                        table: fail
4     phase lock    preset for 25 cycles with the MMD   cold start: trim after 375 cycles;
                    held, settings loaded, then MMD,    relock: lock test passed: locked;
                    DTC and pump on one REF edge        64 us without lock: fail
5     trim          offset trim and LMS                 both settled and lock test passed:
                                                        locked; trim or gain at a limit, or
                                                        64 us without lock: fail
6     locked        LMS, offset trim, DAC tracking,     loss declared: phase lock (relock);
                    lock monitor                        VCTRL code within the band-move window:
                                                        next band, phase lock; SLEEP with the
                                                        DAC code valid: standby; SLEEP without
                                                        it: standby once valid or after 100
                                                        cycles (then not calibrated)
7     standby       ring, pump, DTC and bias off, MMD   SLEEP low: wake if calibrated, else bias
                    held, VC1 held at the code          start
8     wake          bias, ring and preset for 20        lock test passed: locked; SLEEP: standby;
                    cycles, MMD and DTC on with the     1000 cycles without lock: bias start
                    preset held and the phase walked,   (not calibrated)
                    then pump on and preset off on
                    one REF edge, tests after 25
                    cycles
9     fail          ring at the last band, bias on,     write of CTRL or reset: reset; SLEEP:
                    pump and DTC off, MMD held,         standby, not calibrated
                    VCTRL preset at mid-code
====  ============  ==================================  ========================================

SLEEP in bias start, band search, gain measurement, phase lock or trim
of a cold start goes to standby at once, and the next wake runs a cold
start. A relock of a calibrated loop (band move or loss) is finished
first, so that standby keeps a tracked code for the band in use. The
calibrated flag is set on entering the locked state and is cleared by a
cold start, by a restart from CTRL, by a wake that has not locked within
1000 cycles, by a settings write and by SLEEP that found no valid DAC
code.

4.2 Cold start and wake times
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The steps of the cold start and wake are listed below against the timing
budget (atiwakeclock architecture, section 5). The offset measurements
and the trim end on conditions, so their times are those of the directed
bench of section 8.

=================================  ==========  ============  ===========
Step                               REF cycles  Logic (us)    Budget (us)
=================================  ==========  ============  ===========
bias start, comparator offset      107         0.43          0.4
band search                        1090        4.36          4.3
gain measurement, drive offset     1260        5.04          4.8
preset and phase lock              402         1.61          1.6
trim, LMS and lock test            560 to 940  2.2 to 3.8    4.1
wake: start and preset             20          0.08          0.08
wake: phase walk of three steps    about 21    0.08
wake: settling before tests        25          0.1           0.5
=================================  ==========  ============  ===========

5. Calibration
--------------

5.1 Band search and pump code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A band is slow when its count C over W REF cycles at N = 18 satisfies
18 M C < W (NINT M + K). The search finds the highest slow band by four
successive-approximation steps, and the pair then keeps whichever of
that band and the next one has the smaller error. Band 15 still slow
ends the search with a failure.

The pump code follows from the count difference D between codes 720 and
300. At VDD = 0.7 V one count is 30.6 MHz/V, and Icp Kv / N = 38 / 18.4
uA GHz/V gives Icp = 67.46 N / D uA. The wanted step j is the nearest on
the 8% scale from 12.6 uA, found by comparing 37 thresholds at half steps
from step -15.5 to 20.5, one a cycle. The high range's code c is step c
and the low range's code c is step c - 9, and steps 0 to 6, which both
ranges hold, take the high range. A step below -9 or above 15 is clamped
to the end code, and a clamp of more than one step sets STATUS bit 7. A
step beyond the table fails the calibration. The mapping and its results
in the model are in the design note "Pump low range in the logic".
Because the DAC levels scale with VDD, Kv is read 5% low at 0.665 V and
5% high at 0.735 V. The design note "Gain measurement and the supply"
weighs this against the other terms of the loop gain.

5.2 Offsets
~~~~~~~~~~~

The comparator offset is measured with ``cmp_zero`` high. The DAC sits at
code 512 for at least 50 cycles before ``cmp_zero`` rises. The logic
expects the comparator's VCTRL input to be disconnected from VCTRL and
to hold the DAC level that it was shorted to as ``cmp_zero`` rose, while
the DAC steps seven successive-approximation codes from 448 to 575 on its
other input. The code at which HIGHER changes, less 512, is the
comparator offset in DAC codes.

The drive offset is measured at the end of the gain measurement. The
strong drive has then held VCTRL at code 720 for 587 cycles (2.35 us,
7.4 time constants of R C1 at the slow corner), so C1 has followed it.
The drive is released and the same search around 720 on VCTRL gives the
sum of the two offsets. A search right after a short preset would read
VCTRL after it has fallen back towards a VC1 that is still charging (see
the note "Logic bench: drive offset measured before C1 settles"). A
forced start has no gain measurement, so it holds the preset for 550
more cycles (2.2 us) in the bias start instead. A result at either end
of a search (-64 or +63 codes) fails the calibration.

A forced start with forced trims (CTRL bits 2 and 3 set) loads both
offsets from DAC_OFFSET at the end of the bias wait and goes straight to
the preset of the loop start. It skips both searches and the 550 cycles
of drive settling, which only serve the drive's search, so ZERO never
rises. With CTRL bit 3 clear the forced start searches as before. A cold
start always searches.

The offsets are applied where they act. The tracked code carries the
comparator offset, and the VCODE register, the VC1 hold and the band-move
window use the code with it removed. Presets through the drive subtract
the drive offset from the code. The hold never carries the drive offset.

5.3 Offset trim
~~~~~~~~~~~~~~~

In the trim state the bleed trim counts EARLY over windows of 64 REF
cycles. More than 36 ones raise the trim by one, fewer than 28 lower it,
and more than 48 or fewer than 16 move it by two.
A higher trim sources more bleed current, which the loop cancels with a
longer DN pulse, so DDIV moves earlier and EARLY falls. The trim has
settled after a window inside the dead band or while it reverses at
every step (four reversals in a row). A step in the same direction as
the one before clears the settled flag, so a lock test never starts
while the trim is still walking. A trim at 0 or 127 fails the
calibration.

In the locked state the trim keeps running with a dead band of 16
(fewer than 16 or more than 48 ones in a window), unless OFFSET is
forced. It holds the lock point on the BBPD threshold while the LMS
gain keeps moving (see the note "Slip in lock and stall in the trim
state").

5.4 LMS
~~~~~~~

On each DIV edge the residue code passes through two one-pole
high-passes (a = 1 - 2^-4 and 1 - 2^-5), which follow the phase of the
loop's error transfer at the fraction's tones. A positive filtered value
with EARLY low means the DTC corrected too little, so the gain rises by
gain / 2^shift times the filtered value in codes over 64, and the other
cases follow by sign. The finest shift is LMS_STEP, one more from
M = 128, and a gain load starts the shift three bits coarser. Each window
of whole fraction periods, at least 64 cycles, whose weighted net
reverses or is within a quarter of its updates makes it one bit finer,
and at the finest gear such a window reads settled. The trim state moves
on once the trim and the LMS have each read settled after its wait. The
initial gain is 39680 18 / (M NINT + K), 256 times the codes of one VCO
period at tt (design note "DTC gain LMS at long fraction periods").

5.5 DAC tracking and the valid bit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC code is decided every 6 REF cycles. The comparator is clocked
three cycles before the decision, which leaves the DAC two cycles to
settle and the synchroniser two. The step starts at 16 codes, halves at
every change of HIGHER and doubles (up to 64) after three decisions of
one sign, so a code one band step away is caught in about 0.3 us. In the
locked state four changes of HIGHER at a step of one code set the DAC
code valid bit. A band move and a cold start clear it.

At a step of one code the tracked code moves by one LSB at every
decision. The code that the block gives out (the held code, the wake
preset, the band-move test and VCODE) is therefore a mean over about
eight such decisions, kept in 1/16 LSB and rounded, with the comparator
offset removed. Outside fine tracking the mean follows the code at once.

In lock, a code (offset removed) below 322 or above 702 moves the band
down or up by one and relocks from mid-code. These are 0.22 V and
VDD - 0.22 V at 0.7 V.

5.6 Lock detect
~~~~~~~~~~~~~~~

A lock test is requested from the REF domain by a two-bit Gray count,
and the DIV domain echoes the count of the test that it has finished
(see the note "Logic bench: wake took the result of a lock test cut
short by standby"). While a test runs the DTC code carries a dither of
plus or minus D codes with the sign from a 15-bit LFSR, which is
independent of the residue. D is sized from the gain that the LMS holds,

    D = round(DITHER_FS M N gain / (256 Tref)),

held within 1 to 7 codes, so the dither is about 6 ps at every corner
(4 codes at the typical corner of the model, 3 or 4 at the slow and 5 at
the fast).
The test passes when EARLY agrees with the sign on at least 28 of the
last 32 dithered edges. A retest in lock ends after 32 edges. A test
during acquisition (phase lock, trim, wake) slides over up to 16
windows of 32 edges and passes as soon as one qualifies. So that the
dither can go both ways at residue 0, every code carries a fixed
pedestal of 7 codes, which the loop absorbs as a fixed delay. The LMS is
frozen during a test.

In lock, a leaky up-down count of the EARLY decisions starts a retest
when it passes 144 decisions either way. The count adds +1 or -1 a REF
cycle and loses 1/256 of itself, so a run of about 212 equal decisions,
or more than 78% of one sign held for several time constants, starts a
retest. A 128-cycle count of DIV off 128 by more than 1 also starts one.
A retest that fails declares the loss (sticky STATUS bit 1) and the
sequencer relocks. The count restarts from zero after every test (see
the note "Loss-of-lock monitor").

6. Standby and wake
-------------------

Standby keeps the band, pump code, trims, DTC gain, accumulator and DAC
code. The ring, pump, DTC and bias are off, the MMD is held in reset and
``dac_hold`` holds VC1 at the tracked code with the comparator offset
removed (10 bits). ``dac_en`` stays on for the hold.

Wake turns on bias and ring and presets VCTRL through the strong drive
with the drive offset removed. ``dac_hold`` stays high for the first
WAKE_HOLD_CYCLES (2) cycles after PRESET and STRONG rise, so that the
drive has taken VCTRL before the hold switch opens and C1 does not lose
charge into a drive that is still starting. After 20 cycles the MMD and
the DTC start,
while the pump is still off and the preset still holds VCTRL. The first
DIV edge after the reset of the MMD comes a fixed number of DIVIN periods
after the release rather than one REF period later, so the DIV-domain
block ``phase_walk`` reads the sign of the first BBPD decisions and
shortens or lengthens one divider cycle by one VCO period (P - 1 or
P + 1) every fourth DIV cycle until EARLY changes sign (at most 24 steps).
A walk that crossed from early to late takes one step back, so DDIV is
then early by less than one VCO period. A successive approximation then
delays DDIV by what is left, through jumps of the accumulator's fine
phase (1/16 of 1/M of a VCO period), in four trials of about six DIV
cycles each, and the error at the pump's start is within a sixteenth to
a thirty-second of a period plus what the held VCTRL lets the ring
drift meanwhile. The pump then starts and the preset lets go on one REF edge
(see the notes "Wake start error of the divider" and "Fine delay at
wake"). Lock tests start 25 cycles later. A pump current raised by nine steps for the first
``WAKE_BOOST_CYCLES`` of those cycles is in the logic and off by default
(see the note "Raised pump current at wake").

7. Parameters
-------------

The parameters of the top and their values are listed below. Each is
passed to the module named.

====================  =======  ============  ===============================
Parameter             Value    Module        Meaning
====================  =======  ============  ===============================
BIAS_CYCLES           50       sequencer     bias and ring start
PRESET_CYCLES         25       sequencer     strong preset before a loop
                                             start
DRIVE_SETTLE_CYCLES   550      sequencer     forced start: preset before
                                             the drive offset
BAND_SETTLE_CYCLES    8        sequencer     settling after a band change
SEARCH_WINDOW         128      sequencer     SAR count window
PAIR_WINDOW           256      sequencer     pair count window
GAIN_WINDOW           512      sequencer     gain count window
GAIN_SETTLE_CYCLES    75       sequencer     settling after a code change
PHASE_LOCK_CYCLES     375      sequencer     settling before the trim
TRIM_MIN_CYCLES       256      sequencer     trim time before a lock test
LOCK_TIMEOUT_CYCLES   16000    sequencer     no lock: fail
WAKE_START_CYCLES     20       sequencer     bias, ring and preset at wake
WALK_TIMEOUT_CYCLES   150      sequencer     longest phase walk
WAKE_LOCK_CYCLES      25       sequencer     settling before wake tests
WAKE_HOLD_CYCLES      2        sequencer     HOLD kept after PRESET and
                                             STRONG rise at wake, below
                                             WAKE_START_CYCLES
WAKE_BOOST_CYCLES     0        sequencer     raised pump current at wake,
                                             at most WAKE_LOCK_CYCLES
WAKE_TIMEOUT_CYCLES   1000     sequencer     wake without lock: cold start
SLEEP_TRACK_CYCLES    100      sequencer     tracking before standby
CHECK_WINDOW          128      sequencer,    lock count check window
                               lock_detect
GAIN_CODE_LOW         300      sequencer     lower gain code
GAIN_CODE_HIGH        720      sequencer     upper gain code
PUMP_TARGET           6746     sequencer     Icp D / N in 10 nA
DTC_FULL_GAIN         39680    sequencer     initial gain times M N / 18
MID_CODE              512      sequencer,    mid-code, comparator offset
                               dac_control   base
GAIN_RESET            9275     registers,    DTC gain after reset
                               lms
BAND_MOVE_LOW         322      sequencer     band-move window, low end
BAND_MOVE_HIGH        702      sequencer     band-move window, high end
DAC_STEP_CYCLES       6        dac_control   cycles a DAC decision
DAC_SETTLE_CYCLES     16       dac_control   first decision of a mode
TRACK_START_STEP      16       dac_control   first tracking step (codes)
VALID_CHANGES         4        dac_control   changes for DAC code valid
TRIM_WINDOW           64       offset_trim   EARLY window
TRIM_DEADBAND         4        offset_trim   dead band around 32
TRIM_REVERSALS        4        offset_trim   reversals to settle
TRIM_LOCK_DEADBAND    16       offset_trim   dead band in lock
DITHER_PEDESTAL       7        lms           pedestal, largest dither
                                             (codes)
DITHER_FS             6000     lms           lock test dither (fs)
TEST_CYCLES           32       lms           dithered edges a test
TEST_MATCHES          28       lms           matches to pass
LONG_WINDOWS          16       lms           windows of an acquisition
                                             test
TEST_TIMEOUT          640      lock_detect   test without answer: fail
LEAK_SHIFT            8        lock_detect   leak of the decision count,
                                             1/256 a cycle
LEAK_LIMIT            144      lock_detect   decision count to retest
LMS_SETTLE_WINDOW     64       lms           settle window (DIV cycles)
LMS_SETTLE_NET        16       lms           settled net updates
P_LATENCY             0        accumulator   divider latency
CTRL_RESET            3        registers     reset value of CTRL
NINT_RESET            18       registers     reset value of NINT
FRAC_K_RESET          2        registers     reset value of FRAC_K
FRAC_M_RESET          5        registers     reset value of FRAC_M
BAND_RESET            8        registers     reset value of BAND
ICP_RESET             5        registers     reset value of ICP
TRIM_RESET            64       registers     reset value of OFFSET
VCODE_RESET           512      registers     reset value of VCODE
CMP_OFFSET_RESET      0        registers     reset value of DAC_OFFSET
                                             7:0
DRIVE_OFFSET_RESET    0        registers     reset value of DAC_OFFSET
                                             15:8
====================  =======  ============  ===============================

The modules also have these fixed parameters: ``lock_detect``
COUNT_ERROR = 1, ``lms`` SNAPSHOT_EVERY = 8 and REF_PERIOD_FS =
4000000, ``phase_walk`` SETTLE_EDGES = 5, MAX_STEPS = 24 and MAX_WAITS = 8, ``sync_bit``
RESET_VALUE = 0, and ``registers`` LMS_STEP_RESET = 9. A reset value
skips the range check of a write, so a wrapper that sets one checks it
itself.

8. Verification
---------------

``tests/cases/logic_reset_tb.sv`` asserts ``rst_n`` with every input at
X, 0 and 1, each with the clocks stopped and running, and releases it
for the 0 and 1 cases. It checks all 66 output bits after each step.

``tests/cases/rtl_loop_tb.sv`` closes the loops around a behavioural
plant of its own: bands 0.25 GHz apart from 3.0 GHz at 0.35 V, Kv 2
GHz/V, the filter's R and C1 with a drive that holds VCTRL while C1
follows, a pump of 12.6 uA times 1.08 to the code (half in the low
range),
a 1.2 ps DTC LSB, a 3 ps BBPD offset, comparator and drive offsets of +4
and -6 mV, 0.5 ps rms of white jitter a DIV period, a VC1 leak of 200 V/s
in standby, a PFD that runs whenever REF and DDIV do, and a divider whose
first edge after its reset comes 12 VCO periods after the release. The
plant is not fitted to any block run, and its times are not figures of
the PLL. The cases and their results are listed below.

====  =============================================================  ========
Case  Content                                                        Failures
====  =============================================================  ========
0     cold start at N = 18.4 (14.5 us), 40 us of lock, standby of    0
      2 us, wake (0.52 us)
1     no band reaches the count: fail state, then a CTRL write       0
2     SLEEP in the band search, wake as a cold start, NINT write in  0
      standby, lock at N = 17.4
3     forced start in band 7, band move to band 6, SLEEP right       0
      after it, wake
4     N = 18.5, wake after a 1 GHz drift of the ring falls back to   0
      a cold start, N = 18.25
5     out-of-range writes of every register                          0
6     N = 19.2, 16 and 17 + 200/255                                  0
7     SLEEP in bias start, band search, gain measurement, phase      0
      lock, trim and wake, each followed by a wake
====  =============================================================  ========

The RTL was also run in the model bench (``model/model_bench.sv``) with
the development parameter files of the model at N = 18.4, seed 1. These
are model figures from parameter files that were not made by the sign-off
bench, and they are listed below as a check of the logic only.

=================  ========  ================================  ============
Corner             Scenario  Result                            Lock phase
=================  ========  ================================  ============
tt_0v70_25c        cold      12.65 us, band 9, pump code 10    -1.9 ps
ss_0v665_125c      cold      15.21 us, band 11, pump code 11   -7.5 ps
tt_0v70_25c        relock    0.59 to 0.86 us (6 cases)         within 6.7 ps
ss_0v665_125c      relock    0.59 to 0.84 us (6 cases)         within 13.8 ps
ff_0v735_m40c      relock    0.59 to 0.87 us (6 cases)         within 6.1 ps
=================  ========  ================================  ============

The logic bench (``tests/cases/logic_bench_tb.sv``) was run group by
group with the same parameter files, because the whole bench ran past its
900 s limit on the shared machine. Every group except the 1 ms locked run
(``long``) was run, with 321 checks and no failure: cold, lms, fail,
sleep, standby, band_move, registers and band_edge at tt_0v70_25c, and
the corner group at ss_0v665_125c.

With the logic of the pump's low range, the groups cold, lms, fail,
sleep, standby, band_move, band_edge and long at tt_0v70_25c and corner
at ss_0v665_125c were run again one at a time on the stand-in files
below, with 270 checks and no failure. The long group alone took 205 s
of CPU.

The groups of the pump's low range were run one at a time on copies of
the parameter files to which the low range was added at half the current
of the high range (model figures, not an extraction of the pump), each
with no failure. The group ``pump`` (tt_0v70_25c, 23 checks) makes the
gain measurement read the gain of steps -10, -12 and 18 by speeding the
ring up during the upper count, and checks the code, the clamp bit and
lock, and that a wake keeps the calibrated code. The group ``boost``
(tt_0v70_25c, 11 checks, a build with ``WAKE_BOOST_CYCLES`` = 25) checks
the raised code and its return before the lock test. The group
``low_range`` (ff_0v735_m40c, 30 checks) locks at N = 16.25, 18.4 and
19.2 in the low range without a clamp. The group ``registers`` (65
checks) now also writes ICP = 32, which is refused, and a forced start at
ICP = 19 (low range, code 3). With the committed parameter files, which
hold no low range, the ``low_range`` group stops at its first cold start
("no pump table for code 20").

With the DAC_OFFSET register the group ``registers`` (101 checks at
tt_0v70_25c) also writes offset pairs at and beyond the reach of the
searches, with and without force trims, and restores the calibration of a
cold start at N = 18.4 (comparator offset +2, drive offset -9 codes) in two
forced starts. With forced trims the start ran no search, used the written
pair although a refused pair was written after it, and locked 3.04 us
after the CTRL write. Without forced trims it searched both offsets and
locked after 6.72 us (model figures, committed parameter files). The whole
bench (``python3 benches/logic.py``) then printed failures = 0 and
unknown_outputs = 0 with 393 s of CPU, the listed miss loss_step_retest
apart.

The results of the reset test and of synthesis are listed below.

==============================================================  ==========
Run                                                             Result
==============================================================  ==========
``iverilog -g2012 -s logic_reset_tb``, unknown_outputs          0
``yosys read_slang rtl/*.sv; synth -top atiwakeclock_logic``    12949 cells
==============================================================  ==========

9. Open points
--------------

The comparator offset measurement relies on the behaviour of
``cmp_zero`` given in section 5.2, which the model follows. The DAC
subcircuit as it stands connects the comparator's VCTRL input to the DAC
output while ZERO is high and holds nothing, so HIGHER gives only the
sign of the offset, the search ends at one end and a cold start on the
transistor DAC would stop in the fail state. The DAC must hold the level
sampled as ZERO rises, or the measurement must change.

After the phase walk alone the wake error was up to half a VCO period
(109 ps at N = 18.4), because a step is a whole VCO period and the
DTC's range leaves no room to hold a sub-period offset on top of the
residue. The fine delay now holds that offset in the accumulator's
phase instead (design note "Fine delay at wake"). The walk also assumes
P_LATENCY = 0. With P_LATENCY = 1 a step shows one edge later than the
walk reads it, and the walk would overshoot by one step.

In the model bench's relock scenario (development parameter files,
N = 18.4) the wake took 0.59 to 0.86 us at tt_0v70_25c and ss_0v665_125c,
of which 0.2 us is the model's bias start. The bias is off in standby as
the plan asks, and keeping it on would shorten every wake by that time
at the cost of its standby current. The mean phase that the bench
reported after relock at ss_0v665_125c was -10.4 to -13.8 ps.
