.. ------------------------------------------------------------------
.. datasheet.rst   atiwakeclock datasheet, pre-layout
.. ------------------------------------------------------------------

=======================
atiwakeclock datasheet
=======================

1 Design
========

atiwakeclock is a charge-pump fractional-N PLL for the forwarded clock of a die-to-die link, on the ASAP7 predictive FinFET kit at 0.7 V ±5% from -40 to 125 °C. A ring of four pseudo-differential inverter stages with a cross-coupled pair at each stage gives four quadrature outputs at 4.0 to 4.8 GHz from a 250 MHz reference. A chain of four TSPC 2/3 cells divides by 16 + P, and a first-order accumulator steps it between N and N + 1. A DTC delays each divider edge by the accumulator residue, so the tri-state PFD compares the reference with an edge whose fractional error has already been removed. A replica charge pump drives a second-order passive filter (R 10 k, C1 24 pF, C2 1.2 pF).

This is a pre-layout design. Every figure below is from the schematic, simulated in ngspice with ideal resistors and capacitors that carry the ±15% spread of the corners, and with 0.15 fF on every local net. Nothing has been drawn or extracted.

2 Corners
=========

The corners below are those of the sign-off configuration.

=================  =======  ========  =======  ==================
Corner             Process  Supply    Temp     R and C factor
=================  =======  ========  =======  ==================
tt_0v70_25c        tt       0.700 V   25 °C    1.00
ss_0v665_125c      ss       0.665 V   125 °C   1.15
ff_0v735_m40c      ff       0.735 V   -40 °C   0.85
=================  =======  ========  =======  ==================

The mismatch sigma of the threshold is 25 mV for one fin at the 21 nm minimum length, scaled by one over the root of fins times length (spice/mismatch.inc).

3 Blocks
========

Each block is one subcircuit in spice/. The ports are listed below in their order.

=======  ==========================================================================  =======
Block    Ports                                                                       FinFETs
=======  ==========================================================================  =======
ring     VDD VSS VCTRL EN B0 B1 B2 B3 P0 P45 P90 P135 P180 P225 P270 P315            111
outbuf   VDD VSS EN P0 .. P315 CK0 CK90 CK180 CK270 DIVIN                            100
tspc23   VDD VSS CKIN MODIN P CKOUT MODOUT                                           28
mmd      VDD VSS DIVIN P0 P1 P2 P3 RST DIV                                           150
dtc      VDD VSS DIV D0 .. D7 EN DDIV                                                20
pfd      VDD VSS REF DDIV UP UPB DN DNB                                              58
cp       VDD VSS UP UPB DN DNB IREF C0 .. C3 T0 .. T6 EN VCTRL                       65
bias     VDD VSS EN IREF                                                             12
lpf      VCTRL VC1 VSS                                                               0
bbpd     VDD VSS REF DDIV EARLY                                                      37
dac      VDD VSS V0 .. V7 HOLD PRESET EN CLK VCTRL VC1 HIGHER                        75
=======  ==========================================================================  =======

The codes and controls have these meanings:

- B[3:0] selects the ring band, code 15 being the fastest. A set bit disconnects its bank capacitors.
- P[3:0] sets the divider ratio to 16 + P for the DIV cycle that begins at the DIV edge after which P changes. P may change from 10 input periods before to 4 after a DIV rising edge.
- D[7:0] adds DTC delay in proportion to the code. It must change only while DIV is low.
- C[3:0] sets the pump current from 12.6 to 39.4 uA (tt) in steps of 7.2 to 8.7%. T[6:0] is the bleed trim in offset binary, 64 for zero, about 2 nA a step.
- EN high runs a block. EN low stops the ring with P0 to P135 high and P180 to P315 low.
- RST high holds the divider with DIV low. DIV then first rises on the twelfth falling edge of DIVIN after release.

4 Block results
===============

The figures below come from the block benches run with `signoff sim` at each corner. The bench that made each figure is named in the first column.

4.1 Ring and output buffers
---------------------------

The ring bench sweeps every band at three control voltages and runs 30 seeds of threshold mismatch at 4.8 GHz.

