DTC table over every code
=========================

1. Failure
----------

The model's DTC table held codes 0, 1, 2, 4 ... 128 and 255 and
interpolated between them, so the DNL at the carries never reached the
model's spur, and no bench printed the DTC's INL. The first attempt at
all 256 codes put one DTC a code in one deck, as the parameter step did
for its ten codes. A scratch deck of 64 DTCs at tt_0v70_25c (codes 0, 4
... 252) had spent 3.5 minutes of CPU in dynamic gmin stepping of its
operating point without reaching the transient, and was stopped.

2. Cause
--------

The operating point of the DTC fails at first, because several idle nodes
are held by leakage alone (the singular nodes named are inside the load
devices), and gmin stepping then solves the whole deck many times. Its
cost grows faster than the number of DTCs. Scratch decks of 1, 4 and 10
DTCs took 1.6, 10.5 and 36.6 s of CPU, and the last needed source
stepping.

The code drivers can't be simplified to save devices. With ideal sources
on the code lines in place of the kit buffers, the delay at code 128 rose
from 330.5 to 339.3 ps and the step from 127 to 128 grew from 1.3 to
7.0 ps. Ideal sources on the cleared lines only still moved code 63 by
0.56 ps (0.4 LSB). The buffers' nine cells are most of the deck's devices.

3. Fix
------

The parameter step runs one DTC with its kit buffers and loads, and steps
the code with ``alterparam``, each code from its own operating point. The
codes are split into four groups of every fourth code, run side by side.
A run stops 40 ps after the DIV edge plus the delay of the code before,
and runs again to 0.8 ns when DDIV has not risen by then. The dtc bench
prints the INL and DNL of the whole table as ``dtc_inl_max_lsb`` and
``dtc_dnl_max_lsb``. The dtc bench runs the 16 codes on both sides of
every carry into a single bit the same way, in rising order, and prints
the DNL at those carries (``dnl_max_lsb``).

The dtc bench's code runs use the 2 ps step limit of the loop decks and
the parameter step, where they used 1 ps. In scratch decks at tt_0v70_25c
the 2 ps delays were 0.04 to 0.09 ps above those at 1 ps for codes 63,
64, 127, 128 and 255, and the steps at the two carries moved by 0.02 ps at
most.

4. Run
------

A scratch group of 64 codes (0, 4 ... 252) at tt_0v70_25c took 110 s of
CPU, 1.7 s a code. In the parameter step at tt_0v70_25c (schematic) the
four groups took 492 s of CPU on a loaded machine, and the whole step
1,353 s where it took 892 s with ten codes on the same machine. The new
table agrees with the old one within 0.09 ps at the ten codes of the old
one, but the old interpolation was up to 0.51 ps (0.36 LSB) off the
measured delay, at code 207. INL and DNL over all 256 codes are
-0.375 LSB (code 69) and +0.379 LSB (the step to code 192) in that run,
where code 69 carries the operating point error of "DTC code lines in the
operating point" (0.4 ps, 0.28 LSB).

``signoff sim signoff/atiwakeclock.toml dtc --corner tt_0v70_25c -j 1``
ran the wire-load variant through codes 0 to 195 in about 7.5 minutes of
CPU on the loaded machine, 2.3 s a code, with no failed measurement, and
was then stopped to free the machine for the parameter runs. The bench's
figures with every code have not been produced. From that rate the bench
would take about 620 s of CPU a run, six runs a sign-off, so the dtc bench
went back to its 16 carry codes (69 s of CPU a run at tt_0v70_25c) and the
whole table's INL is printed by the model bench, which measures every
code anyway.
