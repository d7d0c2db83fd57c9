* ------------------------------------------------------------------
* dac.sp   control-voltage DAC, preset drive and comparator
* ------------------------------------------------------------------
* The DAC is an R-2R ladder, which needs two gates a bit where a string
* with a switch tree would need thousands of devices. Its source
* resistance is 17.5 k at every code. The ladder is monotonic only while
* every leg matches 2R, so each 2R leg is written 450 ohm short and its
* driver is sized to about 450 ohm in both states.
*
* Input-referred offset sigma by the mismatch rule (25 mV for one fin
* at 21n, times sqrt(2) for a pair). A load mirror counts at the weight
* of the pair, an upper bound while its gm/Id is no higher.
*   comparator preamplifier pair, 16 fins at 84n:  4.42 mV
*   latch pair, 4 fins at 42n:                     12.5 mV, over the preamplifier gain
*   drive pair, 16 fins at 84n, with its mirror:   6.25 mV

.subckt dac VDD VSS V0 V1 V2 V3 V4 V5 V6 V7 V8 V9 HOLD PRESET STRONG ZERO EN CLK VCTRL VC1 HIGHER

* ==================================================================
* Mode decode
* ==================================================================

* ON = EN or HOLD, so HOLD alone keeps the ladder alive in standby
Nnorp1 NORMID  EN      VDD     VDD pmos_lvt nfin=1
Nnorp2 OFF     HOLD    NORMID  VDD pmos_lvt nfin=1
Nnorn1 OFF     EN      VSS     VSS nmos_lvt nfin=1
Nnorn2 OFF     HOLD    VSS     VSS nmos_lvt nfin=1
Nnork  NORMID  EN      VSS     VSS nmos_lvt nfin=1  $ parks the stack node, which leakage alone held at -40 C
Nonp   ON      OFF     VDD     VDD pmos_lvt nfin=1
Nonn   ON      OFF     VSS     VSS nmos_lvt nfin=1

Nenp   ENB     EN      VDD     VDD pmos_lvt nfin=1
Nenn   ENB     EN      VSS     VSS nmos_lvt nfin=1
Nprip  PRESETB PRESET  VDD     VDD pmos_lvt nfin=1
Nprin  PRESETB PRESET  VSS     VSS nmos_lvt nfin=1
Nholp  HOLDB   HOLD    VDD     VDD pmos_lvt nfin=1
Nholn  HOLDB   HOLD    VSS     VSS nmos_lvt nfin=1

* Plain preset, PRESET without STRONG
Npap1  PASSMID PRESETB VDD     VDD pmos_lvt nfin=1
Npap2  PASS    STRONG  PASSMID VDD pmos_lvt nfin=1
Npan1  PASS    PRESETB VSS     VSS nmos_lvt nfin=1
Npan2  PASS    STRONG  VSS     VSS nmos_lvt nfin=1
Npak   PASSMID PRESETB VSS     VSS nmos_lvt nfin=1  $ parks the stack node
Npbp   PASSB   PASS    VDD     VDD pmos_lvt nfin=1
Npbn   PASSB   PASS    VSS     VSS nmos_lvt nfin=1

* Strong drive, EN and PRESET and STRONG
Ndrp1  DRIVEB  EN      VDD     VDD pmos_lvt nfin=1
Ndrp2  DRIVEB  PRESET  VDD     VDD pmos_lvt nfin=1
Ndrp3  DRIVEB  STRONG  VDD     VDD pmos_lvt nfin=1
Ndrn1  DRIVEB  EN      DRMID1  VSS nmos_lvt nfin=1
Ndrn2  DRMID1  PRESET  DRMID2  VSS nmos_lvt nfin=1
Ndrn3  DRMID2  STRONG  VSS     VSS nmos_lvt nfin=1
Ndrk1  DRMID1  PRESET  VDD     VDD pmos_lvt nfin=1  $ parks the stack nodes
Ndrk2  DRMID2  STRONG  VDD     VDD pmos_lvt nfin=1
Ndvp   DRIVE   DRIVEB  VDD     VDD pmos_lvt nfin=1
Ndvn   DRIVE   DRIVEB  VSS     VSS nmos_lvt nfin=1

