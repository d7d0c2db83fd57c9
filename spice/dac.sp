* ------------------------------------------------------------------
* dac.sp   control-voltage DAC, hold and preset switches, comparator
* ------------------------------------------------------------------
* The DAC is an R-2R ladder rather than a 256-tap string. A string with
* a binary switch tree needs about 1000 devices, while the ladder needs
* two gates a bit and has the same 17.5 k source resistance as the
* middle of a 70 k string. An R-2R ladder is monotonic only while every
* leg matches 2R, so each 2R leg is written 450 ohm short to leave room
* for its driver, and the drivers are sized to about 450 ohm in both
* states.
*
* Input-referred offset of the comparator pair (8 fins, l = 84n):
* sqrt(2) * 25 mV / sqrt(8 * 84 / 21) = 6.25 mV (2.3 LSB at 0.7 V).

.subckt dac VDD VSS V0 V1 V2 V3 V4 V5 V6 V7 HOLD PRESET EN CLK VCTRL VC1 HIGHER

* ==================================================================
* Ladder enable
* ==================================================================
* ON = EN or HOLD. HOLD alone keeps the ladder alive in standby.

Nnorp1 NORMID EN   VDD VDD pmos_lvt nfin=1
Nnorp2 OFF    HOLD NORMID VDD pmos_lvt nfin=1
Nnorn1 OFF    EN   VSS VSS nmos_lvt nfin=1
Nnorn2 OFF    HOLD VSS VSS nmos_lvt nfin=1
Nonp   ON     OFF  VDD VDD pmos_lvt nfin=1
Nonn   ON     OFF  VSS VSS nmos_lvt nfin=1

* ==================================================================
* Bit gates
* ==================================================================
* NAND of each code bit with ON, sharing one footer. While ON is low
* every NB node is pulled high, every leg is driven low and the ladder
* carries no current.

Nfoot FOOT ON VSS VSS nmos_lvt nfin=4

Npa0 NB0 V0 VDD VDD pmos_lvt nfin=1
Npb0 NB0 ON VDD VDD pmos_lvt nfin=1
Nna0 NB0 V0 FOOT VSS nmos_lvt nfin=1
Npa1 NB1 V1 VDD VDD pmos_lvt nfin=1
Npb1 NB1 ON VDD VDD pmos_lvt nfin=1
Nna1 NB1 V1 FOOT VSS nmos_lvt nfin=1
Npa2 NB2 V2 VDD VDD pmos_lvt nfin=1
Npb2 NB2 ON VDD VDD pmos_lvt nfin=1
Nna2 NB2 V2 FOOT VSS nmos_lvt nfin=1
Npa3 NB3 V3 VDD VDD pmos_lvt nfin=1
Npb3 NB3 ON VDD VDD pmos_lvt nfin=1
Nna3 NB3 V3 FOOT VSS nmos_lvt nfin=1
Npa4 NB4 V4 VDD VDD pmos_lvt nfin=1
Npb4 NB4 ON VDD VDD pmos_lvt nfin=1
Nna4 NB4 V4 FOOT VSS nmos_lvt nfin=1
Npa5 NB5 V5 VDD VDD pmos_lvt nfin=1
Npb5 NB5 ON VDD VDD pmos_lvt nfin=1
Nna5 NB5 V5 FOOT VSS nmos_lvt nfin=1
Npa6 NB6 V6 VDD VDD pmos_lvt nfin=1
Npb6 NB6 ON VDD VDD pmos_lvt nfin=1
Nna6 NB6 V6 FOOT VSS nmos_lvt nfin=1
Npa7 NB7 V7 VDD VDD pmos_lvt nfin=1
Npb7 NB7 ON VDD VDD pmos_lvt nfin=1
Nna7 NB7 V7 FOOT VSS nmos_lvt nfin=1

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

* ==================================================================
* R-2R ladder
* ==================================================================

Rleg0  LEG0 LAD0 {34.55k*rfactor}
Rleg1  LEG1 LAD1 {34.55k*rfactor}
Rleg2  LEG2 LAD2 {34.55k*rfactor}
Rleg3  LEG3 LAD3 {34.55k*rfactor}
Rleg4  LEG4 LAD4 {34.55k*rfactor}
Rleg5  LEG5 LAD5 {34.55k*rfactor}
Rleg6  LEG6 LAD6 {34.55k*rfactor}
Rleg7  LEG7 OUT  {34.55k*rfactor}
Rterm  LAD0 VSS  {35k*rfactor}
Rser0  LAD0 LAD1 {17.5k*rfactor}
Rser1  LAD1 LAD2 {17.5k*rfactor}
Rser2  LAD2 LAD3 {17.5k*rfactor}
Rser3  LAD3 LAD4 {17.5k*rfactor}
Rser4  LAD4 LAD5 {17.5k*rfactor}
Rser5  LAD5 LAD6 {17.5k*rfactor}
Rser6  LAD6 OUT  {17.5k*rfactor}

* ==================================================================
* Preset and hold switches
* ==================================================================

