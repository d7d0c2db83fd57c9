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
cp       VDD VSS UP UPB DN DNB IREF C0 .. C3 LOW T0 .. T6 EN VCTRL                   100
bias     VDD VSS EN IREF                                                             12
lpf      VCTRL VC1 VSS                                                               0
bbpd     VDD VSS REF DDIV EARLY                                                      42
dac      VDD VSS V0 .. V9 HOLD PRESET STRONG ZERO EN CLK VCTRL VC1 HIGHER            147
=======  ==========================================================================  =======

The codes and controls have these meanings:

- B[3:0] selects the ring band, code 15 being the fastest. A set bit disconnects its bank capacitors.
- P[3:0] sets the divider ratio to 16 + P for the DIV cycle that begins at the DIV edge after which P changes. P may change from 10 input periods before to 4 after a DIV rising edge.
- D[7:0] adds DTC delay in proportion to the code. It must change only while DIV is low. Each code line must be driven by a cell of at least the kit BUFx2_ASAP7_75t_R strength, for which D6 and D7 are sized. With weaker drivers the DTC is not monotonic at code 128 and the fractional spur fails.
- C[3:0] sets the pump current from 12.5 to 39.2 uA (tt) in steps of 7.2 to 8.7%, and LOW halves every code (6.4 to 20.2 uA at tt). T[6:0] is the bleed trim in offset binary, 64 for zero, about 2 nA a step.
- EN high runs a block. EN low stops the ring with P0 to P135 high and P180 to P315 low.
- RST high holds the divider with DIV low. DIV then first rises on the twelfth falling edge of DIVIN after a release while DIVIN is high. A release while DIVIN is low counts as the first edge, and one just before DIVIN rises can give one extra DIV pulse first.
- V[9:0] sets the DAC level, about VDD times V / 1024. PRESET connects it to VCTRL through the ladder's switch, and STRONG adds a unity-gain drive, whose amplifier runs whenever EN is high with its feedback on its own output while idle. HOLD connects the level to VC1 through a weak switch for standby. While ZERO is high the comparator's VCTRL-side input holds the DAC level of the last preset, so that a code search finds the comparator's offset. HIGHER is 1 when VCTRL is above the DAC level, decided at each rising edge of CLK.
- EARLY is 1 when the REF edge came before the DDIV edge.

The analog top, spice/atiwakeclock.sp, wires every block. Its subcircuit atiwakeclock_core holds every block but the ring, its buffers and the MMD, and the top atiwakeclock adds those three. The top's ports are REF, the four CK outputs, DIV, EARLY and HIGHER to the logic, and every control of the table above (the pump's LOW as CP_LOW), each driven by the logic (section 6). The comparator's clock is REF through a kit AND2 cell with CMP_EN, which the logic launches from the falling REF edge.

4 Block results
===============

The figures below come from the block benches on the schematic, run with `signoff sim` at each corner. The bench that made each figure is named in the first column, and each table says which run it comes from.

4.1 Ring and output buffers
---------------------------

The ring bench sweeps every band at five control voltages from 0.20 V to VDD - 0.20 V and runs 30 seeds of threshold mismatch at 4.8 GHz. The figures below are from the sign-off run of the clean-clone `.ci/run` on commit e28b74b; the ring and its buffers have not changed since. Kv is the steepest segment of those five points in the bands that the band search can keep for 4.0 to 4.8 GHz.

=================================  ========  ========  ========  ============
Figure (bench ring)                tt        ss        ff        Limit
=================================  ========  ========  ========  ============
f_min_ghz                          2.719     1.954     3.699     at most 4.0
f_max_ghz                          7.087     5.252     8.980     at least 4.8
band_overlap_pct                   180.1     40.7      383.8     at least 30
quad_error_3sigma_deg              2.40      2.63      2.22      at most 3
kv_max_ghz_per_v                   3.91      2.87      4.72      at most 3.2
kv_min_ghz_per_v                   1.92      1.21      2.79
bank_span                          2.12      2.37      1.84      target 2.7
fine_range_min_steps               2.71      1.35      4.74      target 1.6
Ring and buffers at 4.8 GHz, mW    1.68      1.39      2.18
=================================  ========  ========  ========  ============

