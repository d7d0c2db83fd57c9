Standby operating point of the pump
===================================

1 Failure
---------

With EN low the operating point of the cp bench failed at tt. Gmin stepping and source stepping both failed, and ngspice reported a singular matrix at the internal nodes of the charge-injection dummies (Npdum, Nndum).

2 Cause
-------

The dummies were BSIM-CMG devices with drain and source both tied to VCTRL. In standby, these and the nodes held only by off devices (the bleed summing node and the sink drain) left the matrix nearly singular.

3 Fix
-----

The dummies were removed, so UP and DNB are not connected inside the pump. In standby the bleed summing node and the sink drain are pulled to VDD by Noff7 and Noff8, which also puts the VCTRL switches at negative Vgs. The standby sweep then converges with every trim bit set.

4 Trim cleared
--------------

With every trim bit cleared the standby operating point still failed in the cp bench with kit buffers on the inputs, although it converged with ideal inputs. Adding 1 G resistors on several internal nodes at once (replica, OTA and tap nodes) made it converge, while no single group did. Every inner node of the pump is now pulled to a rail while EN is low, the bleed bit nodes among them (design note "Pump up/down matching"), and the cp bench measures standby leakage with the trim at 127 and at 0 at every corner.
