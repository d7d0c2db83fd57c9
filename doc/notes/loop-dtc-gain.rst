DTC gain preset of the transistor loop
======================================

1. Failure
----------

The first open-loop probe of the transistor loop at tt_0v70_25c gave DTC
delays of 148.9, 251.4, 352.7, 201.0 and 302.0 ps on residues of 0, 0.4,
0.8, 0.2 and 0.6 VCO periods. The slope is 255 ps a period against a VCO
period of 217.7 ps, so the residue was overcorrected by 17% and DDIV
alternated by about 36 ps peak to peak.

2. Cause
--------

The gain word came from a span run whose code lines were tied straight to
kit tie cells. The two largest loads of the DTC are PMOS gates whose
source and drain sit on the code line, and they were sized against the
drive of a BUFx2. Through the weak tie output they load the ramp less, so
the span run read the LSB 17% low.

3. Fix
------

The span run drives each code line through a kit BUFx2, as the logic does
in the loop. The open-loop probe also fits the DTC delay against the
residue and rescales the gain word by the measured slope before the loop
is closed, so that a remaining difference in loads is removed at each
corner. The loop bench prints the slope ratio that the probe found
(probe_dtc_slope_ratio).

4. Run
------

The loop bench at tt_0v70_25c (probe run), before and after the change.
