* ------------------------------------------------------------------
* bbpd.sp   bang-bang phase detector, sense-amplifier flop
* ------------------------------------------------------------------

.subckt bbpd VDD VSS REF DDIV EARLY

* ------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------

* REF and DDIV enter through identical inverters to load both nets alike.
Nrp1 ref_n  REF   VDD VDD pmos_rvt nfin=2   ; 2 fins: same gate load as Ndp1
Nrn1 ref_n  REF   VSS VSS nmos_rvt nfin=2
Nrp2 clock  ref_n VDD VDD pmos_rvt nfin=4   ; 4 fins: tail and four precharge gates
Nrn2 clock  ref_n VSS VSS nmos_rvt nfin=4

Ndp1 delay_1 DDIV    VDD VDD pmos_rvt nfin=2   ; 2 fins: same gate load as Nrp1
Ndn1 delay_1 DDIV    VSS VSS nmos_rvt nfin=2

* Two more stages delay the data by the sense amplifier aperture, which
* would otherwise put the threshold 13 ps on the late side of REF.
Ndp3 delay_2 delay_1 VDD VDD pmos_rvt nfin=1   ; 1 fin: slow stage, most of the delay
Ndn3 delay_2 delay_1 VSS VSS nmos_rvt nfin=1
Ndp4 data_n  delay_2 VDD VDD pmos_rvt nfin=2   ; 2 fins: input gate and Ndp2
Ndn4 data_n  delay_2 VSS VSS nmos_rvt nfin=2
Ndp2 data    data_n  VDD VDD pmos_rvt nfin=4   ; 4 fins: as Nrp2
Ndn2 data    data_n  VSS VSS nmos_rvt nfin=4

* ------------------------------------------------------------------
* Sense amplifier
* ------------------------------------------------------------------

Ntail tail clock VSS VSS nmos_rvt nfin=4   ; 4 fins: matches the sense pair

* sense pair
* DDIV still low at the REF edge sets EARLY, so EARLY high means REF came first.
Nin_p fall_p data_n tail VSS nmos_lvt nfin=4 delvtrand={mismatch*agauss(0, avt/sqrt(4), 1)}   ; 4 fins: 12.5 mV sigma
Nin_n fall_n data   tail VSS nmos_lvt nfin=4 delvtrand={mismatch*agauss(0, avt/sqrt(4), 1)}   ; 4 fins: 12.5 mV sigma

* regenerative pairs
Nlat_p set_n   reset_n fall_p VSS nmos_rvt nfin=2 delvtrand={mismatch*agauss(0, avt/sqrt(2), 1)}   ; 2 fins: half the sense pair
Nlat_n reset_n set_n   fall_n VSS nmos_rvt nfin=2 delvtrand={mismatch*agauss(0, avt/sqrt(2), 1)}
Nhold_p set_n  reset_n VDD    VDD pmos_rvt nfin=2 delvtrand={mismatch*agauss(0, avt/sqrt(2), 1)}   ; 2 fins: holds the decision
Nhold_n reset_n set_n  VDD    VDD pmos_rvt nfin=2 delvtrand={mismatch*agauss(0, avt/sqrt(2), 1)}

* Late tail paths
* Near the threshold the data swap turns off the input device of the side
* that had begun to fall, and its sense node then stays part-way down,
* held by off devices, for the rest of REF high. Both fall nodes are tied
* to the tail a little after REF rises, so that the pair always
* regenerates to the rails.
Nlp1 clock_n clock   VDD VDD pmos_rvt nfin=1   ; 1 fin: delay stage
Nln1 clock_n clock   VSS VSS nmos_rvt nfin=1
Nlp2 late    clock_n VDD VDD pmos_rvt nfin=1   ; 1 fin: delay stage
Nln2 late    clock_n VSS VSS nmos_rvt nfin=1
Nlate_p fall_p late tail VSS nmos_rvt nfin=1   ; 1 fin: weak, finishes a slow decision
Nlate_n fall_n late tail VSS nmos_rvt nfin=1

* precharge while REF is low
Npre1 set_n   clock VDD VDD pmos_rvt nfin=1   ; 1 fin: resets within REF low
Npre2 reset_n clock VDD VDD pmos_rvt nfin=1
Npre3 fall_p  clock VDD VDD pmos_rvt nfin=1
Npre4 fall_n  clock VDD VDD pmos_rvt nfin=1

* ------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------

* Inverters give the sense nodes a load that does not depend on the latch
* state. Driving the latch gates directly left 1 ps of hysteresis.
Nsp0 set       set_n     VDD VDD pmos_rvt nfin=1   ; 1 fin: light load on the sense nodes
Nsn0 set       set_n     VSS VSS nmos_rvt nfin=1
Nqp0 reset     reset_n   VDD VDD pmos_rvt nfin=1
Nqn0 reset     reset_n   VSS VSS nmos_rvt nfin=1

* set and reset pull-downs
Nset   early_int_n set   VSS VSS nmos_rvt nfin=2   ; 2 fins: overrides the long keeper
Nreset early_int   reset VSS VSS nmos_rvt nfin=2

* keeper
Nkp1 early_int   early_int_n VDD VDD pmos_rvt nfin=1 l=42n   ; long: loses to Nreset
Nkn1 early_int   early_int_n VSS VSS nmos_rvt nfin=1
Nkp2 early_int_n early_int   VDD VDD pmos_rvt nfin=1 l=42n   ; long: loses to Nset
Nkn2 early_int_n early_int   VSS VSS nmos_rvt nfin=1

* The keeper has two stable states and a third, unstable one that Newton
* reaches from a symmetric start. Nrest pulls towards EARLY low while REF
* is low, so the operating point lands in that state. It is off while REF
* is high and never meets a decision. While EARLY is high and REF is low
* it draws a crowbar current through Nkn2, which holds the state.
Nrest early_int_n clock VDD VDD pmos_sram nfin=1 l=42n   ; sram and long: weakest single device

Nop  EARLY early_int_n VDD VDD pmos_rvt nfin=2   ; 2 fins: flop input and wire
Non  EARLY early_int_n VSS VSS nmos_rvt nfin=2

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------

Cw_ref_n       ref_n       VSS {cwire}
Cw_clock       clock       VSS {cwire}
Cw_delay_1     delay_1     VSS {cwire}
Cw_delay_2     delay_2     VSS {cwire}
Cw_data_n      data_n      VSS {cwire}
Cw_data        data        VSS {cwire}
Cw_tail        tail        VSS {cwire}
Cw_clock_n     clock_n     VSS {cwire}
Cw_late        late        VSS {cwire}
Cw_fall_p      fall_p      VSS {cwire}
Cw_fall_n      fall_n      VSS {cwire}
Cw_set_n       set_n       VSS {cwire}
Cw_reset_n     reset_n     VSS {cwire}
Cw_set         set         VSS {cwire}
Cw_reset       reset       VSS {cwire}
Cw_early_int   early_int   VSS {cwire}
Cw_early_int_n early_int_n VSS {cwire}

.ends bbpd
