mmd bench: ratio steps, DIV high time, top frequency and power
* ------------------------------------------------------------------
* mmd.sp   multi-modulus divider testbench
* ------------------------------------------------------------------

.include spice/mmd.sp

* ---- stimulus timing -----------------------------------------------
* The first DIV edge comes 16.8 input periods after the start (the
* reset is released at 5.25). Each P step is placed 0.3 input periods
* after the DIV edge that starts its first cycle, so it reaches the
* P pins through the drivers about 70 to 100 ps after that edge.
.param fin   = 4.8g
.param tin   = {1/fin}
.param trel  = {5.25*tin}
.param tdiv0 = {16.8*tin}
.param t1    = {tdiv0 + 64.3*tin}
.param t2    = {tdiv0 + 98.3*tin}
.param t3    = {tdiv0 + 134.3*tin}
.param t4    = {tdiv0 + 172.3*tin}
.param t15   = {tdiv0 + 212.3*tin}
.param tend  = {tdiv0 + 274.3*tin}
.param tedge = 15p

* ---- supplies --------------------------------------------------------
vdd  vdd  0 {vdd}
vmmd vmmd 0 {vdd}

* Under uic the supplies would start at 0 V, and every capacitor to VDD
* would then jump by VDD at the first step.
.ic v(vdd)={vdd} v(vmmd)={vdd}

* ---- input clock and reset -----------------------------------------
* DIVIN stands in for the ring's buffer chain, RST for the logic.
vclock clock_in 0 pulse(0 {vdd} 0 {tedge} {tedge} {tin/2-tedge} {tin})
vreset reset_in 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
Xclock 0 vdd clock_in divin BUFx2_ASAP7_75t_R
Xreset 0 vdd reset_in rst   BUFx2_ASAP7_75t_R

* ---- device under test ---------------------------------------------
Xdut vmmd 0 divin p0 p1 p2 p3 rst div mmd

* ---- DIV load --------------------------------------------------------
* One INVx1 input stands for the DTC, one for the logic flop clock.
Xload_dtc   0 vdd div dtc_in  INVx1_ASAP7_75t_R
Xload_logic 0 vdd div logic_b INVx1_ASAP7_75t_R

* ---- P lines ---------------------------------------------------------
* P runs 0 1 2 3 4 15 0, two DIV cycles each after four at 0. The kit
* drivers are INVx1, so each source carries the complement of its bit.
* BUFx2 drivers here made the transient about five times slower.
vp0 p0_in 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} 0 {t2} 0 {t2+tedge} {vdd}
+               {t3} {vdd} {t3+tedge} 0 {t4} 0 {t4+tedge} {vdd}
+               {t15} {vdd} {t15+tedge} 0 {tend} 0 {tend+tedge} {vdd})
vp1 p1_in 0 pwl(0 {vdd} {t2} {vdd} {t2+tedge} 0 {t4} 0 {t4+tedge} {vdd}
+               {t15} {vdd} {t15+tedge} 0 {tend} 0 {tend+tedge} {vdd})
vp2 p2_in 0 pwl(0 {vdd} {t4} {vdd} {t4+tedge} 0 {tend} 0 {tend+tedge} {vdd})
vp3 p3_in 0 pwl(0 {vdd} {t15} {vdd} {t15+tedge} 0 {tend} 0 {tend+tedge} {vdd})
Xdrive0 0 vdd p0_in p0 INVx1_ASAP7_75t_R
Xdrive1 0 vdd p1_in p1 INVx1_ASAP7_75t_R
Xdrive2 0 vdd p2_in p2 INVx1_ASAP7_75t_R
Xdrive3 0 vdd p3_in p3 INVx1_ASAP7_75t_R

* ---- wire loads ----------------------------------------------------
Cw_divin    divin    0 {cwire}
Cw_rst      rst      0 {cwire}
Cw_div      div      0 {cwire}
Cw_dtc_in   dtc_in   0 {cwire}
Cw_logic_b  logic_b  0 {cwire}
Cw_p0       p0       0 {cwire}
Cw_p1       p1       0 {cwire}
Cw_p2       p2       0 {cwire}
Cw_p3       p3       0 {cwire}

