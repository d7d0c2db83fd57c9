* dac bench: static codes, comparator, preset settling, standby hold
* ------------------------------------------------------------------
* dac.sp   testbench of the control-voltage DAC
* ------------------------------------------------------------------

.include spice/mismatch.inc
.option method=trap xmu=0.45 abstol=1e-11
.csparam vsup = {vdd}

* ==================================================================
* Run settings
* ==================================================================
* Each run sets these with alterparam and reset

.param sweep   = 1
.param code    = 0
.param en_on   = 1
.param hold_on = 0
.param pre_on  = 0
.param clk_on  = 0
.param r_force = 1e9
.param v_force = 0.35
.param v_step  = 0
.param v_init  = 0.35
.param v_init1 = 0.35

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
* Static codes, 5 ns each: 0, every single bit, the major carries, 85,
* 170, 81 and 176. A DC code is added in series for the other runs.

vs0 s0 0 pwl(0 0 5n 0 5.05n {vdd*sweep} 10n {vdd*sweep} 10.05n 0 15n 0
+ 15.05n 0 20n 0 20.05n 0 25n 0 25.05n 0 30n 0 30.05n 0 35n 0 35.05n 0
+ 40n 0 40.05n 0 45n 0 45.05n {vdd*sweep} 50n {vdd*sweep}
+ 50.05n {vdd*sweep} 55n {vdd*sweep} 55.05n {vdd*sweep}
+ 60n {vdd*sweep} 60.05n {vdd*sweep} 65n {vdd*sweep}
+ 65.05n {vdd*sweep} 70n {vdd*sweep} 70.05n {vdd*sweep}
+ 75n {vdd*sweep} 75.05n {vdd*sweep} 80n {vdd*sweep}
+ 80.05n {vdd*sweep} 85n {vdd*sweep} 85.05n 0 90n 0 90.05n {vdd*sweep}
+ 95n {vdd*sweep} 95.05n 0 100n 0)
vs1 s1 0 pwl(0 0 5n 0 5.05n 0 10n 0 10.05n {vdd*sweep} 15n {vdd*sweep}
+ 15.05n 0 20n 0 20.05n 0 25n 0 25.05n 0 30n 0 30.05n 0 35n 0 35.05n 0
+ 40n 0 40.05n 0 45n 0 45.05n {vdd*sweep} 50n {vdd*sweep}
+ 50.05n {vdd*sweep} 55n {vdd*sweep} 55.05n {vdd*sweep}
+ 60n {vdd*sweep} 60.05n {vdd*sweep} 65n {vdd*sweep}
+ 65.05n {vdd*sweep} 70n {vdd*sweep} 70.05n {vdd*sweep}
+ 75n {vdd*sweep} 75.05n {vdd*sweep} 80n {vdd*sweep} 80.05n 0 85n 0
+ 85.05n {vdd*sweep} 90n {vdd*sweep} 90.05n 0 95n 0 95.05n 0 100n 0)
vs2 s2 0 pwl(0 0 5n 0 5.05n 0 10n 0 10.05n 0 15n 0 15.05n {vdd*sweep}
+ 20n {vdd*sweep} 20.05n 0 25n 0 25.05n 0 30n 0 30.05n 0 35n 0
+ 35.05n 0 40n 0 40.05n 0 45n 0 45.05n 0 50n 0 50.05n {vdd*sweep}
+ 55n {vdd*sweep} 55.05n {vdd*sweep} 60n {vdd*sweep}
+ 60.05n {vdd*sweep} 65n {vdd*sweep} 65.05n {vdd*sweep}
+ 70n {vdd*sweep} 70.05n {vdd*sweep} 75n {vdd*sweep}
+ 75.05n {vdd*sweep} 80n {vdd*sweep} 80.05n {vdd*sweep}
+ 85n {vdd*sweep} 85.05n 0 90n 0 90.05n 0 95n 0 95.05n 0 100n 0)
vs3 s3 0 pwl(0 0 5n 0 5.05n 0 10n 0 10.05n 0 15n 0 15.05n 0 20n 0
+ 20.05n {vdd*sweep} 25n {vdd*sweep} 25.05n 0 30n 0 30.05n 0 35n 0
+ 35.05n 0 40n 0 40.05n 0 45n 0 45.05n 0 50n 0 50.05n 0 55n 0
+ 55.05n {vdd*sweep} 60n {vdd*sweep} 60.05n {vdd*sweep}
+ 65n {vdd*sweep} 65.05n {vdd*sweep} 70n {vdd*sweep}
+ 70.05n {vdd*sweep} 75n {vdd*sweep} 75.05n {vdd*sweep}
+ 80n {vdd*sweep} 80.05n 0 85n 0 85.05n {vdd*sweep} 90n {vdd*sweep}
+ 90.05n 0 95n 0 95.05n 0 100n 0)
vs4 s4 0 pwl(0 0 5n 0 5.05n 0 10n 0 10.05n 0 15n 0 15.05n 0 20n 0
+ 20.05n 0 25n 0 25.05n {vdd*sweep} 30n {vdd*sweep} 30.05n 0 35n 0
+ 35.05n 0 40n 0 40.05n 0 45n 0 45.05n 0 50n 0 50.05n 0 55n 0 55.05n 0
+ 60n 0 60.05n {vdd*sweep} 65n {vdd*sweep} 65.05n {vdd*sweep}
+ 70n {vdd*sweep} 70.05n {vdd*sweep} 75n {vdd*sweep}
+ 75.05n {vdd*sweep} 80n {vdd*sweep} 80.05n {vdd*sweep}
+ 85n {vdd*sweep} 85.05n 0 90n 0 90.05n {vdd*sweep} 95n {vdd*sweep}
+ 95.05n {vdd*sweep} 100n {vdd*sweep})
vs5 s5 0 pwl(0 0 5n 0 5.05n 0 10n 0 10.05n 0 15n 0 15.05n 0 20n 0
+ 20.05n 0 25n 0 25.05n 0 30n 0 30.05n {vdd*sweep} 35n {vdd*sweep}
+ 35.05n 0 40n 0 40.05n 0 45n 0 45.05n 0 50n 0 50.05n 0 55n 0 55.05n 0
+ 60n 0 60.05n 0 65n 0 65.05n {vdd*sweep} 70n {vdd*sweep}
+ 70.05n {vdd*sweep} 75n {vdd*sweep} 75.05n {vdd*sweep}
+ 80n {vdd*sweep} 80.05n 0 85n 0 85.05n {vdd*sweep} 90n {vdd*sweep}
+ 90.05n 0 95n 0 95.05n {vdd*sweep} 100n {vdd*sweep})
vs6 s6 0 pwl(0 0 5n 0 5.05n 0 10n 0 10.05n 0 15n 0 15.05n 0 20n 0
+ 20.05n 0 25n 0 25.05n 0 30n 0 30.05n 0 35n 0 35.05n {vdd*sweep}
+ 40n {vdd*sweep} 40.05n 0 45n 0 45.05n 0 50n 0 50.05n 0 55n 0
+ 55.05n 0 60n 0 60.05n 0 65n 0 65.05n 0 70n 0 70.05n {vdd*sweep}
+ 75n {vdd*sweep} 75.05n {vdd*sweep} 80n {vdd*sweep}
+ 80.05n {vdd*sweep} 85n {vdd*sweep} 85.05n 0 90n 0 90.05n {vdd*sweep}
+ 95n {vdd*sweep} 95.05n 0 100n 0)
vs7 s7 0 pwl(0 0 5n 0 5.05n 0 10n 0 10.05n 0 15n 0 15.05n 0 20n 0
+ 20.05n 0 25n 0 25.05n 0 30n 0 30.05n 0 35n 0 35.05n 0 40n 0
+ 40.05n {vdd*sweep} 45n {vdd*sweep} 45.05n 0 50n 0 50.05n 0 55n 0
+ 55.05n 0 60n 0 60.05n 0 65n 0 65.05n 0 70n 0 70.05n 0 75n 0
+ 75.05n {vdd*sweep} 80n {vdd*sweep} 80.05n 0 85n 0 85.05n {vdd*sweep}
+ 90n {vdd*sweep} 90.05n 0 95n 0 95.05n {vdd*sweep} 100n {vdd*sweep})

