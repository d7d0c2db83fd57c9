* dac bench: static codes, comparator, preset drive and its start, offset search, standby hold
* ------------------------------------------------------------------
* dac.sp   testbench of the control-voltage DAC
* ------------------------------------------------------------------

.include spice/mismatch.inc
.option method=trap xmu=0.45 abstol=1e-11

* Without a shunt, or with 100 G, operating points stopped with NaN on
* every node at some codes and modes, and the warnings name the inner
* nodes of single devices as singular. Every node therefore gets 1 G to
* ground. That draws 0.35 nA from each of VC1 and VCTRL at 0.35 V, which
* the standby hold supplies through its switch, so the standby figures
* carry it.
.option rshunt=1e9
.csparam vsup = {vdd}

* ==================================================================
* Run settings
* ==================================================================
* Each run sets these with alterparam and reset

.param sweep     = 1
.param code      = 0
.param en_on     = 1
.param en_to     = 1
.param t_en      = 1
.param hold_on   = 0
.param pre_on    = 0
.param strong_on = 0
.param zero_on   = 0
.param clk_on    = 0
.param r_force   = 1e9
.param v_force   = 0.35
.param v_step    = 0
.param v_init    = 0.35
.param v_init1   = 0.35
.param h_init    = 0
.param t_mode    = 1
.param t_hold    = 1
.param hold_to   = 0
.param pre_to    = 0
.param strong_to = 0
.param zero_to   = 0
.param t_code    = 1
.param code_to   = 0
.param t_clk     = 0.5n

* ==================================================================
* Supplies
* ==================================================================
* The DAC has its own source so that its current reads apart from the
* kit cells.

vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}

* ==================================================================
* Code, mode and clock drivers
* ==================================================================
* Static codes, 3 ns each: 0, every single bit, the major carries, full
* scale, 341, 682 and the two preset levels 322 and 686. A code is
* added in series for the other runs, which moves from code to code_to
* at t_code. The mode lines move to their _to levels at t_mode, except
* HOLD, which moves at t_hold, and EN, which moves at t_en.

vs0 s0 0 pwl(0 0 3n 0 3.05n {vdd*sweep} 6n {vdd*sweep} 6.05n 0 33n 0
+ 33.05n {vdd*sweep} 63n {vdd*sweep} 63.05n 0 72n 0)
vs1 s1 0 pwl(0 0 6n 0 6.05n {vdd*sweep} 9n {vdd*sweep} 9.05n 0 33n 0
+ 33.05n {vdd*sweep} 60n {vdd*sweep} 60.05n 0 63n 0 63.05n {vdd*sweep}
+ 72n {vdd*sweep})
vs2 s2 0 pwl(0 0 9n 0 9.05n {vdd*sweep} 12n {vdd*sweep} 12.05n 0 36n 0
+ 36.05n {vdd*sweep} 63n {vdd*sweep} 63.05n 0 69n 0 69.05n {vdd*sweep}
+ 72n {vdd*sweep})
vs3 s3 0 pwl(0 0 12n 0 12.05n {vdd*sweep} 15n {vdd*sweep} 15.05n 0
+ 39n 0 39.05n {vdd*sweep} 60n {vdd*sweep} 60.05n 0 63n 0
+ 63.05n {vdd*sweep} 66n {vdd*sweep} 66.05n 0 69n 0 69.05n {vdd*sweep}
+ 72n {vdd*sweep})
vs4 s4 0 pwl(0 0 15n 0 15.05n {vdd*sweep} 18n {vdd*sweep} 18.05n 0
+ 42n 0 42.05n {vdd*sweep} 63n {vdd*sweep} 63.05n 0 72n 0)
vs5 s5 0 pwl(0 0 18n 0 18.05n {vdd*sweep} 21n {vdd*sweep} 21.05n 0
+ 45n 0 45.05n {vdd*sweep} 60n {vdd*sweep} 60.05n 0 63n 0
+ 63.05n {vdd*sweep} 66n {vdd*sweep} 66.05n 0 69n 0 69.05n {vdd*sweep}
+ 72n {vdd*sweep})
vs6 s6 0 pwl(0 0 21n 0 21.05n {vdd*sweep} 24n {vdd*sweep} 24.05n 0
+ 48n 0 48.05n {vdd*sweep} 63n {vdd*sweep} 63.05n 0 66n 0
+ 66.05n {vdd*sweep} 69n {vdd*sweep} 69.05n 0 72n 0)
vs7 s7 0 pwl(0 0 24n 0 24.05n {vdd*sweep} 27n {vdd*sweep} 27.05n 0
+ 51n 0 51.05n {vdd*sweep} 60n {vdd*sweep} 60.05n 0 63n 0
+ 63.05n {vdd*sweep} 66n {vdd*sweep} 66.05n 0 69n 0 69.05n {vdd*sweep}
+ 72n {vdd*sweep})
vs8 s8 0 pwl(0 0 27n 0 27.05n {vdd*sweep} 30n {vdd*sweep} 30.05n 0
+ 54n 0 54.05n {vdd*sweep} 63n {vdd*sweep} 63.05n 0 66n 0
+ 66.05n {vdd*sweep} 69n {vdd*sweep} 69.05n 0 72n 0)
vs9 s9 0 pwl(0 0 30n 0 30.05n {vdd*sweep} 33n {vdd*sweep} 33.05n 0
+ 57n 0 57.05n {vdd*sweep} 60n {vdd*sweep} 60.05n 0 63n 0
+ 63.05n {vdd*sweep} 66n {vdd*sweep} 66.05n 0 69n 0 69.05n {vdd*sweep}
+ 72n {vdd*sweep})

