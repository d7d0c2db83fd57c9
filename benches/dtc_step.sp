DTC code steps against static delays
* ------------------------------------------------------------------
* dtc_step.sp   DTC delay after a code change
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Divider stand-in
* ------------------------------------------------------------------
* DIV runs at its shortest period (16 cycles at 4.8 GHz) and its
* shortest high time, 1 ns.
vdiv    div_src 0 pulse(0 {vdd} 0.2n 20p 20p 0.98n 3.3n)
xdivbuf 0 vdd div_src div BUFx2_ASAP7_75t_R
xclkinv 0 vdd div clk INVx1_ASAP7_75t_R

* ------------------------------------------------------------------
* Code register
* ------------------------------------------------------------------
* Rising DIV edges 1 to 10 see the codes 161 161 40 40 0 0 255 255 0 0.
* The data are inverted because the flops drive the code lines from QN.
vq0 q0_src 0 pwl(0 {0*vdd} 7.30n {0*vdd} 7.32n {1*vdd} 20.50n {1*vdd} 20.52n {0*vdd} 27.10n {0*vdd} 27.12n {1*vdd})
vq1 q1_src 0 pwl(0 {1*vdd} 20.50n {1*vdd} 20.52n {0*vdd} 27.10n {0*vdd} 27.12n {1*vdd})
vq2 q2_src 0 pwl(0 {1*vdd} 20.50n {1*vdd} 20.52n {0*vdd} 27.10n {0*vdd} 27.12n {1*vdd})
vq3 q3_src 0 pwl(0 {1*vdd} 7.30n {1*vdd} 7.32n {0*vdd} 13.90n {0*vdd} 13.92n {1*vdd} 20.50n {1*vdd} 20.52n {0*vdd} 27.10n {0*vdd} 27.12n {1*vdd})
vq4 q4_src 0 pwl(0 {1*vdd} 20.50n {1*vdd} 20.52n {0*vdd} 27.10n {0*vdd} 27.12n {1*vdd})
vq5 q5_src 0 pwl(0 {0*vdd} 13.90n {0*vdd} 13.92n {1*vdd} 20.50n {1*vdd} 20.52n {0*vdd} 27.10n {0*vdd} 27.12n {1*vdd})
vq6 q6_src 0 pwl(0 {1*vdd} 20.50n {1*vdd} 20.52n {0*vdd} 27.10n {0*vdd} 27.12n {1*vdd})
vq7 q7_src 0 pwl(0 {0*vdd} 7.30n {0*vdd} 7.32n {1*vdd} 20.50n {1*vdd} 20.52n {0*vdd} 27.10n {0*vdd} 27.12n {1*vdd})

xq0buf  0 vdd q0_src q0 BUFx2_ASAP7_75t_R
xq1buf  0 vdd q1_src q1 BUFx2_ASAP7_75t_R
xq2buf  0 vdd q2_src q2 BUFx2_ASAP7_75t_R
xq3buf  0 vdd q3_src q3 BUFx2_ASAP7_75t_R
xq4buf  0 vdd q4_src q4 BUFx2_ASAP7_75t_R
xq5buf  0 vdd q5_src q5 BUFx2_ASAP7_75t_R
xq6buf  0 vdd q6_src q6 BUFx2_ASAP7_75t_R
xq7buf  0 vdd q7_src q7 BUFx2_ASAP7_75t_R

xflop0  0 vdd clk q0 d0 DFFHQNx1_ASAP7_75t_R
xflop1  0 vdd clk q1 d1 DFFHQNx1_ASAP7_75t_R
xflop2  0 vdd clk q2 d2 DFFHQNx1_ASAP7_75t_R
xflop3  0 vdd clk q3 d3 DFFHQNx1_ASAP7_75t_R
xflop4  0 vdd clk q4 d4 DFFHQNx1_ASAP7_75t_R
xflop5  0 vdd clk q5 d5 DFFHQNx1_ASAP7_75t_R
xflop6  0 vdd clk q6 d6 DFFHQNx1_ASAP7_75t_R
xflop7  0 vdd clk q7 d7 DFFHQNx1_ASAP7_75t_R

ven    en_src 0 {vdd}
xenbuf 0 vdd en_src en BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------
xdtc vdd 0 div d0 d1 d2 d3 d4 d5 d6 d7 en ddiv dtc