* ==================================================================
* Bit gates
* ==================================================================
* NAND of each code bit with ON, sharing one footer. While ON is low
* every NB node is high, every leg is low and the ladder carries no
* current.

Nfoot FOOT ON VSS VSS nmos_lvt nfin=5

Npa0 NB0 V0 VDD  VDD pmos_lvt nfin=1
Npb0 NB0 ON VDD  VDD pmos_lvt nfin=1
Nna0 NB0 V0 FOOT VSS nmos_lvt nfin=1
Npa1 NB1 V1 VDD  VDD pmos_lvt nfin=1
Npb1 NB1 ON VDD  VDD pmos_lvt nfin=1
Nna1 NB1 V1 FOOT VSS nmos_lvt nfin=1
Npa2 NB2 V2 VDD  VDD pmos_lvt nfin=1
Npb2 NB2 ON VDD  VDD pmos_lvt nfin=1
Nna2 NB2 V2 FOOT VSS nmos_lvt nfin=1
Npa3 NB3 V3 VDD  VDD pmos_lvt nfin=1
Npb3 NB3 ON VDD  VDD pmos_lvt nfin=1
Nna3 NB3 V3 FOOT VSS nmos_lvt nfin=1
Npa4 NB4 V4 VDD  VDD pmos_lvt nfin=1
Npb4 NB4 ON VDD  VDD pmos_lvt nfin=1
Nna4 NB4 V4 FOOT VSS nmos_lvt nfin=1
Npa5 NB5 V5 VDD  VDD pmos_lvt nfin=1
Npb5 NB5 ON VDD  VDD pmos_lvt nfin=1
Nna5 NB5 V5 FOOT VSS nmos_lvt nfin=1
Npa6 NB6 V6 VDD  VDD pmos_lvt nfin=1
Npb6 NB6 ON VDD  VDD pmos_lvt nfin=1
Nna6 NB6 V6 FOOT VSS nmos_lvt nfin=1
Npa7 NB7 V7 VDD  VDD pmos_lvt nfin=1
Npb7 NB7 ON VDD  VDD pmos_lvt nfin=1
Nna7 NB7 V7 FOOT VSS nmos_lvt nfin=1
Npa8 NB8 V8 VDD  VDD pmos_lvt nfin=1
Npb8 NB8 ON VDD  VDD pmos_lvt nfin=1
Nna8 NB8 V8 FOOT VSS nmos_lvt nfin=1
Npa9 NB9 V9 VDD  VDD pmos_lvt nfin=1
Npb9 NB9 ON VDD  VDD pmos_lvt nfin=1
Nna9 NB9 V9 FOOT VSS nmos_lvt nfin=1

* ==================================================================
* Leg drivers
* ==================================================================
* 16 P and 12 N fins: about 450 ohm each way, matched to the leg trim

Ndp0 LEG0 NB0 VDD VDD pmos_lvt nfin=16
Ndn0 LEG0 NB0 VSS VSS nmos_lvt nfin=12
Ndp1 LEG1 NB1 VDD VDD pmos_lvt nfin=16
Ndn1 LEG1 NB1 VSS VSS nmos_lvt nfin=12
Ndp2 LEG2 NB2 VDD VDD pmos_lvt nfin=16
Ndn2 LEG2 NB2 VSS VSS nmos_lvt nfin=12
Ndp3 LEG3 NB3 VDD VDD pmos_lvt nfin=16
Ndn3 LEG3 NB3 VSS VSS nmos_lvt nfin=12
Ndp4 LEG4 NB4 VDD VDD pmos_lvt nfin=16
Ndn4 LEG4 NB4 VSS VSS nmos_lvt nfin=12
Ndp5 LEG5 NB5 VDD VDD pmos_lvt nfin=16
Ndn5 LEG5 NB5 VSS VSS nmos_lvt nfin=12
Ndp6 LEG6 NB6 VDD VDD pmos_lvt nfin=16
Ndn6 LEG6 NB6 VSS VSS nmos_lvt nfin=12
Ndp7 LEG7 NB7 VDD VDD pmos_lvt nfin=16
Ndn7 LEG7 NB7 VSS VSS nmos_lvt nfin=12
Ndp8 LEG8 NB8 VDD VDD pmos_lvt nfin=16
Ndn8 LEG8 NB8 VSS VSS nmos_lvt nfin=12
Ndp9 LEG9 NB9 VDD VDD pmos_lvt nfin=16
Ndn9 LEG9 NB9 VSS VSS nmos_lvt nfin=12

