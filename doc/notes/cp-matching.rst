Pump up/down matching
=====================

1 Design
--------

The OTA holds the replica branch at VCTRL through vbp, so the up source copies the down source at the output voltage. Two input pairs cover the control range. The nmos pair (Nna, Nnb) works at the top of the range and the pmos pair (Npa, Npb) at the bottom. The target is an up/down mismatch within 5% at every code over VCTRL from 0.20 V to VDD - 0.20 V at every corner. The cp bench prints the worst value as ``mismatch_max_pct``, and the project row cp_matching holds it to that limit.

2 Attempts
----------

The table lists the three designs that were run. Every figure is the ``mismatch_max_pct`` of the cp bench (schematic). The first two designs were measured at codes 0 and 15 only, and the third at every code.

.. list-table::
   :header-rows: 1

   * - Design
     - tt_0v70_25c (%)
     - ss_0v665_125c (%)
     - ff_0v735_m40c (%)
   * - slvt pmos input pair
     - 3.87
     - 7.42
     - not run
   * - rvt pmos input pair
     - 1.04
     - 3.62
     - standby sweep failed
   * - rvt pmos input pair, every inner node railed in standby, off taps tied
     - 1.04
     - 3.63
     - 0.39

With the slvt pair the OTA lost the replica below about 0.4 V at ss, as described in the design note "Pump mismatch at low VCTRL". The rvt pair lifts the pmos tail node, so vbp reaches the bias that the up source needs at ss. That design stopped the cp bench at ff_0v735_m40c in its standby sweep at VCTRL = 0.20 V (gmin and source stepping failed, trouble reported at a kit buffer node), because several pump nodes were held only by off devices while EN was low.

The third design keeps the rvt pair and pulls every inner node of the pump to a rail while EN is low (Noff9 to Noff19 and Noffb0 to Noffb6). The tails go to VDD, so both input pairs stay off whatever VCTRL is. The standby sweep then converges at every corner with the trim at 127 and at 0. The ties on the off code taps are described in the design note "Pump at code 0".

3 Result
--------

The table gives the worst mismatch over the control range at selected codes for the third design. The runs are ``signoff sim signoff/atiwakeclock.toml cp`` at each corner.

=====================  ==========  ==========  ===========  ==========
Corner                 Code 0 (%)  Code 7 (%)  Code 15 (%)  All (%)
=====================  ==========  ==========  ===========  ==========
tt_0v70_25c            0.69        0.36        1.04         1.04
ss_0v665_125c          2.80        1.89        3.63         3.63
ff_0v735_m40c          0.19        0.11        0.39         0.39
=====================  ==========  ==========  ===========  ==========

The worst case is code 15 at ss_0v665_125c, 1.4 percentage points inside the limit. The standby pull-ups on the bleed bit nodes leak into the bleed sum while EN is high, so at ss_0v665_125c ``bleed_zero_na`` rose from 30.05 to 30.83 nA and ``bleed_max_na`` from 170.3 to 175.7 nA. The tt and ff figures moved by less than 0.1 nA.