* PFD and BBPD inputs, each stood in for by one INVx1 input
xpfd  0 vdd ddiv pfd_in  INVx1_ASAP7_75t_R
xbbpd 0 vdd ddiv bbpd_in INVx1_ASAP7_75t_R

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_div_src div_src 0 {cwire}
Cw_div     div     0 {cwire}
Cw_clk     clk     0 {cwire}
Cw_en_src  en_src  0 {cwire}
Cw_en      en      0 {cwire}
Cw_ddiv    ddiv    0 {cwire}
Cw_pfd_in  pfd_in  0 {cwire}
Cw_bbpd_in bbpd_in 0 {cwire}
Cw_q0_src q0_src 0 {cwire}
Cw_q0     q0     0 {cwire}
Cw_d0     d0     0 {cwire}
Cw_q1_src q1_src 0 {cwire}
Cw_q1     q1     0 {cwire}
Cw_d1     d1     0 {cwire}
Cw_q2_src q2_src 0 {cwire}
Cw_q2     q2     0 {cwire}
Cw_d2     d2     0 {cwire}
Cw_q3_src q3_src 0 {cwire}
Cw_q3     q3     0 {cwire}
Cw_d3     d3     0 {cwire}
Cw_q4_src q4_src 0 {cwire}
Cw_q4     q4     0 {cwire}
Cw_d4     d4     0 {cwire}
Cw_q5_src q5_src 0 {cwire}
Cw_q5     q5     0 {cwire}
Cw_d5     d5     0 {cwire}
Cw_q6_src q6_src 0 {cwire}
Cw_q6     q6     0 {cwire}
Cw_d6     d6     0 {cwire}
Cw_q7_src q7_src 0 {cwire}
Cw_q7     q7     0 {cwire}
Cw_d7     d7     0 {cwire}

* Idle state before a DIV edge
.nodeset v(xdtc.start)={vdd} v(xdtc.stack)=0 v(xdtc.ramp)=0 v(xdtc.sharp)={vdd} v(xdtc.gated)=0
.nodeset v(div)=0 v(ddiv)=0 v(pfd_in)={vdd} v(bbpd_in)={vdd}

* A 1 Gohm shunt on every node lets the operating point converge.
.option method=trap abstol=1e-11 rshunt=1e9

.control
set num_threads=1
set failed = 0

* The step stays at its limit through every edge, so the limit sets the
* run time. 2 ps is the limit of the loop decks through the same kit
* cells. The run stops 0.4 ns after the last DIV edge, almost twice the
* slowest code-0 delay (0.22 ns at ss_0v665_125c).
tran 1p 33.6n 0 2p
let half = v(vdd)[0]/2

* ------------------------------------------------------------------
* Delay of every edge
* ------------------------------------------------------------------
let delay = vector(11)
foreach edge 1 2 3 4 5 6 7 8 9 10
  let count = $edge + 1
  let tdel = -1
  meas tran tdel trig v(div) val=$&half rise=$&count targ v(ddiv) val=$&half rise=$&count
  if tdel <= 0
    echo measurement failed at edge $edge
    set failed = 1
  end
  let delay[$edge] = tdel
  echo edge $edge delay $&tdel
end

* ------------------------------------------------------------------
* Step errors
* ------------------------------------------------------------------
* The second edge at each code is the static delay.
let lsb = (delay[8] - delay[6])/255
let step_161_40  = abs(delay[3] - delay[4])/lsb
let step_40_0    = abs(delay[5] - delay[6])/lsb
let step_0_255   = abs(delay[7] - delay[8])/lsb
let step_255_0   = abs(delay[9] - delay[10])/lsb
let worst = step_161_40
if step_40_0 > worst
  let worst = step_40_0
end
if step_0_255 > worst
  let worst = step_0_255
end
if step_255_0 > worst
  let worst = step_255_0
end
let lsb_ps = lsb*1e12

if $failed = 0
  echo step_error_max_lsb = $&worst
  echo step_161_40_lsb = $&step_161_40
  echo step_0_255_lsb = $&step_0_255
  echo step_255_0_lsb = $&step_255_0
  echo step_lsb_ps = $&lsb_ps
end
* CPU seconds of this run. rusage prints no CPU time in batch mode, so the
* process table is read. ngspice expands $$ to its own process id only
* when a character follows it, hence /proc/$$/.
shell basename /proc/$$/ | xargs ps --no-headers -o times -p | xargs printf "cpu_s \\075 %s\\n"
.endc
.end