* ==================================================================
* R-2R ladder
* ==================================================================

Rleg0 LEG0 LAD0 {34.55k*rfactor}
Rleg1 LEG1 LAD1 {34.55k*rfactor}
Rleg2 LEG2 LAD2 {34.55k*rfactor}
Rleg3 LEG3 LAD3 {34.55k*rfactor}
Rleg4 LEG4 LAD4 {34.55k*rfactor}
Rleg5 LEG5 LAD5 {34.55k*rfactor}
Rleg6 LEG6 LAD6 {34.55k*rfactor}
Rleg7 LEG7 LAD7 {34.55k*rfactor}
Rleg8 LEG8 LAD8 {34.55k*rfactor}
Rleg9 LEG9 OUT  {34.55k*rfactor}
Rterm LAD0 VSS  {35k*rfactor}
Rser0 LAD0 LAD1 {17.5k*rfactor}
Rser1 LAD1 LAD2 {17.5k*rfactor}
Rser2 LAD2 LAD3 {17.5k*rfactor}
Rser3 LAD3 LAD4 {17.5k*rfactor}
Rser4 LAD4 LAD5 {17.5k*rfactor}
Rser5 LAD5 LAD6 {17.5k*rfactor}
Rser6 LAD6 LAD7 {17.5k*rfactor}
Rser7 LAD7 LAD8 {17.5k*rfactor}
Rser8 LAD8 OUT  {17.5k*rfactor}

* ==================================================================
* Hold and plain preset switches
* ==================================================================

Nhldp VC1   HOLDB OUT VDD pmos_lvt nfin=1  $ 1 fin: C1 needs only leakage current in standby
Nhldn VC1   HOLD  OUT VSS nmos_lvt nfin=1
Nprep VCTRL PASSB OUT VDD pmos_lvt nfin=4  $ about 2 k mid-range, small beside the ladder
Npren VCTRL PASS  OUT VSS nmos_lvt nfin=4

* ==================================================================
* Bias
* ==================================================================
* About 4 uA from the resistor while EN is high, shared by the
* comparator preamplifier and the preset drive

Nbsw  BIASR ENB   VDD VDD pmos_lvt nfin=2
Rbias BIASR NBIAS {100k*rfactor}
Nbdio NBIAS NBIAS VSS VSS nmos_lvt nfin=2 l=84n  $ reference for the tail and sink mirrors
Nboff NBIAS ENB   VSS VSS nmos_lvt nfin=1

* ==================================================================
* Preset drive
* ==================================================================
* Two-stage Miller amplifier in unity gain. The feedback input senses
* VCTRL beyond the output switches, so their drop carries no error.
* The amplifier runs whenever EN is high. While the drive is idle its
* feedback input is moved onto its own output DRV, so DRV sits settled
* on OUT when the output switches close, and no node of the drive is
* left to leakage.

Ngon  DBIAS EN     NBIAS VSS nmos_lvt nfin=2
Ngoff DBIAS ENB    VSS   VSS nmos_lvt nfin=1

