DTC weight of the upper bits
============================

1. Failure
----------

The dtc bench at tt_0v70_25c showed the delay falling by 3.9 ps from code
127 to code 128 and by 0.3 ps from code 63 to code 64, with an LSB of
1.36 ps. The DTC was not monotonic at its two upper carries.

2. Cause
--------

Two effects make the upper bits light. The restoring inverter crosses
earlier on a slow ramp than on a fast one, which bends the delay against
code (about 1.9 LSB of bow at mid-code with a 1-fin and 2-fin restoring
inverter). The code lines also supply the channel charge of the load bank
through the output resistance of their drivers. The lag that this adds
grows with the size of the bit, so it falls mostly on D7.

3. Fix
------

The restoring stage was raised to 8 PMOS fins and 16 NMOS fins, which cut
the bow to about 0.9 LSB. The two upper loads were then set from the
measured weights with a kit BUFx2 on every code line: 65 fins for D6 and
133 fins for D7. The trim holds only while the code lines are driven by
cells of about that strength.

4. Run
------

``signoff sim signoff/atiwakeclock.toml dtc --corner tt_0v70_25c`` with
the codes 2^k - 1 and 2^k run back to back. Before the trim the worst
carry DNL was 3.8 LSB (127 to 128). The table below gives the worst carry
DNL after the trim, with the restoring stage gated by DIV.

========================  ==============
Corner                    DNL max (LSB)
========================  ==============
tt_0v70_25c               0.34
ss_0v665_125c             0.33
ff_0v735_m40c             0.74
========================  ==============