Nprip PRESETB PRESET VDD VDD pmos_lvt nfin=1
Nprin PRESETB PRESET VSS VSS nmos_lvt nfin=1
Nholp HOLDB   HOLD   VDD VDD pmos_lvt nfin=1
Nholn HOLDB   HOLD   VSS VSS nmos_lvt nfin=1

* 4 fins: about 2 k mid-range, small beside the ladder
Nprep VCTRL PRESETB OUT VDD pmos_lvt nfin=4
Npren VCTRL PRESET  OUT VSS nmos_lvt nfin=4
* 1 fin: C1 needs only leakage current in standby
Nhldp VC1   HOLDB   OUT VDD pmos_lvt nfin=1
Nhldn VC1   HOLD    OUT VSS nmos_lvt nfin=1

* ==================================================================
* Comparator
* ==================================================================
* StrongARM, precharged while CLK is low. OP stays high when VCTRL is
* above OUT.

* EN in series with the clocked tail stops the comparator in standby
Nten  TAILEN EN  VSS    VSS nmos_lvt  nfin=8
Ntail TAIL   CLK TAILEN VSS nmos_slvt nfin=8

* 8 fins at l = 84n: offset 6.25 mV sigma, decision well inside 2 ns
Ninp DX VCTRL TAIL VSS nmos_slvt nfin=8 l=84n delvtrand={agauss(0, avt/sqrt(32)*mismatch, 1)}
Ninn DY OUT   TAIL VSS nmos_slvt nfin=8 l=84n delvtrand={agauss(0, avt/sqrt(32)*mismatch, 1)}

Nlnm OM OP DX  VSS nmos_slvt nfin=2
Nlnp OP OM DY  VSS nmos_slvt nfin=2
Nlpm OM OP VDD VDD pmos_slvt nfin=2
Nlpp OP OM VDD VDD pmos_slvt nfin=2

Nrom OM  CLK VDD VDD pmos_slvt nfin=1
Nrop OP  CLK VDD VDD pmos_slvt nfin=1
Nrdx DX  CLK VDD VDD pmos_slvt nfin=1
Nrdy DY  CLK VDD VDD pmos_slvt nfin=1

* ==================================================================
* Output latch
* ==================================================================
* NAND set-reset pair holds HIGHER through the precharge phase

Nsp1 HIGHER OM     VDD     VDD pmos_lvt nfin=2
Nsp2 HIGHER HIGHERB VDD    VDD pmos_lvt nfin=2
Nsn1 HIGHER OM     SETMID  VSS nmos_lvt nfin=2
Nsn2 SETMID HIGHERB VSS    VSS nmos_lvt nfin=2
Nrp1 HIGHERB OP    VDD     VDD pmos_lvt nfin=2
Nrp2 HIGHERB HIGHER VDD    VDD pmos_lvt nfin=2
Nrn1 HIGHERB OP    RESMID  VSS nmos_lvt nfin=2
Nrn2 RESMID HIGHER VSS     VSS nmos_lvt nfin=2

* ==================================================================
* Wire loads
* ==================================================================

Cw_NORMID  NORMID  VSS {cwire}
Cw_OFF     OFF     VSS {cwire}
Cw_ON      ON      VSS {cwire}
Cw_FOOT    FOOT    VSS {cwire}
Cw_NB0     NB0     VSS {cwire}
Cw_NB1     NB1     VSS {cwire}
Cw_NB2     NB2     VSS {cwire}
Cw_NB3     NB3     VSS {cwire}
Cw_NB4     NB4     VSS {cwire}
Cw_NB5     NB5     VSS {cwire}
Cw_NB6     NB6     VSS {cwire}
Cw_NB7     NB7     VSS {cwire}
Cw_LEG0    LEG0    VSS {cwire}
Cw_LEG1    LEG1    VSS {cwire}
Cw_LEG2    LEG2    VSS {cwire}
Cw_LEG3    LEG3    VSS {cwire}
Cw_LEG4    LEG4    VSS {cwire}
Cw_LEG5    LEG5    VSS {cwire}
Cw_LEG6    LEG6    VSS {cwire}
Cw_LEG7    LEG7    VSS {cwire}
Cw_LAD0    LAD0    VSS {cwire}
Cw_LAD1    LAD1    VSS {cwire}
Cw_LAD2    LAD2    VSS {cwire}
Cw_LAD3    LAD3    VSS {cwire}
Cw_LAD4    LAD4    VSS {cwire}
Cw_LAD5    LAD5    VSS {cwire}
Cw_LAD6    LAD6    VSS {cwire}
Cw_OUT     OUT     VSS {cwire}
Cw_PRESETB PRESETB VSS {cwire}
Cw_HOLDB   HOLDB   VSS {cwire}
Cw_TAILEN  TAILEN  VSS {cwire}
Cw_TAIL    TAIL    VSS {cwire}
Cw_DX      DX      VSS {cwire}
Cw_DY      DY      VSS {cwire}
Cw_OM      OM      VSS {cwire}
Cw_OP      OP      VSS {cwire}
Cw_HIGHERB HIGHERB VSS {cwire}
Cw_SETMID  SETMID  VSS {cwire}
Cw_RESMID  RESMID  VSS {cwire}

.ends dac
