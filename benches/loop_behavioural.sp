* --------------------------------------------------------------------
* loop_behavioural.sp   behavioural loop around the DIV-domain logic
* --------------------------------------------------------------------
* Not runnable as it stands: loop_behavioural.py fills the fields in at signs.

.include @HEADER@
.include @ROOT@/spice/lpf.sp

.param vdd=0.7 rfactor=1 cfactor=1 cwire=0.15f
.param fvco0=4.6g kv=2g vlock=0.35 icp=19u
.param dtc_offset=20p dtc_lsb=1.2p dtc_invert=@DTC_INVERT@
.param tref=4n ref_delay=@REF_DELAY@

vdd vdd 0 {vdd}

* --------------------------------------------------------------------
* Reference and reset
* --------------------------------------------------------------------
vref   ref_src 0 pulse(0 {vdd} {ref_delay} 10p 10p {tref/2-10p} {tref})
xbref  0 vdd ref_src ref BUFx2_ASAP7_75t_R
cw_ref ref 0 {cwire}
cl_ref ref 0 0.5f

vrst  rst 0 pwl(0 0 50p 0 60p {vdd})
arst  [rst] [rst_d] to_logic

* --------------------------------------------------------------------
* VCO
* --------------------------------------------------------------------
* The phase is held in cycles on a 1 nF capacitor, so v(ph) counts VCO
* periods and a rising edge falls on each whole number.
bph  0 ph i = 1n*(fvco0 + kv*(v(vctrl) - vlock))
cph  ph 0 1n
bvco vco 0 v = {vdd/2}*(1 + tanh(20*sin(2*pi*v(ph))))
avco [vco] [vco_d] to_logic

* --------------------------------------------------------------------
* Divider and DIV-domain logic
* --------------------------------------------------------------------
aprx [p3 p2 p1 p0] [p3_d p2_d p1_d p0_d] to_logic
adiv [vco_d rst_d p3_d p2_d p1_d p0_d] [div_d] divider
adac [div_d] [div] divider_out
cw_div div 0 {cwire}

alin   [div] [div_l] to_logic
alogic [div_l rst_d] [p3_l p2_l p1_l p0_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l] logic
aflop  [p3_l p2_l p1_l p0_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l]
+      [p3_q p2_q p1_q p0_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q] flop_out

* Kit buffers to the divider and DTC inputs
* Each buffer output carries its wire and 0.5 fF for the next stage's gate
* (one BUFx2 input), which also keeps the extracted cell from forcing
* sub-femtosecond steps on an unloaded node.
xbp3 0 vdd p3_q p3 BUFx2_ASAP7_75t_R
xbp2 0 vdd p2_q p2 BUFx2_ASAP7_75t_R
xbp1 0 vdd p1_q p1 BUFx2_ASAP7_75t_R
xbp0 0 vdd p0_q p0 BUFx2_ASAP7_75t_R
xbd7 0 vdd d7_q d7 BUFx2_ASAP7_75t_R
xbd6 0 vdd d6_q d6 BUFx2_ASAP7_75t_R
xbd5 0 vdd d5_q d5 BUFx2_ASAP7_75t_R
xbd4 0 vdd d4_q d4 BUFx2_ASAP7_75t_R
xbd3 0 vdd d3_q d3 BUFx2_ASAP7_75t_R
xbd2 0 vdd d2_q d2 BUFx2_ASAP7_75t_R
xbd1 0 vdd d1_q d1 BUFx2_ASAP7_75t_R
xbd0 0 vdd d0_q d0 BUFx2_ASAP7_75t_R
cw_p3 p3 0 {cwire+0.5f}
cw_p2 p2 0 {cwire+0.5f}
cw_p1 p1 0 {cwire+0.5f}
cw_p0 p0 0 {cwire+0.5f}
cw_d7 d7 0 {cwire+0.5f}
cw_d6 d6 0 {cwire+0.5f}
cw_d5 d5 0 {cwire+0.5f}
cw_d4 d4 0 {cwire+0.5f}
cw_d3 d3 0 {cwire+0.5f}
cw_d2 d2 0 {cwire+0.5f}
cw_d1 d1 0 {cwire+0.5f}
cw_d0 d0 0 {cwire+0.5f}

