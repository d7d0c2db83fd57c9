PFD
===

1. Design
---------

The phase-frequency detector (``spice/pfd.sp``) is a tri-state detector
with two dynamic flops and an AND reset. Each flop has an arm node that is
precharged while its clock is low and a second node that discharges on the
rising clock edge when the flop is armed. The reset pulls the arm node low,
and the arm node then restores the output node through a PMOS, so the
output never fights the evaluate stack. Weak keepers hold both nodes
through long clock phases, which lets UP or DN stay high for a whole
reference period during frequency acquisition.

The reset is a NAND of the internal UP and DN followed by three inverters.
UP and DNB drive the pump switches, so each output pair is built to cross
together. UP is taken through a pass gate and one inverter, UPB through two
inverters, and a 1-fin cross-coupled pair on the outputs pulls the
crossings into line.

2. Ports
--------

The ports are listed below in subcircuit order.

========  =========  =================================================
Port      Direction  Function
========  =========  =================================================
VDD, VSS  supply     0.665 to 0.735 V
REF       in         reference, rising edge sets UP
DDIV      in         DTC output, rising edge sets DN
UP        out        high while REF leads
UPB       out        complement of UP, crossing aligned with UP
DN        out        high while DDIV leads
DNB       out        complement of DN, crossing aligned with DN
========  =========  =================================================

3. Results
----------

The table below holds the pfd bench figures (schematic, ``benches/pfd.sp``).
REF and DDIV come from pulse sources through BUFx2_ASAP7_75t_R, and each
output is loaded with two INVx1_ASAP7_75t_R inputs and the wire load.
The gains are the change of the UP width minus the DN width per picosecond
of REF lead, from 0 to +20 ps (UP) and from -20 to 0 ps (DN). The frequency
check passes when, with REF 2 ns ahead and a 1 ns REF pulse, UP is high for
45 to 55% of the time and DN for under 5%.

=====================  ===========  =============  =============
Figure                 tt_0v70_25c  ss_0v665_125c  ff_0v735_m40c
=====================  ===========  =============  =============
reset_pulse_ps         59.1         81.5           44.4
pulse_skew_ps          0.03         0.04           0.02
up_gain                1.000        1.001          1.001
dn_gain                1.002        1.004          1.002
complement_skew_ps     1.43         1.64           1.24
lead_ok                1            1              1
power_uw               2.42         2.06           2.97
CPU time (s)           48           53             53
=====================  ===========  =============  =============

Power is the mean supply current of the detector over one 250 MHz cycle at
zero phase difference, times the supply.

4. Integration
--------------

The detector contains 58 FinFETs. A deck that instantiates it must set
``.nodeset`` on ``up_n`` and ``dn_n`` (high) and ``rst`` (low) of its
instance, and should run with ``.option abstol=1e-11`` to keep Newton at two
or three iterations a step.