vc0 c0 s0 pwl(0 {vdd*(floor(code/1) - 2*floor(code/2))} {t_code} {vdd*(floor(code/1) - 2*floor(code/2))}
+ {t_code+50p} {vdd*(floor(code_to/1) - 2*floor(code_to/2))})
vc1 c1 s1 pwl(0 {vdd*(floor(code/2) - 2*floor(code/4))} {t_code} {vdd*(floor(code/2) - 2*floor(code/4))}
+ {t_code+50p} {vdd*(floor(code_to/2) - 2*floor(code_to/4))})
vc2 c2 s2 pwl(0 {vdd*(floor(code/4) - 2*floor(code/8))} {t_code} {vdd*(floor(code/4) - 2*floor(code/8))}
+ {t_code+50p} {vdd*(floor(code_to/4) - 2*floor(code_to/8))})
vc3 c3 s3 pwl(0 {vdd*(floor(code/8) - 2*floor(code/16))} {t_code} {vdd*(floor(code/8) - 2*floor(code/16))}
+ {t_code+50p} {vdd*(floor(code_to/8) - 2*floor(code_to/16))})
vc4 c4 s4 pwl(0 {vdd*(floor(code/16) - 2*floor(code/32))} {t_code} {vdd*(floor(code/16) - 2*floor(code/32))}
+ {t_code+50p} {vdd*(floor(code_to/16) - 2*floor(code_to/32))})
vc5 c5 s5 pwl(0 {vdd*(floor(code/32) - 2*floor(code/64))} {t_code} {vdd*(floor(code/32) - 2*floor(code/64))}
+ {t_code+50p} {vdd*(floor(code_to/32) - 2*floor(code_to/64))})
vc6 c6 s6 pwl(0 {vdd*(floor(code/64) - 2*floor(code/128))} {t_code} {vdd*(floor(code/64) - 2*floor(code/128))}
+ {t_code+50p} {vdd*(floor(code_to/64) - 2*floor(code_to/128))})
vc7 c7 s7 pwl(0 {vdd*(floor(code/128) - 2*floor(code/256))} {t_code} {vdd*(floor(code/128) - 2*floor(code/256))}
+ {t_code+50p} {vdd*(floor(code_to/128) - 2*floor(code_to/256))})
vc8 c8 s8 pwl(0 {vdd*(floor(code/256) - 2*floor(code/512))} {t_code} {vdd*(floor(code/256) - 2*floor(code/512))}
+ {t_code+50p} {vdd*(floor(code_to/256) - 2*floor(code_to/512))})
vc9 c9 s9 pwl(0 {vdd*(floor(code/512) - 2*floor(code/1024))} {t_code} {vdd*(floor(code/512) - 2*floor(code/1024))}
+ {t_code+50p} {vdd*(floor(code_to/512) - 2*floor(code_to/1024))})

ven     en_in     0 pwl(0 {vdd*en_on} {t_en} {vdd*en_on} {t_en+50p} {vdd*en_to})
vhold   hold_in   0 pwl(0 {vdd*hold_on} {t_hold} {vdd*hold_on} {t_hold+50p} {vdd*hold_to})
vpreset preset_in 0 pwl(0 {vdd*pre_on} {t_mode} {vdd*pre_on} {t_mode+50p} {vdd*pre_to})
vstrong strong_in 0 pwl(0 {vdd*strong_on} {t_mode} {vdd*strong_on} {t_mode+50p} {vdd*strong_to})
vzero   zero_in   0 pwl(0 {vdd*zero_on} {t_mode} {vdd*zero_on} {t_mode+50p} {vdd*zero_to})
vclk    clk_in    0 pulse(0 {vdd*clk_on} {t_clk} 50p 50p 1.95n 4n)

