Pump switch charge in standby
=============================

1 Failure
---------

In the open-loop probe of the loop bench at tt_0v70_25c (schematic, pump EN low, DAC preset off), VCTRL rose by about 6.5 mV at every REF edge and relaxed into C1 between edges, about 7 fC a cycle. The probe averages the ring frequency over that drift, so its correction of the preset VCTRL was wrong and the closed loop started 45 MHz low.

2 Cause
-------

The PFD keeps pulsing while the pump is in standby, and the output switches were driven straight from the PFD (Npsw from UPB, Nnsw from DN). Every pulse turned them on and connected VCTRL to their source nodes (upsrc and dnsrc), which sit near the rails while the sources are parked off.

3 Fix
-----

EN now gates both switch drives inside the pump. The up switch gate (upgate) is NAND(UP, EN) and the down switch gate (dngate) is NOR(DNB, enb), which is DN and EN. With EN low, upgate is held at VDD and dngate at 0 V whatever the PFD does. Each side has one gate with a two-high stack on its turn-on edge, so the up and down paths keep the same delay. The port list is unchanged, and UPB and DN are no longer used inside the pump.

A copy of the cp_switch deck with probes on the new gates (tt_0v70_25c, schematic, zero phase offset) gave the delays below.

==========================  ========  ========
Edge                        Up (ps)   Down (ps)
==========================  ========  ========
Turn-on, input to gate      4.9       5.2
Turn-off, input to gate     6.0       5.4
Switch gate pulse width     61.4      60.4
==========================  ========  ========

The cp_switch bench now also prints two charges per REF cycle, taken from C1 and C2 over cycles 5 to 39. ``standby_charge_fc`` is measured with the pump and bias EN low and the PFD running at a 20 ps offset, and ``charge_pulse_fc`` with the pump enabled at zero offset. EN falls 0.5 ns after the start in the standby run, because the standby operating point of that deck does not converge. The table gives the bench figures at tt_0v70_25c (schematic) before and after the change. The charges before the change come from the new bench run on the earlier pump.

=========================  ========  ========
Figure                     Before    After
=========================  ========  ========
standby_charge_fc          0.0080    0.0004
charge_pulse_fc            0.0293    0.0217
lock_offset_ps             -1.24     -0.88
vctrl_slope_mv_per_us      5.660     5.543
slope_zero_mv_per_us       0.329     0.234
ripple_mv                  0.396     0.438
power_uw                   38.14     38.30
=========================  ========  ========

At the lock point the pump moves 1.27 fC a pulse at code 7 (21.44 uA from the cp bench times the 59.1 ps reset pulse of the pfd bench, both tt_0v70_25c, schematic). With series probes in a copy of the cp_switch deck at zero offset (tt_0v70_25c, schematic), the up switch passed 1.35 fC a pulse and the down switch 1.34 fC, so the charge the switches share nearly cancels. The net 0.022 fC a cycle of ``charge_pulse_fc`` is 1.7% of the lock-point charge, and about 0.013 fC of it is the 3.3 nA bleed offset at trim 64 (cp bench, tt_0v70_25c, schematic). No switch was resized.

The cp bench figures at tt_0v70_25c (schematic) are unchanged to the printed precision apart from ``bleed_zero_na`` (3.301 to 3.299 nA) and ``leak_off_na`` (0.0684 to 0.0682 nA). In the run before the change the standby sweep stopped at VCTRL = 0.365 V without converging, so that earlier figure covers 0.2 to 0.36 V only. After the change the sweep ran over the whole range.

4 Loop
------

The block testbench does not reproduce the size of the loop's drift. With the earlier pump, the cp_switch standby run moved 0.008 fC a cycle, and a copy started with ``uic`` and the pump nodes at 0 V moved about 0.02 fC a cycle (both tt_0v70_25c, schematic). The open-loop probe of the loop's settling run, in which the ring and MMD are behavioural and nothing else touches VCTRL, does show it. At tt_0v70_25c with the earlier pump VCTRL rose from 324.2 to 333.3 mV over six reference cycles, and with the gated pump it moved 0.02 mV.
