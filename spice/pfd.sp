* ------------------------------------------------------------------
* pfd.sp   tri-state phase-frequency detector
* ------------------------------------------------------------------

.subckt pfd VDD VSS REF DDIV UP UPB DN DNB

* ------------------------------------------------------------------
* UP flop, clocked by REF
* ------------------------------------------------------------------

* arm node, precharged while REF is low
Nup1  up_stack_p rst  VDD        VDD pmos_rvt nfin=3   ; 3 fins: rearms within REF low at ss
Nup2  up_arm     REF  up_stack_p VDD pmos_rvt nfin=3   ; 3 fins: matches Nup1 in the stack
Nun1  up_arm     rst  VSS        VSS nmos_rvt nfin=2   ; 2 fins: disarms ahead of Nup3

* arm keeper, holds the node through a long REF high
Nup4  up_arm_n   up_arm VDD      VDD pmos_rvt nfin=1
Nun4  up_arm_n   up_arm VSS      VSS nmos_rvt nfin=1
Nup5  up_arm     up_arm_n VDD    VDD pmos_rvt nfin=1 l=42n   ; long: loses to the reset
Nun5  up_arm     up_arm_n VSS    VSS nmos_rvt nfin=1 l=42n   ; long: loses to the precharge

* evaluate on the REF edge, restore on reset
Nup3  up_n       up_arm VDD        VDD pmos_rvt nfin=3   ; 3 fins: sets the UP fall after reset
Nun2  up_n       REF    up_stack_n VSS nmos_rvt nfin=4   ; 4 fins: the stack sets REF to UP
Nun3  up_stack_n up_arm VSS        VSS nmos_rvt nfin=4   ; 4 fins: matches Nun2 in the stack

* weak keeper on the output node
Nup6  up_n       up_int VDD      VDD pmos_rvt nfin=1 l=42n   ; long: weak against the stack
Nun6  up_n       up_int VSS      VSS nmos_rvt nfin=1 l=42n   ; long: weak against Nup3

* ------------------------------------------------------------------
* DN flop, clocked by DDIV
* ------------------------------------------------------------------

Ndp1  dn_stack_p rst  VDD        VDD pmos_rvt nfin=3   ; 3 fins: as Nup1
Ndp2  dn_arm     DDIV dn_stack_p VDD pmos_rvt nfin=3   ; 3 fins: as Nup2
Ndn1  dn_arm     rst  VSS        VSS nmos_rvt nfin=2   ; 2 fins: as Nun1

Ndp4  dn_arm_n   dn_arm VDD      VDD pmos_rvt nfin=1
Ndn4  dn_arm_n   dn_arm VSS      VSS nmos_rvt nfin=1
Ndp5  dn_arm     dn_arm_n VDD    VDD pmos_rvt nfin=1 l=42n   ; long: as Nup5
Ndn5  dn_arm     dn_arm_n VSS    VSS nmos_rvt nfin=1 l=42n   ; long: as Nun5

Ndp3  dn_n       dn_arm VDD        VDD pmos_rvt nfin=3   ; 3 fins: as Nup3
Ndn2  dn_n       DDIV   dn_stack_n VSS nmos_rvt nfin=4   ; 4 fins: as Nun2
Ndn3  dn_stack_n dn_arm VSS        VSS nmos_rvt nfin=4   ; 4 fins: as Nun3

Ndp6  dn_n       dn_int VDD      VDD pmos_rvt nfin=1 l=42n   ; long: as Nup6
Ndn6  dn_n       dn_int VSS      VSS nmos_rvt nfin=1 l=42n   ; long: as Nun6

* ------------------------------------------------------------------
* Reset: AND of UP and DN, then the delay line
* ------------------------------------------------------------------

* internal UP and DN
Nup7  up_int up_n VDD VDD pmos_rvt nfin=2   ; 2 fins: NAND, keeper and inverter B
Nun7  up_int up_n VSS VSS nmos_rvt nfin=2
Ndp7  dn_int dn_n VDD VDD pmos_rvt nfin=2   ; 2 fins: as Nup7
Ndn7  dn_int dn_n VSS VSS nmos_rvt nfin=2

Nrp1  rst_n    up_int VDD      VDD pmos_rvt nfin=2   ; 2 fins: drives one 1-fin stage
Nrp2  rst_n    dn_int VDD      VDD pmos_rvt nfin=2
Nrn1  rst_n    up_int nand_mid VSS nmos_rvt nfin=2
Nrn2  nand_mid dn_int VSS      VSS nmos_rvt nfin=2