Ndtl  DTAIL DBIAS VSS VSS nmos_lvt nfin=4 l=84n  $ 8 uA sets the slew into Ccomp
Ndin  DX1   OUT   DTAIL VSS nmos_slvt nfin=16 l=84n delvtrand={mismatch*agauss(0, avt/sqrt(16*84/21), 1)}  $ slvt pair in weak inversion reaches 0.2 V input
Ndfb  DXD   FB    DTAIL VSS nmos_slvt nfin=16 l=84n delvtrand={mismatch*agauss(0, avt/sqrt(16*84/21), 1)}
Ndml  DXD   DXD   VDD   VDD pmos_slvt nfin=8 l=168n delvtrand={mismatch*agauss(0, avt/sqrt(8*168/21), 1)}  $ long mirror keeps its share of the offset down
Ndmr  DX1   DXD   VDD   VDD pmos_slvt nfin=8 l=168n delvtrand={mismatch*agauss(0, avt/sqrt(8*168/21), 1)}
Ndoff DX1   EN    VDD   VDD pmos_lvt nfin=1

Ndsrc DRV   DX1    VDD   VDD pmos_slvt nfin=48 l=84n  $ near the mirror's current density at 40 uA
Ndsnk DRV   DBIAS  VSS   VSS nmos_lvt nfin=20 l=84n   $ 40 uA sinks the C1 current of a 0.13 V step down
Ndprk DRV   ENB    VSS   VSS nmos_lvt nfin=1          $ defines DRV while EN is low
Rcomp DX1   DCOMP {3k*rfactor}
Ccomp DCOMP DRV   {0.3p*cfactor}

* Feedback select
Nfvn  FB    DRIVE  VCTRL VSS nmos_lvt nfin=2
Nfvp  FB    DRIVEB VCTRL VDD pmos_lvt nfin=2
Nfdn  FB    DRIVEB DRV   VSS nmos_lvt nfin=2
Nfdp  FB    DRIVE  DRV   VDD pmos_lvt nfin=2

* While the drive is idle the node between the two output switches is
* parked on OUT, so the switch on VCTRL sees only the few mV between
* VCTRL and OUT. A single switch with DRV at a rail leaked 35 nA at ss.

Nsan  DRV  DRIVE  TMID  VSS nmos_lvt nfin=8  $ inside the loop: sized to keep their pole with C2 above crossover
Nsap  DRV  DRIVEB TMID  VDD pmos_lvt nfin=8
Nsbn  TMID DRIVE  VCTRL VSS nmos_lvt nfin=12
Nsbp  TMID DRIVEB VCTRL VDD pmos_lvt nfin=12
Npkn  TMID DRIVEB OUT   VSS nmos_lvt nfin=1
Npkp  TMID DRIVE  OUT   VDD pmos_lvt nfin=1

* ==================================================================
* Comparator input select
* ==================================================================
* The VCTRL input CINP follows OUT while PRESET is high and VCTRL while
* PRESET and ZERO are both low. While ZERO is high it is left on Chold,
* so it keeps the DAC level of the last preset while the code steps,
* and the decisions measure the comparator offset against that level.
* The logic lowers PRESET and raises ZERO on one clock edge and changes
* the code a cycle later.

Nsvp1 SVMID ZERO   VDD   VDD pmos_lvt nfin=1
Nsvp2 SELV  PRESET SVMID VDD pmos_lvt nfin=1
Nsvk  SVMID ZERO   VSS   VSS nmos_lvt nfin=1  $ parks the stack node
Nsvn1 SELV  ZERO   VSS   VSS nmos_lvt nfin=1
Nsvn2 SELV  PRESET VSS   VSS nmos_lvt nfin=1
Nsvbp SELVB SELV   VDD   VDD pmos_lvt nfin=1
Nsvbn SELVB SELV   VSS   VSS nmos_lvt nfin=1

