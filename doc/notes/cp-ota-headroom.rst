Pump mismatch at low VCTRL
==========================

1 Failure
---------

The cp bench gave an up/down mismatch of 7.42% at ss_0v665_125c, against 5% over VCTRL from 0.20 V to VDD - 0.20 V. The worst point was code 0 at VCTRL = 0.20 V, with 12.26 uA up and 11.39 uA down.

2 Cause
-------

Below about 0.4 V the OTA lost control of the replica. At VCTRL = 0.22 V and code 0 the replica node sat at 0.35 V. The nmos input pair is cut off at that input level, and the pmos pair can lift vbp only to its own tail node, which is one slvt Vsg above VCTRL. The replica up source needs vbp near 0.49 V at ss, which that tail could not reach.

3 Fix
-----

The pmos input pair (Npa, Npb) is now rvt. The higher threshold lifts the tail node and gives vbp the headroom it needs. The nmos pair still covers the top of the range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst mismatch, slvt pair (%)
     - Worst mismatch, rvt pair (%)
   * - tt_0v70_25c
     - 3.87
     - 0.69
   * - ss_0v665_125c
     - 7.42
     - 3.25
   * - ff_0v735_m40c
     - not run
     - 0.19

4 Run
-----

The slvt figures at tt and ss are from the cp bench. The rvt figures are from a scratch copy of the composed cp deck that sweeps codes 0 and 15 over the control range, and the lvt pair gave 4.94% at ss in the same run.
