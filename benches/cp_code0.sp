Charge pump operating point at every code of both ranges with the PFD and loop filter
* ------------------------------------------------------------------
* cp_code0.sp   PFD, pump and filter solved at every code
* ------------------------------------------------------------------

.param delay  = 20p
.param period = 4n
.param start  = 1n
.param enable = 1
.param code   = 0

.param c0 = {code - 2*floor(code/2)}
.param c1 = {floor(code/2) - 2*floor(code/4)}
.param c2 = {floor(code/4) - 2*floor(code/8)}
.param c3 = {floor(code/8) - 2*floor(code/16)}
.param lowbit = {floor(code/16) - 2*floor(code/32)}

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd   vdd 0        {vdd}
vpump vdd vdd_pump 0
vpfd  vdd vdd_pfd  0

* ------------------------------------------------------------------
* Reference and divider edges
* ------------------------------------------------------------------
* DDIV trails REF by delay, so a positive delay pumps VCTRL up.
vref ref_src 0 pulse(0 {vdd} {start}       20p 20p 1.98n {period})
vdiv div_src 0 pulse(0 {vdd} {start+delay} 20p 20p 1.98n {period})
* Both come through resistors, not kit buffers. With the buffers the
* operating point failed at single codes at tt, with NaN at the buffers'
* inner nodes, and the failing code moved with every change to the pump.
Rref ref_src ref  {1000*rfactor}
Rdiv div_src ddiv {1000*rfactor}

* ------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------
* Trim 64, whose lines of equal value share one buffer, and the code
* under test, each bit through its own buffer. Codes 16 to 31 are codes
* 0 to 15 with LOW high. EN is high.
vhi hi_src 0 {vdd}
vlo lo_src 0 0
vc0 c0_src 0 {vdd*c0}
vc1 c1_src 0 {vdd*c1}
vc2 c2_src 0 {vdd*c2}
vc3 c3_src 0 {vdd*c3}
vlow low_src 0 {vdd*lowbit}
ven en_src 0 pwl(0 {vdd} {start/2} {vdd} {start/2+20p} {vdd*enable})
xhibuf 0 vdd hi_src hi BUFx2_ASAP7_75t_R
xlobuf 0 vdd lo_src lo BUFx2_ASAP7_75t_R
xc0buf 0 vdd c0_src c0 BUFx2_ASAP7_75t_R
xc1buf 0 vdd c1_src c1 BUFx2_ASAP7_75t_R
xc2buf 0 vdd c2_src c2 BUFx2_ASAP7_75t_R
xc3buf 0 vdd c3_src c3 BUFx2_ASAP7_75t_R
xlowbuf 0 vdd low_src low BUFx2_ASAP7_75t_R
xenbuf 0 vdd en_src en BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------
xpfd  vdd_pfd  0 ref ddiv up upb dn dnb pfd
xbias vdd_pump 0 en iref bias
xcp   vdd_pump 0 up upb dn dnb iref c0 c1 c2 c3 low lo lo lo lo lo lo hi en en vctrl cp
xlpf  vctrl vc1 0 lpf

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_ref_src ref_src 0 {cwire}
Cw_div_src div_src 0 {cwire}
Cw_hi_src  hi_src  0 {cwire}
Cw_lo_src  lo_src  0 {cwire}
Cw_en_src  en_src  0 {cwire}
Cw_c0_src  c0_src  0 {cwire}
Cw_c1_src  c1_src  0 {cwire}
Cw_c2_src  c2_src  0 {cwire}
Cw_c3_src  c3_src  0 {cwire}
Cw_low_src low_src 0 {cwire}
Cw_c0      c0      0 {cwire}
Cw_c1      c1      0 {cwire}
Cw_c2      c2      0 {cwire}
Cw_c3      c3      0 {cwire}
Cw_low     low     0 {cwire}
Cw_ref     ref     0 {cwire}
Cw_ddiv    ddiv    0 {cwire}
Cw_hi      hi      0 {cwire}
Cw_lo      lo      0 {cwire}
Cw_en      en      0 {cwire}
Cw_up      up      0 {cwire}
Cw_upb     upb     0 {cwire}
Cw_dn      dn      0 {cwire}
Cw_dnb     dnb     0 {cwire}
Cw_iref    iref    0 {cwire}
Cw_vctrl   vctrl   0 {cwire}
Cw_vc1     vc1     0 {cwire}

* ------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------
* The reset loop of the PFD has an unstable DC solution, so the
* operating point starts from the idle state. Every PFD node is set,
* because with three of them the solution failed at single pump codes
* with singular matrix warnings at the reset node.
.nodeset v(xpfd.up_n)={vdd} v(xpfd.dn_n)={vdd} v(xpfd.rst)=0
+ v(xpfd.up_arm)={vdd} v(xpfd.dn_arm)={vdd} v(xpfd.up_arm_n)=0 v(xpfd.dn_arm_n)=0
+ v(xpfd.up_int)=0 v(xpfd.dn_int)=0 v(xpfd.rst_n)={vdd} v(xpfd.rst_d1)=0 v(xpfd.rst_d2)={vdd}
+ v(xpfd.up_pass)={vdd} v(xpfd.dn_pass)={vdd} v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}

* The filter starts from C1. An .ic on VCTRL as well makes the
* transient operating point fail, and R1 brings VCTRL along anyway.
.ic v(vc1)=0.35

* ------------------------------------------------------------------
* Options
* ------------------------------------------------------------------
* At the default 1 pA current tolerance Newton never settles the
* leakage-held nodes of the kit buffers and the step falls below 1 fs.
* 10 pA is far below the 100 nA mean pump current measured here. A
* looser vntol breaks the PFD operating point and is left at default.
.option method=trap abstol=1e-11

.control
set num_threads=1
let code    = 0
let code_ok = vector(32)*0

* ------------------------------------------------------------------
* Operating point at every code of both ranges
* ------------------------------------------------------------------
* Each code is solved as a loop deck starts, with C1 at its initial
* condition and the options of the loop decks. Plots are cleared first,
* so that a failed solution leaves no vector of an earlier code behind.
while code < 32
  alterparam code = $&code
  reset
  destroy all
  option abstol=1e-11 vntol=1e-5 rshunt=1e9
  tran 1p 1p 0 1p
  let vbn_op   = -1
  let vctrl_op = -1
  let vbn_op   = v(xcp.vbn)[0]
  let vctrl_op = v(vctrl)[0]
  if (vbn_op gt 0.1) and (vbn_op lt 0.6) and (abs(vctrl_op - 0.35) lt 0.01)
    let code_ok[code] = 1
  else
    echo error: no operating point at code $&code
  end
  let code = code + 1
end

let code0_ok = code_ok[0]*code_ok[16]
let op_codes = mean(code_ok)*length(code_ok)
echo code0_ok = $&code0_ok
echo op_codes = $&op_codes
* CPU seconds of this run. rusage prints no CPU time in batch mode, so the
* process table is read. ngspice expands $$ to its own process id only
* when a character follows it, hence /proc/$$/.
shell basename /proc/$$/ | xargs ps --no-headers -o times -p | xargs printf "cpu_s \\075 %s\\n"
.endc

.end
