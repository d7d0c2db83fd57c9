Strong preset drive at enable
=============================

1. Failure
----------

In the loop bench's open-loop probe at tt_0v70_25c, with PRESET, HOLD and
STRONG high and EN rising at 0.2 ns, VCTRL fell from the preset 0.364 V to
0.163 V within 11 ns and came back to 0.36 V only after about 30 ns
(`signoff sim signoff/atiwakeclock.toml loop --corner tt_0v70_25c`, probe
run, before the change below). The probe reported a VCTRL drift of
93.7 mV and the closed run started 115 ps off.

2. Cause
--------

The drive's output switches close as soon as EN, PRESET and STRONG are
high, while its two-stage amplifier is still starting from the off state,
so the unsettled output stage pulls VCTRL down.

3. Fix
------

None in the DAC yet (dac_drive_start in signoff/pending). The loop decks
preset VCTRL through the plain ladder switch with STRONG low, as the first
loop did. The probe's VCTRL drift then read 0.006 mV at tt and 0.019 mV at
ss.
