DTC delay span and linearity
* ------------------------------------------------------------------
* dtc.sp   DTC span, LSB and linearity testbench
* ------------------------------------------------------------------

.param code   = 0
.param enable = 1
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2)   - 2*floor(code/4)}
.param b2 = {floor(code/4)   - 2*floor(code/8)}
.param b3 = {floor(code/8)   - 2*floor(code/16)}
.param b4 = {floor(code/16)  - 2*floor(code/32)}
.param b5 = {floor(code/32)  - 2*floor(code/64)}
.param b6 = {floor(code/64)  - 2*floor(code/128)}
.param b7 = {floor(code/128) - 2*floor(code/256)}

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd   vdd 0       {vdd}
vmeas vdd vdd_dtc 0

* ------------------------------------------------------------------
* Divider stand-in
* ------------------------------------------------------------------
vdiv    div_src 0 pulse(0 {vdd} 0.2n 20p 20p 1.5n 4n)
xdivbuf 0 vdd div_src div BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Code and enable lines
* ------------------------------------------------------------------
vd0 d0_src 0 {vdd*b0}
vd1 d1_src 0 {vdd*b1}
vd2 d2_src 0 {vdd*b2}
vd3 d3_src 0 {vdd*b3}
vd4 d4_src 0 {vdd*b4}
vd5 d5_src 0 {vdd*b5}
vd6 d6_src 0 {vdd*b6}
vd7 d7_src 0 {vdd*b7}
ven en_src 0 {vdd*enable}
xd0buf 0 vdd d0_src d0 BUFx2_ASAP7_75t_R
xd1buf 0 vdd d1_src d1 BUFx2_ASAP7_75t_R
xd2buf 0 vdd d2_src d2 BUFx2_ASAP7_75t_R
xd3buf 0 vdd d3_src d3 BUFx2_ASAP7_75t_R
xd4buf 0 vdd d4_src d4 BUFx2_ASAP7_75t_R
xd5buf 0 vdd d5_src d5 BUFx2_ASAP7_75t_R
xd6buf 0 vdd d6_src d6 BUFx2_ASAP7_75t_R
xd7buf 0 vdd d7_src d7 BUFx2_ASAP7_75t_R
xenbuf 0 vdd en_src en BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------
xdtc vdd_dtc 0 div d0 d1 d2 d3 d4 d5 d6 d7 en ddiv dtc

* PFD and BBPD inputs, each stood in for by one INVx1 input
xpfd  0 vdd ddiv pfd_in  INVx1_ASAP7_75t_R
xbbpd 0 vdd ddiv bbpd_in INVx1_ASAP7_75t_R

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_div_src div_src 0 {cwire}
Cw_div     div     0 {cwire}
Cw_d0_src  d0_src  0 {cwire}
Cw_d1_src  d1_src  0 {cwire}
Cw_d2_src  d2_src  0 {cwire}
Cw_d3_src  d3_src  0 {cwire}
Cw_d4_src  d4_src  0 {cwire}
Cw_d5_src  d5_src  0 {cwire}
Cw_d6_src  d6_src  0 {cwire}
Cw_d7_src  d7_src  0 {cwire}
Cw_en_src  en_src  0 {cwire}
Cw_d0      d0      0 {cwire}
Cw_d1      d1      0 {cwire}
Cw_d2      d2      0 {cwire}
Cw_d3      d3      0 {cwire}
Cw_d4      d4      0 {cwire}
Cw_d5      d5      0 {cwire}
Cw_d6      d6      0 {cwire}
Cw_d7      d7      0 {cwire}
Cw_en      en      0 {cwire}
Cw_ddiv    ddiv    0 {cwire}
Cw_pfd_in  pfd_in  0 {cwire}
Cw_bbpd_in bbpd_in 0 {cwire}

* Idle state before a DIV edge
.nodeset v(xdtc.start)={vdd} v(xdtc.stack)=0 v(xdtc.ramp)=0 v(xdtc.sharp)={vdd} v(xdtc.gated)=0
.nodeset v(div)=0 v(ddiv)=0 v(pfd_in)={vdd} v(bbpd_in)={vdd}

* Gmin stepping left code lines up to 265 mV off their levels (D7 at 1.0 V
* at ff_0v735_m40c), so the operating point goes to source stepping
* instead, with the code lines started at their levels.
.option gminsteps=0
.nodeset v(d0)={vdd*b0} v(d1)={vdd*b1} v(d2)={vdd*b2} v(d3)={vdd*b3}
.nodeset v(d4)={vdd*b4} v(d5)={vdd*b5} v(d6)={vdd*b6} v(d7)={vdd*b7}

* The operating point fails at some codes from the all-zero start, because
* several idle nodes are set by leakage alone. A 1 Gohm shunt on every node
* fixes it. It moves delays by under 0.1 ps, but the standby figure
* includes the shunt current of the nodes that sit at VDD.
.option method=trap abstol=1e-11 rshunt=1e9

.control
set num_threads=1
set failed = 0
set dnl_max = 0

