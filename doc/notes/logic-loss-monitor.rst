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

and starts a retest when its magnitude passes 160. A run of about 250
equal decisions from zero, or more than 81% of one sign held for several
time constants of 256 cycles, starts a retest. The count restarts from
zero after every test and outside lock, so no hold-off is needed. The
128-cycle count check is kept, and loss is still declared only when the
retest fails. The offset trim now also runs in lock (same note as
above), which keeps EARLY balanced while the LMS gain moves.

A frequency loss that the count check does not see (less than one count
in 128 cycles, below 2 MHz at the output) holds EARLY at one sign and
reaches the limit after about 250 REF cycles (1 us). A phase step of REF
that the loop does not absorb within some 250 cycles does the same.

4. Results
----------

The logic bench's long group (``tests/cases/logic_bench_tb.sv``, model
with the committed parameter files, seed 1) counted the retests and loss
flags of the logic over each locked run. The largest magnitude of the
count was read by an extra monitor module compiled with the bench. The
figures are listed below.

==============  ============  ======  ==========  ========  ==========  ========
Corner          N             Jitter  Locked for  Retests   Loss flags  Largest
                                                                        count
==============  ============  ======  ==========  ========  ==========  ========
tt_0v70_25c     18.4          on      1000 us     0         0           106
tt_0v70_25c     18 + 1/64     off     1000 us     0         0           41
==============  ============  ======  ==========  ========  ==========  ========

The jitter is the model's estimate from the noise budget, not a
simulated device noise.

5. Run
------

``vvp`` of the logic bench with ``+only=long`` and the extra monitor
module, before the long run was cut to 300 us for the noise-free case.
