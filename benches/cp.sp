Charge pump currents of both ranges, code steps, bleed DAC, standby leakage and power
* ------------------------------------------------------------------
* cp.sp   charge pump and bias testbench
* ------------------------------------------------------------------

.param code   = 7
.param low    = 0
.param trim   = 64
.param upon   = 0
.param dnon   = 0
.param enable = 1

.param c0 = {code - 2*floor(code/2)}
.param c1 = {floor(code/2) - 2*floor(code/4)}
.param c2 = {floor(code/4) - 2*floor(code/8)}
.param c3 = {floor(code/8) - 2*floor(code/16)}
.param t0 = {trim - 2*floor(trim/2)}
.param t1 = {floor(trim/2)  - 2*floor(trim/4)}
.param t2 = {floor(trim/4)  - 2*floor(trim/8)}
.param t3 = {floor(trim/8)  - 2*floor(trim/16)}
.param t4 = {floor(trim/16) - 2*floor(trim/32)}
.param t5 = {floor(trim/32) - 2*floor(trim/64)}
.param t6 = {floor(trim/64) - 2*floor(trim/128)}

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd   vdd 0        {vdd}
vmeas vdd vdd_pump 0

* ------------------------------------------------------------------
* PFD stand-in
* ------------------------------------------------------------------
vup    up_src 0 dc {vdd*upon}
vdn    dn_src 0 dc {vdd*dnon}
xupbuf 0 vdd up_src up  BUFx2_ASAP7_75t_R
xupinv 0 vdd up_src upb INVx1_ASAP7_75t_R
xdnbuf 0 vdd dn_src dn  BUFx2_ASAP7_75t_R
xdninv 0 vdd dn_src dnb INVx1_ASAP7_75t_R

* ------------------------------------------------------------------
* Code, trim and enable lines
* ------------------------------------------------------------------
vc0 c0_src 0 {vdd*c0}
vc1 c1_src 0 {vdd*c1}
vc2 c2_src 0 {vdd*c2}
vc3 c3_src 0 {vdd*c3}
vlow low_src 0 {vdd*low}
vt0 t0_src 0 {vdd*t0}
vt1 t1_src 0 {vdd*t1}
vt2 t2_src 0 {vdd*t2}
vt3 t3_src 0 {vdd*t3}
vt4 t4_src 0 {vdd*t4}
vt5 t5_src 0 {vdd*t5}
vt6 t6_src 0 {vdd*t6}
ven en_src 0 {vdd*enable}
xc0buf 0 vdd c0_src c0 BUFx2_ASAP7_75t_R
xc1buf 0 vdd c1_src c1 BUFx2_ASAP7_75t_R
xc2buf 0 vdd c2_src c2 BUFx2_ASAP7_75t_R
xc3buf 0 vdd c3_src c3 BUFx2_ASAP7_75t_R
xlowbuf 0 vdd low_src low BUFx2_ASAP7_75t_R
xt0buf 0 vdd t0_src t0 BUFx2_ASAP7_75t_R
xt1buf 0 vdd t1_src t1 BUFx2_ASAP7_75t_R
xt2buf 0 vdd t2_src t2 BUFx2_ASAP7_75t_R
xt3buf 0 vdd t3_src t3 BUFx2_ASAP7_75t_R
xt4buf 0 vdd t4_src t4 BUFx2_ASAP7_75t_R
xt5buf 0 vdd t5_src t5 BUFx2_ASAP7_75t_R
xt6buf 0 vdd t6_src t6 BUFx2_ASAP7_75t_R
xenbuf 0 vdd en_src en BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------
xbias vdd_pump 0 en iref bias
xcp   vdd_pump 0 up upb dn dnb iref c0 c1 c2 c3 low t0 t1 t2 t3 t4 t5 t6 en en vctrl cp

