Charge pump currents at the pump's start, BIAS_EN ahead of EN as at a wake
* ------------------------------------------------------------------
* cp_start.sp   pump and bleed start after standby
* ------------------------------------------------------------------

.param code   = 7
.param low    = 0
.param trim   = 64
.param upon   = 1
.param dnon   = 0
.param lead   = 144n
.param tbias  = 2n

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
* PFD stand-in, code and trim
* ------------------------------------------------------------------
* UP or DN is held on from the start, so the current flows from the
* first edge of EN. These lines never switch in a run and come through
* 1 k each: behind kit buffers the step fell below 1e-23 s at the edges
* of EN at tt_0v70_25c and of BIAS_EN at ff_0v735_m40c with 5 and 10 ps
* step limits, the trouble node being the UP buffer's inner node.
vup  up_src  0 dc {vdd*upon}
vupb upb_src 0 dc {vdd*(1 - upon)}
vdn  dn_src  0 dc {vdd*dnon}
vdnb dnb_src 0 dc {vdd*(1 - dnon)}
Rup  up_src  up  {1000*rfactor}
Rupb upb_src upb {1000*rfactor}
Rdn  dn_src  dn  {1000*rfactor}
Rdnb dnb_src dnb {1000*rfactor}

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
Rc0  c0_src  c0  {1000*rfactor}
Rc1  c1_src  c1  {1000*rfactor}
Rc2  c2_src  c2  {1000*rfactor}
Rc3  c3_src  c3  {1000*rfactor}
Rlow low_src low {1000*rfactor}
Rt0  t0_src  t0  {1000*rfactor}
Rt1  t1_src  t1  {1000*rfactor}
Rt2  t2_src  t2  {1000*rfactor}
Rt3  t3_src  t3  {1000*rfactor}
Rt4  t4_src  t4  {1000*rfactor}
Rt5  t5_src  t5  {1000*rfactor}
Rt6  t6_src  t6  {1000*rfactor}

* ------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------
* BIAS_EN rises on the wake's first REF edge. EN follows when the loop
* closes after the wake's preset and phase walk, and never sooner than
* the sequencer's PUMP_START_CYCLES (36 REF cycles, 144 ns) after BIAS_EN.
vbias_en bias_en_src 0 pwl(0 0 {tbias} 0 {tbias+20p} {vdd})
ven      en_src      0 pwl(0 0 {tbias+lead} 0 {tbias+lead+20p} {vdd})
xbiasbuf 0 vdd bias_en_src bias_en BUFx2_ASAP7_75t_R
xenbuf   0 vdd en_src en BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------
xbias vdd_pump 0 bias_en iref bias
xcp   vdd_pump 0 up upb dn dnb iref c0 c1 c2 c3 low t0 t1 t2 t3 t4 t5 t6 bias_en en vctrl cp

* A DC source holds VCTRL at mid-range so that the current reads from it
vctl vctrl 0 dc {vdd/2}

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_up_src up_src 0 {cwire}
Cw_dn_src dn_src 0 {cwire}
Cw_upb_src upb_src 0 {cwire}
Cw_dnb_src dnb_src 0 {cwire}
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
Cw_bias_en_src bias_en_src 0 {cwire}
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
Cw_bias_en bias_en 0 {cwire}
Cw_en     en     0 {cwire}
Cw_iref   iref   0 {cwire}
Cw_vctrl  vctrl  0 {cwire}

* Leakage-held nodes stall the transient at the default abstol (design
* note "Transient stall of the pump benches"). Under trap the current in
* the VCTRL source alternates by about 9% from one point to the next
* with every node voltage steady, so this bench integrates with gear, at
* 2 ps steps because 5 ps stopped at the enable edges at ff_0v735_m40c.
.option method=gear abstol=1e-11

.control
set num_threads=1

let error_max = 0
let pump_max  = 0
let bleed_max = 0
let cases     = 0

* ------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------
* UP and then DN held on at the highest code of the high range, whose
* vbp settles last, and the lowest code of the low range, with the
* bleed at its zero code; then the bleed's sink alone (trim 0) and its
* source at full scale against the sink (trim 127), with UP and DN off.
compose case_code  values 15 0 15 0 7 7
compose case_low   values 0  1 0  1 0 0
compose case_up    values 1  1 0  0 0 0
compose case_dn    values 0  0 1  1 0 0
compose case_trim  values 64 64 64 64 0 127

let index = 0
while index < length(case_code)
  let code_now = case_code[index]
  let low_now  = case_low[index]
  let up_now   = case_up[index]
  let dn_now   = case_dn[index]
  let trim_now = case_trim[index]
  alterparam code = $&code_now
  alterparam low  = $&low_now
  alterparam upon = $&up_now
  alterparam dnon = $&dn_now
  alterparam trim = $&trim_now
  reset
  tran 1p 186n 0 2p
  let points = 0
  let points = length(time)
  let end_at = time[points - 1]
  if end_at lt 185.9n
    echo error: case $&index ended at $&end_at
    quit 1
  end

  * Current into VCTRL against its final value, the mean over the last
  * 10 ns, from one REF cycle after EN's edge at the buffer output
  let current = -i(vctl)
  let half    = v(vdd)[0]/2
  let en_edge = 0
  meas tran en_edge when v(en)=$&half rise=1
  if (en_edge lt 140n) or (en_edge gt 150n)
    echo error: case $&index has EN at $&en_edge
    quit 1
  end
  meas tran final avg current from=176n to=186n
  let check_from = en_edge + 4n
  let window = time ge check_from
  let error = 100*vecmax(abs(current - final)*window)/abs(final)
  let final_na = final*1e9
  echo case $&index code $&code_now low $&low_now up $&up_now dn $&dn_now trim $&trim_now final_na $&final_na error_pct $&error
  if error gt error_max
    let error_max = error
  end
  if (up_now + dn_now gt 0) and (error gt pump_max)
    let pump_max = error
  end
  if (up_now + dn_now eq 0) and (error gt bleed_max)
    let bleed_max = error
  end
  let cases = cases + 1
  let index = index + 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
let start_error_max_pct = error_max
let pump_error_max_pct  = pump_max
let bleed_error_max_pct = bleed_max
echo cases = $&cases
echo pump_error_max_pct = $&pump_error_max_pct
echo bleed_error_max_pct = $&bleed_error_max_pct
echo start_error_max_pct = $&start_error_max_pct
* CPU seconds of this run. rusage prints no CPU time in batch mode, so the
* process table is read. ngspice expands $$ to its own process id only
* when a character follows it, hence /proc/$$/.
shell basename /proc/$$/ | xargs ps --no-headers -o times -p | xargs printf "cpu_s \\075 %s\\n"
.endc

.end
