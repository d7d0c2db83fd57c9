BBPD threshold offset
=====================

1. Failure
----------

With DDIV passing two inverters to the sense pair, as REF does to the
tail, EARLY was still 1 when DDIV reached the detector 13.7 ps after REF.
An offset of that size uses up most of the bleed trim at the highest pump
current.

2. Cause
--------

The sense amplifier integrates its input for several picoseconds after the
tail turns on, so the effective sampling instant lies well after the clock
edge. A dummy gate that matched the data load to the clock load moved the
threshold by only 1 ps, which showed that the buffers were not the cause.

3. Fix
------

Two more inverters were placed in the data path (``delay_1`` to
``data_n``), and the dummy gate was removed because it also made the
matrix singular at its internal drain node.

4. Run
------

A bisection on a copy of the composed tt_0v70_25c deck put the threshold
between -13.83 and -13.71 ps before the change, between -12.97 and
-12.73 ps with the dummy gate, and between -1.56 and -1.41 ps with the
extra stages.