=================================  ========  ========  ========  ============
Figure (bench ring)                tt        ss        ff        Limit
=================================  ========  ========  ========  ============
f_min_ghz                          2.662     1.987     3.511     at most 4.0
f_max_ghz                          8.278     6.339     10.156    at least 4.8
band_overlap_pct                   242.9     70.5      498.6     at least 30
quad_error_3sigma_deg              2.40      2.84      2.21      at most 3
Kv over the bands in use, GHz/V    3.7–5.3   2.7–3.2   5.5–6.8
Ring and buffers at 4.8 GHz, mW    1.69      1.32      2.19
=================================  ========  ========  ========  ============

Kv is above 3.2 GHz/V, the most that the pump code is sized for, at tt and ff, and the bank spans less than its 2.7:1 target. Both are listed in signoff/pending.

4.2 Divider, DTC, PFD and BBPD
------------------------------

The divider divides correctly at 16 to 20 and 31 with a 4.8 GHz and a 6.0 GHz input at every corner.

=================================  ========  ========  ========  ============
Figure                             tt        ss        ff        Limit
=================================  ========  ========  ========  ============
mmd div_high_ps                    1665.7    1666.2    1665.4
mmd power_uw                       12.7      11.1      15.5
dtc range_ps                       360.0     437.6     306.2     at least 275
dtc range_ps, wire loads doubled   361.6     439.4     307.6     at least 275
dtc lsb_ps                         1.412     1.716     1.201
dtc_step step_error_max_lsb        0.057     0.443     0.020     at most 0.5
pfd reset_pulse_ps                 59.1      81.5      44.4
pfd complement_skew_ps             1.43      1.64      1.24
bbpd offset_ps                     -0.75     -0.75     not run
bbpd decision_ps                   92.1      123.0     not run
=================================  ========  ========  ========  ============

4.3 Pump, bias and DAC
----------------------

The pump bench holds VCTRL with a source and steps it over the control range.

=================================  ========  ========  ========  ============
Figure                             tt        ss        ff        Limit
=================================  ========  ========  ========  ============
cp icp_min_ua (code 0)             12.57     12.07     15.27
cp icp_max_ua (code 15)            39.37     36.17     48.18
cp mismatch_max_pct                3.87      7.42      2.74      target 5
cp leak_off_na                     0.07      6.28      -0.05
dac dac_lsb_mv                     2.734     2.595     2.871
dac dac_dnl_max_lsb                0.030     0.301     0.161
dac standby_uw                     7.02      5.97      9.09
=================================  ========  ========  ========  ============

The DAC comparator does not yet resolve a 2 mV input at any corner (listed in signoff/pending).

5 Closed loop
=============

The loop bench runs every analog block as transistors with the accumulator and DTC code in SystemVerilog through d_cosim. It measures the ring's band and control voltage for 18.4 times 250 MHz, the DTC's span and the kit flop's clock to Q at its own corner, then runs the loop open for six reference cycles with the pump off to read the frequency and the DTC slope, corrects both, and closes the loop with REF 40 ps ahead of the first DDIV edge. The pump and bias start from the node voltages that a separate 1 us run of the idle pump settles to at the preset VCTRL.

The loop does not lock yet. In the run at tt_0v70_25c with doubled wire loads (3 ps maximum step), REF led the first DDIV edge by 36 ps, the offset grew to 122 ps in 20 cycles while VCTRL fell by 2 mV, and the loop then pulled in and ended near -12 ps. Over the last 32 cycles the mean offset was 28.7 ps against the 10 ps of the lock test, and the VCO count matched (570 against 570.4). In the open-loop probe of that run the DTC slope was 0.995 of a VCO period and the frequency 5 MHz low before correction. A 26 ns copy of the closed run with the pump started from its settled voltages, and VCTRL started 6 mV above the bench's preset, showed VCTRL falling by about 0.76 mV a cycle while DDIV led by 17 to 82 ps, about twenty times the charge that 12.6 uA over the pulse-width difference gives. With the pump kept at code 1 or above and started from its settled voltages, a 45 ns copy of the loop at tt_0v70_25c ran away in the same way (33 ps to 154 ps in 11 cycles, VCTRL down by 3 mV), while the PFD, bias, pump and filter alone move the charge that the pulse widths predict. The runaway comes from the start of the deck: under `uic` the supply node starts at 0 V, so the pump's compensation capacitor to VDD lifts vbp to 1.18 V at the first step and holds the up source off while the OTA slews back. With `.ic v(vdd)` added, a 30 ns copy of the tt run held the offset between 33 and 37 ps. The bench does not carry that line yet. The one-at-a-time swap of behavioural blocks for transistors was not run: the loop went from the behavioural deck to all blocks on transistors at once.