Nsvn  CINP SELV    VCTRL VSS nmos_lvt nfin=2
Nsvp  CINP SELVB   VCTRL VDD pmos_lvt nfin=2
Nszn  CINP PRESET  OUT   VSS nmos_lvt nfin=1  $ 1 fin: little charge left on Chold as it opens
Nszp  CINP PRESETB OUT   VDD pmos_lvt nfin=1
Chold CINP VSS {30f*cfactor}                  $ 2.5% of C2 on VCTRL while tracking

* ==================================================================
* Comparator preamplifier
* ==================================================================
* Runs while EN is high and keeps the latch kick off VCTRL. Gain about 4
* at tt.

Nptl  PTAIL NBIAS VSS   VSS nmos_lvt nfin=2 l=84n  $ 4 uA
Npip  PA    CINP  PTAIL VSS nmos_slvt nfin=16 l=84n delvtrand={mismatch*agauss(0, avt/sqrt(16*84/21), 1)}  $ sets the comparator offset
Npin  PB    OUT   PTAIL VSS nmos_slvt nfin=16 l=84n delvtrand={mismatch*agauss(0, avt/sqrt(16*84/21), 1)}
Rpla  VDD   PA    {80k*rfactor}  $ about 0.13 V drop keeps the pair saturated up to 0.5 V input
Rplb  VDD   PB    {80k*rfactor}

* ==================================================================
* Comparator latch
* ==================================================================
* StrongARM, precharged while CLK is low. PB rises above PA when VCTRL
* is above OUT, and OM then falls first.

Nten  TAILEN EN  VSS    VSS nmos_lvt  nfin=8  $ EN in series stops the latch in standby
Ntail TAIL   CLK TAILEN VSS nmos_slvt nfin=8

Ninp DX PB TAIL VSS nmos_slvt nfin=4 l=42n delvtrand={mismatch*agauss(0, avt/sqrt(4*42/21), 1)}  $ 4 fins: little kick into PA and PB
Ninn DY PA TAIL VSS nmos_slvt nfin=4 l=42n delvtrand={mismatch*agauss(0, avt/sqrt(4*42/21), 1)}

Nlnm OM OP DX  VSS nmos_slvt nfin=2
Nlnp OP OM DY  VSS nmos_slvt nfin=2
Nlpm OM OP VDD VDD pmos_slvt nfin=2
Nlpp OP OM VDD VDD pmos_slvt nfin=2

Nrom OM CLK VDD VDD pmos_slvt nfin=1
Nrop OP CLK VDD VDD pmos_slvt nfin=1
Nrdx DX CLK VDD VDD pmos_slvt nfin=1
Nrdy DY CLK VDD VDD pmos_slvt nfin=1

* ==================================================================
* Output latch
* ==================================================================
* Inverters give OM and OP equal loads. A set-reset latch hung on them
* directly loads the two sides by its state and held its last decision
* against a 9 mV input.

Nomp OMB OM VDD VDD pmos_lvt nfin=1
Nomn OMB OM VSS VSS nmos_lvt nfin=1
Nopp OPB OP VDD VDD pmos_lvt nfin=1
Nopn OPB OP VSS VSS nmos_lvt nfin=1

Nsp1 SETMID  OPB     VDD    VDD pmos_lvt nfin=2
Nsp2 HIGHER  HIGHERB SETMID VDD pmos_lvt nfin=2
Nsn1 HIGHER  OPB     VSS    VSS nmos_lvt nfin=1
Nsn2 HIGHER  HIGHERB VSS    VSS nmos_lvt nfin=1
Nrp1 RESMID  OMB     VDD    VDD pmos_lvt nfin=2
Nrp2 HIGHERB HIGHER  RESMID VDD pmos_lvt nfin=2
Nrn1 HIGHERB OMB     VSS    VSS nmos_lvt nfin=1
Nrn2 HIGHERB HIGHER  VSS    VSS nmos_lvt nfin=1

* ==================================================================
* Wire loads
* ==================================================================