vc0 c0 s0 {vdd*(floor(code/1) - 2*floor(code/2))}
vc1 c1 s1 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 s2 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 s3 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4 s4 {vdd*(floor(code/16) - 2*floor(code/32))}
vc5 c5 s5 {vdd*(floor(code/32) - 2*floor(code/64))}
vc6 c6 s6 {vdd*(floor(code/64) - 2*floor(code/128))}
vc7 c7 s7 {vdd*(floor(code/128) - 2*floor(code/256))}

ven     en_in     0 {vdd*en_on}
vhold   hold_in   0 {vdd*hold_on}
vpreset preset_in 0 {vdd*pre_on}
vclk    clk_in    0 pulse(0 {vdd*clk_on} 1n 50p 50p 1.95n 4n)

xb0 0 vdd c0        v0     BUFx2_ASAP7_75t_R
xb1 0 vdd c1        v1     BUFx2_ASAP7_75t_R
xb2 0 vdd c2        v2     BUFx2_ASAP7_75t_R
xb3 0 vdd c3        v3     BUFx2_ASAP7_75t_R
xb4 0 vdd c4        v4     BUFx2_ASAP7_75t_R
xb5 0 vdd c5        v5     BUFx2_ASAP7_75t_R
xb6 0 vdd c6        v6     BUFx2_ASAP7_75t_R
xb7 0 vdd c7        v7     BUFx2_ASAP7_75t_R
xbe 0 vdd en_in     en     BUFx2_ASAP7_75t_R
xbh 0 vdd hold_in   hold   BUFx2_ASAP7_75t_R
xbp 0 vdd preset_in preset BUFx2_ASAP7_75t_R
xbc 0 vdd clk_in    clk    BUFx2_ASAP7_75t_R

