* ------------------------------------------------------------------
* cp.sp   replica charge pump with code and bleed DAC
* ------------------------------------------------------------------

.subckt cp VDD VSS UP UPB DN DNB IREF C0 C1 C2 C3 LOW T0 T1 T2 T3 T4 T5 T6 BIAS_EN EN VCTRL

* ------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------
* BIAS_EN runs the mirrors, the replica, the OTA and the bleed, and EN
* only the up and down switches. The OTA needs about 95 ns to bring vbp
* down from VDD through Cc, while the down source is back in 25 ns, so
* a pump that started both at EN began every restart with its down
* source alone. With BIAS_EN raised at the first REF edge of a wake,
* vbp has settled before the pump starts.
Nbiasp  biasb   BIAS_EN VDD     VDD pmos_rvt  nfin=1
Nbiasn  biasb   BIAS_EN VSS     VSS nmos_rvt  nfin=1
Nenp    enb     EN      VDD     VDD pmos_rvt  nfin=1
Nenn    enb     EN      VSS     VSS nmos_rvt  nfin=1

* ------------------------------------------------------------------
* Pump code
* ------------------------------------------------------------------
* Three cascaded mirrors multiply, so the steps stay near 8% where a
* binary sum would run from 15% down to 5%. The switched fingers lose
* about 8% to their switch drop, and the fin counts allow for it.
Np0     IREF    IREF    VDD     VDD pmos_slvt nfin=21 l=42n       $ input diode, 0.23 uA a fin
Np1     ref1    IREF    VDD     VDD pmos_slvt nfin=21 l=42n
Npf0    tap0    IREF    VDD     VDD pmos_slvt nfin=2  l=42n       $ C0, x 1.087
Nsw0    ref1    C0      tap0    VSS nmos_slvt nfin=1
Npf1    tap1    IREF    VDD     VDD pmos_slvt nfin=4  l=42n       $ C1, x 1.17
Nsw1    ref1    C1      tap1    VSS nmos_slvt nfin=2

Nn1     ref1    ref1    VSS     VSS nmos_slvt nfin=13 l=42n
Nn2     ref2    ref1    VSS     VSS nmos_slvt nfin=13 l=42n
Nnf2    tap2    ref1    VSS     VSS nmos_slvt nfin=5  l=42n       $ C2, x 1.36
Nsw2    ref2    C2      tap2    VSS nmos_slvt nfin=2              $ source near 0.35 V, so 2 fins

Np2     ref2    ref2    VDD     VDD pmos_slvt nfin=9  l=42n
Np3     vbn     ref2    VDD     VDD pmos_slvt nfin=9  l=42n
Npf3    tap3    ref2    VDD     VDD pmos_slvt nfin=8  l=42n       $ C3, x 1.85
Nsw3    vbn     C3      tap3    VSS nmos_slvt nfin=4

Nn3     vbn     vbn     VSS     VSS nmos_slvt nfin=10 l=42n       $ 20/10 to the output, 12.6 uA at code 0
Cbn     vbn     VSS     {0.5p*cfactor}                            $ holds vbn against the switch kick

* ------------------------------------------------------------------
* Low range
* ------------------------------------------------------------------
* LOW puts a second diode finger beside Nn3, so the output and replica
* sinks both halve and the OTA brings the up source down with them. The
* finger is switched at its gate, which carries no current, so no switch
* drop enters the ratio. In the high range its gate is held at VSS.
Nlowp   lowb    LOW     VDD     VDD pmos_rvt  nfin=1              $ static inverter, one fin each
Nlown   lowb    LOW     VSS     VSS nmos_rvt  nfin=1
Nn3l    vbn     vbl     VSS     VSS nmos_slvt nfin=10 l=42n       $ as Nn3, halves the output
Nlowsw  vbn     LOW     vbl     VSS nmos_slvt nfin=1              $ carries no current, slvt passes vbn at ss
Nlowoff vbl     lowb    VSS     VSS nmos_rvt  nfin=1              $ holds the finger off in the high range

