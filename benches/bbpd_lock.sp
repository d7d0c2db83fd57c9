BBPD threshold against the pump's lock point
* ------------------------------------------------------------------
* bbpd_lock.sp   BBPD threshold against the pump lock point
* ------------------------------------------------------------------

.include spice/mismatch.inc

.param first_ps  = 10
.param second_ps = 10
.param third_ps  = 10
.param delay_ps  = 10
.param first     = {first_ps*1p}
.param second    = {second_ps*1p}
.param third     = {third_ps*1p}
.param delay     = {delay_ps*1p}
.param ramp      = 20p
.param start     = 0.3n

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Reference and divider edges
* ------------------------------------------------------------------
* DDIV trails REF by first_ps, second_ps and third_ps on the first three
* edges and by delay_ps on the fourth, whose cycle repeats to the end.
vref ref_src 0 pulse(0 {vdd} {start} {ramp} {ramp} 1.98n 4n)
vdiv div_src 0 pwl(
+ 0                       0        {start+first}           0
+ {start+first+ramp}      {vdd}    {start+first+2n}        {vdd}
+ {start+first+2n+ramp}   0        {start+4n+second}       0
+ {start+4n+second+ramp}  {vdd}    {start+6n+second}       {vdd}
+ {start+6n+second+ramp}  0        {start+8n+third}        0
+ {start+8n+third+ramp}   {vdd}    {start+10n+third}       {vdd}
+ {start+10n+third+ramp}  0        {start+11n}             0
+ {start+12n+delay}       0        {start+12n+delay+ramp}  {vdd}
+ {start+14n+delay}       {vdd}    {start+14n+delay+ramp}  0
+ {start+15n}             0 ) r={start+11n}

xrefbuf 0 vdd ref_src ref  BUFx2_ASAP7_75t_R
xdivbuf 0 vdd div_src ddiv BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------
* Code 7 of the high range, trim 64 and EN high
vhi hi_src 0 {vdd}
vlo lo_src 0 0
xhibuf 0 vdd hi_src hi BUFx2_ASAP7_75t_R
xlobuf 0 vdd lo_src lo BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------
xpfd  vdd 0 ref ddiv up upb dn dnb pfd
xbias vdd 0 hi iref bias
xcp   vdd 0 up upb dn dnb iref hi hi hi lo lo lo lo lo lo lo lo hi hi hi vctrl cp
xbbpd vdd 0 ref ddiv early bbpd

* The filter charge is read through vsense.
vsense vctrl vctrl_filter 0
xlpf   vctrl_filter vc1 0 lpf

* INVx1 stands in for the D pin of the logic's sampling flop.
xload 0 vdd early early_load INVx1_ASAP7_75t_R

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_ref_src      ref_src      0 {cwire}
Cw_div_src      div_src      0 {cwire}
Cw_hi_src       hi_src       0 {cwire}
Cw_lo_src       lo_src       0 {cwire}
Cw_ref          ref          0 {cwire}
Cw_ddiv         ddiv         0 {cwire}
Cw_hi           hi           0 {cwire}
Cw_lo           lo           0 {cwire}
Cw_up           up           0 {cwire}
Cw_upb          upb          0 {cwire}
Cw_dn           dn           0 {cwire}
Cw_dnb          dnb          0 {cwire}
Cw_iref         iref         0 {cwire}
Cw_vctrl        vctrl        0 {cwire}
Cw_vctrl_filter vctrl_filter 0 {cwire}
Cw_vc1          vc1          0 {cwire}
Cw_early        early        0 {cwire}
Cw_early_load   early_load   0 {cwire}

* ------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------
* The operating point holds the PFD in its idle state and the BBPD latch
* in its rest state, with REF and DDIV low. With nodesets alone Newton
* stopped on a singular matrix in the PFD after small edits of the deck,
* mostly at ff_0v735_m40c. The held values sit 1 mV inside the rails and
* are released at the first time step. C1 starts at mid-range. The BBPD
* tail, held only by an input device near its threshold in REF low, gets
* a nodeset.
.ic v(xpfd.up_stack_p)={vdd-1m} v(xpfd.up_arm)={vdd-1m} v(xpfd.up_n)={vdd-1m} v(xpfd.up_pass)={vdd-1m}
.ic v(xpfd.dn_stack_p)={vdd-1m} v(xpfd.dn_arm)={vdd-1m} v(xpfd.dn_n)={vdd-1m} v(xpfd.dn_pass)={vdd-1m}
.ic v(xpfd.up_arm_n)=1m v(xpfd.up_stack_n)=1m v(xpfd.up_int)=1m
.ic v(xpfd.dn_arm_n)=1m v(xpfd.dn_stack_n)=1m v(xpfd.dn_int)=1m
.ic v(xpfd.rst_n)={vdd-1m} v(xpfd.nand_mid)=1m v(xpfd.rst_d1)=1m v(xpfd.rst_d2)={vdd-1m} v(xpfd.rst)=1m
.ic v(up)=1m v(upb)={vdd-1m} v(dn)=1m v(dnb)={vdd-1m}
.ic v(xbbpd.early_int)=1m v(xbbpd.early_int_n)={vdd-1m}
.nodeset v(xbbpd.tail)={vdd-40m}
.ic v(vc1)=0.35

* ------------------------------------------------------------------
* Options
* ------------------------------------------------------------------
* 10 pA of current tolerance lets Newton settle the leakage-held nodes
* of the kit buffers. It is far below the pump current.
.option method=trap abstol=1e-11