* ==================================================================
* Device under test and its loads
* ==================================================================
* HIGHER drives one INVx1, about the D pin of the logic flop that
* samples it. VCTRL can be forced through 100 ohm for the comparator
* run and is left on 1 G otherwise.

xdut vdda 0 v0 v1 v2 v3 v4 v5 v6 v7 hold preset en clk vctrl vc1 higher dac
xflt vctrl vc1 0 lpf
xld  0 vdd higher higher_load INVx1_ASAP7_75t_R

vforce force 0 pulse({v_force} {v_force-v_step} 10n 50p 50p 8.5n 1u)
rforce force vctrl {r_force*rfactor}

Cw_v0          v0          0 {cwire}
Cw_v1          v1          0 {cwire}
Cw_v2          v2          0 {cwire}
Cw_v3          v3          0 {cwire}
Cw_v4          v4          0 {cwire}
Cw_v5          v5          0 {cwire}
Cw_v6          v6          0 {cwire}
Cw_v7          v7          0 {cwire}
Cw_en          en          0 {cwire}
Cw_hold        hold        0 {cwire}
Cw_preset      preset      0 {cwire}
Cw_clk         clk         0 {cwire}
Cw_vctrl       vctrl       0 {cwire}
Cw_vc1         vc1         0 {cwire}
Cw_higher      higher      0 {cwire}
Cw_higher_load higher_load 0 {cwire}

* ==================================================================
* Initial state
* ==================================================================
* The filter starts from v_init and v_init1 and the code is already
* applied at time zero. A code step through the kit buffers stalls the
* solver unless the step is held near 10 ps, which makes a 300 ns
* settling run too long.

.ic v(vctrl)={v_init} v(vc1)={v_init1}
.nodeset v(higher)=0 v(xdut.higherb)={vdd}

.control
set num_threads=1

* ==================================================================
* Static codes
* ==================================================================
* The full transfer is rebuilt from the bit weights, and the solved
* composite codes show how far the ladder departs from superposition.

tran 1p 100n 0 5p
compose codes values 0 1 2 4 8 16 32 64 128 3 7 15 31 63 127 255 85 170 81 176
let vcode = vector(20)
let pcode = vector(20)
let n = 0
while n < 20
  let tk = 5n*n + 4.8n
  meas tran vstatic find v(xdut.out) at=$&tk
  meas tran istatic find i(vdda)     at=$&tk
  let vcode[n] = vstatic
  let pcode[n] = -istatic*vsup
  unlet vstatic
  unlet istatic
  let n = n + 1
end

let lsb    = (vcode[15] - vcode[0])/255
let weight = vcode[1,8] - vcode[0]
let vfull  = vector(256)
let k = 0
while k < 256
  let vk = vcode[0]
  let i = 0
  while i < 8
    let vk = vk + weight[i]*(floor(k/2^i) % 2)
    let i = i + 1
  end
  let vfull[k] = vk
  let k = k + 1
