Stopped reference and SLEEP in the fail state
=============================================

1. Design
---------

LOCK, the loss monitor and the count check are clocked by REF, so none of
them can act when REF stops. The PFD then holds DN from the next DDIV
edge, and at tt_0v70_25c the pump's 12.55 uA takes VCTRL below 0.20 V
within about 0.33 us while LOCK stays high. The DIV domain, which keeps
running on the ring, therefore watches REF and takes the pump and LOCK
down itself. The signals of the watch are listed below.

============  ======  ====================================================
Signal        Domain  Function
============  ======  ====================================================
ref_count     REF     two-bit Gray count of rising REF edges
count_div     DIV     ref_count through one two-flop synchroniser a bit
quiet         DIV     DIV cycles since the last change of count_div
armed_div     DIV     the sequencer's CP_EN flop, synchronised
ref_lost      DIV     set after four quiet cycles while armed, cleared by
                      ref_ack
ref_ack       REF     set once the sequencer's LOCK and CP_EN flops are
                      low while ref_lost is seen, cleared with it
============  ======  ====================================================

The LOCK and CP_EN ports are each the sequencer's flop ANDed with the
inverse of ref_lost. The LMS takes its run input through the same gate,
because EARLY holds its last decision while REF is stopped. BIAS_EN,
RING_EN, DTC_EN and the accumulator are left running, so VCTRL holds on
C1 and C2 with only the bleed and the pump's leakage on it, and the pump
restarts from a settled bias.

When REF returns, the stop reaches the REF domain through a two-flop
synchroniser. If the pump was running, the sequencer goes back to the
preset step of phase lock with the band and the tracked DAC code kept,
which is the relock that follows a loss of lock, and STATUS bit 12 is set.
It is sticky and is cleared by writing 1 to it. The acknowledge rises only
after the sequencer's LOCK and CP_EN flops have fallen, so at each output
gate one input moves at a time and neither port can glitch high. The DIV
side clears ref_lost once it has seen the acknowledge. The MMD is held
during the preset, so the clear waits for the first DIV cycles of the
settling step, and CP_EN follows the sequencer's flop two to three DIV
cycles late there. A new stop has priority over the acknowledge, so REF
stopping again before the acknowledge has fallen still stops the pump.
The paths from ref_lost to the LOCK and CP_EN ports cross from DIV to
the REF domain's outputs, so the flow's constraints must treat them as
asynchronous.

2. Quiet count
--------------

A DIV sample equal to the one before means that both DIV edges fell
inside one REF period. In lock a DIV cycle is at most 5.8% shorter than
REF, so equal samples come singly, and two in a row need DIV at twice
REF. The watch is armed only while the pump runs, which leaves out the
band search (N held at 18, where DIV runs at 0.4 to 2.0 times REF over
the bank and the corners), the gain measurement, the presets and the
phase walk of a wake. Four quiet cycles leave a margin of three over the
single equal sample of normal operation and fire at most seven DIV
cycles after the last REF edge (one to sample, two in the synchroniser,
four quiet). That is 29 ns with DIV cycles of up to 4.2 ns
(17 VCO periods at N = 16.25), against the 50 ns that LOCK is allowed.

The first version synchronised a single toggle of REF. It fired with REF
running in three of the logic bench's groups, in phase lock and in the
2 ns REF step in lock. In lock the DIV edges sit within a VCO period of
the REF edges, so the toggle was sampled on its own transitions, and each
flip of a sample between before and after an edge reads as no change,
which jitter and the residue's pattern repeat on successive edges. With
the Gray count only the flip from after to before reads as no change, and
it can't repeat without the opposite flip in between.

After a reset the synchroniser holds zeros. In the logic bench's forced
starts, which close the loop without a band search, the first DIV cycles
compared those zeros with each other and with a count that happened to be
zero, and the quiet run reached 3 with the watch armed. The run is now
counted only once a change of the count has been seen since reset.

3. SLEEP in the fail state
--------------------------

The fail state used to ignore SLEEP and kept the ring, its buffers and
the preset drive on until a write of CTRL or a reset, 1.4 to 2.2 mW (ring
bench at 4.8 GHz) with the CK outputs at an uncalibrated frequency. SLEEP
in the fail state now takes the sequencer to standby and clears the
calibrated flag, which turns off BIAS_EN, RING_EN and the preset drive
and holds VC1 as in any standby. The next wake runs a cold start with a
band search. The search and calibration failure bits stay set until a
write of CTRL, so that the cause of the failure can still be read in
standby.

4. Runs
-------

The logic bench (``python3 benches/logic.py``, model with the committed
parameter files, seed 1) runs the case ref_stop at every corner. It stops
REF low for 2 us in lock at N = 18.4 and checks LOCK and CP_EN within
50 ns of the last rising REF edge, VCTRL within 5 mV over the stop from
100 ns after the pump stopped and within 25 mV of VC1 before the stop,
the DTC gain within 1%, a relock without a search at the same band,
STATUS bit 12 and its clear. The results are listed below.

=================  ==========  =================  =========  ======  =========
Corner             LOCK low    VCTRL held         VC1        DTC     relock
                   after, ns   over the stop, V   before, V  gain    after, us
                                                             before
=================  ==========  =================  =========  ======  =========
tt_0v70_25c        29.3        0.3509 to 0.3510   0.3637     7956    1.918
ss_0v665_125c      29.2        0.3036 to 0.3063   0.3231     6525    1.810
ff_0v735_m40c      29.6        0.3324 to 0.3331   0.3459     9347    1.810
=================  ==========  =================  =========  ======  =========

CP_EN fell with LOCK in every run. VCTRL lies 13 to 20 mV below VC1's
level before the stop, which is the pump's DN current over the 30 ns
before the watch fired. The DTC gain was unchanged at tt and ss and moved
to 9311 at ff, two LMS steps taken on the stale EARLY before the gate. The
case fail_sleep of the fail group reached the fail state with the ring at
60% of its table, took standby on SLEEP with BIAS_EN, RING_EN, PRESET,
STRONG and CP_EN low and the calibrated bit clear, and locked after a
band search once the ring was restored.

The bench printed failures = 0 and unknown_outputs = 0 (183 s of CPU).
Over every group of the bench the longest run of quiet DIV cycles with REF
running and the pump on was 1. The model step at tt_0v70_25c (``python3
benches/model.py --params model/params/tt_0v70_25c.txt``, two cases at a
time, 188 s of CPU) asserts that the watch never fires with REF running
and prints the same run length. Its 40 runs (cold starts at N = 16.25,
18.4 and 19.2, relocks from the model's own standby and from the wake
start state, the spur runs with 200 us of lock each and the 300 us locked
run, with the jitter at 0, 1 and 2 times its estimate) passed with a
longest run of 1, and its rows repeated those of the datasheet, section
7, to the printed digit. These are model figures. The jitter is the
model's estimate from the noise budget.
