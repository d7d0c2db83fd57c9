Bias kept running with EN low
=============================

1 Failure
---------

With EN low the bias still sank 2.0 uA from IREF at tt (scratch transient of the bias alone, 300 ns, EN raised at 10 ns).

2 Cause
-------

The standby pull-down sat on vgs, the node across R1. Nm2 follows the drive node, and with Nm1 off the drive node rose to 0.68 V, so Nm2 held vgs up against the single-fin pull-down.

3 Fix
-----

The pull-down (Noffn) now acts on the drive node, which turns Nm2 off. R1 then discharges vgs. The same run gives a standby IREF of 0.09 nA at tt, 1.8 nA at ss_0v665_125c and 0.02 nA at ff_0v735_m40c.

The enabled currents from that run are listed below (R1 was 60 k at the time).

.. list-table::
   :header-rows: 1

   * - Corner
     - IREF (uA)
     - IREF times R1 (V)
   * - tt_0v70_25c
     - 5.07
     - 0.304
   * - ss_0v665_125c
     - 4.17
     - 0.288
   * - ff_0v735_m40c
     - 6.25
     - 0.319