end
let dnl_full  = (vfull[1,255] - vfull[0,254])/lsb - 1
let carries   = vcode[3,8] - vcode[9,14]
let dnl_carry = carries/lsb - 1
let composite = vcode[9,19]
let rebuilt   = vector(11)
let m = 0
while m < 11
  let code = codes[m+9]
  let rebuilt[m] = vfull[code]
  let m = m + 1
end
let superposition = vecmax(abs(composite - rebuilt))/lsb
let dnl_a = vecmax(abs(dnl_full))
let dnl_b = vecmax(abs(dnl_carry))
let dnl_c = vecmin(dnl_full)
let dnl_d = vecmin(dnl_carry)
let dac_lsb_mv       = lsb*1e3
let dac_dnl_max_lsb  = max(dnl_a, dnl_b)
let dac_dnl_min_lsb  = min(dnl_c, dnl_d)
let dac_power_max_uw = vecmax(pcode)*1e6
let vout81  = vcode[18]
let vout128 = vcode[8]
let vout176 = vcode[19]
echo dac_lsb_mv = $&dac_lsb_mv
echo dac_dnl_max_lsb = $&dac_dnl_max_lsb
echo dac_dnl_min_lsb = $&dac_dnl_min_lsb
echo dac_superposition_error_lsb = $&superposition
echo dac_code81_v = $&vout81
echo dac_code128_v = $&vout128
echo dac_code176_v = $&vout176
echo dac_power_max_uw = $&dac_power_max_uw
set level81  = "$&vout81"
set level128 = "$&vout128"
set level176 = "$&vout176"
let vabove = vout128 + 2m

* ==================================================================
* Comparator at 2 mV overdrive
* ==================================================================
* Code 128. VCTRL is forced 2 mV above OUT, 2 mV below it from 10 ns
* and above it again from 18.5 ns. The clock rises at 1, 5, 9 ... 21 ns.
* The decision time is read at the first edge, where HIGHER leaves the
* low state set by the nodeset.

alterparam sweep   = 0
alterparam code    = 128
alterparam clk_on  = 1
alterparam r_force = 100
alterparam v_force = $&vabove
alterparam v_step  = 4m
alterparam v_init  = $&vabove
alterparam v_init1 = $&vabove
reset

tran 0.5p 24n 0 1p
let vhalf = vsup/2
let vhigh = 0.9*vsup
let vlow  = 0.1*vsup
meas tran cmp_first trig v(clk) val=$&vhalf rise=1 targ v(higher) val=$&vhigh rise=1
meas tran hi_before find v(higher) at=12.9n
meas tran lo_after  find v(higher) at=20.9n
meas tran hi_after  find v(higher) at=24n
let cmp_decision_ps = cmp_first*1e12
let cmp_ok = (hi_before gt vhigh)*(lo_after lt vlow)*(hi_after gt vhigh)
echo cmp_decision_ps = $&cmp_decision_ps
echo cmp_ok = $&cmp_ok

* ==================================================================
* Preset settling with the filter attached
* ==================================================================
* PRESET asserted, the filter at the code 128 level and code 81 applied
* at time zero. The second step to code 176 starts from the filter
* state 340 ns after the first.

alterparam clk_on  = 0
alterparam r_force = 1e9
alterparam v_force = $level128
alterparam v_step  = 0
alterparam pre_on  = 1
alterparam code    = 81
alterparam v_init  = $level128
alterparam v_init1 = $level128
reset

tran 100p 340n 0 2n
meas tran plain_vctrl_a32  find v(vctrl) at=32n
meas tran plain_vc1_a32    find v(vc1)   at=32n
meas tran plain_vctrl_a300 find v(vctrl) at=300n
meas tran plain_vc1_a300   find v(vc1)   at=300n
meas tran plain_vctrl_a340 find v(vctrl) at=340n
meas tran plain_vc1_a340   find v(vc1)   at=340n
set vctrl_a = "$&plain_vctrl_a340"
set vc1_a   = "$&plain_vc1_a340"
set ea_vctrl_32  = "$&plain_vctrl_a32"
set ea_vc1_32    = "$&plain_vc1_a32"
set ea_vctrl_300 = "$&plain_vctrl_a300"
set ea_vc1_300   = "$&plain_vc1_a300"

alterparam code    = 176
alterparam v_init  = $vctrl_a
alterparam v_init1 = $vc1_a
reset

