BBPD and PFD decisions with DDIV near REF
* ------------------------------------------------------------------
* bbpd_near.sp   BBPD and PFD decisions with DDIV near REF
* ------------------------------------------------------------------

.include spice/mismatch.inc

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------
* DDIV trails REF by first_ps, plus step_ps for each cycle up to cycle
* steps - 1, and then steps back down, so that every delay is decided once
* in each sweep direction. A negative delay puts DDIV first. The control
* section sets the sweep. REF has the loop's 15 ps edges, and both edges
* pass a kit buffer. The period is cut to 1 ns to keep the run short,
* which still leaves the precharge and the PFD's rearm done in REF low.
.param first_ps = 0
.param step_ps  = 0
.param steps    = 1
.param period   = 1n
.param start    = 1.3n
.param ramp     = 15p
.param width    = 400p

vdd vdd 0 {vdd}

vref ref_src 0 pulse(0 {vdd} {start} {ramp} {ramp} {period/2-ramp} {period})

* DDIV source: cycle index, then the mirrored step count, then the delay
Bcycle cycle 0 v = floor((time - start + period/4)/period)
Bdelay delay 0 v = (first_ps + step_ps*min(v(cycle), 2*steps - 1 - v(cycle)))*1e-12
Bdiv   div_src 0 v = {vdd}*u(v(cycle) + 0.5)*max(0, min(1, min((time - start - v(cycle)*period - v(delay))/ramp,
+                                                          (start + v(cycle)*period + v(delay) + width - time)/ramp)))

xrefbuf 0 vdd ref_src ref  BUFx2_ASAP7_75t_R
xdivbuf 0 vdd div_src ddiv BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Detectors and loads
* ------------------------------------------------------------------
xpfd  vdd 0 ref ddiv up upb dn dnb pfd
xbbpd vdd 0 ref ddiv early bbpd

* Two INVx1 inputs on each PFD output stand in for the pump switch gates,
* and one for the D pin of the logic's sampling flop.
xlu1  0 vdd up    lu1        INVx1_ASAP7_75t_R
xlu2  0 vdd up    lu2        INVx1_ASAP7_75t_R
xlub1 0 vdd upb   lub1       INVx1_ASAP7_75t_R
xlub2 0 vdd upb   lub2       INVx1_ASAP7_75t_R
xld1  0 vdd dn    ld1        INVx1_ASAP7_75t_R
xld2  0 vdd dn    ld2        INVx1_ASAP7_75t_R
xldb1 0 vdd dnb   ldb1       INVx1_ASAP7_75t_R
xldb2 0 vdd dnb   ldb2       INVx1_ASAP7_75t_R
xle   0 vdd early early_load INVx1_ASAP7_75t_R

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_ref_src    ref_src    0 {cwire}
Cw_div_src    div_src    0 {cwire}
Cw_ref        ref        0 {cwire}
Cw_ddiv       ddiv       0 {cwire}
Cw_up         up         0 {cwire}
Cw_upb        upb        0 {cwire}
Cw_dn         dn         0 {cwire}
Cw_dnb        dnb        0 {cwire}
Cw_lu1        lu1        0 {cwire}
Cw_lu2        lu2        0 {cwire}
Cw_lub1       lub1       0 {cwire}
Cw_lub2       lub2       0 {cwire}
Cw_ld1        ld1        0 {cwire}
Cw_ld2        ld2        0 {cwire}
Cw_ldb1       ldb1       0 {cwire}
Cw_ldb2       ldb2       0 {cwire}
Cw_early      early      0 {cwire}
Cw_early_load early_load 0 {cwire}

* ------------------------------------------------------------------
* Initial state and options
* ------------------------------------------------------------------
* The deck starts from its initial conditions (uic) with 1 ns at rest
* before the first REF edge, because at ff_0v735_m40c its operating point
* failed or solved with small changes of the deck, as that of the loop
* decks does. The supply has its own initial condition for uic.
* The options and the step limit are those of the loop decks. rshunt puts
* 1 Gohm on every node, which draws under 1 nA against the tens of
* microamps that switch the detectors.
.ic v(vdd)={vdd}
.ic v(xpfd.up_n)={vdd} v(xpfd.dn_n)={vdd} v(xpfd.rst)=0
.ic v(xbbpd.early_int)=0 v(xbbpd.early_int_n)={vdd}
.option method=trap abstol=1e-11 vntol=1e-5 rshunt=1e9 minbreak=10f

