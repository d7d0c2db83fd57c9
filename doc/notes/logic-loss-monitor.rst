Loss-of-lock monitor
====================

1. Failure
----------

In lock the monitor started a retest whenever 16 successive BBPD
decisions had one sign, and rested for 256 REF cycles after each retest
that passed (note "Lock retest hold-off"). In the model at every corner
that trigger fired as soon as the rest ended, so a 32-cycle dither burst
of 7 codes followed every 1.2 to 1.35 us of steady lock. The dither
added to the output jitter (2.22 against 1.99 ps rms at ss_0v665_125c
and N = 18.4 with the monitor held off), and each retest could fail and
declare a false loss (note "Slip in lock and stall in the trim state").

2. Cause
--------

Runs of 16 equal decisions are normal in lock. The loop's phase error
is correlated over tens of REF cycles, and at a long modulus the residue
error of the DTC is a sawtooth over the whole fraction period, so EARLY
holds one sign for up to half of that period without any loss.

3. Fix
------

``rtl/lock_detect.sv`` now keeps a leaky up-down count of the decisions,

    balance(k+1) = balance(k) + s(k) - balance(k) / 256,   s = +1 or -1,

and starts a retest when its magnitude passes 144. A run of about 212
equal decisions from zero, or more than 78% of one sign held for several
time constants of 256 cycles, starts a retest. The count restarts from
zero after every test and outside lock, so no hold-off is needed. The
128-cycle count check is kept, and loss is still declared only when the
retest fails. The offset trim now also runs in lock (same note as
above), which keeps EARLY balanced while the LMS gain moves.

The first limit was 160 (a run of 250). The logic bench's loss_step
case, a REF phase step of 2 ns in lock, started a retest 1.1 us after
the step on the RTL of commit 0152716, but on the final RTL of the wake
(commit 083ef50) the count peaked at 159 and no retest ran, although the
phase error stayed above 10 ps for most of a microsecond. A 2 ns step is
the largest that the PFD can see, so the limit was lowered to 144.

4. Results
----------

The logic bench's long group (``tests/cases/logic_bench_tb.sv``, model
with the committed parameter files, seed 1, limit 144) counted the
retests and loss flags of the logic over each locked run. The largest
magnitude of the count was read by an extra monitor module compiled
with the bench. The runs are listed below.

==============  ============  ======  ==========  ========  ==========  ========
Corner          N             Jitter  Locked for  Retests   Loss flags  Largest
                                                                        count
==============  ============  ======  ==========  ========  ==========  ========
tt_0v70_25c     18.4          on      1000 us     0         0           106
tt_0v70_25c     18 + 1/64     off     300 us      0         0           45
ss_0v665_125c   18.4          on      1000 us     0         0           100
ff_0v735_m40c   18.4          on      1000 us     0         0           103
==============  ============  ======  ==========  ========  ==========  ========

The jitter is the model's estimate from the noise budget, not a
simulated device noise. No run with twice that jitter was made.

In the loss_step case the 2 ns REF step started a retest 0.90 us after
the step at tt and 1.06 us after it at ss. The loop had pulled the phase
back by then, so the retests passed and no loss was declared, as the
plan asks. At ff the loop took the step out faster, the count peaked at
106, the same as the locked run's largest count with jitter, and no
retest ran (listed miss loss_step_retest of that run). A decision count
can't tell that step from the model's locked noise at ff, so a phase
step absorbed within about 0.5 us is left to the loop itself there. The
logic bench as run by its script takes the long group at tt only.

5. Run
------

``vvp`` of the logic bench with ``+only=long`` and the extra monitor
module at tt_0v70_25c, ss_0v665_125c and ff_0v735_m40c (the noise-free
case cut to 1 us at ss and ff), on the RTL with the limit of 144.
