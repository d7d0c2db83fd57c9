* ------------------------------------------------------------------
* ring.sp   quadrature ring oscillator with band and fine tune
* ------------------------------------------------------------------
* Every device carries delvtrand with sigma avt / sqrt(K * L / 21n). The
* agauss call sits on the device line, so each instance draws its own offset.
* Printing @n...[delvtrand] of two instances under seeds 1, 2 and 7 gave
* distinct values that changed with the seed. Only the first .option seed
* of a deck takes effect, so a seed must come ahead of the signoff header.

* ------------------------------------------------------------------
* Gated inverter of one stage
* ------------------------------------------------------------------
* GN and GP are tied to VDD and VSS in run mode. Stage 0 takes EN on GN of
* the A inverter and ENB on GP of the B inverter, so that EN low opens the
* ring without a fight while every stage keeps the same stack and load.

.subckt ring_inv VDD VSS VDDR IN OUT GN GP
Np1 OUT IN XP   VDD pmos_slvt nfin=64  l=42n delvtrand={mismatch*agauss(0, avt/sqrt(64*42/21), 1)}  $ 64 fins, 42 nm: sets quadrature error
Np2 XP  GP VDDR VDD pmos_slvt nfin=128 l=21n delvtrand={mismatch*agauss(0, avt/sqrt(128*21/21), 1)} $ twice Np1: stack costs little speed
Nn1 OUT IN XN   VSS nmos_slvt nfin=48  l=42n delvtrand={mismatch*agauss(0, avt/sqrt(48*42/21), 1)}  $ 48 fins: balanced edges with Np1
Nn2 XN  GN VSS  VSS nmos_slvt nfin=96  l=21n delvtrand={mismatch*agauss(0, avt/sqrt(96*21/21), 1)}  $ twice Nn1
Np3 OUT GN VDDR VDD pmos_rvt  nfin=1   l=21n delvtrand={mismatch*agauss(0, avt/sqrt(1*21/21), 1)}   $ hold only
Nn3 OUT GP VSS  VSS nmos_rvt  nfin=1   l=21n delvtrand={mismatch*agauss(0, avt/sqrt(1*21/21), 1)}   $ hold only
Cw_XP XP VSS {cwire}
Cw_XN XN VSS {cwire}
.ends ring_inv

* ------------------------------------------------------------------
* Cross-coupled pair of one stage
* ------------------------------------------------------------------

.subckt ring_latch VDD VSS VDDR A B
Np1 B A VDDR VDD pmos_slvt nfin=32 l=42n delvtrand={mismatch*agauss(0, avt/sqrt(32*42/21), 1)} $ half the stage: locks A and B without stalling it
Nn1 B A VSS  VSS nmos_slvt nfin=32 l=42n delvtrand={mismatch*agauss(0, avt/sqrt(32*42/21), 1)}
Np2 A B VDDR VDD pmos_slvt nfin=32 l=42n delvtrand={mismatch*agauss(0, avt/sqrt(32*42/21), 1)}
Nn2 A B VSS  VSS nmos_slvt nfin=32 l=42n delvtrand={mismatch*agauss(0, avt/sqrt(32*42/21), 1)}
.ends ring_latch

* ------------------------------------------------------------------
* Band capacitors of one node
* ------------------------------------------------------------------
* S high connects a capacitor. S is the inverse of the band bit, so band
* code 15 has every capacitor off and is the fastest band.

.subckt ring_bank VSS NODE S0 S1 S2 S3
Cx  NODE VSS {4f*cfactor}   $ fixed load: a smaller top band step at ss, so the fine range can shrink
C0  NODE D0 {2.4f*cfactor}
C1  NODE D1 {4.8f*cfactor}
C2  NODE D2 {9.6f*cfactor}
C3  NODE D3 {19.2f*cfactor}
Ns0 D0 S0 VSS VSS nmos_rvt nfin=12 l=21n delvtrand={mismatch*agauss(0, avt/sqrt(12*21/21), 1)} $ 5 fins a fF: RC under 3 ps
Ns1 D1 S1 VSS VSS nmos_rvt nfin=24 l=21n delvtrand={mismatch*agauss(0, avt/sqrt(24*21/21), 1)}
Ns2 D2 S2 VSS VSS nmos_rvt nfin=48 l=21n delvtrand={mismatch*agauss(0, avt/sqrt(48*21/21), 1)}
Ns3 D3 S3 VSS VSS nmos_rvt nfin=96 l=21n delvtrand={mismatch*agauss(0, avt/sqrt(96*21/21), 1)}
Cw_D0 D0 VSS {cwire}
Cw_D1 D1 VSS {cwire}
Cw_D2 D2 VSS {cwire}
Cw_D3 D3 VSS {cwire}
.ends ring_bank

* ------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------

.subckt ring VDD VSS VCTRL EN B0 B1 B2 B3 P0 P45 P90 P135 P180 P225 P270 P315

