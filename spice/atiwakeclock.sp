* ------------------------------------------------------------------
* atiwakeclock.sp   analog top of the PLL
* ------------------------------------------------------------------
* Decks include spice/mmd.sp and this file after the leaf blocks. The
* logic sits outside: every control input arrives from its drivers, and
* DIV, EARLY and HIGHER go back to it.

* ------------------------------------------------------------------
* Core: every block but the ring, its buffers and the MMD
* ------------------------------------------------------------------
* The settling run of the loop places this level around a behavioural
* oscillator and divider, so VCTRL and DIV are ports here.

.subckt atiwakeclock_core VDD VSS REF DIV VCTRL DDIV EARLY HIGHER
+ D0 D1 D2 D3 D4 D5 D6 D7 C0 C1 C2 C3 CP_LOW T0 T1 T2 T3 T4 T5 T6
+ V0 V1 V2 V3 V4 V5 V6 V7 V8 V9
+ BIAS_EN CP_EN DTC_EN DAC_EN PRESET STRONG HOLD CMP_EN ZERO

Xbias VDD VSS BIAS_EN IREF bias
Xdtc  VDD VSS DIV D0 D1 D2 D3 D4 D5 D6 D7 DTC_EN DDIV dtc
Xpfd  VDD VSS REF DDIV UP UPB DN DNB pfd
Xcp   VDD VSS UP UPB DN DNB IREF C0 C1 C2 C3 CP_LOW T0 T1 T2 T3 T4 T5 T6 BIAS_EN CP_EN VCTRL cp
Xlpf  VCTRL VC1 VSS lpf
Xbbpd VDD VSS REF DDIV EARLY bbpd
Xdac  VDD VSS V0 V1 V2 V3 V4 V5 V6 V7 V8 V9 HOLD PRESET STRONG ZERO DAC_EN CMP_CLK VCTRL VC1 HIGHER dac

* comparator clock
* A plain AND: the logic launches CMP_EN from the falling REF edge, so it
* never changes while REF is high and no clock pulse is cut short.
Xcmp_gate VSS VDD CMP_EN REF CMP_CLK AND2x2_ASAP7_75t_R

* wire loads
Cw_vctrl   VCTRL   VSS {cwire}
Cw_vc1     VC1     VSS {cwire}
Cw_iref    IREF    VSS {cwire}
Cw_ddiv    DDIV    VSS {cwire}
Cw_up      UP      VSS {cwire}
Cw_upb     UPB     VSS {cwire}
Cw_dn      DN      VSS {cwire}
Cw_dnb     DNB     VSS {cwire}
Cw_early   EARLY   VSS {cwire}
Cw_higher  HIGHER  VSS {cwire}
Cw_cmp_clk CMP_CLK VSS {cwire}
.ends atiwakeclock_core

* ------------------------------------------------------------------
* Top
* ------------------------------------------------------------------

.subckt atiwakeclock VDD VSS REF CK0 CK90 CK180 CK270 DIV EARLY HIGHER
+ B0 B1 B2 B3 P0 P1 P2 P3 MMD_RST
+ D0 D1 D2 D3 D4 D5 D6 D7 C0 C1 C2 C3 CP_LOW T0 T1 T2 T3 T4 T5 T6
+ V0 V1 V2 V3 V4 V5 V6 V7 V8 V9
+ BIAS_EN RING_EN CP_EN DTC_EN DAC_EN PRESET STRONG HOLD CMP_EN ZERO

Xring   VDD VSS VCTRL RING_EN B0 B1 B2 B3 PH0 PH45 PH90 PH135 PH180 PH225 PH270 PH315 ring
Xoutbuf VDD VSS RING_EN PH0 PH45 PH90 PH135 PH180 PH225 PH270 PH315 CK0 CK90 CK180 CK270 DIVIN outbuf
Xmmd    VDD VSS DIVIN P0 P1 P2 P3 MMD_RST DIV mmd
Xcore   VDD VSS REF DIV VCTRL DDIV EARLY HIGHER
+ D0 D1 D2 D3 D4 D5 D6 D7 C0 C1 C2 C3 CP_LOW T0 T1 T2 T3 T4 T5 T6
+ V0 V1 V2 V3 V4 V5 V6 V7 V8 V9
+ BIAS_EN CP_EN DTC_EN DAC_EN PRESET STRONG HOLD CMP_EN ZERO atiwakeclock_core

* wire loads
Cw_ph0   PH0   VSS {cwire}
Cw_ph45  PH45  VSS {cwire}
Cw_ph90  PH90  VSS {cwire}
Cw_ph135 PH135 VSS {cwire}
Cw_ph180 PH180 VSS {cwire}
Cw_ph225 PH225 VSS {cwire}
Cw_ph270 PH270 VSS {cwire}
Cw_ph315 PH315 VSS {cwire}
Cw_divin DIVIN VSS {cwire}
Cw_div   DIV   VSS {cwire}
.ends atiwakeclock
