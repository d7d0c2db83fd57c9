* ------------------------------------------------------------------
* mmd.sp   multi-modulus divider, 16 to 31
* ------------------------------------------------------------------

.subckt mmd VDD VSS DIVIN P0 P1 P2 P3 RST DIV

* ---- input gate ----------------------------------------------------
* The chain counts the falling edges of DIVIN. The NOR holds every
* cell clock low in reset, which leaves the cell outputs undriven so
* that the clamps below can set them without a fight.
* 6 fins each in the series PMOS: clock0 drives twelve clock gates
Ngate_prst      gate_s  RST   VDD    VDD pmos_lvt nfin=6
Ngate_pin       clock0  DIVIN gate_s VDD pmos_lvt nfin=6
Ngate_nin       clock0  DIVIN VSS    VSS nmos_lvt nfin=3
Ngate_nrst      clock0  RST   VSS    VSS nmos_lvt nfin=1

* ---- cell chain ----------------------------------------------------
Xcell0 VDD VSS clock0 mode1 P0 clock1 mode0 tspc23
Xcell1 VDD VSS clock1 mode2 P1 clock2 mode1 tspc23
Xcell2 VDD VSS clock2 mode3 P2 clock3 mode2 tspc23
Xcell3 VDD VSS clock3 VDD   P3 clock4 mode3 tspc23

* ---- reset clamps --------------------------------------------------
* 1 fin rvt: no fight in reset, and little leakage on the dynamic nodes
Nclear_clock1   clock1  RST VSS VSS nmos_rvt nfin=1
Nclear_clock2   clock2  RST VSS VSS nmos_rvt nfin=1
Nclear_clock3   clock3  RST VSS VSS nmos_rvt nfin=1
Nclear_clock4   clock4  RST VSS VSS nmos_rvt nfin=1
Nclear_mode0    mode0   RST VSS VSS nmos_rvt nfin=1
Nclear_mode1    mode1   RST VSS VSS nmos_rvt nfin=1
Nclear_mode2    mode2   RST VSS VSS nmos_rvt nfin=1
Nclear_mode3    mode3   RST VSS VSS nmos_rvt nfin=1

Nrst_p          rst_b   RST VDD VDD pmos_rvt nfin=1
Nrst_n          rst_b   RST VSS VSS nmos_rvt nfin=1

* ---- first retiming flop, clock1 samples mode3 ----------------------
* mode3 settles three cell delays after clock1, well inside the two
* input periods to the next clock1 edge.
Nslow_pin       slow_s1 mode3   VDD     VDD pmos_lvt nfin=1
Nslow_pclock    slow_x  clock1  slow_s1 VDD pmos_lvt nfin=1
Nslow_nin       slow_x  mode3   VSS     VSS nmos_lvt nfin=1
Nslow_pre       slow_y  clock1  VDD     VDD pmos_lvt nfin=1
Nslow_eval      slow_y  slow_x  slow_s2 VSS nmos_lvt nfin=2
Nslow_foot      slow_s2 clock1  VSS     VSS nmos_lvt nfin=2
Nslow_pout      late_b  slow_y  VDD     VDD pmos_lvt nfin=1
Nslow_nclock    late_b  clock1  slow_s3 VSS nmos_lvt nfin=1
Nslow_nout      slow_s3 slow_y  VSS     VSS nmos_lvt nfin=1
Nslow_set       late_b  rst_b   VDD     VDD pmos_rvt nfin=1

Nlate_p         late    late_b  VDD     VDD pmos_lvt nfin=1
Nlate_n         late    late_b  VSS     VSS nmos_lvt nfin=1

* ---- second retiming flop, clock0 samples late ----------------------
* DIV rises one flop delay after clock0, so the chain delay and its
* jitter stay out of the DIV edge.
Nfast_pin       fast_s1 late    VDD     VDD pmos_lvt nfin=2
Nfast_pclock    fast_x  clock0  fast_s1 VDD pmos_lvt nfin=2
Nfast_nin       fast_x  late    VSS     VSS nmos_lvt nfin=1
Nfast_pre       fast_y  clock0  VDD     VDD pmos_lvt nfin=1
Nfast_eval      fast_y  fast_x  fast_s2 VSS nmos_lvt nfin=3
Nfast_foot      fast_s2 clock0  VSS     VSS nmos_lvt nfin=3
Nfast_pout      div_b   fast_y  VDD     VDD pmos_lvt nfin=1
Nfast_nclock    div_b   clock0  fast_s3 VSS nmos_lvt nfin=1
Nfast_nout      fast_s3 fast_y  VSS     VSS nmos_lvt nfin=1
Nfast_set       div_b   rst_b   VDD     VDD pmos_rvt nfin=1

* ---- output driver -------------------------------------------------
* Skewed low so that the dip div_b takes at each clock0 edge while it
* stays high never reaches DIV. 3 fins drive the DTC and logic inputs.
Ndiv_p          DIV     div_b   VDD     VDD pmos_lvt nfin=2
Ndiv_n          DIV     div_b   VSS     VSS nmos_lvt nfin=3

* ---- wire loads ----------------------------------------------------
Cw_gate_s   gate_s   VSS {cwire}
Cw_clock0   clock0   VSS {cwire}
Cw_clock1   clock1   VSS {cwire}
Cw_clock2   clock2   VSS {cwire}
Cw_clock3   clock3   VSS {cwire}
Cw_clock4   clock4   VSS {cwire}
Cw_mode0    mode0    VSS {cwire}
Cw_mode1    mode1    VSS {cwire}
Cw_mode2    mode2    VSS {cwire}
Cw_mode3    mode3    VSS {cwire}
Cw_rst_b    rst_b    VSS {cwire}
Cw_slow_s1  slow_s1  VSS {cwire}
Cw_slow_s2  slow_s2  VSS {cwire}
Cw_slow_s3  slow_s3  VSS {cwire}
Cw_slow_x   slow_x   VSS {cwire}
Cw_slow_y   slow_y   VSS {cwire}
Cw_late_b   late_b   VSS {cwire}
Cw_late     late     VSS {cwire}
Cw_fast_s1  fast_s1  VSS {cwire}
Cw_fast_s2  fast_s2  VSS {cwire}
Cw_fast_s3  fast_s3  VSS {cwire}
Cw_fast_x   fast_x   VSS {cwire}
Cw_fast_y   fast_y   VSS {cwire}
Cw_div_b    div_b    VSS {cwire}

.ends mmd
