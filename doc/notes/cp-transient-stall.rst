Transient stall of the pump benches
===================================

1 Failure
---------

Every transient of the pump stopped advancing, even with static inputs. The cp bench deck at tt_0v70_25c (code 7, trim 64, every input buffered) did not finish 100 ps in 60 s. With UP and DN held low by ideal sources and the code, trim and enable lines still buffered, a 3 ps run took 30 s, with 657 accepted and 217 rejected points, 27 Newton iterations a point and a last step of 0.2 fs.

2 Cause
-------

No circuit node oscillates. Over that run the largest excursion of any node was 16 nV, at the internal nodes of the kit buffers that drive the trim lines, and no pump or bias node moved by more than 5 nV. The steps are rejected because the branch currents of these leakage-held nodes do not settle within the default absolute tolerance of 1 pA. The short runs below, all with UP and DN held by ideal sources, separate the cases.

.. list-table::
   :header-rows: 1

   * - 3 ps run at tt_0v70_25c
     - Iterations
     - Accepted points
   * - code, trim and enable lines buffered
     - 23 271
     - 657
   * - trim lines ideal, code and enable buffered
     - 779
     - 36
   * - as the first row, trim 127
     - 32
     - 16
   * - as the first row, ``abstol=1e-11``
     - 30
     - 16

With ideal sources on every input the pump and bias ran 20 ns with the filter on VCTRL in 16 s at default tolerances, and VCTRL stayed within 30 uV of its start. The OTA and replica loop therefore do not oscillate at rest. Steering the off trim bits to VSS through a pmos dump switch, so that no bit node sits at Vds near zero, did not change the stall, and that change was not kept.

3 Fix
-----

Decks that run the pump in transient set ``.option abstol=1e-11``. A looser ``vntol=1e-5`` also removes the stall but makes the PFD operating point singular, so it is not used. The filter is started with ``.ic v(vc1)`` only, because an .ic on VCTRL as well made the transient operating point fail at the kit buffer inputs.

4 Run
-----

The counts come from copies of the composed cp deck at tt_0v70_25c with ``tran 1p 3p 0 1p`` and ``rusage all``. With the option the cp_switch bench runs two 161 ns switching transients of PFD, pump, bias and filter at tt_0v70_25c in 855 s of CPU time.