* --------------------------------------------------------------------
* DTC
* --------------------------------------------------------------------
* A 1 mV/ps ramp starts on the DIV rising edge and DDIV rises where it
* crosses (dtc_offset + code*dtc_lsb) in volts per nanosecond. dtc_invert = 1
* applies 255 - code, the residue correction of the wrong sign.
bcode code 0 v = (1 - 2*dtc_invert)*(128*u(v(d7) - {vdd/2}) + 64*u(v(d6) - {vdd/2})
+   + 32*u(v(d5) - {vdd/2}) + 16*u(v(d4) - {vdd/2}) + 8*u(v(d3) - {vdd/2})
+   + 4*u(v(d2) - {vdd/2}) + 2*u(v(d1) - {vdd/2}) + u(v(d0) - {vdd/2})) + 255*dtc_invert
bgate gate 0 v = 0.5*(1 + tanh((v(div) - {vdd/2})/10m))
bramp 0 ramp i = 1m*v(gate) - (1 - v(gate))*v(ramp)
cramp ramp 0 1p
bddiv ddiv 0 v = {vdd/2}*(1 + tanh((v(ramp) - 1g*(dtc_offset + v(code)*dtc_lsb))/1m))
cw_ddiv ddiv 0 {cwire}

* --------------------------------------------------------------------
* PFD and pump
* --------------------------------------------------------------------
apref  [ref]  [ref_d]  to_logic
apdiv  [ddiv] [ddiv_d] to_logic
ahigh  high pullup
aup    high ref_d  null reset up   null pfd_flop
adn    high ddiv_d null reset down null pfd_flop
areset [up down] reset pfd_reset
apump  [up down] [up_a down_a] pump_switch
bcp    0 vctrl i = icp*(v(up_a) - v(down_a))/{vdd}

* --------------------------------------------------------------------
* Filter
* --------------------------------------------------------------------
xlpf     vctrl vc1 0 lpf
cw_vctrl vctrl 0 {cwire}
cw_vc1   vc1   0 {cwire}

* --------------------------------------------------------------------
* Bridges and digital models
* --------------------------------------------------------------------
* Every delay is set here because XSPICE defaults to 1 ns.
.model to_logic    adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model flop_out    dac_bridge out_low=0 out_high=0.7 t_rise=@FLOP_RAMP@ t_fall=@FLOP_RAMP@
.model divider_out dac_bridge out_low=0 out_high=0.7 t_rise=15p t_fall=15p
.model pump_switch dac_bridge out_low=0 out_high=0.7 t_rise=5p t_fall=5p
.model pullup      d_pullup
.model pfd_flop    d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p
.model pfd_reset   d_and rise_delay=30p fall_delay=1p

* Each d_cosim instance needs its own irreversible number, because a shared
* one crashes ngspice when the first time step is taken. The divider carries
* 10 ps because a d_cosim delay below a few time steps can ask for a break
* point that has already passed.
.model logic   d_cosim simulation="ivlng" sim_args=["@LOGIC_VVP@"] delay=@LOGIC_DELAY@ irreversible=1
.model divider d_cosim simulation="@DIVIDER_SO@" delay=@DIVIDER_DELAY@ irreversible=2

* --------------------------------------------------------------------
* Run
* --------------------------------------------------------------------
.ic v(ph)=0.5 v(vctrl)={vlock} v(vc1)={vlock} v(ramp)=0

* Break points closer than 10 fs are merged. Without this the step fell to
* 1e-24 s on a REF edge once the loop was near lock.
.option method=trap minbreak=10f
.tran 1p 300n 0 1p uic

.control
set num_threads=1
run
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ref) v(ddiv) v(div) v(vco) v(vctrl)
.endc

.end
