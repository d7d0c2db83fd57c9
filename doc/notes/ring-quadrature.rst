Ring quadrature error
=====================

1. Failure
----------

The first full run of the ring bench at tt_0v70_25c printed
``quad_error_3sigma_deg = 19.1599``, with single seeds between 1.7 and
15 degrees at 4.8 GHz. The nominal run without mismatch gave 0.04 degrees.

2. Cause
--------

The ring was small (4 and 3 fins) and starved to a VDDR of 0.45 V, while
the single-ended output buffers switched at about VDD / 2, near the top of
the ring swing where the edges are slowest. Runs with mismatch on one
block at a time showed about 5 degrees from the ring and 10 degrees from
the buffers. With the ring scaled up, a run with mismatch on one device
group at a time gave 1.28 degrees from the main inverters, 0.67 from the
cross-coupled pairs and 0.08 from the stack devices.

3. Fix
------

The ring inverters were widened to 64 and 48 fins at twice the minimum
length and the cross-coupled pairs to 32 fins. The buffers start with a
pseudo-differential receiver pair on each pair of opposite ring nodes,
with cross-coupled inverters after the first and second stage, and a
first stage of 88 fins whose threshold sits low for the reduced ring
swing. EN now parks the outputs in the driver after the pairs, so that no
cross-coupled node is forced.

The results of the ring bench after the change are listed below. Single
seeds run between 4.59 and 5.01 GHz, because the bias devices carry
mismatch too.

.. list-table::
   :header-rows: 1

   * - Corner
     - quad_error_3sigma_deg
     - Mean of the seeds (deg)
     - Worst seed (deg)
   * - tt_0v70_25c
     - 2.40
     - 0.96
     - 1.87
   * - ss_0v665_125c
     - 2.84
     - 1.16
     - 2.35
   * - ff_0v735_m40c
     - 2.21
     - 0.90
     - 1.82

The slow corner keeps the least margin. A ring with every device and
capacitor scaled by 1.5 lowered the three worst ss seeds by 5 to 7% in a
scratch run at 5.1 GHz, for 50% more ring power, and was not taken.

4. Run
------

``signoff sim signoff/atiwakeclock.toml ring --corner tt_0v70_25c``
before the change, three-seed scratch runs of the same deck for each
step, and the ring bench at all three corners after it.
