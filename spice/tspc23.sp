* ------------------------------------------------------------------
* tspc23.sp   TSPC divide-by-2/3 cell
* ------------------------------------------------------------------

.subckt tspc23 VDD VSS CKIN MODIN P CKOUT MODOUT

* ---- toggle flop, CKOUT = not(CKOUT or MODOUT.P) ------------------
* AOI21 input stage. The clock device sits next to toggle_x, since
* with it at the supply end the stack nodes share their charge onto
* toggle_x when CKOUT falls and the cell divides by 1.
* Three PMOS in series, so 3 fins to settle within half a period at 6 GHz.
Ntoggle_pmode   toggle_s1 MODOUT VDD       VDD pmos_lvt nfin=3
Ntoggle_pp      toggle_s1 P      VDD       VDD pmos_lvt nfin=3
Ntoggle_pq      toggle_s2 CKOUT  toggle_s1 VDD pmos_lvt nfin=3
Ntoggle_pclock  toggle_x  CKIN   toggle_s2 VDD pmos_lvt nfin=3
Ntoggle_nq      toggle_x  CKOUT  VSS       VSS nmos_lvt nfin=2
* P sits next to toggle_x, because toggle_s3 can hold charge that
* MODOUT would otherwise dump onto the low toggle_x after the edge.
Ntoggle_np      toggle_x  P      toggle_s3 VSS nmos_lvt nfin=2
Ntoggle_nmode   toggle_s3 MODOUT VSS       VSS nmos_lvt nfin=2

* precharge stage, 2 fins: discharges before the output stage moves
Ntoggle_pre     toggle_y  CKIN     VDD       VDD pmos_lvt nfin=2
Ntoggle_eval    toggle_y  toggle_x toggle_s4 VSS nmos_lvt nfin=2
Ntoggle_foot    toggle_s4 CKIN     VSS       VSS nmos_lvt nfin=2

* output stage, 3 fins: drives the clock gates of the next cell
Ntoggle_pout    CKOUT     toggle_y VDD       VDD pmos_lvt nfin=3
Ntoggle_nclock  CKOUT     CKIN     toggle_s5 VSS nmos_lvt nfin=3
Ntoggle_nout    toggle_s5 toggle_y VSS       VSS nmos_lvt nfin=3

* ---- mode flop, MODOUT = CKOUT.MODIN -------------------------------
* NOR of the complements, so the output node itself is MODOUT and
* the divider can clear it from outside while the clock is low.
Ncomplement_p   clock_b   CKOUT  VDD VDD pmos_lvt nfin=1
Ncomplement_n   clock_b   CKOUT  VSS VSS nmos_lvt nfin=1
Nmodin_p        modin_b   MODIN  VDD VDD pmos_lvt nfin=1
Nmodin_n        modin_b   MODIN  VSS VSS nmos_lvt nfin=1

* NOR input stage, 2 fins: a full input period to settle
Nmode_pin       mode_s1   modin_b VDD     VDD pmos_lvt nfin=2
Nmode_pq        mode_s2   clock_b mode_s1 VDD pmos_lvt nfin=2
Nmode_pclock    mode_x    CKIN    mode_s2 VDD pmos_lvt nfin=2
Nmode_nq        mode_x    clock_b VSS     VSS nmos_lvt nfin=1
Nmode_nin       mode_x    modin_b VSS     VSS nmos_lvt nfin=1

* minimum size, the mode path has a full input period
Nmode_pre       mode_y    CKIN    VDD     VDD pmos_lvt nfin=1
Nmode_eval      mode_y    mode_x  mode_s3 VSS nmos_lvt nfin=1
Nmode_foot      mode_s3   CKIN    VSS     VSS nmos_lvt nfin=1

* 2 fins: MODOUT feeds this cell's AOI and the previous cell's inverter
Nmode_pout      MODOUT    mode_y  VDD     VDD pmos_lvt nfin=2
Nmode_nclock    MODOUT    CKIN    mode_s4 VSS nmos_lvt nfin=2
Nmode_nout      mode_s4   mode_y  VSS     VSS nmos_lvt nfin=2

* ---- wire loads ----------------------------------------------------
Cw_toggle_s1  toggle_s1  VSS {cwire}
Cw_toggle_s2  toggle_s2  VSS {cwire}
Cw_toggle_s3  toggle_s3  VSS {cwire}
Cw_toggle_s4  toggle_s4  VSS {cwire}
Cw_toggle_s5  toggle_s5  VSS {cwire}
Cw_toggle_x   toggle_x   VSS {cwire}
Cw_toggle_y   toggle_y   VSS {cwire}
Cw_clock_b    clock_b    VSS {cwire}
Cw_modin_b    modin_b    VSS {cwire}
Cw_mode_s1    mode_s1    VSS {cwire}
Cw_mode_s2    mode_s2    VSS {cwire}
Cw_mode_s3    mode_s3    VSS {cwire}
Cw_mode_s4    mode_s4    VSS {cwire}
Cw_mode_x     mode_x     VSS {cwire}
Cw_mode_y     mode_y     VSS {cwire}

.ends tspc23