* ------------------------------------------------------------------
* Off taps
* ------------------------------------------------------------------
* Each off tap is tied to VDD. Left to its mirror alone it has no
* defined current, and the operating point of the pump with the PFD and
* filter failed at code 0.
Ntie0   tap0    C0      VDD     VDD pmos_rvt  nfin=1
Ntie1   tap1    C1      VDD     VDD pmos_rvt  nfin=1
Ntie2   tap2    C2      VDD     VDD pmos_rvt  nfin=1              $ from VDD, so C2 needs no inverter
Ntie3   tap3    C3      VDD     VDD pmos_rvt  nfin=1

* ------------------------------------------------------------------
* Output branch
* ------------------------------------------------------------------
Npsrc   upsrc   vbp     VDD     VDD pmos_slvt nfin=20 l=42n       $ 2 uA a fin at 40 uA, 0.1 V saturation
Npsw    VCTRL   upgate  upsrc   VDD pmos_rvt  nfin=10             $ rvt, slvt leaks 65 nA into VCTRL in standby at ss
Nnsw    VCTRL   dngate  dnsrc   VSS nmos_rvt  nfin=10
Nnsrc   dnsrc   vbn     VSS     VSS nmos_slvt nfin=20 l=42n

* ------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------
* EN gates both drives, so the PFD pulses that still arrive in standby
* leave the switches off and their parked source nodes stay off VCTRL.
* Each side has one gate with a two-high stack on its turn-on edge to
* keep the up and down delays matched. The signal device sits at the
* output and the static enable device at the rail.
Nupn    upgate  UP      upmid   VSS nmos_rvt  nfin=4              $ two in series, turns on the 10-fin switch
Nupen   upmid   EN      VSS     VSS nmos_rvt  nfin=4              $ as Nupn
Nupp    upgate  UP      VDD     VDD pmos_rvt  nfin=2              $ turn-off edge, as Ndnn
Nupoff  upgate  EN      VDD     VDD pmos_rvt  nfin=1              $ holds the switch off in standby only
Ndnp    dngate  DNB     dnmid   VDD pmos_rvt  nfin=4              $ two in series, as Nupn
Ndnen   dnmid   enb     VDD     VDD pmos_rvt  nfin=4              $ as Ndnp
Ndnn    dngate  DNB     VSS     VSS nmos_rvt  nfin=2              $ turn-off edge, as Nupp
Ndnoff  dngate  enb     VSS     VSS nmos_rvt  nfin=1              $ holds the switch off in standby only

* ------------------------------------------------------------------
* Replica and OTA
* ------------------------------------------------------------------
* The OTA holds the replica at VCTRL through vbp, so the up source
* matches the down source where the output sits. Two input pairs
* in parallel cover 0.2 V to VDD - 0.2 V.
Nprep   repp    vbp     VDD     VDD pmos_slvt nfin=5  l=42n       $ quarter scale of the output branch
Npswr   rep     biasb   repp    VDD pmos_rvt  nfin=3              $ quarter scale of the switches
Nnswr   rep     BIAS_EN repn    VSS nmos_rvt  nfin=3
Nnrep   repn    vbn     VSS     VSS nmos_slvt nfin=5  l=42n

Nntail  tailn   ref1    VSS     VSS nmos_slvt nfin=5  l=42n       $ 2 uA
Nna     loadn   rep     tailn   VSS nmos_slvt nfin=4  l=42n
Nnb     vbp     VCTRL   tailn   VSS nmos_slvt nfin=4  l=42n
Npla    loadn   loadn   VDD     VDD pmos_slvt nfin=2  l=42n
Nplb    vbp     loadn   VDD     VDD pmos_slvt nfin=2  l=42n

Nptail  tailp   IREF    VDD     VDD pmos_slvt nfin=8  l=42n       $ 1.8 uA
Npa     loadp   rep     tailp   VDD pmos_rvt  nfin=4  l=42n       $ rvt lifts tailp, so vbp reaches the up bias at ss
Npb     vbp     VCTRL   tailp   VDD pmos_rvt  nfin=4  l=42n
Nnla    loadp   loadp   VSS     VSS nmos_slvt nfin=2  l=42n
Nnlb    vbp     loadp   VSS     VSS nmos_slvt nfin=2  l=42n

