Pump low range in the logic
===========================

1. Failure
----------

At ff_0v735_m40c the gain measurement asked for a pump current below
code 0, and the sequencer clamped it to code 0 without a trace. With the
committed parameter files the model locked at code 0 (15.2 uA) in band 2,
band 0 and band 3 at N = 18.4, 16.25 and 19.2, and the loop equations
gave 6.98 to 8.12 MHz of bandwidth with the band's fitted Kv and 7.64 to
8.16 MHz with its slope over the lock VCTRL ±10 mV, against the 7.0 MHz
limit. The clamp accepted up to six codes, about 60% of loop gain.

2. Cause
--------

The ring's Kv at ff is about 4.1 to 4.7 GHz/V, above the 3.2 GHz/V that
the pump's 4-bit range was sized for, and the pump current at ff is 21%
above its nominal scale (15.27 uA at code 0 in the pump bench). The
logic's Icp Kv / N target needs 8 to 10 uA there.

3. Fix
------

The pump has a low range that halves every code (port LOW of the pump,
``icp_low`` of the logic, ICP bit 4). On the logic's 8% scale the low
range's code c is step c - 9, so the two ranges give 25 steps from
6.3 to 40 uA. The sequencer compares the wanted current with 37
thresholds at half steps from step -15.5 to 20.5, one a cycle, and maps
the step as listed below. Steps 0 to 6 exist in both ranges and take the
high one.

=============  ========================  =================
Wanted step    Range and code            STATUS bit 7
=============  ========================  =================
below -15      calibration failure
-15 to -11     low, code 0               1
-10            low, code 0               0
-9 to -1       low, code step + 9        0
0 to 15        high, code step           0
16             high, code 15             0
17 to 20       high, code 15             1
above 20       calibration failure
=============  ========================  =================

The model (``model/cp.sv``) takes the low range as code 16 + c of the
``cp_up`` and ``cp_dn`` tables. A parameter file may leave codes 16 to 31
out, and the model then stops with ``model_error`` as soon as the logic
selects one of them. Parameter files with codes 0 to 15 only make the
model's cold start at ff_0v735_m40c stop when the logic selects low code 5
("no pump table for code 21"). The committed files now hold all 32 codes,
measured by the model bench's parameter step.

4. Results
----------

The model's cold start was run with the new logic on copies of the
committed parameter files to which codes 16 to 31 were added at half the
current of codes 0 to 15 (stand-in files, not an extraction of the pump's
low range). The bandwidth and phase margin below are from the loop
equations (``atiwake/loopeq.py``, 2 ns sampling delay) with the table
current at the lock VCTRL and the band's slope over the lock VCTRL
±10 mV, and in parentheses with the quadratic Kv fit of the model bench.

===============  =======  ====  ========  ===========  ==================  =======
Corner           N        Band  Code      Icp (uA)     Bandwidth (MHz)     PM
===============  =======  ====  ========  ===========  ==================  =======
tt_0v70_25c      16.25    7     low 8     11.56        5.54 (4.96)         62.7
tt_0v70_25c      18.4     9     high 0    12.59        4.73 (4.88)         63.2
tt_0v70_25c      19.2     10    low 8     11.60        4.97 (4.67)         63.1
ss_0v665_125c    16.25    12    high 6    18.84        5.00 (4.68)         62.1
ss_0v665_125c    18.4     14    high 6    18.66        6.37 (5.79)         59.8
ss_0v665_125c    19.2     15    high 5    16.96        6.50 (6.59)         59.5
ff_0v735_m40c    16.25    0     low 4     10.15        5.40 (5.37)         62.5
ff_0v735_m40c    18.4     2     low 5     11.22        5.65 (5.07)         62.5
ff_0v735_m40c    19.2     3     low 5     11.25        5.53 (4.91)         62.5
===============  =======  ====  ========  ===========  ==================  =======

No case was clamped. Every figure lies within 3 to 7 MHz and above 55
degrees. The largest, 6.59 MHz at ss_0v665_125c and N = 19.2, has its
lock point at 0.243 V in band 15, where the band's slope is 28% above the
chord between codes 300 and 720 that the gain measurement reads (design
note "Gain measurement and the supply"). Each cold start took 12.8 to
18.1 us.

5. Run
------

The model bench (``model/model_bench.sv``, cold scenario, seed 1) was
compiled with the RTL of this change, with a copy that also printed the
low range, and run on the stand-in files at N = 16 + 1/4, 18 + 2/5 and
19 + 1/5. The same runs with the previous RTL on the committed files gave
the ff figures of section 1.

With the parameter files that the model bench's parameter step wrote with
the measured low range, the model step gives the bandwidth at
N = 16.25, 18.4 and 19.2 as 5.09, 5.11 and 4.79 MHz at tt_0v70_25c, 4.65,
5.97 and 3.70 MHz at ss_0v665_125c, and 5.47, 5.61 and 5.01 MHz at
ff_0v735_m40c (model, loop equations with the Kv of the lock band; the
datasheet, section 7, lists the rows).
