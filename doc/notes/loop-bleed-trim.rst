Bleed trim preset of the lock runs
==================================

1. Failure
----------

At ss_0v665_125c the settling run of the loop bench held a mean REF to
DDIV offset of -10.29 ps over its lock window, against the 10 ps of the
lock test, so locked was 0 while the ten transistor cycles showed the
right count and sign. Both runs started with the bleed trim at 64.

2. Cause
--------

At 64 the bleed DAC is meant to cancel its own sink, but the idle pump
still puts a net current into VCTRL at the hot corner, so the loop settles
with DDIV ahead until the pulses cancel it. The loop bench's own pump runs
at ss_0v665_125c (pump code 5, VCTRL 0.3225 V) give the figures below.
The bbpd_lock bench puts the lock point at -7.5 ps at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_0v665_125c
   * - Idle pump current into VCTRL at trim 64
     - +33.6 nA
   * - Bleed step
     - 2.37 nA
   * - Pump charge slope
     - 17.4 uA
   * - Pump lock point at trim 64
     - -7.96 ps
   * - Trim for a lock point at zero
     - 49

In the product the logic's offset trim moves the bleed until the BBPD
sees no mean error, so the lock point reaches the BBPD threshold within
its first locked cycles. The lock runs started from the reset value
instead.

3. Fix
------

The loop bench now presets the trim that the offset trim would reach,
as the logic's CTRL force bits would write it. It measures the idle
pump's current into VCTRL held at the preset by operating points at
trims 32, 64 and 96, which give the bleed step, and the pump's charge a
cycle against REF to DDIV offset (-10, 0 and +10 ps) in a 17 ns run of
the bias, PFD and pump at trim 64. The trim is the one that puts the
lock point at zero offset. The model bench's parameter files put the
BBPD threshold between +0.76 and +1.26 ps at the three corners, so zero
is used instead of a BBPD run. Both
lock runs use the trim, and the bench prints it as bleed_trim with the
lock point and the step. The DAC and the BBPD are not in the trim run,
so their leakage into VCTRL is left out of the preset.

4. Run
------

The settling run alone at ss_0v665_125c
(``ATIWAKE_LOOP=settle signoff sim signoff/atiwakeclock.toml loop --corner
ss_0v665_125c``) gave the figures below with the preset.

.. list-table::
   :header-rows: 1

   * - Figure
     - Trim 64
     - Trim 49 (preset)
   * - settle_mean_offset_ps
     - -10.29
     - -1.14
   * - settle_offset_pp_ps
     - 9.10
     - 7.39
   * - settle_settle_ns
     - none
     - 60.0
   * - settle_vco_count (570.4 expected)
     - 570
     - 570
   * - settle_locked
     - 0
     - 1

The trim runs took 48 s of CPU in that bench. In the sign-off run of a
clean-clone CI run of the same design, the two-run bench at
ss_0v665_125c gave trim 49 again, settle_mean_offset_ps = -1.144,
transistor_right_signs = 10 of 10 and locked = 1.

At tt_0v70_25c the two-run bench
(``signoff sim signoff/atiwakeclock.toml loop --corner tt_0v70_25c``)
measured an idle current of +1.74 nA, a lock point of +0.85 ps at trim 64
and a step of 2.19 nA, and preset trim 65. It printed locked = 1, with a
settling mean offset of 0.33 ps (0.57 ps at trim 64) and 10 of 10 right
signs in the transistor run.