Cc      vbp     VDD     {2p*cfactor}                              $ dominant pole, replica node near 300 MHz

* ------------------------------------------------------------------
* Bleed DAC
* ------------------------------------------------------------------
* The sink equals the source at T = 64, so the offset-binary code
* gives 2 nA a step about zero. Off bits leave their drains near VDD
* and the switch turns off hard. The bleed is a static trim, so it runs
* with BIAS_EN, while the preset drive holds VCTRL. Switched with EN,
* the on bits' drains fell from VDD to VCTRL at the pump's start and
* kicked bleedp, which its 31 nA diode took tens of nanoseconds to
* restore (75% error at full scale one REF cycle after EN at ss).
Npbr    bleedn  IREF    VDD     VDD pmos_slvt nfin=2  l=42n       $ 0.46 uA
Nnbd    bleedn  bleedn  VSS     VSS nmos_rvt  nfin=15 l=42n
Nnbu    bleedp  bleedn  VSS     VSS nmos_rvt  nfin=1  l=42n       $ 31 nA
Npbd    bleedp  bleedp  VDD     VDD pmos_rvt  nfin=18 l=42n       $ 18 not 16, the unit mirror runs 15% high at its larger Vds
Nsink   sink    bleedn  VSS     VSS nmos_rvt  nfin=4  l=42n       $ 128 nA
Nsinken VCTRL   BIAS_EN sink    VSS nmos_rvt  nfin=1

Npt0    bit0    bleedp  VDD     VDD pmos_rvt  nfin=1  l=42n
Npt1    bit1    bleedp  VDD     VDD pmos_rvt  nfin=2  l=42n
Npt2    bit2    bleedp  VDD     VDD pmos_rvt  nfin=4  l=42n
Npt3    bit3    bleedp  VDD     VDD pmos_rvt  nfin=8  l=42n
Npt4    bit4    bleedp  VDD     VDD pmos_rvt  nfin=16 l=42n
Npt5    bit5    bleedp  VDD     VDD pmos_rvt  nfin=32 l=42n
Npt6    bit6    bleedp  VDD     VDD pmos_rvt  nfin=64 l=42n
Nst0    bleed   T0      bit0    VSS nmos_slvt nfin=1              $ slvt passes 128 nA at VDD - 0.2 V
Nst1    bleed   T1      bit1    VSS nmos_slvt nfin=1
Nst2    bleed   T2      bit2    VSS nmos_slvt nfin=1
Nst3    bleed   T3      bit3    VSS nmos_slvt nfin=1
Nst4    bleed   T4      bit4    VSS nmos_slvt nfin=1
Nst5    bleed   T5      bit5    VSS nmos_slvt nfin=1
Nst6    bleed   T6      bit6    VSS nmos_slvt nfin=1
Nbleeden VCTRL  BIAS_EN bleed   VSS nmos_slvt nfin=2

* ------------------------------------------------------------------
* Standby
* ------------------------------------------------------------------
* Every source gate is parked off and every other inner node is pulled
* to a rail, because nodes held only by off devices stall the operating
* point (at ff_0v735_m40c among others). The nodes beside VCTRL go to
* VDD, where the switches leak least with negative Vgs. The tail pull-ups
* leave both OTA input pairs off whatever VCTRL is.