.option method=trap
.csparam vsup = {vdd}

.control
set num_threads=1
let vth    = vsup/2
compose wanted values 16 16 16 16 17 17 18 18 19 19 20 20 31 31 16
compose freqs values 4.8e9 6.0e9
let fmax  = 0
let trial = 0
save v(div) v(divin) v(p0) i(vmmd)

while trial < 2
  let fnow = freqs[trial]
  if trial > 0
    alterparam fin = $&fnow
    reset
    save v(div) v(divin) v(p0) i(vmmd)
  end
  let tin   = 1/fnow
  let tstop = 309*tin
* The chain starts from its reset state, so no operating point is
* needed. The solver does not converge on the dynamic nodes without
* a clock.
  tran 1p $&tstop 0 2p uic

* ---- DIV rising edges ------------------------------------------------
  let npts  = length(time)
  let last  = npts - 1
  let prev  = npts - 2
  let above = v(div) gt vth
  let rises = (1 - above[0,$&prev]) * above[1,$&last]
  let nrise = floor(mean(rises)*length(rises) + 0.5)
  let count = vector(15)*0
  let good  = 0
  if nrise = 16
    let edges = vector(16)
    let k = 0
    while k < 16
      let kk = k + 1
      meas tran tk when v(div)=$&vth rise=$&kk
      let edges[k] = tk
      let k = k + 1
    end

* ---- input periods in each DIV cycle ----------------------------------
* The falling edges of DIVIN are counted, because they clock the chain
* and DIV can rise within a few ps of a rising edge at some corners.
    let high  = v(divin) gt vth
    let falls = high[0,$&prev] * (1 - high[1,$&last])
    let tfall = time[1,$&last]
    let good  = 1
    let k = 0
    while k < 15
      let kk = k + 1
      let ta = edges[k]
      let tb = edges[kk]
      let inside   = falls * (tfall ge ta) * (tfall lt tb)
      let count[k] = floor(mean(inside)*length(inside) + 0.5)
      if count[k] ne wanted[k]
        let good = 0
      end
      let k = k + 1
    end
  end

* ---- report at 4.8 GHz --------------------------------------------
  if trial = 0
    echo div_edges = $&nrise
    let group = vector(6)
    let group[0] = 2
    let group[1] = 4
    let group[2] = 6
    let group[3] = 8
    let group[4] = 10
    let group[5] = 12
    let g = 0
    while g < 6
      let first = group[g]
      let other = first + 1
      let ratio = count[first]
      if count[other] ne wanted[other]
        let ratio = count[other]
      end
      if g = 5
        echo ratio_p15 = $&ratio
      else
        echo ratio_p$&g = $&ratio
      end
      let g = g + 1
    end
    if nrise = 16
      let shortest = 1
      let k = 2
      while k < 16
        meas tran hk trig v(div) val=$&vth rise=$&k targ v(div) val=$&vth fall=$&k
        if hk < shortest
          let shortest = hk
        end
        let k = k + 1
      end
      let div_high_ps = shortest*1e12
      let ta = edges[6]
      let tb = edges[8]
      meas tran supply avg i(vmmd) from=$&ta to=$&tb
      let power_uw = -supply*vsup*1e6
      let ta = edges[4] - 10p
      meas tran p_delay trig v(div) val=$&vth rise=5 targ v(p0) val=$&vth rise=1 td=$&ta
      let p_delay_ps = p_delay*1e12
      echo div_high_ps = $&div_high_ps
      echo power_uw = $&power_uw
      echo p_delay_ps = $&p_delay_ps
    end
  end

  if good = 1
    let fmax = fnow
  else
    break
  end
  let trial = trial + 1
end
let fmax_ok_ghz = fmax/1e9
echo fmax_ok_ghz = $&fmax_ok_ghz
* CPU seconds of this run. rusage prints no CPU time in batch mode, so the
* process table is read. ngspice expands $$ to its own process id only
* when a character follows it, hence /proc/$$/.
shell basename /proc/$$/ | xargs ps --no-headers -o times -p | xargs printf "cpu_s \\075 %s\\n"
.endc

.end