* A DC source holds VCTRL so that the pump and bleed currents are read
* directly from it. It stands in for the filter, whose only role here
* is to hold the voltage.
vctl vctrl 0 dc {vdd/2}

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_up_src up_src 0 {cwire}
Cw_dn_src dn_src 0 {cwire}
Cw_up     up     0 {cwire}
Cw_upb    upb    0 {cwire}
Cw_dn     dn     0 {cwire}
Cw_dnb    dnb    0 {cwire}
Cw_c0_src c0_src 0 {cwire}
Cw_c1_src c1_src 0 {cwire}
Cw_c2_src c2_src 0 {cwire}
Cw_c3_src c3_src 0 {cwire}
Cw_low_src low_src 0 {cwire}
Cw_t0_src t0_src 0 {cwire}
Cw_t1_src t1_src 0 {cwire}
Cw_t2_src t2_src 0 {cwire}
Cw_t3_src t3_src 0 {cwire}
Cw_t4_src t4_src 0 {cwire}
Cw_t5_src t5_src 0 {cwire}
Cw_t6_src t6_src 0 {cwire}
Cw_en_src en_src 0 {cwire}
Cw_c0     c0     0 {cwire}
Cw_c1     c1     0 {cwire}
Cw_c2     c2     0 {cwire}
Cw_c3     c3     0 {cwire}
Cw_low    low    0 {cwire}
Cw_t0     t0     0 {cwire}
Cw_t1     t1     0 {cwire}
Cw_t2     t2     0 {cwire}
Cw_t3     t3     0 {cwire}
Cw_t4     t4     0 {cwire}
Cw_t5     t5     0 {cwire}
Cw_t6     t6     0 {cwire}
Cw_en     en     0 {cwire}
Cw_iref   iref   0 {cwire}
Cw_vctrl  vctrl  0 {cwire}

.option method=trap

.control
set num_threads=1

* Vectors made before the first analysis live in the constant plot and
* survive the resets below. Vectors made later belong to one plot only.
let vtop       = 0
let vmid       = 0
let icp_up7    = 0
let icp_dn7    = 0
let icp_min    = 0
let icp_max    = 0
let low_min    = 0
let low_max    = 0
let icp_high   = vector(16)
let ratio_max  = 0
let mism_high  = 0
let mism_low   = 0
let bleed_lo   = 0
let bleed_hi   = 0
let bleed_zero = 0
let leak       = 0
let idd_idle   = 0
let idd_up     = 0
let idd_dn     = 0
let trim_off   = 127

* ------------------------------------------------------------------
* Pump current at every code of both ranges
* ------------------------------------------------------------------
* Each code takes three sweeps of VCTRL: idle, UP alone and DN alone.
* The idle current (bleed at code 64 and switch leakage) is taken off
* both, so the figures hold the pump current alone. The low range is
* held against the high range at the same code.
let range    = 0
let step_max = 0
let mism_max = 0
while range < 2
  alterparam low = $&range
  let code     = 0
  let icp_last = 0
  while code < 16
    alterparam code = $&code
    alterparam upon = 0
    alterparam dnon = 0
    reset
    dc vctl 0.2 0.55 0.005
    let points = 0
    let points = length(v(vctrl))
    if points lt 71
      echo error: no operating point at code $&code low $&range
      quit 1
    end
    let idle = i(vctl)
    let idd  = i(vmeas)
    set idle_plot = $curplot

    alterparam upon = 1
    reset
    dc vctl 0.2 0.55 0.005
    let points = 0
    let points = length(v(vctrl))
    if points lt 71
      echo error: no operating point at code $&code low $&range
      quit 1
    end
    let iup = i(vctl) - {$idle_plot}.idle
    let idd = i(vmeas)
    set up_plot = $curplot

    alterparam upon = 0
    alterparam dnon = 1
    reset
    dc vctl 0.2 0.55 0.005
    let points = 0
    let points = length(v(vctrl))
    if points lt 71
      echo error: no operating point at code $&code low $&range
      quit 1
    end
    let idn  = {$idle_plot}.idle - i(vctl)
    let iup  = {$up_plot}.iup
    let vtop = v(vdd)[0]
    let vmid = vtop/2
    let in_range = (v(vctrl) le vtop - 0.2 + 1e-6)
    meas dc up_mid find iup at=$&vmid
    meas dc dn_mid find idn at=$&vmid
    if (up_mid le 0) or (dn_mid le 0)
      echo error: no pump current at code $&code low $&range
      quit 1
    end

    let icp = (up_mid + dn_mid)/2
    echo low $&range code $&code up $&up_mid dn $&dn_mid
    if code gt 0
      let step = 100*(icp/icp_last - 1)
      if step gt step_max
        let step_max = step
      end
    end
    let icp_last = icp

    if range eq 0
      let icp_high[code] = icp
      if code eq 0
        let icp_min = icp
      end
      if code eq 15
        let icp_max = icp
      end
      if code eq 7
        let icp_up7 = up_mid
        let icp_dn7 = dn_mid
        let idd_dn_all = i(vmeas)
        meas dc supply_idle find {$idle_plot}.idd at=$&vmid
        meas dc supply_up   find {$up_plot}.idd at=$&vmid
        meas dc supply_dn   find idd_dn_all at=$&vmid
        let idd_idle = supply_idle
        let idd_up   = supply_up
        let idd_dn   = supply_dn
      end
    else
      let ratio = 100*abs(2*icp/icp_high[code] - 1)
      if ratio gt ratio_max
        let ratio_max = ratio
      end
      if code eq 0
        let low_min = icp
      end
      if code eq 15
        let low_max = icp
      end
    end

    let mism = vecmax(200*abs(iup - idn)/(iup + idn)*in_range)
    echo low $&range code $&code mismatch $&mism
    if mism gt mism_max
      let mism_max = mism
    end
    if (range eq 0) and (mism gt mism_high)
      let mism_high = mism
    end
    if (range eq 1) and (mism gt mism_low)
      let mism_low = mism
    end
    let code = code + 1
  end
  let range = range + 1
