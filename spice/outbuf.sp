* ------------------------------------------------------------------
* outbuf.sp   clock buffers from the ring phases
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------

.subckt outbuf_inv VDD VSS IN OUT NP=1 NN=1
Np OUT IN VDD VDD pmos_rvt nfin={NP} l=21n delvtrand={mismatch*agauss(0, avt/sqrt(NP), 1)}
Nn OUT IN VSS VSS nmos_rvt nfin={NN} l=21n delvtrand={mismatch*agauss(0, avt/sqrt(NN), 1)}
.ends outbuf_inv

.subckt outbuf_nand VDD VSS EN IN OUT NP=1 NN=1
Np1 OUT IN VDD VDD pmos_rvt nfin={NP} l=21n delvtrand={mismatch*agauss(0, avt/sqrt(NP), 1)}
Np2 OUT EN VDD VDD pmos_rvt nfin={NP} l=21n delvtrand={mismatch*agauss(0, avt/sqrt(NP), 1)}
Nn1 OUT IN X   VSS nmos_rvt nfin={NN} l=21n delvtrand={mismatch*agauss(0, avt/sqrt(NN), 1)}
Nn2 X   EN VSS VSS nmos_rvt nfin={NN} l=21n delvtrand={mismatch*agauss(0, avt/sqrt(NN), 1)}
Cw_X X VSS {cwire}
.ends outbuf_nand

* ------------------------------------------------------------------
* Receiver pair
* ------------------------------------------------------------------
* Each pair takes two ring nodes 180 degrees apart. The cross-coupled
* inverters pull both sides onto the differential crossing, which keeps
* the threshold offsets of the first stage out of the output phase.

.subckt outbuf_pair VDD VSS INA INB A2 B2
X1a VDD VSS INA A1 outbuf_inv NP=40 NN=48 $ 88 fins: offset under 3 mV, NMOS heavy for the 0.5 V ring swing
X1b VDD VSS INB B1 outbuf_inv NP=40 NN=48
Xla VDD VSS A1  B1 outbuf_inv NP=12 NN=12 $ a quarter of X1
Xlb VDD VSS B1  A1 outbuf_inv NP=12 NN=12
X2a VDD VSS A1  A2 outbuf_inv NP=48 NN=40 $ fan-out 1.2 from X1
X2b VDD VSS B1  B2 outbuf_inv NP=48 NN=40
Xma VDD VSS A2  B2 outbuf_inv NP=16 NN=12 $ a third of X2
Xmb VDD VSS B2  A2 outbuf_inv NP=16 NN=12
Cw_A1 A1 VSS {cwire}
Cw_B1 B1 VSS {cwire}
.ends outbuf_pair

* ------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------
* EN low forces the NAND high and parks the output low. The pairs ahead
* of it keep running, so no cross-coupled node is forced.

.subckt outbuf_drive VDD VSS EN IN OUT
X3 VDD VSS EN IN N3  outbuf_nand NP=48 NN=64 $ stacked NMOS twice as wide
X4 VDD VSS N3    OUT outbuf_inv  NP=64 NN=52 $ 64 and 52 fins for the 30 fF load
Cw_N3 N3 VSS {cwire}
.ends outbuf_drive

.subckt outbuf_small VDD VSS EN IN OUT
X3 VDD VSS EN IN N3  outbuf_nand NP=3 NN=4
X4 VDD VSS N3    OUT outbuf_inv  NP=3 NN=2 $ one TSPC input of about 1 fF
Cw_N3 N3 VSS {cwire}
.ends outbuf_small

* ------------------------------------------------------------------
* Buffers
* ------------------------------------------------------------------
* All four pairs are built alike, so the eight ring nodes see one load.

.subckt outbuf VDD VSS EN P0 P45 P90 P135 P180 P225 P270 P315 CK0 CK90 CK180 CK270 DIVIN
Xp0   VDD VSS P0   P180 A0   A180 outbuf_pair
Xp90  VDD VSS P90  P270 A90  A270 outbuf_pair
Xp45  VDD VSS P45  P225 A45  A225 outbuf_pair
Xp135 VDD VSS P135 P315 A135 A315 outbuf_pair

Xd0   VDD VSS EN A0   CK0   outbuf_drive
Xd90  VDD VSS EN A90  CK90  outbuf_drive
Xd180 VDD VSS EN A180 CK180 outbuf_drive
Xd270 VDD VSS EN A270 CK270 outbuf_drive
Xd45  VDD VSS EN A45  DIVIN outbuf_small
Xd225 VDD VSS EN A225 D225  outbuf_small

Cw_A0   A0   VSS {cwire}
Cw_A90  A90  VSS {cwire}
Cw_A180 A180 VSS {cwire}
Cw_A270 A270 VSS {cwire}
Cw_A45  A45  VSS {cwire}
Cw_A225 A225 VSS {cwire}
Cw_A135 A135 VSS {cwire}
Cw_A315 A315 VSS {cwire}
Cw_D225 D225 VSS {cwire}
.ends outbuf