xb0 0 vdd c0        v0     BUFx2_ASAP7_75t_R
xb1 0 vdd c1        v1     BUFx2_ASAP7_75t_R
xb2 0 vdd c2        v2     BUFx2_ASAP7_75t_R
xb3 0 vdd c3        v3     BUFx2_ASAP7_75t_R
xb4 0 vdd c4        v4     BUFx2_ASAP7_75t_R
xb5 0 vdd c5        v5     BUFx2_ASAP7_75t_R
xb6 0 vdd c6        v6     BUFx2_ASAP7_75t_R
xb7 0 vdd c7        v7     BUFx2_ASAP7_75t_R
xb8 0 vdd c8        v8     BUFx2_ASAP7_75t_R
xb9 0 vdd c9        v9     BUFx2_ASAP7_75t_R
xbe 0 vdd en_in     en     BUFx2_ASAP7_75t_R
xbh 0 vdd hold_in   hold   BUFx2_ASAP7_75t_R
xbp 0 vdd preset_in preset BUFx2_ASAP7_75t_R
xbs 0 vdd strong_in strong BUFx2_ASAP7_75t_R
xbz 0 vdd zero_in   zero   BUFx2_ASAP7_75t_R
xbc 0 vdd clk_in    clk    BUFx2_ASAP7_75t_R

* ==================================================================
* Device under test and its loads
* ==================================================================
* HIGHER drives one INVx1, about the D pin of the logic flop that
* samples it. VCTRL can be forced through 100 ohm for the comparator
* and hold runs and is left on 1 G otherwise.

xdut vdda 0 v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 hold preset strong zero en clk vctrl vc1 higher dac
xflt vctrl vc1 0 lpf
xld  0 vdd higher higher_load INVx1_ASAP7_75t_R

vforce force 0 pulse({v_force} {v_force-v_step} 3n 50p 50p 3.9n 1u)
rforce force vctrl {r_force*rfactor}

Cw_v0          v0          0 {cwire}
Cw_v1          v1          0 {cwire}
Cw_v2          v2          0 {cwire}
Cw_v3          v3          0 {cwire}
Cw_v4          v4          0 {cwire}
Cw_v5          v5          0 {cwire}
Cw_v6          v6          0 {cwire}
Cw_v7          v7          0 {cwire}
Cw_v8          v8          0 {cwire}
Cw_v9          v9          0 {cwire}
Cw_en          en          0 {cwire}
Cw_hold        hold        0 {cwire}
Cw_preset      preset      0 {cwire}
Cw_strong      strong      0 {cwire}
Cw_zero        zero        0 {cwire}
Cw_clk         clk         0 {cwire}
Cw_vctrl       vctrl       0 {cwire}
Cw_vc1         vc1         0 {cwire}
Cw_higher      higher      0 {cwire}
Cw_higher_load higher_load 0 {cwire}

* ==================================================================
* Initial state
* ==================================================================
* The filter starts from v_init and v_init1 and the code is already
* applied at time zero, because a code step through the kit buffers
* stalls the solver unless the step is held near 10 ps. The output
* latch is bistable while the comparator is precharged, so HIGHER
* starts from h_init (low unless a run expects a low decision) in every
* run and operating point.

.ic v(vctrl)={v_init} v(vc1)={v_init1}
.ic v(higher)={h_init} v(xdut.higherb)={vdd-h_init}
.nodeset v(higher)={h_init} v(xdut.higherb)={vdd-h_init}

* Newton from a cold start stopped with NaN on every node at some codes
* and modes, and any small change of the deck moved a case between
* converging and failing. The drive's amplifier, which runs in every
* operating point, is therefore given a start near its solution.
.param out_guess = {vdd*code/1024}
.nodeset v(xdut.out)={out_guess} v(xdut.drv)={out_guess} v(xdut.fb)={out_guess} v(xdut.tmid)={out_guess}
.nodeset v(xdut.dtail)={max(out_guess - 0.2, 0)} v(xdut.dx1)={vdd - 0.25} v(xdut.dxd)={vdd - 0.25}

.control
set num_threads=1

* ==================================================================
* Static codes
* ==================================================================
* The full transfer is rebuilt from the bit weights, and the solved
* composite codes show how far the ladder departs from superposition.

reset
tran 1p 72n 0 5p
compose codes values 0 1 2 4 8 16 32 64 128 256 512 3 7 15 31 63 127 255 511 1023 341 682 322 686
let vcode = vector(24)
let pcode = vector(24)
let n = 0
while n < 24
  let tk = 3n*n + 2.8n
  meas tran vstatic find v(xdut.out) at=$&tk
  meas tran istatic find i(vdda)     at=$&tk
  let vcode[n] = vstatic
  let pcode[n] = -istatic*vsup
  unlet vstatic
  unlet istatic
  let n = n + 1
end

let lsb    = (vcode[19] - vcode[0])/1023
let weight = vcode[1,10] - vcode[0]
let index  = vector(1024)
let vfull  = vcode[0] + 0*index
let i = 0
while i < 10
  let vfull = vfull + weight[i]*(floor(index/2^i) % 2)
  let i = i + 1