.control
set num_threads=1
save v(vdd) v(ref) v(ddiv) v(early) v(up) v(dn) v(delay)
let failed  = 0
let rising  = 99
let falling = 99
let slowest = 0

* ------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------
* Steps from -0.5 to +1.5 ps in 1/8 ps, up and back down, two cycles
* a step. The run ends with the last cycle.
let first  = -0.5
let step   = 0.125
let steps  = 17
let period = 1n
let start  = 1.3n
alterparam first_ps = $&first
alterparam step_ps  = $&step
alterparam steps    = $&steps
alterparam period   = $&period
alterparam start    = $&start
reset
let cycles = 2*steps
let stop   = start + cycles*period
tran 0.5p $&stop 0 2p uic
let last = time[length(time) - 1]
if last lt stop - 1p
  echo bbpd_near bench: the run stopped at $&last s
  let failed = 1
end

* ------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------
* Each decision is read 50 ps before REF falls: EARLY and both pump
* commands must sit within a tenth of the supply of a rail, and UP and DN
* must each have risen in the cycle.
let half   = v(vdd)[0]/2
let margin = v(vdd)[0]/10
let top    = v(vdd)[0] - margin
let cycle  = 0
let previous = 0
while (cycle < cycles) and (failed eq 0)
  let edge  = start + cycle*period
  let read  = edge + period/2 - 50p
  let early_v = -1
  let up_v    = -1
  let dn_v    = -1
  let up_peak = -1
  let dn_peak = -1
  let early_at = -1
  let delay_at = -1
  meas tran delay_at find v(delay) at=$&read
  meas tran early_v  find v(early) at=$&read
  meas tran up_v     find v(up)    at=$&read
  meas tran dn_v     find v(dn)    at=$&read
  meas tran up_peak  max  v(up)    from=$&edge to=$&read
  meas tran dn_peak  max  v(dn)    from=$&edge to=$&read
  let delay_ps = 1e12*delay_at
  if (delay_at eq -1) or (early_v lt -0.5) or (up_v lt -0.5) or (dn_v lt -0.5) or (up_peak lt -0.5) or (dn_peak lt -0.5)
    echo bbpd_near bench: no reading in cycle $&cycle
    let failed = 1
  end
  if (early_v gt margin) and (early_v lt top)
    echo bbpd_near bench: EARLY undecided at $&delay_ps ps
    let failed = 1
  end
  if (up_v gt margin) or (dn_v gt margin) or (up_peak lt half) or (dn_peak lt half)
    echo bbpd_near bench: no UP and DN pulse at $&delay_ps ps
    let failed = 1
  end
  let state = early_v gt half
  if state ne previous
    meas tran early_at when v(early)=$&half cross=1 td=$&edge
    if early_at lt edge
      echo bbpd_near bench: no crossing of EARLY in cycle $&cycle
      let failed = 1
    end
    let decision = early_at - edge
    if decision gt slowest
      let slowest = decision
    end
    if (state eq 1) and (rising eq 99)
      let rising = delay_ps
    end
    if (state eq 0) and (cycle ge steps) and (falling eq 99)
      let falling = delay_ps
    end
  end
  let previous = state
  let cycle = cycle + 1
end
if (rising eq 99) or (falling eq 99)
  echo bbpd_near bench: EARLY did not follow the sweep both ways
  let failed = 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
if failed eq 1
  echo ok = 0
  quit 1
end
let decision_ps = 1e12*slowest
echo rising_ps = $&rising
echo falling_ps = $&falling
echo decision_ps = $&decision_ps
echo ok = 1
* CPU seconds of this run. rusage prints no CPU time in batch mode, so the
* process table is read. ngspice expands $$ to its own process id only
* when a character follows it, hence /proc/$$/.
shell basename /proc/$$/ | xargs ps --no-headers -o times -p | xargs printf "cpu_s \\075 %s\\n"
.endc

.end