.control
set num_threads=1
save v(vdd) v(early) i(vsense)
let failed     = 0
let delay_at   = 0
let rising_at  = 0
let falling_at = 0
let lock_point = 0
let rising     = 0
let falling    = 0
let threshold  = 0
let hysteresis = 0

* ------------------------------------------------------------------
* Pump lock point
* ------------------------------------------------------------------
* Net filter charge a cycle over cycles 1 and 2, with DDIV 10 ps ahead
* of REF and 10 ps behind. EARLY must be low in the first run and high
* in the second.
let pump_delay  = vector(2)
let pump_charge = vector(2)
let pump_delay[0] = -10
let pump_delay[1] = 10
let run = 0
while run < 2
  let delay_at = pump_delay[run]
  alterparam first_ps  = $&delay_at
  alterparam second_ps = $&delay_at
  alterparam third_ps  = $&delay_at
  alterparam delay_ps  = $&delay_at
  reset
  tran 1p 12.2n 0 1p
  let half = v(vdd)[0]/2
  let charge  = 1
  let early_v = -1
  meas tran charge  integ i(vsense) from=4.1n to=12.1n
  meas tran early_v find v(early) at=12.1n
  if (charge eq 1) or (early_v lt -0.5)
    let failed = 1
  end
  if (run eq 0) and (early_v gt half)
    echo bbpd_lock bench: EARLY high with DDIV 10 ps early
    let failed = 1
  end
  if (run eq 1) and (early_v lt half)
    echo bbpd_lock bench: EARLY low with DDIV 10 ps late
    let failed = 1
  end
  let pump_charge[run] = charge/2
  destroy all
  let run = run + 1
end
if pump_charge[0] eq pump_charge[1]
  echo bbpd_lock bench: no pump charge
  let failed = 1
end
let lock_point = pump_delay[0] - pump_charge[0]*(pump_delay[1] - pump_delay[0])/(pump_charge[1] - pump_charge[0])

* ------------------------------------------------------------------
* BBPD threshold
* ------------------------------------------------------------------
* Two bisections between -10 and +10 ps share the runs. The second edge
* decides after EARLY low (rising threshold) and the fourth after EARLY
* high (falling threshold). The pump runs above bound both. The runs
* take a 2 ps step limit, the limit of the loop decks through the same
* blocks and kit cells. The pump runs keep 1 ps, because at 2 ps the
* charge of the short reset pulses came out 3.5% high.
alterparam first_ps = -50
alterparam third_ps = 50
let rising_low   = -10
let rising_high  = 10
let falling_low  = -10
let falling_high = 10
let step = 0
while (step < 8) and (failed eq 0)
  let rising_at  = (rising_low + rising_high)/2
  let falling_at = (falling_low + falling_high)/2
  alterparam second_ps = $&rising_at
  alterparam delay_ps  = $&falling_at
  reset
  tran 1p 13.4n 0 2p
  let half = v(vdd)[0]/2
  let before_second = -1
  let before_fourth = -1
  let second_v = -1
  let fourth_v = -1
  meas tran before_second find v(early) at=4.1n
  meas tran before_fourth find v(early) at=12.1n
  meas tran second_v      find v(early) at=5.3n
  meas tran fourth_v      find v(early) at=13.3n
  if (before_second lt -0.5) or (before_fourth lt -0.5) or (second_v lt -0.5) or (fourth_v lt -0.5)
    let failed = 1
  end
  if (before_second gt half) or (before_fourth lt half)
    echo bbpd_lock bench: EARLY not held through REF low
    let failed = 1
  end
  if second_v gt half
    let rising_high = rising_at
  else
    let rising_low = rising_at
  end
  if fourth_v gt half
    let falling_high = falling_at
  else
    let falling_low = falling_at
  end
  destroy all
  let step = step + 1
end
if (rising_low eq -10) or (rising_high eq 10) or (falling_low eq -10) or (falling_high eq 10)
  echo bbpd_lock bench: no threshold between -10 and +10 ps
  let failed = 1
end
let rising     = (rising_low + rising_high)/2
let falling    = (falling_low + falling_high)/2
let threshold  = (rising + falling)/2
let hysteresis = rising - falling

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
if failed eq 1
  echo bbpd_lock bench: no decision
  echo ok = 0
  quit 1
end
let bbpd_threshold_ps  = threshold
let bbpd_hysteresis_ps = hysteresis
let pump_lock_point_ps = lock_point
let bbpd_offset_ps     = threshold - lock_point
let charge_early_fc    = 1e15*pump_charge[0]
let charge_late_fc     = 1e15*pump_charge[1]
echo bbpd_threshold_ps = $&bbpd_threshold_ps
echo bbpd_hysteresis_ps = $&bbpd_hysteresis_ps
echo pump_lock_point_ps = $&pump_lock_point_ps
echo bbpd_offset_ps = $&bbpd_offset_ps
echo charge_early_fc = $&charge_early_fc
echo charge_late_fc = $&charge_late_fc
echo ok = 1
* CPU seconds of this run. rusage prints no CPU time in batch mode, so the
* process table is read. ngspice expands $$ to its own process id only
* when a character follows it, hence /proc/$$/.
shell basename /proc/$$/ | xargs ps --no-headers -o times -p | xargs printf "cpu_s \\075 %s\\n"
.endc

.end