The tuning curves of every band at tt_0v70_25c are shown below (doc/img/ring_tuning.png, written by scripts/plot_ring.py from the ring bench's run at tt_0v70_25c, schematic).

.. image:: img/ring_tuning.png

Kv was lowered by a stronger degeneration of the V-to-I and a fixed load on each ring node, but it is still above 3.2 GHz/V at tt and ff after three recorded attempts (design note "Ring oscillator gain"), and the bank spans less than its 2.7:1 target. Both are listed in signoff/pending.

4.2 Divider, DTC, PFD and BBPD
------------------------------

The divider divides correctly at 16 to 20 and 31 with a 4.8 GHz and a 6.0 GHz input at every corner. The dtc bench runs the 16 codes on both sides of every carry into a single bit, and the model bench's parameter step runs every code (section 7). Both drive every code line through a kit BUFx2. The BBPD's sense clock turns on two late tail paths, so that a decision near the threshold always regenerates to the rails (design note "BBPD decision near the threshold"). The bbpd_near bench drives the PFD and BBPD with DDIV from 0.5 ps ahead of REF to 1.5 ps behind it in 1/8 ps steps, up and down, and fails on any undecided EARLY, missing pulse or solver stop.

The figures are listed below. The mmd, dtc_step and pfd figures are from the sign-off run of commit e28b74b (those blocks are unchanged), the dtc figures from the sign-off run of commit a96ad89, the bbpd and bbpd_near figures from `signoff sim` runs of the BBPD as committed (the sign-off run of a96ad89 printed the same bbpd_near decision), and the bbpd_lock figures from `signoff sim signoff/atiwakeclock.toml bbpd_lock --corner C` on this tree.

=================================  ========  ========  ========  ============
Figure                             tt        ss        ff        Limit
=================================  ========  ========  ========  ============
mmd div_high_ps                    1665.7    1666.2    1665.4
mmd power_uw                       12.7      11.1      15.5
dtc range_ps                       359.9     437.7     306.2     at least 275
dtc range_ps, wire loads doubled   361.6     439.5     307.5     at least 275
dtc lsb_ps                         1.411     1.716     1.201
dtc dnl_max_lsb, carries           0.352     0.332     0.739
DTC INL, every code (model bench)  0.33      0.31      0.75
dtc_step step_error_max_lsb        0.053     0.467     0.015     at most 0.5
pfd reset_pulse_ps                 59.1      81.5      44.4
pfd complement_skew_ps             1.43      1.64      1.24
bbpd threshold_ps                  0.31      0         0.44
bbpd decision_ps                   68.5      97.2      49.3
bbpd_near ok                       1         1         1         at least 1
bbpd_near decision_ps              103.5     143.3     83.3
bbpd_lock pump_lock_point_ps       -1.02     -7.45     -0.65
bbpd_lock bbpd_offset_ps           1.41      7.56      1.04
=================================  ========  ========  ========  ============

The dtc figures are from the sign-off run of commit a96ad89 (section 5.1). The DTC INL over every code is the largest of the whole table against a least-squares line, from the model bench's parameter step at each corner; at ff it sits at the step to code 128.

4.3 Pump, bias and DAC
----------------------

The bias forces the gate-source voltage of Nm1 across R1, so IREF times R1, and with it the pump current times the filter resistor, holds over the passive spread. Its mirror is slvt, so that Nm2 keeps its drain voltage and Np2 its saturation with slow transistors at 0.665 V and -40 °C (design note "Bias headroom at the low supply and -40 °C"). The bias bench solves the bias with the pump's input mirror as its load, and prints IREF scaled to the typical R1, the scale on which the logic picks the pump code. The pump bench holds VCTRL with a source and steps it over the control range at every code of both ranges. The bias, pump, cp_code0 and cp_start figures below are from `signoff sim` runs at each corner on this tree, the bias range rows with `--at temp=-40,125 --at vdd=0.665,0.735`. The dac figures are from runs of the DAC as committed, and the sign-off run of commit 9c2418e printed the same comparator kick, preset error, drive dip and drive move. LOW switches a second diode beside the output sink's mirror, so the output and the replica sinks halve together and the OTA brings the up source down with them (design note "Pump low range").

==================================  ========  ========  ========  ============
Figure                              tt        ss        ff        Limit
==================================  ========  ========  ========  ============
cp icp_min_ua (code 0)              12.51     12.12     15.05
cp icp_max_ua (code 15)             39.23     36.88     47.48
cp icp_low_min_ua (code 0, LOW)     6.38      6.31      7.65
cp icp_low_max_ua (code 15, LOW)    20.20     19.39     24.32
cp mismatch_max_pct, both ranges    1.19      3.91      0.39      at most 5
cp low_ratio_error_pct              3.0       5.1       2.4
cp leak_off_na                      0.07      6.51      -0.05
cp_code0 code0_ok (codes 0, 16)     1         1         1         at least 1
cp_start start_error_max_pct        0.111     0.110     0.061     at most 2
bias iref_scaled_ua                 4.548     4.544     4.619     4.1 to 5.0
bias iref_scaled_ua, range lowest   4.403     4.544     4.300     4.1 to 5.0
bias iref_scaled_ua, range highest  4.699     4.800     4.619     4.1 to 5.0
bias headroom_mv (VDD less drive)   260.2     285.7     262.9
bias headroom_mv, range lowest      176.6     155.8     192.5
dac dac_dnl_max_lsb                 0.23      2.53      0.66
dac cmp_ok (±2 mV)                  1         1         1         at least 1
dac cmp_kick_mv                     0.010     0.009     0.018     at most 0.1
dac preset_strong_error_300ns_mv    0.37      0.44      0.15      at most 2
dac drive_dip_mv                    0.049     0.037     0.065     at most 0.5
dac reset_drive_throw_mv            0.049     0.037     0.076     at most 0.5
dac drive_move_50ns_mv              0.330     0.529     0.248     at most 2
dac hold_resistance_kohm            25.71     32.45     20.26
dac hold_leak_na                    6.21      5.71      6.61
dac offset by the ZERO search, mV   -4.44     -4.85     -3.95
dac offset by a VCTRL sweep, mV     -4.13     -4.88     -4.13
dac standby_uw (EN high)            41.0      32.1      55.0
==================================  ========  ========  ========  ============

The DAC's drive amplifier runs whenever EN is high, so VCTRL moves by less than 0.13 mV when the drive's switches close at a wake, where it was thrown about 0.2 V for some 25 ns (design note "Strong preset drive at enable"). At a wake HOLD falls 8 ns after the drive's switches close, so VCTRL is thrown by less than 0.07 mV beyond its levels, and VCTRL and VC1 move by at most 0.53 mV in the first 50 ns, most of it VCTRL going to the drive's level at the code (design note "DAC at a wake: drive start and VC1 hold"). The limit of 2 mV on that move (project row dac_drive_dip) is twice the 1 mV budget of VC1 through standby and below the 2.7 mV step that gave a relock of 1.0 to 1.2 us at ss. The hold's resistance and leak are read from two forced levels of VCTRL with HOLD closed and from VC1 with HOLD open, and the model's parameter step fits its VC1 hold (dac_hold_ohm, dac_hold_offset_v) from the same case. At a start from reset the drive's amplifier starts with EN, so the sequencer raises PRESET and STRONG 16 REF cycles (64 ns) after DAC_EN, and VCTRL is then thrown by at most 0.076 mV beyond its levels (project row dac_reset_drive_start), where a 12 ns wait threw it by 149 mV at tt and 14 cycles is the least that meets the row at ss (design note "Drive start after reset"). The drive start, hold and offset figures are from `signoff sim signoff/atiwakeclock.toml dac --corner C` at each corner, the reset drive start on commit 233d383 and the others on the tree before it, whose figures that commit repeated exactly (874, 957 and 913 s of CPU with the reset case). The limit of 0.5 mV on drive_dip_mv is half of the 1 mV budget of VC1 through standby, about 2 MHz at the largest Kv in use. The dac bench solves its operating points at every corner with a 1 G ohm shunt on every node, which loads VC1 and VCTRL with about 0.35 nA, so its standby figures carry that load (design note "DAC at the fast corner and the dac bench's run time"). At ss the DNL of 2.53 LSB is listed in signoff/pending. The cp_code0 bench solves the PFD, pump and filter at all 32 codes at every corner. The pump's mirrors, replica, OTA and bleed run on BIAS_EN and only its up and down switches on CP_EN, so at a wake vbp has settled before the pump starts, and the sequencer starts the pump no sooner than 36 REF cycles (144 ns) after BIAS_EN (design note "Pump start after standby"). The cp_start bench enables the pump 144 ns after the bias with UP and then DN held on at code 15 of the high range and code 0 of the low range, and with the bleed's sink alone and its full-scale source, and gives the largest error of any of these currents one REF cycle after CP_EN against its final value (project row cp_start_error_pct). The up and down currents read 0.111, 0.110 and 0.061% and the bleed 0.0005, 0.0006 and 0.0006% at tt, ss and ff, from `signoff sim signoff/atiwakeclock.toml cp_start --corner C` on this tree (schematic, 588, 588 and 587 s of CPU). In a short deck of the first cut of this pump with BIAS_EN and CP_EN rising together, as the old pump started, the up current stayed under 1 uA for over 30 ns after CP_EN (design note "Pump start after standby").

5 Closed loop
=============

5.1 Lock on transistors
-----------------------

The whole transistor loop costs about 16 s of CPU a simulated nanosecond, so lock is shown by the specification's two runs at each corner, both made by the loop bench (`signoff sim signoff/atiwakeclock.toml loop --corner C`). The bench first measures, at its own corner, the ring's frequency against VCTRL in the bands of a successive-approximation search for 18.4 times 250 MHz, the MMD's delay, the DTC's span and the kit flop's clock to Q. Both runs start from the operating point with the band, pump code (Icp Kv near 38 uA GHz/V, code 1 or above) and VCTRL preset through the DAC's plain ladder switch, and with REF 40 ps ahead of the first DDIV edge. The bleed trim is the one that the logic's offset trim would reach, found at the corner from operating points of the idle pump at three trims and a short run of the bias, PFD and pump that gives the pump's charge against the REF to DDIV offset (design note "Bleed trim preset of the lock runs"). These presets are what the CTRL force bits of the logic write. Where the transistor deck's operating point fails (ff_0v735_m40c), its decks start from their initial conditions under uic with every stimulus held for 20 ns first (design note "Loop at the fast corner").

- The settling run holds every block on transistors except the ring, its buffers and the MMD. These are a behavioural phase in VCO cycles, charged at the fitted frequency of the chosen band, and a divider that takes its count from the accumulator (design note "Settling run of the loop"). It runs 200 ns from the phase step and is locked when, over the last 32 REF cycles, the mean REF to DDIV offset is within 10 ps and the VCO count matches N.
- The transistor run holds every block on transistors. It first runs seven REF cycles open, with the pump off and the DAC holding VCTRL and VC1, and fits the ring's frequency and the DTC slope over the last five. VCTRL and the DTC gain are corrected by them, and the loop is closed for ten REF cycles. It shows lock when the VCO count over the ten cycles is 184 and in every cycle the charge on the filter (C1 times the change of VC1 plus C2 times that of VCTRL) has the sign that reduces the offset.

The bench prints locked = 1 only when both runs show lock. It then runs the model's step scenario from each run's own state at its first closed REF edge (filter voltages, codes, DTC gain, start offset, and the ring's frequency error that the open-loop cycles measured) and prints the largest difference of the two phase errors over the ten cycles as a percentage of the 40 ps step, model_error_pct for the transistor run and settle_model_error_pct for the settling run (design note "Model agreement with the loop runs"). The figures below are from the schematic.

The figures of the two runs at each corner are listed below, with the doubled wire loads (lock_wire2) at tt in the last column. They are from the sign-off run of the clean-clone `.ci/run` on commit 9c2418e, which printed the same lock figures as the run of commit a96ad89, on the schematic of the analog top (spice/atiwakeclock.sp) at each corner, with every other bench of the sign-off beside them, so the CPU times are those of a loaded machine. The first-cycle figures are the largest differences of phase and VCO frequency between the model and the run over its first four closed cycles.

==============================================  ===========  ===========  ===========  ===========
Figure                                          tt           ss           ff           tt, wire2
==============================================  ===========  ===========  ===========  ===========
Band, pump code, bleed trim                     9, 1, 65     14, 5, 49    1, 1, 68     9, 1, 67
Kv at the preset, GHz/V                         3.00         2.08         3.75         2.86
MMD delay, ps                                   20.4         26.9         16.0         25.6
Idle pump current at trim 64, nA                1.74         33.60        -1.96        0.02
Pump lock point at trim 64, ps                  0.86         -8.02        2.28         2.11
Settling run, locked                            1            1            1            1
Settling run, first offset, ps                  39.7         39.2         39.5         39.3
Settling run, mean of the last 32 cycles, ps    0.54         -0.93        -2.10        0.91
Settling run, within 10 ps from, ns             60           60           44           64
Settling run, time points                       102,982      102,975      102,958      102,945
Settling run, CPU, s                            1,564        1,631        1,454        1,530
Transistor run, locked                          1            1            1            1
Transistor run, right signs of 10 cycles        10           10           10           10
Transistor run, offset first and last, ps       39.7, 19.4   38.5, 20.4   50.9, 49.4   40.3, 21.7
Transistor run, VCO count (184)                 184          184          184          184
Open-loop VCTRL drift, mV                       0.044        0.095        0.031        0.045
Open-loop frequency error, MHz                  -0.40        -1.95        3.45         0.29
Frequency error at the close, MHz               0.58         0.70         -8.08        0.73
Transistor run, CPU, s                          1,117        1,095        992          1,061
model_error_pct (transistor run)                4.64         5.54         43.57        6.48
first cycles, phase and frequency, ps, MHz      1.86, 1.71   2.22, 1.68   14.17, 4.18  2.59, 2.85
settle_model_error_pct                          8.11         7.11         6.19         7.84
settle first cycles, ps, MHz                    2.04, 1.64   2.27, 1.54   1.88, 1.00   2.63, 2.55
Settling path, transistor path, CPU, s          2171/2054    2103/2019    2011/2110    2079/1979
Whole bench, CPU and wall time, s               4059/3350    3968/3298    3933/3070    3872/2959
==============================================  ===========  ===========  ===========  ===========


The sign-off run of the clean-clone `.ci/run` on commit fadc99c, whose pump runs its bias on BIAS_EN (both enables are high through these runs), printed settling means of 0.54, -0.92, -2.10 and 0.92 ps, 10 of 10 right signs in every transistor run, model_error_pct of 4.64, 5.54, 43.08 and 6.48% and settle_model_error_pct of 8.12, 7.12, 6.19 and 7.84% in the columns above, and took 2,186 to 2,321 s of CPU a bench (settling path 829 to 871 s, transistor path 610 to 667 s) on an otherwise idle machine.

With the bias of section 4.3 and the parameter files of section 7, the loop bench in the sign-off of the clean-clone `.ci/run` on commit 52735e1 (schematic, otherwise idle machine) locked at tt, ss and ff. The settling runs read means of 0.57, -1.60 and -2.07 ps in 593, 614 and 553 s of CPU, the transistor runs 10 of 10 right signs in 435, 441 and 453 s, and model_error_pct 4.64, 5.57 and 3.32%. With the doubled wire loads at tt the settling run read 0.95 ps in 582 s and the transistor run 10 of 10 signs in 417 s, with model_error_pct 6.49%. `signoff sim signoff/atiwakeclock.toml loop --corner C --at cwire=0.3e-15` on the same circuits also locked with the doubled wire loads at ss and ff, with settling means of -2.13 and -0.11 ps (656 and 658 s of CPU), 10 of 10 signs (505 and 454 s) and model_error_pct 7.48 and 5.29%, with other runs side by side.

Both runs lock at every corner and with the doubled wire loads. At ff the settling run no longer stops the solver near a REF edge that DDIV meets within a picosecond, since the BBPD's late tail paths finish every near-threshold decision at the rails (design note "BBPD decision near the threshold"). Whether that change is the cause is not shown, because the stop never reproduced in a short deck with the former BBPD (design note "Loop at the fast corner").

At ff the transistor deck's operating point still fails, so the transistor decks start at rest under uic with a 20 ns lead, in which every net that carries an initial condition is held at its level and released 0.2 ns before EN rises (design note "Transistor loop start at the fast corner"). Before that hold the transistor run closed 8 MHz slow from a first offset of 50.9 ps, and the model, started from that state, differed from it by 43.57%. With the hold, `signoff sim signoff/atiwakeclock.toml loop --corner ff_0v735_m40c` on the loop bench of this tree started the closed run with VCTRL and VC1 at 0.38049 and 0.38074 V, closed 1.58 MHz fast, moved the offset from 43.77 to 15.32 ps, and printed model_error_pct of 3.15% (schematic). The ff column of the table above is from the run before the hold.

The lock transient of the settling run at tt_0v70_25c is shown below (doc/img/lock_transient.png, written by scripts/plot_lock.py, the script of `make plots`, from the settling run of the loop bench at tt_0v70_25c in the clean-clone CI run of commit a96ad89, schematic).

.. image:: img/lock_transient.png


5.2 Whole transistor run
------------------------

`make loop-full` runs the whole transistor loop at tt_0v70_25c from the same 40 ps step for 300 ns, after the same open-loop correction as the transistor run. It was run once, and gave no figure. The closed run reached 249 ns of its 304 ns after 93 minutes, when the 110-minute time-out of the loop bench in `signoff sim` ended the bench. The machine was also running two clean-clone runs of `.ci/run` for most of that time. The run writes its waveforms only at the end, so nothing of it was kept (design note "Whole transistor run and the bench time-out").

5.3 First loop
--------------

The first transistor loop ran away from its phase step. Under `uic` the supply node started at 0 V, and the pump's compensation capacitor to VDD lifted vbp to 1.18 V at the first step (design note "Start of the loop from initial conditions"). With the supply's initial condition added, the open-loop cycles moved VCTRL at every REF edge through the disabled pump's switches, and the loop started 45 MHz off (design note "Pump switch charge in standby"). With EN gating the switches, the first ten-cycle run still lost charge for five cycles while REF led, because `uic` leaves the inner nodes of every device at 0 V and that kicked the bleed mirror above VDD (design note "Loop start from the operating point"). The loop decks now start from the operating point.

6 Logic
=======

The logic is synthesisable SystemVerilog in rtl/, top atiwakeclock_logic, in two clock domains. The DIV domain holds the accumulator and the LMS of the DTC gain with the lock detect's dither on the DTC code. The REF domain holds the sequencer, the band counter (DIV cycles crossing as a Gray count), the gain measurement and pump code, the offset trim, the DAC tracking with the comparator offset correction, lock detect and the registers. Yosys with read_slang synthesises it to 15,980 generic cells, 1,070 of them flops (`yosys -p "read_slang rtl/*.sv --top atiwakeclock_logic; synth -top atiwakeclock_logic; stat"` on this tree, 16,055 cells and 1,070 flops with the same command on the tree before the hold code of section 6.2); the kit's flow is not run yet.

6.1 Registers
-------------

The registers are listed below. Registers 4 to 8 and 11 read the live values and accept a write only with their force bit set. DAC_OFFSET accepts a pair only when the comparator offset and its sum with the drive offset both lie within -63 to +62 codes, the reach of the two searches. A write out of range, or a refused write, is ignored and sets STATUS bit 6. STATUS bit 7 is set when the gain measurement asks for a pump current more than one 8% step beyond either end of the two ranges, so that the code was clamped. STATUS bit 12 is set when REF has stopped with the pump running (section 6.3), and it is cleared by writing 1 to it. STATUS bit 13 reads high while a fraction is set and the DTC gain, taken as codes of one VCO period (gain M / 256), lies outside 100 to 240, the span of the DTC's slope over the corners and every N with 15% either side. In the trim and locked states that stops the sequencer in the fail state with the calibration failure bit (design note "DTC gain LMS at long fraction periods").

=======  ==========  ===========  ===================================================  =========  =======
Address  Register    Bits         Field                                                Range      Reset
=======  ==========  ===========  ===================================================  =========  =======
0        CTRL        0, 1, 2, 3   enable, LMS enable, force BAND and ICP,              0 or 1     1,1,0,0
                                  force OFFSET, DTC_GAIN, VCODE and DAC_OFFSET
1        NINT        4:0          integer part of N                                    16 to 19   18
2        FRAC_K      7:0          K                                                    below M    2
3        FRAC_M      7:0          M                                                    K+1..255   5
4        BAND        3:0          ring band                                            0 to 15    8
5        ICP         3:0, 4       pump code, low range                                 0 to 31    0
6        OFFSET      6:0          bleed trim, 64 for zero                              0 to 127   64
7        DTC_GAIN    15:0         DTC gain                                             any        9275
8        VCODE       9:0          tracked VCTRL code, comparator offset removed        0 to 1023  512
9        STATUS      0 to 7,      lock, loss of lock (sticky), calibrated, DAC code                0
                     11:8, 12     valid, search failure, calibration failure,
                                  register failure (sticky), pump clamp, state,
                                  REF stopped (sticky)
10       LMS_STEP    3:0          LMS step as a shift: gain / 2^LMS_STEP an update     1 to 15    9
11       DAC_OFFSET  7:0, 15:8    comparator offset, drive offset (signed DAC codes)   -63..62    0, 0
=======  ==========  ===========  ===================================================  =========  =======

6.2 Sequencer
-------------

The sequencer's states are listed below with their codes in STATUS bits 11:8.

====  ==============  ===========================================================================================
Code  State           Work and exit
====  ==============  ===========================================================================================
0     reset           waits for CTRL enable
1     bias start      bias and ring on, VCTRL preset at mid-code (at the written code with both force bits) from 16 REF cycles after DAC_EN, comparator offset; with both force bits the written codes and both offsets from DAC_OFFSET are loaded without a search and the loop goes to phase lock; with force band alone both offsets are searched first
2     band search     N held at 18, four successive-approximation steps of 128-cycle counts and a pair of 256-cycle counts; fail when band 15 is still slow
3     gain            drive offset at the mid code held through the band search, 512-cycle counts at DAC codes 300 and 720 through the strong drive with that offset, pump code and range from N over Kv (25 steps of 8% from 6.3 to 40 uA, the high range where both reach); a clamp of more than one step sets STATUS bit 7, and a gain beyond the table fails
4     phase lock      preset, then MMD, DTC and pump on one REF edge; fail after 64 us without lock
5     trim            offset trim and LMS together until each has settled once and the lock test passes; fail at a trim or gain limit, a gain outside its window (STATUS bit 13) or after 64 us
6     locked          DAC tracking, offset trim with a dead band, retest on the leaky decision count or the count check, band move within 20 mV of either end of the control range, SLEEP; fail when the DTC gain leaves its window
7     standby         ring, pump and DTC off, MMD held, VC1 held by the DAC at the whole part of the tracked code's mean less the comparator offset (design note "DAC code bias at a wake"); wake to 8 if calibrated, else to 1
8     wake            preset through the drive with its offset, HOLD kept for 2 REF cycles after the drive starts, MMD and DTC on one REF edge, phase walk with its first cycle lengthened by NINT - 12 VCO periods and a fine delay through the accumulator's phase, pump on no sooner than 36 REF cycles after BIAS_EN; back to cold start after 4 us without lock
9     fail            ring at the last band, pump off; left by a CTRL write or reset, or by SLEEP to standby with the calibrated flag cleared, so that the next wake runs a cold start
====  ==============  ===========================================================================================

6.3 Lock detect
---------------

The lock test dithers the DTC code for 32 REF cycles by about 6 ps, sized from the DTC gain that the LMS holds (4 codes at tt, 3 or 4 at ss, 5 at ff), with a sign from its own pattern, and LOCK asserts when EARLY follows the dither in 28 of the 32 cycles. In lock a leaky up-down count of EARLY (time constant 256 REF cycles) starts a retest when it passes 144, which takes a run of about 212 decisions of one sign or more than 78% of one sign, and so does a 128-cycle count that is off by more than 1. Loss of lock is declared only when the retest fails (design note "Loss-of-lock monitor"). In 1 ms of locked model time with the jitter estimate, no retest ran at any corner.

The DIV domain watches REF through a two-bit Gray count of its edges. While the pump runs, four DIV cycles without a change of the count stop the LMS and take LOCK and CP_EN low at their output gates, 29 to 30 ns after the last REF edge in the logic bench, while BIAS_EN stays on and VCTRL holds on the filter. When REF returns, the sequencer relocks from the preset step of phase lock with the band and the tracked DAC code kept, as after a loss of lock, and sets STATUS bit 12 (design note "Stopped reference and SLEEP in the fail state").

6.4 Logic bench and reset test
------------------------------

The logic bench (`python3 benches/logic.py`, a command bench with no corners) closes the logic's loops around the real-number model in Icarus with the committed model parameters of tt_0v70_25c, repeats a cold start and the band-edge case with those of ss_0v665_125c, and takes the pump's low range with those of ff_0v735_m40c. Its cases are cold starts at N = 16.25, 18.4 and 19.2, N = 18.5 and 18.25, a calibration that can't succeed, SLEEP in every state and at every search step, a NINT write and a ring drift in standby, a lock point 0.45 of a band step from a band centre, SLEEP right after a band move, gains that need the low range or a clamp, a raised pump current at wake, a locked run of 1 ms at N = 18.4 and of 300 us at N = 18 + 1/64 without jitter that must keep lock with no retest, a 2 ns REF step in lock, REF stopped for 2 us in lock with the parameters of every corner, SLEEP in the fail state, and every out-of-range register value. Cases known to fail are listed in tests/cases/logic_bench_misses.txt with their reason, printed by the bench and not counted in its failures. The one listed is loss_step_retest: the REF step started a retest within 4 us at tt with the logic of commit 5dc7442 and did not with that of commit ea68069, where only the cold start's end state differed, so the retest is not assured (signoff/pending). The reset test (tests/cases/logic_reset_tb.sv) asserts RST_N with every input at X, 0 and 1, with the clocks stopped and running, and counts every unknown output bit. The bench also runs forced starts with and without forced trims that restore a cold start's calibration, and DAC_OFFSET writes beyond the searches' reach. The logic bench printed failures = 0 and unknown_outputs = 0 in the sign-off run of commit 9c2418e (426 s of CPU), and again in the clean-clone CI run of commit 4bb0277 (326 s), whose logic adds the check that PRESET and STRONG rise 16 REF cycles after DAC_EN at every start it runs. The logic of this tree adds the check that CP_EN rises at least 36 REF cycles after BIAS_EN at every pump start (pump_start_wait), and the bench printed failures = 0 and unknown_outputs = 0 with it in the clean-clone CI run of commit fadc99c (169 s of CPU). The REF watch and SLEEP in the fail state (section 6.3, design note "Stopped reference and SLEEP in the fail state") add the cases ref_stop at every corner's parameters and fail_sleep, and with them `python3 benches/logic.py` printed failures = 0 and unknown_outputs = 0 on the tree before the weighted LMS (183 s of CPU). The listed miss passed in that run (retest 1.000 us after the step), as it did with the logic before them (0.904 us).

The cases long_fraction_128 and long_fraction_255 run cold starts at N = 18 + 1/128 and 18 + 254/255 with the parameters of every corner. Each must lock within 20 us with the DTC gain within 3% of the DTC's slope over one VCO period at LOCK and within 2% of it 20 us later, and keep LOCK with the loss and gain window bits of STATUS low. The case gain_window doubles the gain in lock at tt and must see the fail state with STATUS bit 13 and the calibration failure bit. With the parameter files of section 7, `signoff sim signoff/atiwakeclock.toml logic` on this tree printed failures = 0 and unknown_outputs = 0 (386 s of CPU, with model runs beside it), the listed miss loss_step_retest saw no retest within 4 us of the step, and the long fraction cases read as follows.

=============  ===============  =============  ============  ===========  ==========
Corner         N                Cold start us  Gain at LOCK  20 us later  From slope
=============  ===============  =============  ============  ===========  ==========
tt_0v70_25c    18 + 1/128       14.31          312           311          315.4
tt_0v70_25c    18 + 254/255     16.85          149           149          150.0
ss_0v665_125c  18 + 1/128       18.40          261           260          259.6
ss_0v665_125c  18 + 254/255     17.87          123           124          123.6
ff_0v735_m40c  18 + 1/128       16.36          376           377          370.4
ff_0v735_m40c  18 + 254/255     19.91          172           180          176.6
=============  ===============  =============  ============  ===========  ==========

7 Model
=======

The real-number model in model/ wraps the unchanged RTL with one file a block; the model bench builds it with Verilator and the logic bench runs it in Icarus (design note "Model bench run time and its simulator"). The ring and MMD run at DIV-edge resolution, the filter is solved exactly between events, and the ring and reference carry seeded random jitter whose size is an estimate from the noise budget of the plan, not a simulation. The model bench (`signoff sim signoff/atiwakeclock.toml model --corner C`) measures every parameter of the model from block runs at its corner (design note "Model bench parameters") and then runs the model. Bandwidth and phase margin come from the loop equations in atiwake/loopeq.py with the pump code that the logic picked and Kv from a ring run on transistors at each N's lock point.

A model row counts as met only when it holds over N = 16.25 to 19.2, over five seeds and with the jitter at 0 to 2 times its estimate. The fractions that the cases run are 1/4 (N = 16.25), 2/5 (18.4), 1/5 (19.2) and 1/64 (the spur), and for the row spur_fractions also 18 + 1/2, 18 + 1/3, 18 + 1/16, 18 + 1/128, 18 + 7/200, 18 + 254/255 and 16 + 1/255, so M runs from 2 to 255 and the DTC gain's LMS is judged at fraction periods whose tone lies inside the loop bandwidth. Of the pump's restarts the relock cases run the wake, and none runs a band move or a relock after a loss of lock. The model step runs 89 cases a corner, four side by side, each with its own cold start: cold starts at N = 16.25, 18.4 and 19.2 for seeds 1 to 5 with the jitter at its estimate, and for seed 1 at 0 and 2 times; relocks at N = 18.4 for seeds 1 to 5, at 0 and 2 times for seed 1, and at N = 16.25 and 19.2 once each, and the same wakes from the wake bench's start state; the spur at each of the eight fractions for seeds 1 to 5 and at 0 and 2 times for seed 1; and a locked run at N = 18.4. Each row prints the worst of its cases, and a case that does not lock withholds the row's figure (design note "Model figures over N, seeds and jitter"). The cold start row takes every case's cold start, the long fractions among them. Bandwidth and phase margin come from the loop equations at each N with the pump code that the logic picked there and the Kv of the lock band. After the cold starts the model step runs the ring on transistors at each N's mean lock VCTRL and 10 mV either side and adds that lock pair to its table, and a 5 ps REF step in the model at each N, from the state of its cold start without jitter, is fitted by the same equations with one free factor on the loop gain. The project row bandwidth_step_error_pct takes the worst difference of the fitted bandwidth from the equations' over N (design notes "Oscillator gain at the lock point" and "Bandwidth at every N from its own lock point"). The spur is read from the output phase, detrended and folded over 512 periods of the fraction, with the noise floor of each line printed beside it. Every spur record must stay within half a VCO cycle of N cycles a REF cycle and end with LOCK high, or the row is not printed.

The model rows at each corner are listed below, all model figures, from the model bench of this tree at each corner (`signoff sim signoff/atiwakeclock.toml model --corner C`, ATIWAKE_MODEL_WORKERS=4, its parameter step on the schematic and its model step in Verilator; the three corners and the three crossings at ss and -40 °C side by side on 8 cores, so the CPU times are those of a loaded machine). Their parameter files equal the committed ones. The relock rows take the fine delay of the phase walk (section 6, design note "Fine delay at wake") and the VC1 drift of the 100 ms standby run, in which no drift is resolved.

==================================  ==========  ==========  ==========  ===============
Figure (bench model)                tt          ss          ff          Limit
==================================  ==========  ==========  ==========  ===============
Band, pump code at N = 18.4         9, 0        14, 6       2, low 5
Kv at the lock point, GHz/V         3.16        2.16        4.48
Kv at N = 16.25 and 19.2, GHz/V     3.16, 3.47  1.50, 1.31  4.52, 4.48
bandwidth at N = 16.25, MHz         5.44        4.82        5.71
bandwidth at N = 18.4, MHz          5.09        6.13        5.52
bandwidth at N = 19.2, MHz          5.36        3.51        5.31
bandwidth_mhz, worst over N         5.44        3.51        5.71        3.0 to 7.0
bandwidth_step_error_pct            0.90        0.49        1.32        at most 5
phase_margin_deg, worst over N      62.7        60.2        62.3        at least 55
cold_start_us, worst of 89          18.89       18.92       19.91       at most 20
relock_us, worst of 18              0.710       0.710       0.798       at most 1.0
relock_phase_ps, worst of 18        5.83        4.76        5.43        at most 10
spur_dbc, worst of 7                -50.7       -49.1       -50.5       at most -35
spur_fractions_dbc, worst of 56     -47.1       -47.3       -38.7       at most -35
retests a ms, N = 18.4              0           0           0
retests and losses a ms, 18 + 1/64  0, 0        0, 0        0, 0
DTC INL over every code, LSB        0.33        0.31        0.75
area_estimate_um2                   14,617      16,804      12,430      stretch
model step CPU, s                   140         177         133
model bench CPU, s                  1,190       1,445       1,214
==================================  ==========  ==========  ==========  ===============

The Kv and bandwidth figures are from the same runs, whose lock runs on the schematic give Kv at each N's lock point. At ss the lock point of N = 19.2 lies near the top of band 14 (0.439 V), where Kv is 1.31 GHz/V, so that N holds the smallest margin to the 3 MHz limit.

The relock rows cover N = 18.4 for seeds 1 to 5 with the jitter at its estimate, seed 1 at 0 and 2 times, and N = 16.25 and 19.2 once each, so M is 4 or 5, and of the pump's restarts only the wake. Wakes at long fraction periods were run apart from the sign-off, with the relock scenario of the model step on the parameter files committed before the bias of section 4.3 (seeds 1 and 2, jitter at its estimate, six wakes each). At tt_0v70_25c the worst wakes were 0.566, 0.830 and 0.678 us at N = 18 + 1/128, 16 + 1/255 and 18 + 254/255, and at ff_0v735_m40c 0.658, 0.990 and 0.862 us. At N = 16 + 1/255 the divider runs at P = 0 between carries, which come once in 255 DIV cycles, so a trial that must move DDIV earlier waits for a carry and the fine delay ends short. At slow transistors and -40 °C, wakes at N = 16 + 1/255 fail the relock row: they take over 1 us at 0.665 and 0.70 V, and at 0.735 V the mean phase at lock detect exceeds 10 ps (relock scenario of the model step with the model and logic of this tree, seeds 1 to 5 with the jitter at its estimate and seed 1 at 0 and 2 times, six wakes each, on parameter files of the model bench's parameter step at ss_0v665_125c with -40 °C and each supply, run apart from the sign-off; signoff/pending: relock_fractions).

The worst spur of each fraction is listed below, in dBc, from the same runs.

===============  ==========  ==========  ==========
Fraction         tt          ss          ff
===============  ==========  ==========  ==========
18 + 1/2         -68.1       -64.0       -67.3
18 + 1/3         -61.3       -62.8       -63.6
18 + 1/16        -55.6       -61.0       -58.8
18 + 1/64        -50.7       -49.1       -50.5
18 + 1/128       -47.1       -49.0       -49.2
18 + 7/200       -49.9       -52.7       -50.4
18 + 254/255     -50.1       -47.3       -38.7
16 + 1/255       -48.6       -51.0       -42.3
===============  ==========  ==========  ==========

The slowest cold starts are at the long fraction periods (N = 16 + 1/255 at tt, 18 + 1/128 at ss, 18 + 254/255 at ff), where the LMS moves in windows of one fraction period, about 1 us, so they leave a margin of less than one window. The cold starts at N = 16.25, 18.4 and 19.2 take at most 14.81, 16.86 and 15.06 us at tt, ss and ff. The relock rows are the worst of two sets of nine wakes: the model's own standby and wake (0.55 to 0.71 us at tt, 0.57 to 0.71 us at ss and 0.55 to 0.70 us at ff), and the same wakes started at the pump's start from the state that the wake bench measured on transistors at the corner (section 8, design note "Relock from the wake start state"), which took 0.55 to 0.57 us at tt and ss and 0.55 to 0.80 us at ff with mean phases within 4.3, 2.9 and 4.7 ps. In the model's own wakes of those cases, after 10 us of standby, VCTRL and VC1 start the pump within -0.57 to +0.76 mV and -0.55 to +0.28 mV of their levels before standby at the three corners (design note "DAC code bias at a wake"). The relock cases move by tens of nanoseconds with small changes of the logic or the parameters. Relock is above the stretch target of 0.5 us at every corner. No jitter figure is given yet, because the noise budget is not built.

The two crossing tables below come from runs of the model in Icarus, before the model bench built it with Verilator. The cases without jitter agree between the two simulators, and the jittered cases draw another sequence in each (design note "Model bench run time and its simulator").

The model bench also ran at every crossing of ss, tt and ff transistors with 0.665, 0.70 and 0.735 V and -40, 25 and 125 °C, each with its corner's passives (`make model-crossings` on commit 8d04349, 1,571 to 1,906 s of CPU a run and 2 hours 9 minutes in all on 8 cores with other runs beside it, model, lock runs on the schematic). The crossing of tt transistors, 0.665 V and -40 °C was run on commit bdd35cf, whose BBPD lock runs are run again at half the step where the solver stops on its time step, as the fine run did there at 1 ps (design note "BBPD lock runs of the parameter step at the low supply and -40 °C"). Each entry below is the worst bandwidth and the least phase margin over the cold starts at N = 16.25, 18.4 and 19.2, for seeds 1 to 5 with the jitter at its estimate and for seed 1 at 0 and 2 times, in MHz and degrees.

=====  =======  ==============  ==============  ==============
Proc.  Temp     0.665 V         0.700 V         0.735 V
=====  =======  ==============  ==============  ==============
tt     -40 °C   5.60, 62.6      5.29, 62.9      5.32, 62.8
tt     25 °C    5.55, 62.6      5.44, 62.7      5.39, 62.8
tt     125 °C   5.80, 62.4      6.70, 61.4      6.71, 61.4
ss     -40 °C   5.72, 61.0      5.59, 61.2      5.69, 61.0
ss     25 °C    no figure       no figure       5.68, 61.1
ss     125 °C   3.51, 60.2      6.46, 59.6      6.43, 59.7
ff     -40 °C   no figure       5.45, 62.3      5.71, 62.3
ff     25 °C    5.62, 62.5      5.71, 62.2      5.88, 62.3
ff     125 °C   6.03, 62.4      6.29, 62.3      6.40, 62.4
=====  =======  ==============  ==============  ==============

Where no figure is given, the parameter step stopped in its DTC table, whose operating point failed at code 252 or 253 ("Timestep too small" at the initial time point), so the model did not run. At every crossing that ran, the bandwidth held 3.0 to 7.0 MHz and the phase margin 55°, the spur at N = 18 + 1/64 read at most -43.6 dBc and the spur over fractions at most -38.8 dBc. Two other rows missed there. The cold start took 20.93 us at ss, -40 °C, 0.70 and 0.735 V (N = 16 + 1/255) and 20.44 us at ff, -40 °C, 0.70 V (N = 18 + 1/16), and at ss, 25 °C, 0.735 V the spur case at N = 18 + 1/128 without jitter did not lock within 60 us, which withheld its cold start and spur over fractions (design note "Model bench at the crossings of the ranges", signoff/pending: crossings). These figures come from the logic before the hold code and drive offset order of section 6.2.

With the logic of this tree the relock cases ran at the 24 crossings where the parameter step runs. The parameter step ran at 20 of them on this tree (`ATIWAKE_MODEL=params signoff sim signoff/atiwakeclock.toml model --corner C --at vdd=V --at temp=T`, ATIWAKE_MODEL_WORKERS=2), and the 18 relock cases of the model step (relock and wake_state, the cases of the relock rows) ran on each parameter file through a short script outside the repository that calls the model bench's own case list and row code, 70 to 114 s of CPU a crossing. At ss_0v665_125c and ff_0v735_m40c (committed parameter files) and at ss, -40 °C, 0.70 and 0.735 V (parameter files of the model bench on commit 83cd94b, whose circuits this tree keeps) the entries are from the whole model step of this tree (section 7, design note "DAC code bias at a wake"), and at tt_0v70_25c both gave 0.874 us; in Verilator the model bench of this tree at ss, -40 °C (`signoff sim` with the rows' crossings) read 0.918 us and 6.59 ps at 0.70 V and 0.794 us and 6.10 ps at 0.735 V, with cold starts of 18.89 and 21.46 us there. Each entry is the worst relock in us and the largest mean phase at lock detect in ps over the 18 cases, model figures.

