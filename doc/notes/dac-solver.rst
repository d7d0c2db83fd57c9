DAC bench: solver stalls
========================

1 Failure
---------

The first DAC bench swept all 256 codes in one transient at 2 ns a
code, with the comparator clocked at 250 MHz and a 20 ps step limit.
It made no progress in 10 minutes at the typical corner. Short runs of
the same deck then stopped with "Timestep too small", first at the
internal node NORMID of the ladder enable gate and later at the input
node of the kit BUFx2 that drives V0.

2 Causes
--------

Four causes were found, each by a separate short run.

1. Plain trapezoidal integration rang on NORMID, a stack node between
   two devices that are both off while EN is high. A deck of the DAC
   alone with ideal inputs ran to the end with ``xmu=0.45`` and failed
   without it.
2. The operating point of a single kit BUFx2 returned NaN at the
   default ``abstol``. It converged with ``abstol=1e-11``.
3. The output latch is bistable while the comparator is precharged.
   Operating points solved one code at a time failed at code 63 with
   NaN on the latch node SETMID.
4. A single kit BUFx2 driven by a 50 ps pulse stalls part way through
   an input edge whenever the step limit is 15 ps or more, at the fast
   corner as well as the typical one. Gear integration, ``itl4=200``
   and slower or RC-shaped input edges did not help. A 10 ps limit ran
   200 edges without a stall.

3 Fix
-----

The bench uses ``.option method=trap xmu=0.45 abstol=1e-11`` and a
nodeset on HIGHER. Runs that contain kit-buffer edges are kept short,
with a 5 ps step limit on the static codes and 2 ps on the comparator.
The static codes are a set of 20 codes at 5 ns each (zero, every single
bit, the major carries, 85, 170, 81 and 176) with the clock held low.
The full transfer is rebuilt from the bit weights, and the solved
composite codes check superposition.

The preset and standby runs contain no edge. Their code and mode lines
are at fixed levels through the kit buffers, and the filter starts
from an initial condition (the level of the previous code), so a code
step is applied at time zero. These runs use a 2 ns step limit.

The whole bench ran to the end at the typical corner in
``signoff sim signoff/atiwakeclock.toml dac --corner tt_0v70_25c``.

4 Ten-bit bench
---------------

The bench of the 10-bit DAC, with its preset drive and preamplified
comparator, met these further problems at the typical corner.

1. The first try of the strong preset run started the drive from its
   settled state by initial conditions on its output DRV and its first
   stage node DX1. The transient operating point then failed (singular
   matrix) in the other runs, where the idle drive pulls DX1 to VDD,
   with DX1 set at VDD less 1 mV, and again when DRV was held against
   its park switch. The preset runs now hold only VCTRL and VC1, so the
   drive starts saturated.
2. The kick run stopped with "timestep too small" at the gate node of
   the kit buffer on V0 after 17 ns at a 5 ps step limit, although no
   code changed. Every clocked run now uses 2 ps and is kept to a few
   decisions, because the deck costs about 10 s of CPU a simulated
   nanosecond at that step.
3. Plain operating points (op) failed in this deck, with "timestep too
   small" at the gate node of the kit buffer on V0, both with the
   clock stopped and with PRESET and STRONG asserted. Short transient
   runs from the initial conditions stand in for them. With the strong
   drive on at code 512, the initial operating point also failed when
   VCTRL was held within a millivolt of the drive's level or 20 mV
   above it, and converged with VCTRL 20 to 50 mV below it. The run
   that reads the drive's offset starts 20 mV below. The
   output latch is bistable while the clock is low, so HIGHER and
   HIGHERB carry both an initial condition and a nodeset.
4. A vector made by let belongs to the plot of the last run, so values
   that a later run needs (levels, bisection limits) are kept in shell
   variables.

5. At ff_0v735_m40c the first operating point of the deck failed
   ("timestep too small" at the kit buffer on V0), while the same bench
   with the 8-bit DAC converged. Removing any one part of the new DAC
   (drive, preamplifier, latch, bias, the new gates, bits 8 and 9) did
   not help, nor did more iterations, gmin or source steps or a lower
   abstol. A shunt of 100 G from every node (``rshunt=1e11``) let the
   static run converge, and 1 T did not. With that shunt the first
   comparator run then failed at ff, although the same run converged
   alone in a fresh deck, and the drive runs failed at tt. The shunt
   was not kept, and the bench does not run at ff_0v735_m40c. The
   idle drive's stack node DHEAD, held only by leakage, was later found
   to fail every scratch case tried, and keepers on it were tried and
   taken out again. The drive now runs with EN, so that no node of it
   is left to leakage, and the bench carries a 1 G shunt, with which it
   runs at every corner (design note "DAC at the fast corner and the
   dac bench's run time").

The static codes are 24 codes at 3 ns each, because OUT now settles
within 0.5 ns.

