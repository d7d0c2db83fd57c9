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
