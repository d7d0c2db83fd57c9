Bias reference current into the pump's input mirror
* ------------------------------------------------------------------
* bias.sp   reference current and mirror headroom
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd   vdd 0        {vdd}
vpump vdd vdd_pump 0

* The resistor factor as a voltage, so the control block can scale IREF
* back to the typical R1.
vrfactor rfactor_level 0 {rfactor}

* ------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------
* BIAS_EN high, pump switches off, code 0 of the high range, trim 64.
vhi hi_src 0 {vdd}
vlo lo_src 0 0
xhibuf 0 vdd hi_src hi BUFx2_ASAP7_75t_R
xlobuf 0 vdd lo_src lo BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------
xbias vdd_pump 0 hi iref_bias bias
viref iref_bias iref dc 0
xcp   vdd_pump 0 lo hi lo hi iref lo lo lo lo lo lo lo lo lo lo lo hi hi lo vctrl cp
vctl  vctrl 0 dc {vdd/2}

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_hi_src hi_src 0 {cwire}
Cw_lo_src lo_src 0 {cwire}
Cw_hi     hi     0 {cwire}
Cw_lo     lo     0 {cwire}
Cw_iref   iref   0 {cwire}
Cw_vctrl  vctrl  0 {cwire}

.option method=trap abstol=1e-11 vntol=1e-5 rshunt=1e9

.control
set num_threads=1
op

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* IREF times rfactor is the current at the typical R1. The pump code
* table is scaled to it, and Icp times the filter resistor follows it.
let iref_ua        = -i(viref)*1e6
let iref_scaled_ua = iref_ua*v(rfactor_level)
let headroom_mv    = (v(vdd) - v(xbias.drive))*1000
echo iref_ua = $&iref_ua
echo iref_scaled_ua = $&iref_scaled_ua
echo headroom_mv = $&headroom_mv
shell basename /proc/$$/ | xargs ps --no-headers -o times -p | xargs printf "cpu_s \\075 %s\\n"
.endc

.end