* fine tune
Ndio PB   PB    VDD  VDD pmos_slvt nfin=12  l=42n delvtrand={mismatch*agauss(0, avt/sqrt(12*42/21), 1)}  $ 12 fins: PB 0.34 to 0.39 V at tt
Nhdr VDDR PB    VDD  VDD pmos_slvt nfin=300 l=42n delvtrand={mismatch*agauss(0, avt/sqrt(300*42/21), 1)} $ 25 times Ndio: saturated, VDDR near 0.51 V at tt
Nv   PB   VCTRL VS   VSS nmos_slvt nfin=24  l=42n delvtrand={mismatch*agauss(0, avt/sqrt(24*42/21), 1)}  $ wide, so Rdeg sets the slope
Rdeg VS   TAIL  {5.5k*rfactor}  $ V-to-I step 0.75 of the first cut, as far as the band overlap at ss allows
Rfix PB   TAIL  {12k*rfactor}   $ keeps the first cut's mid-range current, which sets VDDR at 4.8 GHz
Nen  TAIL EN    VSS  VSS nmos_rvt  nfin=16  l=21n delvtrand={mismatch*agauss(0, avt/sqrt(16*21/21), 1)}  $ 16 fins: small against Rdeg

* standby
Nkp  VDDR EN    VDD  VDD pmos_rvt  nfin=2   l=21n delvtrand={mismatch*agauss(0, avt/sqrt(2*21/21), 1)}   $ holds VDDR against leakage only
Nin  ENB  EN    VSS  VSS nmos_rvt  nfin=1   l=21n delvtrand={mismatch*agauss(0, avt/sqrt(1*21/21), 1)}
Nip  ENB  EN    VDD  VDD pmos_rvt  nfin=1   l=21n delvtrand={mismatch*agauss(0, avt/sqrt(1*21/21), 1)}

* band bits
Nb0n S0 B0 VSS VSS nmos_rvt nfin=2 l=21n delvtrand={mismatch*agauss(0, avt/sqrt(2*21/21), 1)} $ static, 8 gates each
Nb0p S0 B0 VDD VDD pmos_rvt nfin=2 l=21n delvtrand={mismatch*agauss(0, avt/sqrt(2*21/21), 1)}
Nb1n S1 B1 VSS VSS nmos_rvt nfin=2 l=21n delvtrand={mismatch*agauss(0, avt/sqrt(2*21/21), 1)}
Nb1p S1 B1 VDD VDD pmos_rvt nfin=2 l=21n delvtrand={mismatch*agauss(0, avt/sqrt(2*21/21), 1)}
Nb2n S2 B2 VSS VSS nmos_rvt nfin=2 l=21n delvtrand={mismatch*agauss(0, avt/sqrt(2*21/21), 1)}
Nb2p S2 B2 VDD VDD pmos_rvt nfin=2 l=21n delvtrand={mismatch*agauss(0, avt/sqrt(2*21/21), 1)}
Nb3n S3 B3 VSS VSS nmos_rvt nfin=2 l=21n delvtrand={mismatch*agauss(0, avt/sqrt(2*21/21), 1)}
Nb3p S3 B3 VDD VDD pmos_rvt nfin=2 l=21n delvtrand={mismatch*agauss(0, avt/sqrt(2*21/21), 1)}

* stages: A side P0 P225 P90 P315, B side P180 P45 P270 P135
Xa0 VDD VSS VDDR P135 P0   EN  VSS ring_inv
Xb0 VDD VSS VDDR P315 P180 VDD ENB ring_inv
Xa1 VDD VSS VDDR P0   P225 VDD VSS ring_inv
Xb1 VDD VSS VDDR P180 P45  VDD VSS ring_inv
Xa2 VDD VSS VDDR P225 P90  VDD VSS ring_inv
Xb2 VDD VSS VDDR P45  P270 VDD VSS ring_inv
Xa3 VDD VSS VDDR P90  P315 VDD VSS ring_inv
Xb3 VDD VSS VDDR P270 P135 VDD VSS ring_inv

* cross-coupled pairs
Xl0 VDD VSS VDDR P0   P180 ring_latch
Xl1 VDD VSS VDDR P225 P45  ring_latch
Xl2 VDD VSS VDDR P90  P270 ring_latch
Xl3 VDD VSS VDDR P315 P135 ring_latch

* band banks
Xk0   VSS P0   S0 S1 S2 S3 ring_bank
Xk45  VSS P45  S0 S1 S2 S3 ring_bank
Xk90  VSS P90  S0 S1 S2 S3 ring_bank
Xk135 VSS P135 S0 S1 S2 S3 ring_bank
Xk180 VSS P180 S0 S1 S2 S3 ring_bank
Xk225 VSS P225 S0 S1 S2 S3 ring_bank
Xk270 VSS P270 S0 S1 S2 S3 ring_bank
Xk315 VSS P315 S0 S1 S2 S3 ring_bank

Cw_PB   PB   VSS {cwire}
Cw_VDDR VDDR VSS {cwire}
Cw_VS   VS   VSS {cwire}
Cw_TAIL TAIL VSS {cwire}
Cw_ENB  ENB  VSS {cwire}
Cw_S0   S0   VSS {cwire}
Cw_S1   S1   VSS {cwire}
Cw_S2   S2   VSS {cwire}
Cw_S3   S3   VSS {cwire}
.ends ring
