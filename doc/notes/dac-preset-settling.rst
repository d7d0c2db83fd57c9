DAC preset: settling into the filter
====================================

1 Failure
---------

With PRESET asserted and the filter attached, the DAC must charge C2
directly and C1 through the 10 k filter resistor. The gain measurement
allows 32 ns after a code change. The DAC bench steps the code from
128 (0.350 V) to 81 (0.221 V) and then to 176 (0.481 V) and reads
VCTRL and VC1 after 32 ns and after 300 ns. At the typical corner the
larger error after 300 ns was 81 mV on VCTRL and 120 mV on VC1.

2 Cause
-------

The ladder has 17.5 k of source resistance at every code and the
preset switch adds about 2 k. C1 (24 pF) then charges through about
30 k, a time constant near 0.7 us at the typical corner and near 0.9 us
at the slow corner. Settling to 1 LSB (2.7 mV) from a 260 mV step takes
about 4.6 time constants, or 3 to 4 us. A resistor DAC cannot settle
C1 in 32 ns, because that needs a source below about 280 ohm.

3 Stronger drive tried
----------------------

Asserting HOLD together with PRESET drives VC1 directly through the
hold switch. In the same bench the larger error after 300 ns was 112 mV
at the typical corner, so the 1-fin hold switch and the 17.5 k source
still set the time constant. This option is not enough.

4 Fix
-----

The second option was built. With STRONG and PRESET asserted, a
two-stage amplifier in unity gain drives VCTRL from the ladder output
(see the note "DAC preset drive: strong buffer into the filter"). The
plain preset stays for PRESET alone. The dac bench no longer runs the
plain preset into the filter, so the figures above are the last ones
for it.
