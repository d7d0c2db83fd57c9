* ------------------------------------------------------------------
* bias.sp   threshold-referenced current for the charge pump
* ------------------------------------------------------------------

.subckt bias VDD VSS EN IREF

* ------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------
Nenp    enb     EN      VDD     VDD pmos_rvt  nfin=1
Nenn    enb     EN      VSS     VSS nmos_rvt  nfin=1

* ------------------------------------------------------------------
* Core loop
* ------------------------------------------------------------------
* The gate-source voltage of Nm1 is forced across R1, so the current
* scales as 1/R and Icp times the filter resistor tracks over rfactor.
* The mirror is slvt so that its gate-source voltage leaves Nm2 about
* 0.1 V of drain voltage above R1 at ss, 0.665 V and -40 C. With less,
* Nm2 lifts the drive node until Np2 leaves saturation.
Nm1     drive   vgs     VSS     VSS nmos_lvt  nfin=4 l=42n        $ 1.1 uA a fin, about 0.28 V across R1
Nm2     mirror  drive   vgs     VSS nmos_slvt nfin=16             $ weak inversion, drive node 0.16 V below VDD at ss, 0.665 V, -40 C
R1      vgs     VSS     {65k*rfactor}                            $ 4.4 uA, IREF 4.5 uA, code 0 at 12.6 uA
Np1     mirror  mirror  VDD     VDD pmos_slvt nfin=8 l=42n        $ 0.55 uA a fin
Np2     drive   mirror  VDD     VDD pmos_slvt nfin=8 l=42n
Cc      drive   VSS     {0.2p*cfactor}                            $ dominant pole of the loop

* ------------------------------------------------------------------
* Output
* ------------------------------------------------------------------
Nout    IREF    vgs     VSS     VSS nmos_lvt  nfin=4 l=42n        $ copy of Nm1, sinks IREF

* ------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------
* Nsense holds sense low once current flows. With no current, Rsu
* lifts sense and Nkick pulls the mirror gate down.
Nsense  sense   vgs     VSS     VSS nmos_lvt  nfin=2 l=42n        $ 2.2 uA against 0.7 uA from Rsu
Rsu     VDD     sense   {1Meg*rfactor}
Nkick   mirror  sense   kick    VSS nmos_rvt  nfin=1
Nkicken kick    EN      VSS     VSS nmos_rvt  nfin=1

* ------------------------------------------------------------------
* Standby
* ------------------------------------------------------------------
Noffp   mirror  EN      VDD     VDD pmos_rvt  nfin=1
Noffn   drive   enb     VSS     VSS nmos_rvt  nfin=1

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_enb    enb    VSS {cwire}
Cw_drive  drive  VSS {cwire}
Cw_vgs    vgs    VSS {cwire}
Cw_mirror mirror VSS {cwire}
Cw_sense  sense  VSS {cwire}
Cw_kick   kick   VSS {cwire}

.ends bias
