Standby leakage through the output switches
===========================================

1 Failure
---------

With EN low, VCTRL at 0.33 V and the pump switches off, 65 nA flowed into VCTRL at ss_0v665_125c and 0.98 nA at tt. The run was a scratch operating point of the pump and bias with ideal inputs.

2 Cause
-------

The output switches Npsw and Nnsw were slvt. In standby the source devices are parked off, but their drain nodes settle close to the supply rails, so each off switch sees nearly zero Vgs and the full drop to VCTRL.

3 Fix
-----

Both switches are now rvt with 10 fins. The same operating point gives the figures below.

.. list-table::
   :header-rows: 1

   * - Switch type
     - tt_0v70_25c (nA)
     - ss_0v665_125c (nA)
     - ff_0v735_m40c (nA)
   * - slvt
     - 0.98
     - 65
     - 0.02
   * - lvt
     - 0.16
     - 19
     - -0.01
   * - rvt
     - 0.03
     - 4.2
     - 0.00

The figure that the cp bench prints (leak_off_na) is the worst value over the control range with every trim bit set.
