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

The cp_switch bench runs the PFD, bias, pump (code 7) and filter at a fixed phase offset. Its charges are taken a reference cycle from C1 and C2. It was run at tt_0v70_25c only after the pump's switch drives were gated by EN.

=================================  ========  ============
Figure (bench cp_switch)           tt        Note
=================================  ========  ============
lock_offset_ps                     -0.88
charge_pulse_fc                    0.0217    EN high, REF and DDIV aligned
standby_charge_fc                  0.0004    EN low, DDIV 20 ps late
=================================  ========  ============


5 Closed loop
=============

5.1 Lock on transistors
-----------------------

The whole transistor loop costs about 16 s of CPU a simulated nanosecond, so lock is shown by the specification's two runs at each corner, both made by the loop bench (`signoff sim signoff/atiwakeclock.toml loop --corner C`). The bench first measures, at its own corner, the ring's frequency against VCTRL in the bands of a successive-approximation search for 18.4 times 250 MHz, the MMD's delay, the DTC's span and the kit flop's clock to Q. Both runs start from the operating point with the band, pump code (Icp Kv near 38 uA GHz/V, code 1 or above), bleed trim 64 and VCTRL preset, and with REF 40 ps ahead of the first DDIV edge.

- The settling run holds every block on transistors except the ring, its buffers and the MMD. These are a behavioural phase in VCO cycles, charged at the fitted frequency of the chosen band, and a divider that takes its count from the accumulator (design note "Settling run of the loop"). It runs 200 ns from the phase step and is locked when, over the last 32 REF cycles, the mean REF to DDIV offset is within 10 ps and the VCO count matches N.
- The transistor run holds every block on transistors. It first runs ten REF cycles open, with the pump off and the DAC holding VCTRL and VC1, and fits the ring's frequency and the DTC slope over the last six. VCTRL and the DTC gain are corrected by them, and the loop is closed for ten REF cycles. It shows lock when the VCO count over the ten cycles is 184 and in every cycle the charge on the filter (C1 times the change of VC1 plus C2 times that of VCTRL) has the sign that reduces the offset.

The bench prints locked = 1 only when both runs show lock. The figures below are from the schematic.

The figures of the two runs at each corner are listed below. They are from the loop bench in the sign-off of a clean-clone run of `.ci/run` (commit f33a9de). The CPU times are those of a machine loaded with the whole sign-off and a whole transistor run. `signoff sim` of the same bench at tt on a less loaded machine gave the same figures, with 980 s of CPU for the settling run and 750 s for the transistor run.

==============================================  =========  =========  =========  ============
Figure                                          tt         tt, 2x     ss         ff
                                                           wires
==============================================  =========  =========  =========  ============
Band, pump code                                 8, 1       8, 1       12, 1      0, 1
Kv at the preset, GHz/V                         5.00       4.87       2.71       5.57
MMD delay, ps                                   20.4       25.6       26.9       16.0
Settling run, locked                            1          1          0          no figure
Settling run, first offset, ps                  39.5       39.1       39.0
Settling run, mean of the last 32 cycles, ps    -4.7       -5.2       -11.1
Settling run, within 10 ps from, ns             36         36         never
Settling run, time points                       102,983    102,945    102,967
Settling run, CPU, s                            1,357      1,341      1,332
Transistor run, locked                          1          1          1          no figure
Transistor run, right signs of 10 cycles        10         10         10
Transistor run, offset first and last, ps       37.6, 5.9  35.8, 5.4  39.1, 19.3
Transistor run, VCO count (184)                 184        184        184
Open-loop VCTRL drift, mV                       0.008      0.008      0.028
Open-loop frequency error, MHz                  -3.1       -5.4       -1.1
Frequency error at the close, MHz               1.17       1.01       0.82
Transistor run, time points                     22,453     22,462     22,512
Transistor run, CPU, s                          962        991        986
Whole bench, CPU and wall time, s               3685/2507  3701/2532  3650/2504  456/2060
==============================================  =========  =========  =========  ============

At ss the settling run settles with DDIV 11.1 ps ahead of REF, outside the 10 ps of the lock test. That is about the 6 ps that the pump's 7.4% up and down mismatch gives with the 81.5 ps PFD reset pulse, plus the pump's leakage at 125 °C. At ff the operating point of the whole transistor deck does not converge, and the settling run stopped with "timestep too small" at 176 ns of 204. Both stand in signoff/pending.

The lock transient of the settling run at tt_0v70_25c is shown below (doc/img/lock_transient.png, written by scripts/plot_lock.py through `make plots` from the settling run of the loop bench at tt_0v70_25c).

.. image:: img/lock_transient.png


5.2 Whole transistor run
------------------------

`make loop-full` runs the whole transistor loop at tt_0v70_25c from the same 40 ps step for 300 ns, after the same open-loop correction as the transistor run. It was run once, and gave no figure. The closed run reached 249 ns of its 304 ns after 93 minutes, when the 110-minute time-out of the loop bench in `signoff sim` ended the bench. The machine was also running two clean-clone runs of `.ci/run` for most of that time. The run writes its waveforms only at the end, so nothing of it was kept (design note "Whole transistor run and the bench time-out").

5.3 First loop
--------------

The first transistor loop ran away from its phase step. Under `uic` the supply node started at 0 V, and the pump's compensation capacitor to VDD lifted vbp to 1.18 V at the first step (design note "Start of the loop from initial conditions"). With the supply's initial condition added, the open-loop cycles moved VCTRL at every REF edge through the disabled pump's switches, and the loop started 45 MHz off (design note "Pump switch charge in standby"). With EN gating the switches, the first ten-cycle run still lost charge for five cycles while REF led, because `uic` leaves the inner nodes of every device at 0 V and that kicked the bleed mirror above VDD (design note "Loop start from the operating point"). The loop decks now start from the operating point.