end
let dnl_full  = (vfull[1,1023] - vfull[0,1022])/lsb - 1
let carries   = vcode[3,10] - vcode[11,18]
let dnl_carry = carries/lsb - 1
let composite = vcode[11,23]
let rebuilt   = vector(13)
let m = 0
while m < 13
  let code = codes[m+11]
  let rebuilt[m] = vfull[code]
  let m = m + 1
end
let superposition = vecmax(abs(composite - rebuilt))/lsb
let dnl_a = vecmax(abs(dnl_full))
let dnl_b = vecmax(abs(dnl_carry))
let dnl_c = vecmin(dnl_full)
let dnl_d = vecmin(dnl_carry)
let dac_lsb_mv       = lsb*1e3
let dac_offset_mv    = vcode[0]*1e3
let dac_dnl_max_lsb  = max(dnl_a, dnl_b)
let dac_dnl_min_lsb  = min(dnl_c, dnl_d)
let dac_power_max_uw = vecmax(pcode)*1e6
let vout322 = vcode[22]
let vout512 = vcode[10]
let vout686 = vcode[23]
echo dac_lsb_mv = $&dac_lsb_mv
echo dac_offset_mv = $&dac_offset_mv
echo dac_dnl_max_lsb = $&dac_dnl_max_lsb
echo dac_dnl_min_lsb = $&dac_dnl_min_lsb
echo dac_superposition_error_lsb = $&superposition
echo dac_code322_v = $&vout322
echo dac_code512_v = $&vout512
echo dac_code686_v = $&vout686
echo dac_power_max_uw = $&dac_power_max_uw
set level322 = "$&vout322"
set level512 = "$&vout512"
set level686 = "$&vout686"
set lsb_v = "$&lsb"

* ==================================================================
* Comparator at 2 mV overdrive
* ==================================================================
* Code 512. VCTRL is forced 2 mV above OUT, 2 mV below it from 3 ns
* and above it again from 7 ns. The clock rises at 0.5, 4.5 and 8.5 ns.
* The decision time is read at the first edge. Values that later runs
* need are kept in shell variables, because each run starts a new plot.

let vabove = $level512 + 2m
alterparam sweep   = 0
alterparam code    = 512
alterparam clk_on  = 1
alterparam r_force = 100
alterparam v_force = $&vabove
alterparam v_step  = 4m
alterparam v_init  = $&vabove
alterparam v_init1 = $&vabove
reset
tran 1p 9.55n 0 2p
let vhalf = vsup/2
let vhigh = 0.9*vsup
let vlow  = 0.1*vsup
meas tran cmp_first trig v(clk) val=$&vhalf rise=1 targ v(higher) val=$&vhigh rise=1
meas tran hi_before find v(higher) at=4.4n
meas tran lo_after  find v(higher) at=8.4n
meas tran hi_after  find v(higher) at=9.5n
let cmp_decision_ps = cmp_first*1e12
let cmp_ok = (hi_before gt vhigh)*(lo_after lt vlow)*(hi_after gt vhigh)
echo cmp_decision_ps = $&cmp_decision_ps
echo cmp_ok = $&cmp_ok

* ==================================================================
* Comparator kick on VCTRL
* ==================================================================
* VCTRL sits on the filter alone, 1 mV above OUT. The kick is the
* largest excursion of VCTRL between the second clock edge and the
* third, against VCTRL 20 ps before the edge. The first edge is left
* out because the initial state is released at time zero.

let vkick = $level512 + 1m
alterparam r_force = 1e9
alterparam v_step  = 0
alterparam v_force = $&vkick
alterparam v_init  = $&vkick
alterparam v_init1 = $&vkick
reset
tran 1p 8.5n 0 2p
meas tran v_ref  find v(vctrl) at=4.48n
meas tran v_high max  v(vctrl) from=4.5n to=8.46n
meas tran v_low  min  v(vctrl) from=4.5n to=8.46n
let cmp_kick_mv = max(v_high - v_ref, v_ref - v_low)*1e3
echo cmp_kick_mv = $&cmp_kick_mv

* ==================================================================
* Comparator offset
* ==================================================================
* Bisection on VCTRL - OUT, one decision a step at the 0.5 ns edge.
* The offset is the input at which HIGHER turns high.

alterparam r_force = 100
set x_low  = -4m
set x_high = 4m
repeat 4
  let x_try = ($x_low + $x_high)/2
  set x_try = "$&x_try"
  let v_try = $level512 + $x_try
  alterparam v_force = $&v_try
  alterparam v_init  = $&v_try
  alterparam v_init1 = $&v_try
  reset
  tran 1p 1.05n 0 2p
  meas tran h_end find v(higher) at=1n
  if h_end gt vsup/2
    set x_high = "$x_try"
  else
    set x_low = "$x_try"
  end
end
let cmp_offset_mv = ($x_low + $x_high)/2*1e3
echo cmp_offset_mv = $&cmp_offset_mv

