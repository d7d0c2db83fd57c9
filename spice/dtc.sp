* ------------------------------------------------------------------
* dtc.sp   digital-to-time converter, 8-bit MOS load bank
* ------------------------------------------------------------------

.subckt dtc VDD VSS DIV D0 D1 D2 D3 D4 D5 D6 D7 EN DDIV

* ------------------------------------------------------------------
* Enable gate
* ------------------------------------------------------------------

Np1 start DIV VDD   VDD pmos_rvt nfin=2   ; 2 fins: start rises with DIV to clear ramp
Np2 start EN  VDD   VDD pmos_rvt nfin=2   ; 2 fins: holds start high in standby
Nn1 start DIV stack VSS nmos_rvt nfin=2   ; 2 fins: start falls well ahead of the ramp
Nn2 stack EN  VSS   VSS nmos_rvt nfin=2   ; 2 fins: matches Nn1 in the stack

* ------------------------------------------------------------------
* Ramp stage and load bank
* ------------------------------------------------------------------

* The pull-up alone sets the ramp current, so it sets the LSB at every corner.
Np3 ramp start VDD VDD pmos_rvt nfin=1 l=35n   ; 1 fin, 35 nm: LSB 1.20 ps at ff
Nn3 ramp start VSS VSS nmos_rvt nfin=2         ; 2 fins: clears the full bank while DIV is low

* Each load is a PMOS gate on ramp with source and drain on its code line.
* A set bit holds the channel inverted while ramp is below the restoring
* threshold, so it adds its gate capacitance. A clear bit leaves only the
* overlap. Gate length is doubled to raise that on/off ratio.
Nc0 D0 ramp D0 VDD pmos_slvt nfin=1   l=42n   ; unit load
Nc1 D1 ramp D1 VDD pmos_slvt nfin=2   l=42n
Nc2 D2 ramp D2 VDD pmos_slvt nfin=4   l=42n
Nc3 D3 ramp D3 VDD pmos_slvt nfin=8   l=42n
Nc4 D4 ramp D4 VDD pmos_slvt nfin=16  l=42n
Nc5 D5 ramp D5 VDD pmos_slvt nfin=32  l=42n
Nc6 D6 ramp D6 VDD pmos_slvt nfin=65  l=42n   ; 65 fins: makes up the bow at code 64
Nc7 D7 ramp D7 VDD pmos_slvt nfin=133 l=42n   ; 133 fins: bow and code-line lag at code 128

* ------------------------------------------------------------------
* Restoring gate and output driver
* ------------------------------------------------------------------

* DIV gates the restoring stage. A code change lands while DIV is low and
* kicks ramp through the whole bank, which would otherwise pass a glitch to DDIV.
Np4 sharp ramp VDD   VDD pmos_rvt nfin=8    ; 8 fins: high gain, bow below 1 LSB
Np6 sharp DIV  VDD   VDD pmos_rvt nfin=2    ; 2 fins: DDIV follows DIV low at once
Nn4 sharp ramp gated VSS nmos_rvt nfin=16   ; 16 fins: threshold below VDD/2
Nn6 gated DIV  VSS   VSS nmos_rvt nfin=16   ; 16 fins: as Nn4 in the stack
Np5 DDIV  sharp VDD  VDD pmos_rvt nfin=2    ; 2 fins: PFD and BBPD inputs, fast edge
Nn5 DDIV  sharp VSS  VSS nmos_rvt nfin=2    ; 2 fins: as Np5

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------

Cw_start start VSS {cwire}
Cw_stack stack VSS {cwire}
Cw_ramp  ramp  VSS {cwire}
Cw_sharp sharp VSS {cwire}
Cw_gated gated VSS {cwire}

.ends dtc