tran 100p 300n 0 2n
meas tran plain_vctrl_b32  find v(vctrl) at=32n
meas tran plain_vc1_b32    find v(vc1)   at=32n
meas tran plain_vctrl_b300 find v(vctrl) at=300n
meas tran plain_vc1_b300   find v(vc1)   at=300n
let e_vctrl_32  = max(abs($ea_vctrl_32 - $level81),  abs(plain_vctrl_b32 - $level176))*1e3
let e_vc1_32    = max(abs($ea_vc1_32 - $level81),    abs(plain_vc1_b32 - $level176))*1e3
let e_vctrl_300 = max(abs($ea_vctrl_300 - $level81), abs(plain_vctrl_b300 - $level176))*1e3
let e_vc1_300   = max(abs($ea_vc1_300 - $level81),   abs(plain_vc1_b300 - $level176))*1e3
let preset_error_32ns_mv  = max(e_vctrl_32, e_vc1_32)
let preset_error_300ns_mv = max(e_vctrl_300, e_vc1_300)
echo preset_vctrl_error_32ns_mv = $&e_vctrl_32
echo preset_vc1_error_32ns_mv = $&e_vc1_32
echo preset_vctrl_error_300ns_mv = $&e_vctrl_300
echo preset_vc1_error_300ns_mv = $&e_vc1_300
echo preset_error_32ns_mv = $&preset_error_32ns_mv
echo preset_error_300ns_mv = $&preset_error_300ns_mv

* ==================================================================
* Preset with HOLD also asserted
* ==================================================================

alterparam hold_on = 1
alterparam code    = 81
alterparam v_init  = $level128
alterparam v_init1 = $level128
reset

tran 100p 340n 0 2n
meas tran both_vctrl_a32  find v(vctrl) at=32n
meas tran both_vc1_a32    find v(vc1)   at=32n
meas tran both_vctrl_a300 find v(vctrl) at=300n
meas tran both_vc1_a300   find v(vc1)   at=300n
meas tran both_vctrl_a340 find v(vctrl) at=340n
meas tran both_vc1_a340   find v(vc1)   at=340n
set vctrl_a = "$&both_vctrl_a340"
set vc1_a   = "$&both_vc1_a340"
let fa_32  = max(abs(both_vctrl_a32 - $level81),  abs(both_vc1_a32 - $level81))
let fa_300 = max(abs(both_vctrl_a300 - $level81), abs(both_vc1_a300 - $level81))
set fa_32  = "$&fa_32"
set fa_300 = "$&fa_300"

alterparam code    = 176
alterparam v_init  = $vctrl_a
alterparam v_init1 = $vc1_a
reset

tran 100p 300n 0 2n
meas tran both_vctrl_b32  find v(vctrl) at=32n
meas tran both_vc1_b32    find v(vc1)   at=32n
meas tran both_vctrl_b300 find v(vctrl) at=300n
meas tran both_vc1_b300   find v(vc1)   at=300n
let fb_32  = max(abs(both_vctrl_b32 - $level176),  abs(both_vc1_b32 - $level176))
let fb_300 = max(abs(both_vctrl_b300 - $level176), abs(both_vc1_b300 - $level176))
let hold_preset_error_32ns_mv  = max($fa_32, fb_32)*1e3
let hold_preset_error_300ns_mv = max($fa_300, fb_300)*1e3
echo hold_preset_error_32ns_mv = $&hold_preset_error_32ns_mv
echo hold_preset_error_300ns_mv = $&hold_preset_error_300ns_mv

* ==================================================================
* Standby hold
* ==================================================================
* Code 128, EN low and HOLD high from the operating point

alterparam en_on   = 0
alterparam pre_on  = 0
alterparam code    = 128
alterparam v_init  = $level128
alterparam v_init1 = $level128
reset

tran 100p 1.1u 0 2n
meas tran vc1_start find v(vc1) at=100n
meas tran vc1_end   find v(vc1) at=1.1u
meas tran i_standby avg i(vdda) from=100n to=1.1u
let hold_drift_mv_per_us = abs(vc1_end - vc1_start)*1e3
let standby_uw = -i_standby*vsup*1e6
echo hold_drift_mv_per_us = $&hold_drift_mv_per_us
echo standby_uw = $&standby_uw
rusage cputime
.endc

.end