=====  =======  ==============  ==============  ==============
Proc.  Temp     0.665 V         0.700 V         0.735 V
=====  =======  ==============  ==============  ==============
tt     -40 °C   0.778, 7.0      0.742, 6.3      0.842, 5.9
tt     25 °C    0.690, 5.2      0.874, 6.0      0.678, 6.4
tt     125 °C   0.710, 5.1      0.638, 5.7      0.730, 5.2
ss     -40 °C   0.946, 6.5      0.918, 6.6      0.854, 6.8
ss     25 °C    no figure       no figure       0.710, 5.1
ss     125 °C   0.710, 4.8      0.658, 6.3      0.710, 5.7
ff     -40 °C   no figure       0.662, 5.6      0.798, 6.5
ff     25 °C    0.730, 5.2      0.814, 6.0      0.770, 6.4
ff     125 °C   0.778, 5.5      0.790, 5.7      0.758, 4.6
=====  =======  ==============  ==============  ==============

For the 18 cases of the relock rows (M = 4 and 5), relock is within 1 us and its mean phase within 10 ps at every crossing that ran, at most 0.946 us (ss, -40 °C, 0.665 V) and 7.0 ps. Wakes at N = 16 + 1/255 fail the relock row at slow transistors and -40 °C (this section, the paragraph on wakes at long fraction periods). The three crossings without a figure are those where the parameter step stopped in the DTC table on commit 8d04349, whose circuits this tree keeps, and they were not run again. With this logic the cold start, spur and bandwidth rows have run only at the three corners and at ss, -40 °C, 0.70 and 0.735 V (signoff/pending: crossings).

