Charge pump switching with the PFD and loop filter
* ------------------------------------------------------------------
* cp_switch.sp   PFD, pump and filter at a fixed phase offset
* ------------------------------------------------------------------

.param delay  = 20p
.param period = 4n
.param start  = 1n
.param enable = 1
.param code   = 7

.param c0 = {code - 2*floor(code/2)}
.param c1 = {floor(code/2) - 2*floor(code/4)}
.param c2 = {floor(code/4) - 2*floor(code/8)}
.param c3 = {floor(code/8) - 2*floor(code/16)}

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
xrefbuf 0 vdd ref_src ref  BUFx2_ASAP7_75t_R
xdivbuf 0 vdd div_src ddiv BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------
* Trim 64 and code 7 of the high range. Lines of equal value share one
* buffer, and each code bit has its own. EN has its own and falls after
* the operating point when the run parks the pump, because the standby
* operating point of this deck failed with the earlier pump.
vhi hi_src 0 {vdd}
vlo lo_src 0 0
vc0 c0_src 0 {vdd*c0}
vc1 c1_src 0 {vdd*c1}
vc2 c2_src 0 {vdd*c2}
vc3 c3_src 0 {vdd*c3}
ven en_src 0 pwl(0 {vdd} {start/2} {vdd} {start/2+20p} {vdd*enable})
xhibuf 0 vdd hi_src hi BUFx2_ASAP7_75t_R
xlobuf 0 vdd lo_src lo BUFx2_ASAP7_75t_R
xc0buf 0 vdd c0_src c0 BUFx2_ASAP7_75t_R
xc1buf 0 vdd c1_src c1 BUFx2_ASAP7_75t_R
xc2buf 0 vdd c2_src c2 BUFx2_ASAP7_75t_R
xc3buf 0 vdd c3_src c3 BUFx2_ASAP7_75t_R
xenbuf 0 vdd en_src en BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------
xpfd  vdd_pfd  0 ref ddiv up upb dn dnb pfd
xbias vdd_pump 0 en iref bias
xcp   vdd_pump 0 up upb dn dnb iref c0 c1 c2 c3 lo lo lo lo lo lo lo hi en en vctrl cp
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
Cw_c0      c0      0 {cwire}
Cw_c1      c1      0 {cwire}
Cw_c2      c2      0 {cwire}
Cw_c3      c3      0 {cwire}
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

let slope_at     = vector(3)
let charge_at    = vector(3)
let delay_at     = vector(3)
let enable_at    = vector(3)
let delay_at[0]  = 20e-12
let delay_at[1]  = 0
let delay_at[2]  = 20e-12
let enable_at[0] = 1
let enable_at[1] = 1
let enable_at[2] = 0
let power   = 0
let ripple  = 0
let failed  = 0
let run     = 0


* ------------------------------------------------------------------
* Runs at two phase offsets and in standby
* ------------------------------------------------------------------
* VCTRL and VC1 are sampled 0.2 ns before a REF edge, clear of the pump
* pulse, from cycle 5 to cycle 39. Cycles 0 to 4 let the bias and OTA
* settle. The third run parks the pump and bias while the PFD still
* pulses at 20 ps.
while run < 3
  let d = delay_at[run]
  let e = enable_at[run]
  alterparam delay  = $&d
  alterparam enable = $&e
  reset
  tran 1p 161n 0 1p
  let cycles  = 39 - 5
  let t_first = 5*4e-9 + 0.8e-9
  let t_last  = 39*4e-9 + 0.8e-9
  let v_first   = -1
  let v_last    = -1
  let vc1_first = -1
  let vc1_last  = -1
  meas tran v_first   find v(vctrl) at=$&t_first
  meas tran v_last    find v(vctrl) at=$&t_last
  meas tran vc1_first find v(vc1)   at=$&t_first
  meas tran vc1_last  find v(vc1)   at=$&t_last
  if (v_first lt 0) or (v_last lt 0) or (vc1_first lt 0) or (vc1_last lt 0)
    let failed = 1
  end
  let slope_at[run] = (v_last - v_first)/(t_last - t_first)

  * filter charge per cycle
  let cap_c1 = @c.xlpf.c1[capacitance]
  let cap_c2 = @c.xlpf.c2[capacitance]
  let charge_at[run] = (cap_c1*(vc1_last - vc1_first) + cap_c2*(v_last - v_first))/cycles

  if run eq 0
    let i_pump = -1
    let i_pfd  = -1
    let v_max  = -1
    let v_min  = -1
    meas tran i_pump avg i(vpump)  from=$&t_first to=$&t_last
    meas tran i_pfd  avg i(vpfd)   from=$&t_first to=$&t_last
    meas tran v_max  max v(vctrl)  from=$&t_last  to=160.8n
    meas tran v_min  min v(vctrl)  from=$&t_last  to=160.8n
    if (i_pump le 0) or (i_pfd le 0) or (v_min lt 0)
      let failed = 1
    end
    let power  = v(vdd)[0]*(i_pump + i_pfd)
    let ripple = v_max - v_min
  end
  let run = run + 1
end

if failed eq 1
  echo error: a measurement failed
  quit 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* The lock point is where the straight line through the two slopes
* crosses zero.
let vctrl_slope_mv_per_us = slope_at[0]*1e-3
let lock_offset_ps        = 1e12*(delay_at[1] - slope_at[1]*(delay_at[0] - delay_at[1])/(slope_at[0] - slope_at[1]))
let ripple_mv             = ripple*1e3
let power_uw              = power*1e6
let slope_zero_mv_per_us  = slope_at[1]*1e-3
let charge_pulse_fc       = charge_at[1]*1e15
let standby_charge_fc     = charge_at[2]*1e15
echo vctrl_slope_mv_per_us = $&vctrl_slope_mv_per_us
echo slope_zero_mv_per_us = $&slope_zero_mv_per_us
echo lock_offset_ps = $&lock_offset_ps
echo ripple_mv = $&ripple_mv
echo power_uw = $&power_uw
echo charge_pulse_fc = $&charge_pulse_fc
echo standby_charge_fc = $&standby_charge_fc
* CPU seconds of this run. rusage prints no CPU time in batch mode, so the
* process table is read. ngspice expands $$ to its own process id only
* when a character follows it, hence /proc/$$/.
shell basename /proc/$$/ | xargs ps --no-headers -o times -p | xargs printf "cpu_s \\075 %s\\n"
.endc

.end