* bias chain, replica and OTA, off with BIAS_EN
Noff0   IREF    BIAS_EN VDD     VDD pmos_rvt  nfin=1
Noff1   ref1    biasb   VSS     VSS nmos_rvt  nfin=1
Noff2   ref2    BIAS_EN VDD     VDD pmos_rvt  nfin=1
Noff3   vbn     biasb   VSS     VSS nmos_rvt  nfin=1
Noff4   vbp     BIAS_EN VDD     VDD pmos_rvt  nfin=2              $ overrides both OTA outputs
Noff5   bleedn  biasb   VSS     VSS nmos_rvt  nfin=1
Noff6   bleedp  BIAS_EN VDD     VDD pmos_rvt  nfin=1
Noff11  repp    BIAS_EN VDD     VDD pmos_rvt  nfin=1
Noff12  repn    biasb   VSS     VSS nmos_rvt  nfin=1
Noff13  rep     BIAS_EN VDD     VDD pmos_rvt  nfin=1
Noff14  tailn   BIAS_EN VDD     VDD pmos_rvt  nfin=1
Noff15  tailp   BIAS_EN VDD     VDD pmos_rvt  nfin=1
Noff16  loadp   biasb   VSS     VSS nmos_rvt  nfin=1
Noff17  loadn   BIAS_EN VDD     VDD pmos_rvt  nfin=1

* bleed, off with BIAS_EN
Noff7   bleed   BIAS_EN VDD     VDD pmos_rvt  nfin=1              $ parks high, so the output switches see negative Vgs
Noff8   sink    BIAS_EN VDD     VDD pmos_rvt  nfin=1
Noffb0  bit0    BIAS_EN VDD     VDD pmos_rvt  nfin=1
Noffb1  bit1    BIAS_EN VDD     VDD pmos_rvt  nfin=1
Noffb2  bit2    BIAS_EN VDD     VDD pmos_rvt  nfin=1
Noffb3  bit3    BIAS_EN VDD     VDD pmos_rvt  nfin=1
Noffb4  bit4    BIAS_EN VDD     VDD pmos_rvt  nfin=1
Noffb5  bit5    BIAS_EN VDD     VDD pmos_rvt  nfin=1
Noffb6  bit6    BIAS_EN VDD     VDD pmos_rvt  nfin=1

* output side, off with EN
* The source drains sit at the rails with no current while their gates
* are biased, so the up and down sources start at the first edge of EN.
Noff9   upsrc   EN      VDD     VDD pmos_rvt  nfin=1
Noff10  dnsrc   enb     VSS     VSS nmos_rvt  nfin=1
Noff18  upmid   EN      VDD     VDD pmos_rvt  nfin=1
Noff19  dnmid   enb     VSS     VSS nmos_rvt  nfin=1

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_biasb  biasb  VSS {cwire}
Cw_enb    enb    VSS {cwire}
Cw_ref1   ref1   VSS {cwire}
Cw_ref2   ref2   VSS {cwire}
Cw_vbn    vbn    VSS {cwire}
Cw_vbp    vbp    VSS {cwire}
Cw_lowb   lowb   VSS {cwire}
Cw_tap0   tap0   VSS {cwire}
Cw_tap1   tap1   VSS {cwire}
Cw_tap2   tap2   VSS {cwire}
Cw_tap3   tap3   VSS {cwire}
Cw_vbl    vbl    VSS {cwire}
Cw_upsrc  upsrc  VSS {cwire}
Cw_dnsrc  dnsrc  VSS {cwire}
Cw_upgate upgate VSS {cwire}
Cw_upmid  upmid  VSS {cwire}
Cw_dngate dngate VSS {cwire}
Cw_dnmid  dnmid  VSS {cwire}
Cw_repp   repp   VSS {cwire}
Cw_rep    rep    VSS {cwire}
Cw_repn   repn   VSS {cwire}
Cw_tailn  tailn  VSS {cwire}
Cw_loadn  loadn  VSS {cwire}
Cw_tailp  tailp  VSS {cwire}
Cw_loadp  loadp  VSS {cwire}
Cw_bleedn bleedn VSS {cwire}
Cw_bleedp bleedp VSS {cwire}
Cw_sink   sink   VSS {cwire}
Cw_bleed  bleed  VSS {cwire}
Cw_bit0   bit0   VSS {cwire}
Cw_bit1   bit1   VSS {cwire}
Cw_bit2   bit2   VSS {cwire}
Cw_bit3   bit3   VSS {cwire}
Cw_bit4   bit4   VSS {cwire}
Cw_bit5   bit5   VSS {cwire}
Cw_bit6   bit6   VSS {cwire}

.ends cp
