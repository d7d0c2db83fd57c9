Ring fine-tune range
====================

1. Failure
----------

With a 67:1 header mirror, the ring bench at tt_0v70_25c printed
``band_overlap_pct = -42.41``. Each band tuned only 6 to 8% over the
control range, while the band step at the top of the bank was 11%. The
first cut, with a 6:1 mirror from a 4-fin rvt diode, tuned band 15 by 1.3%
from VCTRL = 0.35 V to 0.50 V.

2. Cause
--------

In both cases the header ran in triode with VDDR within 0.05 to 0.08 V of
VDD, so the ring drew what the header allowed at nearly full supply and
the V-to-I current barely moved the frequency. A DC sweep of the bias
branch with a 2-fin rvt diode also showed PB at 0.10 V, which leaves the
V-to-I device no drain headroom.

3. Fix
------

The diode is a 12-fin slvt device, which holds PB between 0.34 V and
0.41 V at tt. The header is 25 times the diode, so it stays in saturation
with VDDR near 0.51 V at tt. Rfix of 16 k sets the fixed part of the bias (about 29 uA) and a
24-fin slvt V-to-I device with Rdeg of 4 k adds 26 to 48 uA over the
control range, depending on the corner.

The slow corner sets this range, because its header has the least
headroom and its control range is only 0.265 V. The least overlap is
70% at ss_0v665_125c, 243% at tt_0v70_25c and 499% at ff_0v735_m40c.
The same range gives Kv of 3.7 to 5.3 GHz/V at tt and 5.5 to 6.8 GHz/V
at ff over the bands that reach 4.0 to 4.8 GHz, above the 3.2 GHz/V that
the pump code covers. Rdeg, Rfix and the node load were changed later for
that reason (note "Ring oscillator gain").

4. Run
------

``signoff sim signoff/atiwakeclock.toml ring --corner tt_0v70_25c`` with
the 67:1 mirror, then the same bench at all three corners with the fix.
The bias currents come from a DC sweep of the bias branch alone at each
corner.