* ==================================================================
* Offset check with ZERO
* ==================================================================
* Each run starts with the strong preset at code 512 and VCTRL 20 mV
* the wrong way on the filter. At 0.1 ns PRESET and STRONG fall as ZERO
* rises, as the logic does, and a 3 mV threshold shift is put on the
* VCTRL-side input device. A positive delvtrand raises that device's
* current, which reads as the held level higher, so HIGHER must follow
* the sign of the shift and not VCTRL.

alterparam r_force   = 1e9
alterparam pre_on    = 1
alterparam strong_on = 1
alterparam t_mode    = 0.1n
alterparam zero_to   = 1
let v_wrong = $level512 - 20m
alterparam v_force = $&v_wrong
alterparam v_init  = $&v_wrong
alterparam v_init1 = $&v_wrong
reset
alter @n.xdut.npip[delvtrand] = 3m
tran 1p 1.05n 0 2p
meas tran zero_plus find v(higher) at=1n
set zero_plus = "$&zero_plus"

let v_wrong = $level512 + 20m
alterparam v_force = $&v_wrong
alterparam v_init  = $&v_wrong
alterparam v_init1 = $&v_wrong
alterparam h_init  = $&vsup
reset
alter @n.xdut.npip[delvtrand] = -3m
tran 1p 1.05n 0 2p
meas tran zero_minus find v(higher) at=1n
let cmp_zero_ok = ($zero_plus gt 0.9*vsup)*(zero_minus lt 0.1*vsup)
echo cmp_zero_ok = $&cmp_zero_ok

alterparam pre_on    = 0
alterparam strong_on = 0
alterparam t_mode    = 1
alterparam zero_to   = 0

* ==================================================================
* Designed offset sigma
* ==================================================================
* Mismatch rule of 25 mV for one fin at 21 nm, pair offset sqrt(2)
* times the device sigma. The latch pair counts through the gain of the
* preamplifier, read with the clock stopped and VCTRL 1 mV either side
* of OUT. The drive counts its mirror at full weight. Short runs stand
* in for operating points, which fail in this deck at the kit buffers.

alterparam clk_on  = 0
alterparam h_init  = 0
let v_try = $level512 + 1m
alterparam v_force = $&v_try
alterparam v_init  = $&v_try
alterparam v_init1 = $&v_try
reset
tran 100p 5n 0 100p
meas tran pb_plus find v(xdut.pb) at=5n
meas tran pa_plus find v(xdut.pa) at=5n
let split_plus = pb_plus - pa_plus
set split_plus = "$&split_plus"

let v_try = $level512 - 1m
alterparam v_force = $&v_try
alterparam v_init  = $&v_try
alterparam v_init1 = $&v_try
reset
tran 100p 5n 0 100p
meas tran pb_minus find v(xdut.pb) at=5n
meas tran pa_minus find v(xdut.pa) at=5n
let split_minus = pb_minus - pa_minus
let cmp_preamp_gain = ($split_plus - split_minus)/2m
let sigma_preamp = sqrt(2)*25/sqrt(16*84/21)
let sigma_latch  = sqrt(2)*25/sqrt(4*42/21)
let cmp_offset_sigma_mv   = sqrt(sigma_preamp^2 + (sigma_latch/cmp_preamp_gain)^2)
let drive_offset_sigma_mv = sqrt(2)*sqrt((25/sqrt(16*84/21))^2 + (25/sqrt(8*168/21))^2)
echo cmp_preamp_gain = $&cmp_preamp_gain
echo cmp_offset_sigma_mv = $&cmp_offset_sigma_mv
echo drive_offset_sigma_mv = $&drive_offset_sigma_mv

* ==================================================================
* Strong preset drive
* ==================================================================
* PRESET and STRONG with the filter attached. The drive first settles
* at code 512 (0.35 V) for 100 ns, which gives its offset. VCTRL starts
* 20 mV below that level, because the initial operating point failed
* with VCTRL held within a millivolt of it or 20 mV above it. The filter
* then starts at that level with code 322 (0.22 V) already applied. The
* drive starts saturated against the held VCTRL, with its compensation
* capacitor charged to match, which is harsher than a code step from a
* settled drive. The error is taken against the ladder's own level at
* the new code.

let v_start = $level512 - 20m
alterparam r_force   = 1e9
alterparam pre_on    = 1
alterparam strong_on = 1
alterparam code      = 512
alterparam v_init    = $&v_start
alterparam v_init1   = $level512
reset
tran 1n 100n 0 1n
meas tran settled_vctrl find v(vctrl)     at=100n
meas tran settled_out   find v(xdut.out) at=100n
let drive_offset_mv = (settled_vctrl - settled_out)*1e3
echo drive_offset_mv = $&drive_offset_mv

