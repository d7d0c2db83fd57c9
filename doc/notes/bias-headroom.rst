Bias headroom at the low supply and -40 °C
==========================================

1. Failure
----------

At ss, 0.665 V and -40 °C the bias gave 2.12 uA, 2.43 uA at the typical
R1, against 4.41 uA at ss_0v665_125c. The pump ran at about half its
current, the gain step picked low-range codes 21 and 22 from Kv alone,
and the model bench read a bandwidth of 2.57, 2.74 and 3.00 MHz at
N = 16.25, 18.4 and 19.2 against 3.0 to 7.0 MHz. Its relock read 1.05 us
there, and two cold starts without jitter did not lock within 60 us. At
0.665 V and -40 °C IREF at the typical R1 also fell to 3.35 uA with tt
transistors and 3.95 uA with ff transistors.

2. Cause
--------

R1 carries the gate-source voltage of Nm1 (0.31 V at ss and -40 °C), and
the mirror's diode Np1 took 0.34 V of the rest of the supply, so Nm2 was
left 14 mV of drain voltage. Nm2 then lifted the drive node to 36 mV below
VDD, Np2 left saturation, and the loop settled where Np2's current met
Nm1's. The sign-off corners pair slow transistors with 125 °C only, where
both gate-source voltages are lower.

3. Fix
------

The mirror Np1 and Np2 is slvt with 8 fins, Nm2 has 16 slvt fins, and
Nm1, its copy Nout and the start-up sense device carry twice their fins.
At ss, 0.665 V and -40 °C Nm2 keeps 0.11 V of drain voltage and the drive
node sits 0.16 V below VDD. R1 is unchanged and IREF at tt_0v70_25c moved
from 4.563 to 4.548 uA. The bias bench (bias and the pump's input mirror,
operating point) holds IREF at the typical R1 within 4.1 to 5.0 uA at
every corner and at 0.665 and 0.735 V, -40 and 125 °C (rows bias_current
and bias_current_range), and the model bench's bandwidth row is held at
ss, 0.665 V and -40 °C (row bandwidth_ss_cold).

4. Run
------

``signoff sim signoff/atiwakeclock.toml bias --corner C --at
temp=-40,125 --at vdd=0.665,0.735`` and ``signoff sim
signoff/atiwakeclock.toml model --corner ss_0v665_125c --at temp=-40``,
before and after the fix, schematic. After it, IREF at the typical R1
read 4.30 to 4.80 uA over those crossings, and the model bench at ss,
0.665 V and -40 °C read 5.72, 5.37 and 5.45 MHz over N, a phase margin
of 60.98°, a cold start of 19.91 us and a relock of 0.986 us.

``make model-crossings`` then ran the model bench at every crossing of
ss, tt and ff with 0.665, 0.70 and 0.735 V and -40, 25 and 125 °C. The
bandwidth read 3.51 to 6.71 MHz wherever the bench ran, the highest at tt
and 125 °C and the lowest at ss_0v665_125c (datasheet, section 7).