The area estimate counts each transistor as (nfin + 2) fin pitches of 27 nm by (L / 21 nm + 1) gate pitches of 54 nm, each capacitor at 2 fF/um² and each resistor in squares of 500 ohm at 0.2 um with as much again for spacing. C1 takes most of it.

8 Wake on transistors
=====================

The wake bench (`signoff sim signoff/atiwakeclock.toml wake --corner C`, or `make wake-state` at every corner) runs one standby and wake of the analog core on transistors with the whole logic through d_cosim (benches/cosim/wake_top.sv), with the ring and MMD replaced by the behavioural oscillator and divider of the settling run. It starts in lock at N = 18.4 from the presets that the model's cold start reaches at the corner, written through the force bits with both DAC offsets in DAC_OFFSET, raises SLEEP once the logic is locked with a valid DAC code, holds standby for 13 REF cycles and wakes at the product's timing. It prints VCTRL and VC1 at the pump's start against their levels before standby, the REF to DDIV offsets of the first edges after the wake, the state sequence and its CPU seconds. The start, its cuts of the start timing and the DAC code of the ladder at the lock level are described in the design note "Wake bench".

The figures below are from `make wake-state`, which runs that command at every corner side by side, with the pump of this tree on the bias before section 4.3 and the model of this tree, with the logic before the hold code and drive offset order of section 6.2, schematic, at 2 ps steps. VCTRL and VC1 are read on the REF edge on which CP_EN rises after the wake, against their means over the last REF cycle before standby. The first offset is that of the first DDIV edge after the MMD's release, which the walk's lengthened first cycle then moves, the pump's start offset is that of the first DDIV edge after CP_EN rises, and the pump's run gives the largest and the mean REF to DDIV offset over the 100 ns after it.