alterparam code    = 322
alterparam v_init  = $&settled_vctrl
alterparam v_init1 = $&settled_vctrl
reset
tran 100p 300n 0 1n
meas tran down_vctrl find v(vctrl) at=300n
meas tran down_vc1   find v(vc1)   at=300n
let settle_error = abs(v(vctrl) - $level322)
let settle_bad   = settle_error gt 2m
let settle_index = vector(length(settle_bad))
let settle_last  = vecmax(settle_bad*settle_index)
let settle_pick  = min(settle_last + 1, length(settle_bad) - 1)
let preset_settle_ns = time[settle_pick]*1e9
let preset_strong_error_300ns_mv = abs(down_vctrl - $level322)*1e3
let preset_strong_vc1_error_300ns_mv = abs(down_vc1 - $level322)*1e3
echo preset_strong_error_300ns_mv = $&preset_strong_error_300ns_mv
echo preset_strong_vc1_error_300ns_mv = $&preset_strong_vc1_error_300ns_mv
echo preset_settle_ns = $&preset_settle_ns

* ==================================================================
* Standby hold
* ==================================================================
* Code 512 with EN and HOLD high, as the logic keeps them in standby.
* VCTRL is forced through 100 ohm 1 mV below and above the static
* level for 1 us, and its current reaches the hold through the filter
* resistor. The hold's source resistance, switch and ladder together,
* is the change of VC1 over the change of that current, and the
* standby levels of VC1 and VCTRL are where the current would be zero.
* A force on VC1 itself gave a resistance 0.4% lower at tt_0v70_25c
* and 1.9% lower at ss_0v665_125c, but the extra source moved one
* seeded operating point at tt_0v70_25c into failure, so the bench
* keeps its netlist. The leak is the current that VC1 and VCTRL draw
* at their standby levels with HOLD low, which the hold supplies in
* standby. It is read directly, because the static level of code 512
* came out 0.06 mV (tt_0v70_25c) and 0.3 mV (ss_0v665_125c) apart in
* the sweep and in a run of that code alone. The 1 G shunts of the
* options draw about 0.35 nA of it at each of the two nodes and add
* nothing measurable to the resistance. The option applies at every
* reset, and -1 G on those two nodes to cancel it made gmin stepping
* fail at tt_0v70_25c, so the leak is printed with the shunts.

alterparam pre_on    = 0
alterparam strong_on = 0
alterparam hold_on   = 1
alterparam code      = 512
alterparam r_force   = 100
let v_try = $level512 - 1m
alterparam v_force = $&v_try
alterparam v_init  = $&v_try
alterparam v_init1 = $&v_try
reset
tran 2n 1u 0 2n
meas tran hold_low_vc1   find v(vc1)     at=1u
meas tran hold_low_vctrl find v(vctrl)   at=1u
meas tran hold_low_i     find i(vforce)  at=1u
set hold_low_vc1   = "$&hold_low_vc1"
set hold_low_vctrl = "$&hold_low_vctrl"
set hold_low_i     = "$&hold_low_i"

let v_try = $level512 + 1m
alterparam v_force = $&v_try
alterparam v_init  = $&v_try
alterparam v_init1 = $&v_try
reset
tran 2n 1u 0 2n
meas tran hold_high_vc1   find v(vc1)    at=1u
meas tran hold_high_vctrl find v(vctrl)  at=1u
meas tran hold_high_i     find i(vforce) at=1u

* The source current flows out of VCTRL, so the current into it is -i
let hold_ohm    = (hold_high_vc1 - $hold_low_vc1)/($hold_low_i - hold_high_i)
let hold_share  = $hold_low_i/($hold_low_i - hold_high_i)
let hold_level  = $hold_low_vc1 + hold_share*(hold_high_vc1 - $hold_low_vc1)
let vctrl_held  = $hold_low_vctrl + hold_share*(hold_high_vctrl - $hold_low_vctrl)
let hold_resistance_kohm = hold_ohm/1e3
let hold_level_mv        = (hold_level - $level512)*1e3
echo hold_resistance_kohm = $&hold_resistance_kohm
echo hold_level_mv = $&hold_level_mv
set level_held = "$&hold_level"
set vctrl_held = "$&vctrl_held"

alterparam hold_on = 0
alterparam v_force = $vctrl_held
alterparam v_init  = $vctrl_held
alterparam v_init1 = $level_held
reset
tran 2n 1u 0 2n
meas tran leak_i find i(vforce) at=1u
let hold_leak_na = -leak_i*1e9
echo hold_leak_na = $&hold_leak_na
alterparam hold_on = 1

* The drift is read from the standby level, so that the pull of the
* hold onto that level, about 0.1 mV in the first microsecond from the
* static level at tt_0v70_25c, is left out.

alterparam r_force = 1e9
alterparam v_force = $vctrl_held
alterparam v_init  = $vctrl_held
alterparam v_init1 = $level_held
reset
tran 100p 1.1u 0 2n
meas tran vc1_start find v(vc1) at=100n
meas tran vc1_end   find v(vc1) at=1.1u
meas tran i_standby avg i(vdda) from=100n to=1.1u
let hold_drift_mv_per_us = (vc1_end - vc1_start)*1e3
let standby_uw = -i_standby*vsup*1e6
echo hold_drift_mv_per_us = $&hold_drift_mv_per_us
echo standby_uw = $&standby_uw

