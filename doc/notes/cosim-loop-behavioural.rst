Behavioural loop
================

1. Design
---------

``benches/loop_behavioural.sp`` closes the loop on behavioural blocks around
the real DIV-domain logic in ``d_cosim``. It is the loop's first closure and
not a sign-off bench. The transistor blocks are meant to replace the
behavioural ones in a copy of it, one at a time.
``python3 benches/loop_behavioural.py`` composes the deck in
``build/loop_behavioural/``, runs ngspice, reads the waveforms with
``atiwake.edges.read_wrdata`` and prints the lock figures from
``atiwake.lock``.

The blocks are listed below.

==========  ====================================================================
Block       Model
==========  ====================================================================
REF         250 MHz pulse source through BUFx2_ASAP7_75t_R
VCO         phase integrated on a capacitor, 4.6 GHz at 0.35 V, Kv 2 GHz/V, 0.7 V
Divider     Verilator model, ratio 16 + P, P sampled on the third VCO edge,
            DIV high for 8 VCO periods
Logic       ``rtl/accumulator.sv`` in Icarus, outputs through BUFx2_ASAP7_75t_R
DTC         1 mV/ps ramp from DIV and a comparator, delay 20 ps + code x 1.2 ps
PFD         XSPICE tri-state flops, reset after 30 ps
Pump        19 uA each way, so Icp Kv = 38 uA GHz/V
Filter      ``spice/lpf.sp`` with rfactor = cfactor = 1 and cwire = 0.15 fF
==========  ====================================================================

The run starts at N = 18.4 (K/M = 2/5) with VCTRL and VC1 at the lock
voltage of 0.35 V and REF 40 ps ahead of the first DDIV edge, and lasts
0.3 us with a 1 ps maximum step. The DTC gain is
round(256 x 217.39 ps / (5 x 1.2 ps)) = 9275. The waveforms confirm the
residue rule of the logic: the DDIV delays of the first cycles were 20.1,
106.5, 192.9, 63.3 and 149.7 ps against 20 ps plus codes 0, 72, 144, 36
and 108.

2. Lock figures
---------------

The figures are taken over the last 32 REF cycles. ``locked`` is 1 when the
mean REF to DDIV offset is within 10 ps and the VCO count between the first
and last DIV edge of the window is within one of the number of DIV
intervals times 18.4. ``settle_ns`` is the time from the first REF edge
after which every offset stays within 10 ps. A positive offset means DDIV
is late.

The three runs are listed below (tt, 0.7 V, 25 C, behavioural blocks). The
wrong sign applies 255 - code to the DTC with the right gain.

==================  ==========  ==========  ==========
Figure              Gain right  Gain zero   Wrong sign
==================  ==========  ==========  ==========
dtc_gain            9275        0           9275
initial offset, ps  39.95       39.95       346.0
locked              1           1           0
mean_offset_ps      -4.95       5.30        -22.2
offset_pp_ps        3.02        178.6       358.2
settle_ns           60.0        never       never
VCO count           570         570         570
expected count      570.4       570.4       570.4
time points         303 069     303 080     303 141
CPU seconds         211         238         242
==================  ==========  ==========  ==========

With the right gain the residue is cancelled to 3 ps peak to peak, which
holds the DTC quantisation, the up to 1 ps of input bridge timing, and the
slow tail of the phase step. The offset falls through zero at about 95 ns,
reaches about -6.8 ps near 172 ns and is back at -4.3 ps at 292 ns, so the mean over
the window carries the tail of the loop's own response. With zero gain the
offsets span the full residue (4/5 of a 217 ps VCO period, 174 ps). The mean
still stays within 10 ps, so ``locked`` alone does not show a DTC fault,
and ``offset_pp_ps`` must be read beside it. With the wrong sign the DTC
doubles the residue error (358 ps peak to peak) and the mean leaves the
10 ps window. Its first offset is 346 ps rather than 40 ps, because the
reset code 0 reaches the DTC as 255.

3. Divider latency
------------------

The right-gain run was repeated with ``--p-latency 1``, which sets
``P_LATENCY = 1`` on both the logic and the behavioural divider. It gave
``locked = 1``, ``mean_offset_ps = 5.81``, ``offset_pp_ps = 3.47``,
``settle_ns = 72.0`` and a VCO count of 571 against 570.4, in 262 CPU
seconds. The residue is cancelled as well as with no latency, so the
pipeline in the logic tracks the divider's extra cycle.

4. Limits of the bench
----------------------

The bench ran at tt only, and every block but the logic, the filter and the
kit buffers is behavioural. The buffers are the kit's schematic netlist,
not the extracted one (see the note on extracted buffers). The flop timing
that sets the output bridges is simulated on the extracted cells at tt
before each run. The CPU time is that of the ngspice process of each run,
on a machine shared by other runs.
