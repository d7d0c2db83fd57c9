BBPD
====

1. Design
---------

The bang-bang phase detector (``spice/bbpd.sp``) is a sense-amplifier flop
clocked by REF with DDIV as data. A StrongARM sense amplifier with
precharged internal nodes makes the decision, and a NOR latch behind two
inverters holds it while REF is low. EARLY is 1 when DDIV was already high
at the REF edge and 0 when it was still low, and it holds until the next
REF edge.

REF and DDIV each enter through an identical 2-fin inverter, so both nets
carry the same load. The data path has two more inverters than the clock
path, which moves the sampling instant onto the REF edge. The sense pair
and the regenerative pairs carry ``delvtrand`` with a sigma of
``avt/sqrt(fins)``, scaled by ``mismatch``, so a deck that uses the block
must include ``spice/mismatch.inc``.

2. Ports
--------

The ports are listed below in subcircuit order.

========  =========  =================================================
Port      Direction  Function
========  =========  =================================================
VDD, VSS  supply     0.665 to 0.735 V
REF       in         reference, the rising edge samples
DDIV      in         DTC output, sampled
EARLY     out        1 when DDIV led REF at the last REF rising edge
========  =========  =================================================

3. Results
----------

The table below holds the bbpd bench figures (schematic,
``benches/bbpd.sp``). REF and DDIV come through BUFx2_ASAP7_75t_R, and
EARLY drives the D input of a DFFHQNx1_ASAP7_75t_R. The skew is swept from
-4 to +4 ps in 0.5 ps steps, with each point decided once after EARLY = 1
and once after EARLY = 0. The offset is positive when DDIV must lead REF.
The decision time runs from REF at the detector input to EARLY, both at
half supply, with the skew 1 ps past the offset on either side, and the
slower of the two is given. Power is taken over two cycles at 250 MHz.

=============  ===========  =============
Figure         tt_0v70_25c  ss_0v665_125c
=============  ===========  =============
offset_ps      -0.75        -0.75
decision_ps    92.1         123.0
power_uw       0.68         0.60
CPU time (s)   386          356
=============  ===========  =============

The ff_0v735_m40c figures are not in the table because that corner failed
at the operating point. The tt and ss figures were measured before the
bench started its runs with ``uic``.

4. Integration
--------------

The detector contains 37 FinFETs. EARLY is valid from about 125 ps after
the REF rising edge at the slow corner until the next REF rising edge.