* ==================================================================
* Drive start from standby
* ==================================================================
* Code 512 in standby, with VCTRL and VC1 on the filter at their standby
* levels. DRIVE rises at 1 ns as PRESET and STRONG rise, and HOLD falls
* 8 ns later, two REF cycles, as at every wake. The dip is the largest
* excursion of VCTRL beyond its levels before the edge and 20 ns after
* it, so the drive's own offset, which the logic corrects, is left out.
* The move is the largest change of VCTRL and of VC1 within 50 ns of
* the edge against each one's level before it, offset included.

alterparam t_mode    = 1n
alterparam t_hold    = 9n
alterparam hold_to   = 0
alterparam pre_to    = 1
alterparam strong_to = 1
alterparam v_init    = $vctrl_held
alterparam v_init1   = $level_held
reset
tran 1p 51n 0 5p
meas tran start_vctrl find v(vctrl) at=0.95n
meas tran end_vctrl   find v(vctrl) at=21n
meas tran low_vctrl   min  v(vctrl) from=1n to=21n
meas tran high_vctrl  max  v(vctrl) from=1n to=21n
meas tran start_vc1   find v(vc1)   at=0.95n
meas tran end_vc1     find v(vc1)   at=21n
meas tran move_low_vctrl  min v(vctrl) from=1n to=51n
meas tran move_high_vctrl max v(vctrl) from=1n to=51n
meas tran move_low_vc1    min v(vc1)   from=1n to=51n
meas tran move_high_vc1   max v(vc1)   from=1n to=51n
let drive_dip_mv = max(0, max(min(start_vctrl, end_vctrl) - low_vctrl, high_vctrl - max(start_vctrl, end_vctrl)))*1e3
let drive_start_shift_mv = (end_vctrl - start_vctrl)*1e3
let drive_start_vc1_mv   = (end_vc1 - start_vc1)*1e3
let drive_move_vctrl_mv  = max(move_high_vctrl - start_vctrl, start_vctrl - move_low_vctrl)*1e3
let drive_move_vc1_mv    = max(move_high_vc1 - start_vc1, start_vc1 - move_low_vc1)*1e3
let drive_move_50ns_mv   = max(drive_move_vctrl_mv, drive_move_vc1_mv)
echo drive_dip_mv = $&drive_dip_mv
echo drive_start_shift_mv = $&drive_start_shift_mv
echo drive_start_vc1_mv = $&drive_start_vc1_mv
echo drive_move_vctrl_mv = $&drive_move_vctrl_mv
echo drive_move_vc1_mv = $&drive_move_vc1_mv
echo drive_move_50ns_mv = $&drive_move_50ns_mv

* ==================================================================
* Drive start after reset
* ==================================================================
* Code 512 with the DAC off at the operating point and VCTRL and VC1 on
* the filter at the static level. EN rises at 1 ns, and PRESET and
* STRONG rise 64 ns later (16 REF cycles), as the logic raises them at
* a start from reset. The throw has the form of the dip above, against
* VCTRL just before the edge and 30 ns after it. The settling time of
* DRV is read only before the edge, because closing the output
* switches pulls OUT for a fraction of a nanosecond.

alterparam hold_on   = 0
alterparam en_on     = 0
alterparam t_en      = 1n
alterparam t_mode    = 65n
alterparam v_init    = $level512
alterparam v_init1   = $level512
reset
tran 1p 95n 0 5p
let en_half = vsup/2
meas tran en_rise      when v(en)=$&en_half rise=1
meas tran reset_start  find v(vctrl) at=64.95n
meas tran reset_end    find v(vctrl) at=95n
meas tran reset_low    min  v(vctrl) from=65n to=95n
meas tran reset_high   max  v(vctrl) from=65n to=95n
meas tran reset_vc1    find v(vc1)   at=64.95n
meas tran reset_vc1_lo min  v(vc1)   from=65n to=95n
meas tran reset_vc1_hi max  v(vc1)   from=65n to=95n
let reset_drive_throw_mv = max(0, max(min(reset_start, reset_end) - reset_low, reset_high - max(reset_start, reset_end)))*1e3
let reset_drive_vc1_mv   = max(reset_vc1_hi - reset_vc1, reset_vc1 - reset_vc1_lo)*1e3
let drv_window = time lt 64.95n
let drv_index  = vector(length(time))
let drv_bad    = (abs(v(xdut.drv) - v(xdut.out)) gt 5m)*drv_window
let drv_last   = vecmax(drv_bad*drv_index)
let drv_end    = vecmax(drv_window*drv_index)
echo reset_drive_throw_mv = $&reset_drive_throw_mv
echo reset_drive_vc1_mv = $&reset_drive_vc1_mv
if drv_last lt drv_end
  let drv_pick = drv_last + 1
  let reset_drv_settle_ns = (time[drv_pick] - en_rise)*1e9
  echo reset_drv_settle_ns = $&reset_drv_settle_ns
