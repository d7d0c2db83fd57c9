Transistor loop start at the fast corner
========================================

1. Failure
----------

At ff_0v735_m40c the operating point of the transistor loop deck fails, so
its open-loop and closed decks start from their initial conditions under
uic with every stimulus held for a 20 ns rest lead (design note "Loop at
the fast corner"). The closed run then left its start with VCTRL 2.7 mV
below the preset and 2.2 mV below VC1, and the REF to DDIV offset grew
from 50.9 ps to 64.9 ps before the loop pulled it in. The model, started
from that state, differed from the run by 43.08% of the 40 ps step
against a limit of 20%.

2. Cause
--------

Under uic the inner nodes of every BSIM-CMG device start at 0 V, and
ngspice ignores an initial condition on them ("IC on non-existent node").
At the first step they kick the nets around them. The pump's bleed mirror
gate (bleedp, 510 mV when solved) jumped to 1.11 V and then fell only
about 16 mV/ns, so the bleed sources stayed off through the whole lead
while the 128 nA sink ran. A 23.9 ns copy of the closed deck with VCTRL
and VC1 held at the preset through the rest lead showed the pump sinking
about 184 nA from VCTRL from 1 ns to the end of the rest lead, with bleedp
still at 606 mV at 21.9 ns. A short deck of the bias and pump with VCTRL
held at 0.38075 V gave the same kick, and 73.7 nA in the VCTRL source
after 20 ns against 7.04 nA at its operating point.

3. Fix
------

Where a deck starts under uic, the loop bench now holds every net that
has an initial condition at its level through the rest lead, each through
a 100 ohm clamp that is released over the last 0.1 ns of the rest lead, 0.2 ns
before EN rises.
The nets are VCTRL and VC1 at the preset, the PFD, BBPD and DAC states,
and every net of the bias and pump at the level that the pump's own
settling run solved, the same initial conditions that the operating point
holds at tt_0v70_25c and ss_0v665_125c. The inner nodes then settle
against fixed nets within picoseconds. In the short pump deck with every
net held for 1 ns, bleedp stood at 510.2 mV at 1.2 ns and the VCTRL source
carried 7.20 nA at 2 ns and 7.04 nA at 20 ns. The decks at tt_0v70_25c and
ss_0v665_125c, whose operating points solve, have no lead and are
unchanged. The bench also prints the start VCTRL and VC1 of the closed
run (transistor_start_vctrl_v, transistor_start_vc1_v).

4. Runs
-------

Three runs at ff_0v735_m40c are compared below, all on the schematic. The
first is the transistor path of the loop bench before the change
(``ATIWAKE_LOOP=transistor signoff sim signoff/atiwakeclock.toml loop
--corner ff_0v735_m40c``). The second is a copy of its closed deck with
the clamps added by hand, compared with the model from its waveforms. The
third is the whole two-run bench with the change (``signoff sim
signoff/atiwakeclock.toml loop --corner ff_0v735_m40c``), in which the
open-loop deck holds its initial conditions too. The doubled-wire run was
stopped in each bench run to keep to two cores.

========================================  ============  ============  ============
Figure                                    before        deck copy     bench
========================================  ============  ============  ============
VCTRL, VC1 at the start, V                0.37803,      0.38050,      0.38049,
                                          0.38024       0.38075       0.38074
Open-loop frequency error, MHz            +3.45         +3.45         +4.46
Frequency error at the close, MHz         -8.06         +0.80         +1.58
Offset first and last, ps                 50.92, 49.19  43.04, 15.15  43.77, 15.32
Right signs of 10 cycles, VCO count       10, 184       10, 184       10, 184
model_error_pct                           43.08         3.85          3.15
First cycles, phase and frequency         14.10 ps,     1.54 ps,      1.26 ps,
                                          4.17 MHz      1.15 MHz      1.23 MHz
Closed run, time points, CPU, s           32,422, 546   32,424, 628   32,423, 509
========================================  ============  ============  ============

The CPU of the deck copy was taken while the bench ran beside it, and its
iterations matched those of the first run within 12 of 106,251. The bench
with the change took 1,719 s of CPU (settling path 811 s, transistor path
982 s, the presets counted in both) and 1,010 s of wall time, and printed
locked = 1 with a settling mean of -2.095 ps and settle_model_error_pct of
6.19%.

After the release VCTRL falls 0.25 to 0.3 mV below VC1 as the ring and
DAC start with EN, much as at tt_0v70_25c from its operating point. The
model then corrects about 1 ps faster than the run in the first cycles,
as at the other corners (design note "Model agreement with the loop
runs").

The operating point of the whole deck still fails at this corner. A short
deck of the DTC with a kit buffer on DIV and kit tie cells on its code
lines solved there by dynamic gmin stepping with EN low at codes 0 and 180
and with EN high at code 0, and needed source stepping with EN high at
code 180.
