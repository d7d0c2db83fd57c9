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

The fix is an rvt pmos input pair (Npa, Npb) in place of the slvt one. The higher threshold lifts the tail node and gives vbp the headroom it needs. The nmos pair still covers the top of the range. The table lists the worst mismatch that the cp bench found over codes 0 and 15.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst mismatch, slvt pair (%)
     - Worst mismatch, rvt pair (%)
   * - tt_0v70_25c
     - 3.87
     - 1.04
   * - ss_0v665_125c
     - 7.42
     - 3.62
   * - ff_0v735_m40c
     - not run
     - 0.39

With the rvt pair the tail node floated in standby, and the standby sweep of the cp bench failed to converge at tt_0v70_25c (VCTRL = 0.365 V). A pull-down of the tail to VSS while EN is low was added, which turns both pair devices off.

With the pull-down in place the standby sweep converged at tt_0v70_25c but failed at ff_0v735_m40c (VCTRL = 0.44 V, trouble reported at a kit buffer node), where it had converged without it. A scratch run with ``abstol=1e-11`` did not converge at ff either.

The rvt pair was then kept without the pull-down, and the standby sweep failed at ff_0v735_m40c at VCTRL = 0.20 V. The design note "Pump up/down matching" describes the standby pulls that close this case and the matching of that design at every code and corner.

4 Run
-----

Every figure in the table is the mismatch_max_pct of the cp bench. A scratch copy of the composed ss deck that swept codes 0 and 15 gave 4.94% with an lvt pair and 3.25% with the rvt pair, on a coarser VCTRL grid.
