Logic bench
===========

1. Design
---------

The logic bench (``tests/cases/logic_bench_tb.sv``) closes the loops of the
unchanged logic top around the real-number model (design note
"Real-number model") and checks what the logic does through its ports, its
STATUS register and the model's analog state. ``benches/logic.py`` compiles
the RTL, the model and the bench in Icarus, runs the bench with the typical
corner's parameters (every case) and with the slow corner's (a cold start at
N = 18.4 and the band-edge case), then compiles and runs the reset test
``tests/cases/logic_reset_tb.sv`` on the RTL alone. It prints these figures:

=================  =====================================================
Figure             Meaning
=================  =====================================================
failures           failed checks of both runs, plus every ERROR or FATAL
                   line of the model's assertions
unknown_outputs    the reset test's count of unknown outputs
=================  =====================================================

The parameters are read from ``model/params/CORNER.txt`` (or ``--params
DIR``). A missing file, a compile error, a crash, a run past 900 s or a
missing figure line ends the bench with exit code 1 and no figure.

Every check has a name. A check that fails prints ``miss NAME`` with what it
saw, and the bench keeps running, so a miss stays listed by name at the end.
Every case starts from power-up: RST_N asserted and the filter discharged.

2. Cases
--------

The cases and what each one checks are listed below. "Locked" means LOCK
high, the sequencer in the locked state, the calibrated bit set, the ring
within 0.1% of N times 250 MHz and VCTRL within 0.2 V to VDD - 0.2 V.

=====================  ======================================================================
Case                   Checks
=====================  ======================================================================
cold_*                 cold start at N = 16.25, 18.4 and 19.2 within 20 us, locked 2 us
                       later
n_18_5, n_18_25        as above, then after 10 us the DTC gain within 10% of
                       256 / (f M LSB) from the model's DTC table, lock kept, no loss bit
fail                   ring at 60% of its table: fail state, failure bit, ring running at
                       band 15, pump off, LOCK low
sleep_*                SLEEP in the bias start, in the middle of each of the six counts of
                       the band search (timed from its start), in the gain measurement,
                       phase lock, trim and locked states. Standby within 4 us with ring,
                       pump and DTC off, MMD held and VC1 held. On wake a band search when
                       the loop was not calibrated and none when it was, and lock within
                       40 us.
sleep_wake             SLEEP again during the wake, then a wake without a search
standby_nint           NINT written in standby: the wake searches, locks at N = 19.4
standby_drift          ring 4% faster during standby: locked at the right frequency after
                       the wake (relock, or cold start after the wake time-out)
sleep_retest           a 40 ps REF step in lock starts a window test, SLEEP follows after
                       8 to 28 REF cycles: the wake locks again within 8 us each time
band_edge_*            lock point 0.45 of a band step above the centre of band 9
                       (N = NINT + K/32), with the tt and the ss parameters: at most one
                       band move in 80 us, lock kept
band_move_sleep        ring drifts until the band moves, SLEEP at once: held code within
                       10 mV of VC1 and inside the control range, relock within 2 us
reg_*                  every out-of-range write (CTRL bits above 3, NINT 15 and 20,
                       K not below M, M zero or not above K, values wider than 8 bits,
                       BAND, ICP, OFFSET, DTC_GAIN and VCODE without their force bit,
                       BAND and ICP 16, OFFSET 128, VCODE 1024, LMS_STEP 0 and 256,
                       STATUS bits other than the clear bits, address 12): failure bit
                       set, old value kept, bit cleared by its write
long_lock              1 ms of model time at N = 18.4 with the seeded jitter: LOCK never
                       falls, no loss flag and no retest, counted in the logic
long_lock_64           as above for 300 us at N = 18 + 1/64 with the jitter off
loss_step              a REF phase step of 2 ns in lock: a retest within 4 us, LOCK again
                       within 20 us
lock_phase             at every rising edge of LOCK in any case: the mean phase error over
                       the next 32 REF cycles within 10 ps of the BBPD's threshold
=====================  ======================================================================

The ring drift in the band-move case is a step of 4% followed by a ramp of
up to 3% over 60 us. In the model a ramp of that rate leaves about 6 ps of
static phase error, close to the 8 ps of the lock test, so a faster ramp
makes the logic declare loss of lock and relock instead of moving the band.

3. Results
----------

The results below are from ``python3 benches/logic.py --params DIR`` with
parameter files made from the datasheet figures (the model bench's
parameter files were not yet there), with the RTL in the tree and seed 1.
The fault was planted in a copy of the tree.

=====================================  ==========  ===============  ========
Run                                    failures    unknown_outputs  CPU (s)
=====================================  ==========  ===============  ========
RTL as in the tree                     0           0                206
Copy with the logic fault planted      28          0                158
=====================================  ==========  ===============  ========

The cold starts locked in 12.70 to 13.73 us (from RST_N) with the typical
corner's parameters and in 12.71 to 12.97 us with the slow corner's, and in
1 ms of locked time LOCK never fell. The planted fault (``tests/faults/
logic_lms_sign.patch``, the sign of the LMS update inverted) ended every
cold start in the fail state, so every case that needs a lock missed.

4. Not covered
--------------

The bench runs one seed, and the slow corner only for a cold start and the
band edge. With the LMS step of the first RTL (16 units at every modulus)
the phase error was 11 ps rms at M = 32 and lock was lost, and at M = 64 and
200 the loop never locked, because a step of 16 is a large part of the gain
there (615 at M = 64). The RTL now scales the step with the
gain, and the bench's band-edge case uses M = 32. N = 18 + 1/64 is run by
the model's spur scenario, not by this bench.