Cw_NORMID  NORMID  VSS {cwire}
Cw_OFF     OFF     VSS {cwire}
Cw_ON      ON      VSS {cwire}
Cw_ENB     ENB     VSS {cwire}
Cw_PRESETB PRESETB VSS {cwire}
Cw_HOLDB   HOLDB   VSS {cwire}
Cw_SVMID   SVMID   VSS {cwire}
Cw_SELV    SELV    VSS {cwire}
Cw_SELVB   SELVB   VSS {cwire}
Cw_PASSMID PASSMID VSS {cwire}
Cw_PASS    PASS    VSS {cwire}
Cw_PASSB   PASSB   VSS {cwire}
Cw_DRIVEB  DRIVEB  VSS {cwire}
Cw_DRMID1  DRMID1  VSS {cwire}
Cw_DRMID2  DRMID2  VSS {cwire}
Cw_DRIVE   DRIVE   VSS {cwire}
Cw_FOOT    FOOT    VSS {cwire}
Cw_NB0     NB0     VSS {cwire}
Cw_NB1     NB1     VSS {cwire}
Cw_NB2     NB2     VSS {cwire}
Cw_NB3     NB3     VSS {cwire}
Cw_NB4     NB4     VSS {cwire}
Cw_NB5     NB5     VSS {cwire}
Cw_NB6     NB6     VSS {cwire}
Cw_NB7     NB7     VSS {cwire}
Cw_NB8     NB8     VSS {cwire}
Cw_NB9     NB9     VSS {cwire}
Cw_LEG0    LEG0    VSS {cwire}
Cw_LEG1    LEG1    VSS {cwire}
Cw_LEG2    LEG2    VSS {cwire}
Cw_LEG3    LEG3    VSS {cwire}
Cw_LEG4    LEG4    VSS {cwire}
Cw_LEG5    LEG5    VSS {cwire}
Cw_LEG6    LEG6    VSS {cwire}
Cw_LEG7    LEG7    VSS {cwire}
Cw_LEG8    LEG8    VSS {cwire}
Cw_LEG9    LEG9    VSS {cwire}
Cw_LAD0    LAD0    VSS {cwire}
Cw_LAD1    LAD1    VSS {cwire}
Cw_LAD2    LAD2    VSS {cwire}
Cw_LAD3    LAD3    VSS {cwire}
Cw_LAD4    LAD4    VSS {cwire}
Cw_LAD5    LAD5    VSS {cwire}
Cw_LAD6    LAD6    VSS {cwire}
Cw_LAD7    LAD7    VSS {cwire}
Cw_LAD8    LAD8    VSS {cwire}
Cw_OUT     OUT     VSS {cwire}
Cw_BIASR   BIASR   VSS {cwire}
Cw_NBIAS   NBIAS   VSS {cwire}
Cw_DBIAS   DBIAS   VSS {cwire}
Cw_DTAIL   DTAIL   VSS {cwire}
Cw_DX1     DX1     VSS {cwire}
Cw_DXD     DXD     VSS {cwire}
Cw_DCOMP   DCOMP   VSS {cwire}
Cw_DRV     DRV     VSS {cwire}
Cw_FB      FB      VSS {cwire}
Cw_TMID    TMID    VSS {cwire}
Cw_CINP    CINP    VSS {cwire}
Cw_PTAIL   PTAIL   VSS {cwire}
Cw_PA      PA      VSS {cwire}
Cw_PB      PB      VSS {cwire}
Cw_TAILEN  TAILEN  VSS {cwire}
Cw_TAIL    TAIL    VSS {cwire}
Cw_DX      DX      VSS {cwire}
Cw_DY      DY      VSS {cwire}
Cw_OM      OM      VSS {cwire}
Cw_OP      OP      VSS {cwire}
Cw_OMB     OMB     VSS {cwire}
Cw_OPB     OPB     VSS {cwire}
Cw_HIGHERB HIGHERB VSS {cwire}
Cw_SETMID  SETMID  VSS {cwire}
Cw_RESMID  RESMID  VSS {cwire}

.ends dac
