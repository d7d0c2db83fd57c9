* pfd bench: reset pulse, gain, complement skew and frequency detection

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------

.param skew      = 0
.param ref_width = 1.98n
.param centre    = 1.5n

vdd  vdd     0   {vdd}
vpfd vdd     vdd_pfd 0

* REF leads DDIV by skew. Both edges pass a kit buffer, as from the logic.
vref ref_src 0 pulse(0 {vdd} {centre-skew/2} 20p 20p {ref_width} 4n)
vdiv div_src 0 pulse(0 {vdd} {centre+skew/2} 20p 20p 1.98n       4n)
Xbref 0 vdd ref_src ref  BUFx2_ASAP7_75t_R
Xbdiv 0 vdd div_src ddiv BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Detector and pump stand-in
* ------------------------------------------------------------------

Xdut vdd_pfd 0 ref ddiv up upb dn dnb pfd

* Two INVx1 inputs on each output stand in for the pump switch gates.
Xlu1  0 vdd up  lu1  INVx1_ASAP7_75t_R
Xlu2  0 vdd up  lu2  INVx1_ASAP7_75t_R
Xlub1 0 vdd upb lub1 INVx1_ASAP7_75t_R
Xlub2 0 vdd upb lub2 INVx1_ASAP7_75t_R
Xld1  0 vdd dn  ld1  INVx1_ASAP7_75t_R
Xld2  0 vdd dn  ld2  INVx1_ASAP7_75t_R
Xldb1 0 vdd dnb ldb1 INVx1_ASAP7_75t_R
Xldb2 0 vdd dnb ldb2 INVx1_ASAP7_75t_R

Cw_ref_src ref_src 0 {cwire}
Cw_div_src div_src 0 {cwire}
Cw_ref     ref     0 {cwire}
Cw_ddiv    ddiv    0 {cwire}
Cw_up      up      0 {cwire}
Cw_upb     upb     0 {cwire}
Cw_dn      dn      0 {cwire}
Cw_dnb     dnb     0 {cwire}
Cw_lu1     lu1     0 {cwire}
Cw_lu2     lu2     0 {cwire}
Cw_lub1    lub1    0 {cwire}
Cw_lub2    lub2    0 {cwire}
Cw_ld1     ld1     0 {cwire}
Cw_ld2     ld2     0 {cwire}
Cw_ldb1    ldb1    0 {cwire}
Cw_ldb2    ldb2    0 {cwire}

* The reset loop has an unstable DC solution that Newton can land on, so
* the operating point is started from the idle state.
.nodeset v(xdut.up_n)={vdd} v(xdut.dn_n)={vdd} v(xdut.rst)=0

.option method=trap
* The detector needs a 10 pA current tolerance. At the default of 1 pA
* every step takes ten Newton iterations and the run is ten times slower.
.option abstol=1e-11

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------

.control
set num_threads=1
set failed = 0

* zero skew, second cycle
tran 1p 6.5n 0 1p
let half = v(vdd)[0]/2
let up_on = -1
let up_off = -1
let upb_off = -1
let upb_on = -1
let dn_on = -1
let dn_off = -1
let dnb_off = -1
let dnb_on = -1
let ipfd = -1
meas tran up_on   when v(up)=$&half  rise=1 td=5n
meas tran up_off  when v(up)=$&half  fall=1 td=5n
meas tran upb_off when v(upb)=$&half fall=1 td=5n
meas tran upb_on  when v(upb)=$&half rise=1 td=5n
meas tran dn_on   when v(dn)=$&half  rise=1 td=5n
meas tran dn_off  when v(dn)=$&half  fall=1 td=5n
meas tran dnb_off when v(dnb)=$&half fall=1 td=5n
meas tran dnb_on  when v(dnb)=$&half rise=1 td=5n
meas tran ipfd avg i(vpfd) from=2.5n to=6.5n
if up_on lt 0 | up_off lt 0 | upb_off lt 0 | upb_on lt 0 | ipfd lt 0
  set failed = 1
end
if dn_on lt 0 | dn_off lt 0 | dnb_off lt 0 | dnb_on lt 0
  set failed = 1
end
let widths = vector(2)
let widths[0] = up_off - up_on
let widths[1] = dn_off - dn_on
let skews = vector(4)
let skews[0] = abs(up_on - upb_off)
let skews[1] = abs(up_off - upb_on)
let skews[2] = abs(dn_on - dnb_off)
let skews[3] = abs(dn_off - dnb_on)
let reset_pulse_ps = 1e12*vecmin(widths)
let pulse_skew_ps = 1e12*(widths[0] - widths[1])
let complement_skew_ps = 1e12*vecmax(skews)
let power_uw = 1e6*v(vdd)[0]*ipfd
set reset_pulse_ps = "$&reset_pulse_ps"
set pulse_skew_ps = "$&pulse_skew_ps"
set complement_skew_ps = "$&complement_skew_ps"
set power_uw = "$&power_uw"

* REF leads by 20 ps, then lags by 20 ps
set side = 0
foreach lead 20p -20p
  alterparam skew = $lead
  reset
  tran 1p 6.5n 0 1p
  let half = v(vdd)[0]/2
  let up_on = -1
  let up_off = -1
  let dn_on = -1
  let dn_off = -1
  meas tran up_on  when v(up)=$&half rise=1 td=4.9n
  meas tran up_off when v(up)=$&half fall=1 td=4.9n
  meas tran dn_on  when v(dn)=$&half rise=1 td=4.9n
  meas tran dn_off when v(dn)=$&half fall=1 td=4.9n
  if up_on lt 0 | up_off lt 0 | dn_on lt 0 | dn_off lt 0
    set failed = 1
  end
  let net_ps = 1e12*((up_off - up_on) - (dn_off - dn_on))
  set net_$side = "$&net_ps"
  let next = $side + 1
  set side = "$&next"
end
let up_gain = ($net_0 - $pulse_skew_ps)/20
let dn_gain = ($pulse_skew_ps - $net_1)/20
set up_gain = "$&up_gain"
set dn_gain = "$&dn_gain"

* 2 ns lead with a 1 ns REF pulse, so UP must hold through REF low
alterparam skew = 2n
alterparam ref_width = 1n
reset
tran 1p 12.5n 0 1p
let up_high = -1
let dn_high = -1
meas tran up_high integ v(up) from=4.5n to=12.5n
meas tran dn_high integ v(dn) from=4.5n to=12.5n
if up_high lt 0 | dn_high lt 0
  set failed = 1
end
let up_share = up_high/v(vdd)[0]/8n
let dn_share = dn_high/v(vdd)[0]/8n
let lead_ok = 0
if up_share gt 0.45 & up_share lt 0.55 & dn_share lt 0.05
  let lead_ok = 1
end

if $failed = 0
  echo reset_pulse_ps = $reset_pulse_ps
  echo pulse_skew_ps = $pulse_skew_ps
  echo up_gain = $up_gain
  echo dn_gain = $dn_gain
  echo complement_skew_ps = $complement_skew_ps
  echo lead_ok = $&lead_ok
  echo power_uw = $power_uw
else
  echo pfd bench: a measurement failed
end
* CPU seconds of this run. rusage prints no CPU time in batch mode, so the
* process table is read. ngspice expands $$ to its own process id only
* when a character follows it, hence /proc/$$/.
shell basename /proc/$$/ | xargs ps --no-headers -o times -p | xargs printf "cpu_s \\075 %s\\n"
.endc

.end
