* bbpd bench: threshold, decision time and power

.include spice/mismatch.inc

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------

* DDIV leads REF by skew_ps on the second and fourth edges. The first
* edge is 50 ps early and the third 50 ps late, so each test decision
* follows both states of the flop.
.param skew_ps = 0
.param lead    = {skew_ps*1p}
.param ramp    = 20p
.param start   = 0.3n

vdd   vdd 0        {vdd}
vbbpd vdd vdd_bbpd 0

vref ref_src 0 pulse(0 {vdd} {start} {ramp} {ramp} 1.98n 4n)
vdiv div_src 0 pwl(
+ 0                      0        {start-50p}            0
+ {start-50p+ramp}       {vdd}    {start-50p+2n}         {vdd}
+ {start-50p+2n+ramp}    0        {start+4n-lead}        0
+ {start+4n-lead+ramp}   {vdd}    {start+6n-lead}        {vdd}
+ {start+6n-lead+ramp}   0        {start+8n+50p}         0
+ {start+8n+50p+ramp}    {vdd}    {start+10n+50p}        {vdd}
+ {start+10n+50p+ramp}   0        {start+12n-lead}       0
+ {start+12n-lead+ramp}  {vdd}    {start+14n-lead}       {vdd} )

Xbref 0 vdd ref_src ref  BUFx2_ASAP7_75t_R
Xbdiv 0 vdd div_src ddiv BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Detector and sampling flop
* ------------------------------------------------------------------

Xdut vdd_bbpd 0 ref ddiv early bbpd

* The logic samples EARLY on the falling edge of REF.
vsamp samp_src 0 pulse(0 {vdd} {start+2n} {ramp} {ramp} 1.98n 4n)
Xbsamp 0 vdd samp_src samp BUFx2_ASAP7_75t_R
Xflop  0 vdd samp early early_q DFFHQNx1_ASAP7_75t_R

Cw_ref_src  ref_src  0 {cwire}
Cw_div_src  div_src  0 {cwire}
Cw_samp_src samp_src 0 {cwire}
Cw_ref      ref      0 {cwire}
Cw_ddiv     ddiv     0 {cwire}
Cw_samp     samp     0 {cwire}
Cw_early    early    0 {cwire}
Cw_early_q  early_q  0 {cwire}

* The operating point fails at ff_0v735_m40c, so every run starts with uic
* from these values. The first REF edge at 0.3 ns is not measured.
* The supplies get their own initial condition, because under uic they
* would start at 0 V and jump every capacitor to VDD at the first step.
.ic v(vdd)={vdd} v(vdd_bbpd)={vdd}
.ic v(xdut.early_int)=0 v(xdut.early_int_n)={vdd}

.option method=trap
* A 10 pA current tolerance keeps Newton at two or three iterations a step.
.option abstol=1e-11

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(ref) v(early) i(vbbpd)
set failed = 0

* threshold sweep, -4 to +4 ps in 0.5 ps
set skew = -4
set zeros = 0
set count = 0
set first = -1
set last = -1
while $count lt 17
  alterparam skew_ps = $skew
  reset
  tran 1p 13.3n 0 1p uic
  let half = v(vdd)[0]/2
  let second = -1
  let fourth = -1
  meas tran second find v(early) at=5.8n
  meas tran fourth find v(early) at=13.2n
  if second lt 0 | fourth lt 0
    set failed = 1
  end
  let decision = ((second gt half) + (fourth gt half))/2
  if $count = 0
    set first = "$&decision"
  end
  set last = "$&decision"
  let zeros = $zeros + 1 - decision
  set zeros = "$&zeros"
  let next = $skew + 0.5
  set skew = "$&next"
  let next = $count + 1
  set count = "$&next"
  destroy all
end
if $first ne 0 | $last ne 1
  echo bbpd bench: no threshold between -4 and +4 ps
  set failed = 1
end
let offset = -4.25 + 0.5*$zeros
set offset_ps = "$&offset"

* decision with 1 ps of overdrive: fall on the second edge
let skew = $offset_ps - 1
alterparam skew_ps = $&skew
reset
tran 1p 13.3n 0 1p uic
let half = v(vdd)[0]/2
let fall_ps = -1
meas tran fall_ps trig v(ref) val=$&half rise=1 td=4.2n targ v(early) val=$&half fall=1 td=4.2n
if fall_ps lt 0
  set failed = 1
end
set fall_ps = "$&fall_ps"
destroy all

* rise on the fourth edge, and the supply over the second and third
let skew = $offset_ps + 1
alterparam skew_ps = $&skew
reset
tran 1p 13.3n 0 1p uic
let half = v(vdd)[0]/2
let rise_ps = -1
let ibbpd = -1
meas tran rise_ps trig v(ref) val=$&half rise=1 td=12.2n targ v(early) val=$&half rise=1 td=12.2n
meas tran ibbpd avg i(vbbpd) from=4.2n to=12.2n
if rise_ps lt 0 | ibbpd lt 0
  set failed = 1
end
let times = vector(2)
let times[0] = $fall_ps
let times[1] = rise_ps
let decision_ps = 1e12*vecmax(times)
let power_uw = 1e6*v(vdd)[0]*ibbpd

if $failed = 0
  echo offset_ps = $offset_ps
  echo decision_ps = $&decision_ps
  echo power_uw = $&power_uw
else
  echo bbpd bench: a measurement failed
end
.endc

.end