else
  echo Error: DRV is not within 5 mV of OUT when PRESET and STRONG rise
end

alterparam en_on     = 1
alterparam t_en      = 1

alterparam hold_on   = 0
alterparam pre_on    = 1
alterparam strong_on = 1
alterparam t_mode    = 1
alterparam t_hold    = 1
alterparam hold_to   = 0
alterparam pre_to    = 0
alterparam strong_to = 0
let v_try = $level512 - 1m
alterparam v_force   = $&v_try

* ==================================================================
* Seeded mismatch case
* ==================================================================
* One draw of delvtrand under the run's seed. The draw holds through
* the resets below.

let v_start = $level512 - 20m
alterparam mismatch  = 1
alterparam code      = 512
alterparam v_init    = $&v_start
alterparam v_init1   = $level512
reset
tran 1n 100n 0 1n
meas tran seed_vctrl find v(vctrl)     at=100n
meas tran seed_out   find v(xdut.out) at=100n
let drive_offset_seed_mv = (seed_vctrl - seed_out)*1e3
set seed_level = "$&seed_vctrl"
echo drive_offset_seed_mv = $&drive_offset_seed_mv

alterparam pre_on    = 0
alterparam strong_on = 0
alterparam clk_on    = 1
alterparam r_force   = 100
set x_low  = -24m
set x_high = 24m
repeat 6
  let x_try = ($x_low + $x_high)/2
  set x_try = "$&x_try"
  let v_try = $level512 + $x_try
  alterparam v_force = $&v_try
  alterparam v_init  = $&v_try
  alterparam v_init1 = $&v_try
  reset
  tran 1p 1.05n 0 2p
  meas tran h_end find v(higher) at=1n
  if h_end gt vsup/2
    set x_high = "$x_try"
  else
    set x_low = "$x_try"
  end
end
let cmp_offset_seed_mv = ($x_low + $x_high)/2*1e3
echo cmp_offset_seed_mv = $&cmp_offset_seed_mv
set offset_seed = "$&cmp_offset_seed_mv"

* Offset search with ZERO, as the logic makes it. Each step starts in
* the strong preset at code 512 with VCTRL where the seeded drive left
* it. PRESET and STRONG fall as ZERO rises at 0.1 ns, the code moves to
* 448 plus the trial value at 0.6 ns, and the clock rises at 1.2 ns.
* HIGHER high keeps the trial bit. The offset found is the middle of
* the last code step, against the bisection above.

alterparam r_force   = 1e9
alterparam clk_on    = 1
alterparam pre_on    = 1
alterparam strong_on = 1
alterparam t_mode    = 0.1n
alterparam zero_to   = 1
alterparam t_code    = 0.6n
alterparam t_clk     = 1.2n
alterparam h_init    = 0
alterparam v_force   = $seed_level
alterparam v_init    = $seed_level
alterparam v_init1   = $seed_level
set sar_value = 0
set sar_bit   = 64
repeat 7
  let trial = $sar_value + $sar_bit
  set trial = "$&trial"
  let code_try = 448 + $trial
  alterparam code_to = $&code_try
  reset
  tran 1p 1.75n 0 2p
  meas tran h_sar find v(higher) at=1.7n
  if h_sar gt vsup/2
    set sar_value = "$trial"
  end
  let next_bit = floor($sar_bit/2)
  set sar_bit = "$&next_bit"
end
let sar_found = $sar_value
let sar_end   = (sar_found eq 0) + (sar_found eq 127)
let cmp_offset_zero_mv   = -(sar_found - 64 + 0.5)*$lsb_v*1e3
let cmp_zero_error_lsb   = abs(cmp_offset_zero_mv - $offset_seed)/($lsb_v*1e3)
let cmp_zero_search_ok   = (sar_end eq 0)*(cmp_zero_error_lsb le 1.5)
echo cmp_zero_code_offset = $&sar_found
echo cmp_offset_zero_mv = $&cmp_offset_zero_mv
echo cmp_zero_error_lsb = $&cmp_zero_error_lsb
echo cmp_zero_search_ok = $&cmp_zero_search_ok

alterparam t_mode  = 1
alterparam zero_to = 0
alterparam t_code  = 1
alterparam t_clk   = 0.5n

* CPU seconds of this run. rusage prints no CPU time in batch mode, so the
* process table is read. ngspice expands $$ to its own process id only
* when a character follows it, hence /proc/$$/.
shell basename /proc/$$/ | xargs ps --no-headers -o times -p | xargs printf "cpu_s \\075 %s\\n"
.endc

.end
