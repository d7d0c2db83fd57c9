Gain measurement and the supply
===============================

1. Question
-----------

The gain measurement counts DIV cycles with the DAC at codes 300 and 720
and takes the span between them as 0.287 V. The DAC is ratiometric, so
the span is 420 / 1024 of VDD, 0.2723 V at 0.665 V and 0.3014 V at
0.735 V. Kv is then read 5.4% low at ss_0v665_125c and 4.8% high at
ff_0v735_m40c, and the pump code follows it. What sets the bandwidth is
the product Icp Kv / N of the loop as it runs, so the supply term was
weighed against the other terms of that product.

2. Analysis
-----------

The logic sets the nominal current of its 8% scale (12.6 uA times 1.08
to the step) to Icp Kv / N = 38 / 18.4 uA GHz/V with the Kv it reads.
The loop runs with the pump's own current at the code and the ring's
slope at the lock point. The ratio of the running product to the
logic's target splits into four factors:

- pump: the pump's current over the nominal current of its code. The
  bias (``spice/bias.sp``) forces a gate-source voltage across R1, so
  the current follows the threshold and R1 and not VDD. The pump bench
  gives 12.56, 11.92 and 15.27 uA at code 0 at tt, ss and ff (0.997,
  0.946 and 1.212 of 12.6 uA) and 0.985, 0.903 and 1.205 of nominal at
  code 15.
- slope: the band's slope over the lock VCTRL ±10 mV over the chord
  between codes 300 and 720.
- supply: the true chord over the chord that the logic reads, 0.7 V
  over VDD.
- step: the nominal current of the code chosen over the current wanted,
  within ±4% by the half-step thresholds.

The factors of the model's cold starts in the design note "Pump low
range in the logic" are listed below. They come from the same stand-in
parameter files (model tables, seed 1).

===============  =====  =====  =====  ======  =====  =====
Corner           N      Pump   Slope  Supply  Step   Total
===============  =====  =====  =====  ======  =====  =====
tt_0v70_25c      16.25  0.992  1.152  1.000   0.990  1.131
tt_0v70_25c      18.4   0.999  0.943  1.000   1.034  0.974
tt_0v70_25c      19.2   0.995  1.072  1.000   0.958  1.022
ss_0v665_125c    16.25  0.942  0.915  1.054   0.979  0.890
ss_0v665_125c    18.4   0.933  1.164  1.054   0.981  1.123
ss_0v665_125c    19.2   0.916  1.282  1.054   0.926  1.146
ff_0v735_m40c    16.25  1.184  1.134  0.952   1.015  1.299
ff_0v735_m40c    18.4   1.212  1.152  0.952   1.021  1.357
ff_0v735_m40c    19.2   1.215  1.144  0.952   1.004  1.329
===============  =====  =====  =====  ======  =====  =====

The supply factor is the smallest of the four, and at both named corners
it works against the pump factor, because the pump is weak where VDD is
low and strong where it is high. The bandwidth moves almost in
proportion to the product near 5 MHz (38 uA GHz/V gives 4.83 MHz and
57 uA GHz/V gives 7.45 MHz at tt), so the supply term is worth about
±0.3 MHz.

3. Conclusion
-------------

The logic keeps the ratiometric reading. It has no absolute voltage to
scale by, since the DAC, the comparator and the counts are all
ratiometric or counted against REF, and a supply value written by
software would only move the ff bandwidth up (about 5.65 to 5.9 MHz at
N = 18.4) and the ss one down (6.59 to about 6.25 MHz at N = 19.2). The
spread of the bandwidth over the corners comes from the pump's
process spread and from the band's slope at the lock point, and the
loop equations give 4.73 to 6.59 MHz over N = 16.25 to 19.2 at the three
corners with the low range in use, inside the 3 to 7 MHz limit. A bias
current that scaled with VDD would cancel the supply factor in the
circuit.

4. Run
------

The factors were computed from the cold starts of the model (N = 16.25,
18.4 and 19.2, seed 1) and the ring and pump tables of the stand-in
parameter files, with the DAC levels from their ``dac_offset_v`` and
``dac_lsb_v``. The bandwidth figures for 38 and 57 uA GHz/V are from the
loop equations at Kv = 3.0 GHz/V and N = 18.4.