end
alterparam low = 0

* ------------------------------------------------------------------
* Bleed DAC
* ------------------------------------------------------------------
alterparam code = 7
alterparam upon = 0
alterparam dnon = 0
alterparam trim = 0
reset
dc vctl 0.2 0.55 0.005
meas dc bleed find i(vctl) at=$&vmid
let bleed_lo = bleed

alterparam trim = 127
reset
dc vctl 0.2 0.55 0.005
meas dc bleed find i(vctl) at=$&vmid
let bleed_hi = bleed

alterparam trim = 64
reset
dc vctl 0.2 0.55 0.005
meas dc bleed find i(vctl) at=$&vmid
let bleed_zero = bleed

* ------------------------------------------------------------------
* Standby leakage
* ------------------------------------------------------------------
* Worst over the control range, with every bleed switch on and with
* every one off.
alterparam enable = 0
while trim_off ge 0
  alterparam trim = $&trim_off
  reset
  dc vctl 0.2 0.55 0.005
  let points = 0
  let points = length(v(vctrl))
  if points lt 71
    echo error: no standby operating point at trim $&trim_off
    quit 1
  end
  let in_range = (v(vctrl) le vtop - 0.2 + 1e-6)
  let leak_hi  = vecmax(i(vctl)*in_range)
  let leak_lo  = vecmin(i(vctl)*in_range)
  if abs(leak_hi) gt abs(leak)
    let leak = leak_hi
  end
  if abs(leak_lo) gt abs(leak)
    let leak = leak_lo
  end
  let trim_off = trim_off - 127
end

* ------------------------------------------------------------------
* Power
* ------------------------------------------------------------------
* Supply current at code 7 and mid-range, weighted for UP and DN both
* on for 50 ps of every 4 ns as in lock. The figure is built from the
* DC points and leaves out the gate charge of the switches, which the
* cp_switch bench includes.
let duty = 50e-12/4e-9
let idd  = idd_idle + duty*(idd_up - idd_idle) + duty*(idd_dn - idd_idle)

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
let icp_up_ua           = icp_up7*1e6
let icp_dn_ua           = icp_dn7*1e6
let mismatch_max_pct    = mism_max
let mismatch_high_pct   = mism_high
let mismatch_low_pct    = mism_low
let icp_min_ua          = icp_min*1e6
let icp_max_ua          = icp_max*1e6
let icp_low_min_ua      = low_min*1e6
let icp_low_max_ua      = low_max*1e6
let low_ratio_error_pct = ratio_max
let step_max_pct        = step_max
let bleed_min_na        = bleed_lo*1e9
let bleed_max_na        = bleed_hi*1e9
let bleed_zero_na       = bleed_zero*1e9
let leak_off_na         = leak*1e9
let power_uw            = idd*vtop*1e6
echo icp_up_ua = $&icp_up_ua
echo icp_dn_ua = $&icp_dn_ua
echo mismatch_max_pct = $&mismatch_max_pct
echo icp_min_ua = $&icp_min_ua
echo icp_max_ua = $&icp_max_ua
echo icp_low_min_ua = $&icp_low_min_ua
echo icp_low_max_ua = $&icp_low_max_ua
echo low_ratio_error_pct = $&low_ratio_error_pct
echo mismatch_high_pct = $&mismatch_high_pct
echo mismatch_low_pct = $&mismatch_low_pct
echo step_max_pct = $&step_max_pct
echo bleed_min_na = $&bleed_min_na
echo bleed_max_na = $&bleed_max_na
echo bleed_zero_na = $&bleed_zero_na
echo leak_off_na = $&leak_off_na
echo power_uw = $&power_uw
* CPU seconds of this run. rusage prints no CPU time in batch mode, so the
* process table is read. ngspice expands $$ to its own process id only
* when a character follows it, hence /proc/$$/.
shell basename /proc/$$/ | xargs ps --no-headers -o times -p | xargs printf "cpu_s \\075 %s\\n"
.endc

.end
