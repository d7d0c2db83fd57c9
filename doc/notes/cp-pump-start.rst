Pump start after standby
========================

1 Failure
---------

Every restart of the pump began with its down source alone. While CP_EN
was low the pump parked vbp at VDD, so the 2 pF compensation capacitor
Cc held no charge, and at CP_EN the OTA's two tails (about 4 uA) took
about 95 ns at tt_0v70_25c to bring vbp to its running level, while vbn
on its 0.5 pF was back in about 25 ns. The bleed's source mirror came
back on its 31 nA unit while its 128 nA sink started at once. In the
wake bench (logic of commit 0edd857) VCTRL fell by 2.3 mV within 20 ns
at ff_0v735_m40c and by 2.7 mV within 40 ns at ss_0v665_125c of the
pump's start, and DDIV drifted to 84 to 99 ps late over the next 70 ns.

2 Cause
-------

One enable, CP_EN, ran both the pump's bias chain (mirrors, replica,
OTA, bleed) and its up and down switches, so the slowest node, vbp, only
began to move when the pump was already switching.

A first fix moved the bias chain to its own enable and left the bleed
on CP_EN. The cp_start bench then read the bleed's full-scale source
75% off one REF cycle after CP_EN at ss_0v665_125c, with the up and down
currents within 0.8%. At CP_EN the drains of the bleed's on bits fell
from VDD to VCTRL and kicked bleedp through their gate-drain capacitance,
and the 31 nA diode took tens of nanoseconds to restore it.

3 Fix
-----

The pump has a second enable, BIAS_EN, which the analog top ties to the
bias block's enable. BIAS_EN runs the mirrors, the replica with its
switches, the OTA and the whole bleed, and parks them in standby as
before. CP_EN parks only the switch drivers and the source drains of the
up and down branches, which sit at their rails with no current while
their gates are biased. The bleed is a static trim of the pump's offset,
so it may act whenever the bias runs: in those states without CP_EN the
preset drive holds VCTRL, except in the drive offset search of a cold
start, where the trim is at its zero code. The model's pump takes the
bleed from the bias in the same way.

The logic raises BIAS_EN on the first REF edge of a wake and CP_EN when
the phase walk ends, 172 to 188 ns later in the wake bench's earlier
runs. The sequencer now also holds the wake's pump start until BIAS_EN
has been high for PUMP_START_CYCLES (36 REF cycles, 144 ns), and the
logic bench checks that wait at every rise of CP_EN (pump_start_wait).
The wake bench holds BIAS_EN from its operating point, as it holds
DAC_EN, so its forced start closes the loop on a settled pump.

Standby, with both enables low, parks every node as before. The cp, cp
switching, cp_code0 and bbpd_lock benches and the model's parameter
step tie both enables to one line, so their circuits are unchanged.

4 Run
-----

Short decks of bias and pump with the first fix (VCTRL held at VDD / 2,
UP held on, codes 0 and 15 of the high range, gear integration, 2 ps
steps) gave vbp within 1 mV of its final level 86 to 129 ns after
BIAS_EN over the three corners, the slowest at ss_0v665_125c code 15.
Two more of those decks at tt_0v70_25c, code 7, ran under trap
integration, so each reading carries the alternation described below.
With CP_EN 80 ns after BIAS_EN the up current was still about 58% low
one REF cycle after CP_EN, and with both enables rising together, as in
the old pump, it stayed under 1 uA for over 30 ns.

Under trap integration the current in the VCTRL source alternated by
about 9% between time points while every node voltage stood still, so
the cp_start bench integrates with gear. Steps of 5 and 10 ps stopped
with "Timestep too small" at the enable edges at tt_0v70_25c and
ff_0v735_m40c, with kit buffers or 1 k resistors on the static lines,
so the bench keeps 2 ps.

The cp_start bench (``signoff sim signoff/atiwakeclock.toml cp_start
--corner C``) runs UP and then DN held on at code 15 of the high range
and code 0 of the low range, and the bleed's sink alone and its source
at full scale, each with CP_EN 144 ns after BIAS_EN. It prints the
largest error one REF cycle after CP_EN against the mean of the last
10 ns (project row cp_start_error_pct, at most 2%). Its figures at every
corner are in the datasheet.
