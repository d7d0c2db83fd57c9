BBPD threshold, decision time and power
* ------------------------------------------------------------------
* bbpd.sp   BBPD threshold, decision time and power
* ------------------------------------------------------------------

.include spice/mismatch.inc

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------
* DDIV trails REF by second_ps on the second edge and by fourth_ps on the
* fourth. The first edge is 50 ps early and the third 50 ps late, so the
* second decision follows EARLY low and the fourth follows EARLY high.
* EARLY is read 0.1 ns before each test edge, after 1.9 ns of REF low,
* and again before REF falls.
.param second_ps = 0
.param fourth_ps = 0
.param second    = {second_ps*1p}
.param fourth    = {fourth_ps*1p}
.param ramp      = 20p
.param start     = 0.3n

vdd   vdd 0        {vdd}
vbbpd vdd vdd_bbpd 0

vref ref_src 0 pulse(0 {vdd} {start} {ramp} {ramp} 1.98n 4n)
vdiv div_src 0 pwl(
+ 0                        0        {start-50p}              0
+ {start-50p+ramp}         {vdd}    {start-50p+2n}           {vdd}
+ {start-50p+2n+ramp}      0        {start+4n+second}        0
+ {start+4n+second+ramp}   {vdd}    {start+6n+second}        {vdd}
+ {start+6n+second+ramp}   0        {start+8n+50p}           0
+ {start+8n+50p+ramp}      {vdd}    {start+10n+50p}          {vdd}
+ {start+10n+50p+ramp}     0        {start+12n+fourth}       0
+ {start+12n+fourth+ramp}  {vdd}    {start+14n+fourth}       {vdd} )

Xbref 0 vdd ref_src ref  BUFx2_ASAP7_75t_R
Xbdiv 0 vdd div_src ddiv BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Detector and load
* ------------------------------------------------------------------
Xdut vdd_bbpd 0 ref ddiv early bbpd

* An INVx1 stands in for the D pin of the logic's sampling flop, because
* the operating point of the kit DFFHQNx1 fails at ff_0v735_m40c even on
* its own.
Xload 0 vdd early early_load INVx1_ASAP7_75t_R

Cw_ref_src    ref_src    0 {cwire}
Cw_div_src    div_src    0 {cwire}
Cw_ref        ref        0 {cwire}
Cw_ddiv       ddiv       0 {cwire}
Cw_early      early      0 {cwire}
Cw_early_load early_load 0 {cwire}

* ------------------------------------------------------------------
* Options
* ------------------------------------------------------------------
* Every run starts from the operating point, with EARLY low at rest.
* 10 pA of current tolerance lets Newton settle the leakage-held nodes
* of the kit buffers. In REF low the sense tail is held only by an input
* device near its threshold, and without the nodeset the operating point
* failed at tt_0v70_25c.
.nodeset v(xdut.tail)={vdd-40m}
.option method=trap abstol=1e-11

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(ref) v(early) i(vbbpd)
let failed      = 0
let second_at   = 0
let fourth_at   = 0
let rising      = 0
let falling     = 0
let threshold   = 0
let hysteresis  = 0

* threshold bisection
* The second edge decides after EARLY low (rising threshold) and the
* fourth after EARLY high (falling threshold). Steps 0 and 1 check the
* decisions at -8 and +8 ps.
* The bisection runs take a 2 ps step limit, the limit of the loop decks
* through the same kit cells. The decision time keeps 1 ps.
let rising_low   = -8
let rising_high  = 8
let falling_low  = -8
let falling_high = 8
let step = 0
while (step < 9) and (failed eq 0)
  if step eq 0
    let second_at = rising_low
    let fourth_at = falling_high
  end
  if step eq 1
    let second_at = rising_high
    let fourth_at = falling_low
  end
  if step gt 1
    let second_at = (rising_low + rising_high)/2
    let fourth_at = (falling_low + falling_high)/2
  end
  alterparam second_ps = $&second_at
  alterparam fourth_ps = $&fourth_at
  reset
  tran 1p 13.3n 0 2p
  let half = v(vdd)[0]/2
  let before_second = -1
  let before_fourth = -1
  let second_v = -1
  let fourth_v = -1
  meas tran before_second find v(early) at=4.2n
  meas tran before_fourth find v(early) at=12.2n
  meas tran second_v      find v(early) at=5.8n
  meas tran fourth_v      find v(early) at=13.2n
  if (before_second lt -0.5) or (before_fourth lt -0.5) or (second_v lt -0.5) or (fourth_v lt -0.5)
    let failed = 1
  end
  if (before_second gt half) or (before_fourth lt half)
    echo bbpd bench: EARLY not held through REF low
    let failed = 1
  end
  if (step eq 0) and ((second_v gt half) or (fourth_v lt half))
    echo bbpd bench: wrong decision 8 ps from REF
    let failed = 1
  end
  if (step eq 1) and ((second_v lt half) or (fourth_v gt half))
    echo bbpd bench: wrong decision 8 ps from REF
    let failed = 1
  end
  if step gt 1
    if second_v gt half
      let rising_high = second_at
    else
      let rising_low = second_at
    end
    if fourth_v gt half
      let falling_high = fourth_at
    else
      let falling_low = fourth_at
    end
  end
  destroy all
  let step = step + 1
end
let rising     = (rising_low + rising_high)/2
let falling    = (falling_low + falling_high)/2
let threshold  = (rising + falling)/2
let hysteresis = rising - falling

* decision time and power, 1 ps past each threshold
let second_at = rising + 1
let fourth_at = falling - 1
alterparam second_ps = $&second_at
alterparam fourth_ps = $&fourth_at
reset
tran 1p 13.3n 0 1p
let half = v(vdd)[0]/2
let rise_time = -1
let fall_time = -1
let ibbpd     = -1
meas tran rise_time trig v(ref) val=$&half rise=1 td=4.2n  targ v(early) val=$&half rise=1 td=4.2n
meas tran fall_time trig v(ref) val=$&half rise=1 td=12.2n targ v(early) val=$&half fall=1 td=12.2n
meas tran ibbpd     avg  i(vbbpd) from=4.2n to=12.2n
if (rise_time le 0) or (fall_time le 0) or (ibbpd le 0)
  let failed = 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
if failed eq 1
  echo bbpd bench: no decision
  echo ok = 0
  quit 1
end
let times = vector(2)
let times[0] = rise_time
let times[1] = fall_time
let threshold_ps  = threshold
let hysteresis_ps = hysteresis
let decision_ps   = 1e12*vecmax(times)
let power_uw      = 1e6*v(vdd)[0]*ibbpd
echo threshold_ps = $&threshold_ps
echo hysteresis_ps = $&hysteresis_ps
echo decision_ps = $&decision_ps
echo power_uw = $&power_uw
echo ok = 1
* CPU seconds of this run. rusage prints no CPU time in batch mode, so the
* process table is read. ngspice expands $$ to its own process id only
* when a character follows it, hence /proc/$$/.
shell basename /proc/$$/ | xargs ps --no-headers -o times -p | xargs printf "cpu_s \\075 %s\\n"
.endc

.end