* ------------------------------------------------------------------
* Static codes
* ------------------------------------------------------------------
* Each code is run from its operating point, which is the settled state
* before a DIV edge, so the first edge gives the static delay. The codes
* are those on both sides of every carry into a single bit, in rising
* order. A run stops 240 ps after the delay of the code before and runs
* again to 1.2 ns when DDIV has not risen by then. The model bench's
* parameter step measures every code.
set codes = ( 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255 )
let code_count = 16
let code_index = vector(code_count)
let index = 0
foreach c $codes
  let code_index[index] = $c
  let index = index + 1
end
set delays = ( )
let stop = 1.2n
foreach c $codes
  alterparam code = $c
  reset
  tran 1p $&stop 0 2p
  let half = v(vdd)[0]/2
  if vecmax(v(ddiv)) < half
    tran 1p 1.2n 0 2p
    let half = v(vdd)[0]/2
  end
  let tdel = -1
  meas tran tdel trig v(div) val=$&half rise=1 targ v(ddiv) val=$&half rise=1
  if tdel <= 0
    echo measurement failed at code $c
    set failed = 1
  end

  * Code lines at their levels in the operating point
  let line_error = abs(v(d0)[0] - v(d0_src)[0]) + abs(v(d1)[0] - v(d1_src)[0]) + abs(v(d2)[0] - v(d2_src)[0])
  let line_error = line_error + abs(v(d3)[0] - v(d3_src)[0]) + abs(v(d4)[0] - v(d4_src)[0])
  let line_error = line_error + abs(v(d5)[0] - v(d5_src)[0]) + abs(v(d6)[0] - v(d6_src)[0])
  let line_error = line_error + abs(v(d7)[0] - v(d7_src)[0])
  if line_error > 5m
    echo measurement failed at code $c: code lines $&line_error V off their levels
    set failed = 1
  end
  echo code $c delay $&tdel
  let tdel_ps = tdel*1e12
  set delays = ( $delays $&tdel_ps )
  let stop = tdel + 0.24n
end

* Delays (ps) of the codes in one vector
let delay_ps = vector(code_count)
let index = 0
foreach d $delays
  let delay_ps[index] = $d
  let index = index + 1
end
if index <> code_count
  echo measurement failed: $&index delays for $&code_count codes
  set failed = 1
end
let first = delay_ps[0]
let last = delay_ps[code_count - 1]
set delay0 = $&first
set delay255 = $&last

* DNL at each carry, against the end-point LSB
let lsb = (last - first)/255
let dnl_max = 0
let index = 1
while index < code_count
  if code_index[index] - code_index[index - 1] = 1
    let dnl = abs((delay_ps[index] - delay_ps[index - 1])/lsb - 1)
    if dnl > dnl_max
      let dnl_max = dnl
    end
  end
  let index = index + 1
end
set dnl_max = $&dnl_max

* ------------------------------------------------------------------
* Power at full scale
* ------------------------------------------------------------------
alterparam code = 255
reset
tran 1p 5.4n 0 1p
let current = -1
let tdel2 = -1
meas tran current avg i(vmeas) from=0.1n to=4.1n
let half = v(vdd)[0]/2
meas tran tdel2 trig v(div) val=$&half rise=2 targ v(ddiv) val=$&half rise=2
if current <= 0
  echo measurement failed for the supply current
  set failed = 1
end
if tdel2 <= 0
  echo measurement failed on the second edge
  set failed = 1
end
let power = current*v(vdd)[0]*1e6
let repeat = tdel2*1e12 - $delay255
set power_uw = $&power
set repeat_ps = $&repeat

* ------------------------------------------------------------------
* Standby
* ------------------------------------------------------------------
alterparam enable = 0
reset
tran 1p 5.4n 0 1p
let ddiv_max = -1
let leak = -1
meas tran ddiv_max max v(ddiv) from=0.1n to=5.4n
meas tran leak avg i(vmeas) from=0.1n to=4.1n
if ddiv_max < 0
  echo measurement failed in standby
  set failed = 1
end
let standby_mv = ddiv_max*1e3
let standby_nw = leak*v(vdd)[0]*1e9

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
if $failed = 0
  let range = $delay255 - $delay0
  let lsb_ps = range/255
  let delay0_ps = $delay0
  echo range_ps = $&range
  echo lsb_ps = $&lsb_ps
  echo delay0_ps = $&delay0_ps
  echo dnl_max_lsb = $dnl_max
  echo second_edge_shift_ps = $repeat_ps
  echo power_uw = $power_uw
  echo standby_ddiv_max_mv = $&standby_mv
  echo standby_nw = $&standby_nw
end
* CPU seconds of this run. rusage prints no CPU time in batch mode, so the
* process table is read. ngspice expands $$ to its own process id only
* when a character follows it, hence /proc/$$/.
shell basename /proc/$$/ | xargs ps --no-headers -o times -p | xargs printf "cpu_s \\075 %s\\n"
.endc
.end