* The reset line is sized so that UP and DN stay high for about 60 ps at tt
* and 44 ps at ff, which still covers the pump switch turn-on.
Nrp3  rst_d1 rst_n  VDD VDD pmos_rvt nfin=1         ; 1 fin: minimum delay stage
Nrn3  rst_d1 rst_n  VSS VSS nmos_rvt nfin=1
Nrp4  rst_d2 rst_d1 VDD VDD pmos_rvt nfin=1         ; 1 fin: minimum delay stage
Nrn4  rst_d2 rst_d1 VSS VSS nmos_rvt nfin=1
Nrp5  rst    rst_d2 VDD VDD pmos_rvt nfin=3         ; 3 fins: drives 10 fins of gate
Nrn5  rst    rst_d2 VSS VSS nmos_rvt nfin=3

* ------------------------------------------------------------------
* Output drivers with aligned complements
* ------------------------------------------------------------------

* UP through a pass gate and one inverter, UPB through two inverters
Nup8  up_pass VSS   up_n    VDD pmos_rvt nfin=1   ; 1 fin: matches the loaded Nup7
Nun8  up_pass VDD   up_n    VSS nmos_rvt nfin=1
Nup9  UP      up_pass VDD   VDD pmos_rvt nfin=3   ; 3 fins: two INVx1 and wire
Nun9  UP      up_pass VSS   VSS nmos_rvt nfin=3
Nup10 UPB     up_int  VDD   VDD pmos_rvt nfin=3   ; 3 fins: as Nup9
Nun10 UPB     up_int  VSS   VSS nmos_rvt nfin=3

* Cross-coupled pair pulls the UP and UPB crossings together.
Nup11 UP      UPB VDD VDD pmos_rvt nfin=1   ; 1 fin: a third of the driver
Nun11 UP      UPB VSS VSS nmos_rvt nfin=1
Nup12 UPB     UP  VDD VDD pmos_rvt nfin=1
Nun12 UPB     UP  VSS VSS nmos_rvt nfin=1

Ndp8  dn_pass VSS   dn_n    VDD pmos_rvt nfin=1   ; 1 fin: as Nup8
Ndn8  dn_pass VDD   dn_n    VSS nmos_rvt nfin=1
Ndp9  DN      dn_pass VDD   VDD pmos_rvt nfin=3   ; 3 fins: as Nup9
Ndn9  DN      dn_pass VSS   VSS nmos_rvt nfin=3
Ndp10 DNB     dn_int  VDD   VDD pmos_rvt nfin=3   ; 3 fins: as Nup10
Ndn10 DNB     dn_int  VSS   VSS nmos_rvt nfin=3

Ndp11 DN      DNB VDD VDD pmos_rvt nfin=1   ; 1 fin: as Nup11
Ndn11 DN      DNB VSS VSS nmos_rvt nfin=1
Ndp12 DNB     DN  VDD VDD pmos_rvt nfin=1
Ndn12 DNB     DN  VSS VSS nmos_rvt nfin=1

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------

Cw_up_stack_p up_stack_p VSS {cwire}
Cw_up_arm     up_arm     VSS {cwire}
Cw_up_arm_n   up_arm_n   VSS {cwire}
Cw_up_n       up_n       VSS {cwire}
Cw_up_stack_n up_stack_n VSS {cwire}
Cw_up_int     up_int     VSS {cwire}
Cw_up_pass    up_pass    VSS {cwire}
Cw_dn_stack_p dn_stack_p VSS {cwire}
Cw_dn_arm     dn_arm     VSS {cwire}
Cw_dn_arm_n   dn_arm_n   VSS {cwire}
Cw_dn_n       dn_n       VSS {cwire}
Cw_dn_stack_n dn_stack_n VSS {cwire}
Cw_dn_int     dn_int     VSS {cwire}
Cw_dn_pass    dn_pass    VSS {cwire}
Cw_rst_n      rst_n      VSS {cwire}
Cw_nand_mid   nand_mid   VSS {cwire}
Cw_rst_d1     rst_d1     VSS {cwire}
Cw_rst_d2     rst_d2     VSS {cwire}
Cw_rst        rst        VSS {cwire}

.ends pfd