The figures of the three runs are listed below.

=================================  =============  ==============  ==============
Figure (bench wake)                tt_0v70_25c    ss_0v665_125c   ff_0v735_m40c
=================================  =============  ==============  ==============
states_ok                          1              1               1
locked, standby, wake at (ns)      494, 610, 678  214, 466, 534   134, 346, 414
pump start at (ns)                 882            754             602
VCTRL before standby (V)           0.36453        0.32396         0.34618
vctrl_error_mv                     -0.858         -0.990          -0.520
vc1_error_mv                       -0.325         -0.360          -0.458
first_offset_ps (VCO periods)      -1067 (-4.91)  -878 (-4.04)    -1297 (-5.97)
pump_start_offset_ps               105.5          74.3            100.3
pump_run_max_ps, 100 ns            106.5          77.8            100.3
pump_run_mean_ps, 100 ns           64.9           47.2            53.6
cpu_s                              4,024          3,450           2,687
=================================  =============  ==============  ==============

The deck costs about 4 to 5 s of CPU a simulated nanosecond, and the whole run 2,687 to 4,024 s a corner, against 15 minutes, so the bench is not run by the sign-off and its figures are not rows of the configuration yet (signoff/pending: wake_cpu). The runs wrote the state files ``model/params/wake_CORNER.txt``, and the model bench's relock rows take them as a second set of start states (section 7). VCTRL and VC1 stay within 1 mV of their levels before standby at the pump's start, and the walk leaves DDIV 74 to 105 ps late there, within half a VCO period as it is built to (signoff/pending: wake_start_error). The loop then pulls DDIV in steadily, to 16 to 17 ps late 100 ns after the pump's start, with VCTRL rising. The earlier pump, whose up source came back 60 to 70 ns after its down source, let DDIV drift from 10 to 99 ps late over the same time (design note "Pump start after standby").

With the fine delay of the phase walk (section 6, design note "Fine delay at wake"), `make wake-state` ran again, on the tree before the bias of section 4.3. At tt_0v70_25c and ss_0v665_125c VCTRL was -0.858 and -0.853 mV and VC1 -0.378 and -0.416 mV off their levels before standby at the pump's start, and DDIV was 44.6 and 49.9 ps late there (0.21 and 0.23 VCO periods), at most 48.8 and 51.7 ps late over the next 100 ns, in runs of 3,263 and 2,843 s of CPU (schematic). Those two state files replaced the ones above. The fine delay halves the start error on transistors but does not bring it to the few picoseconds of the model, because the ring drifts about 3 ps a REF cycle on the held VCTRL while the trials run (design note "Wake bench", section 6). The run at ff_0v735_m40c stopped with "Timestep too small" at 251.7 ns, in the forced start before standby, so its state file is still the one above (signoff/pending: wake_transistors).

One wake at tt_0v70_25c is shown below (doc/img/wake_tt.png, written by scripts/plot_wake.py, the script of `make plots`, from the traces of the tt_0v70_25c run in the table above, before the fine delay, schematic). The dashed lines mark the wake and the pump's start.

.. image:: img/wake_tt.png

