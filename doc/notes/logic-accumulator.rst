Accumulator
===========

1. Design
---------

The accumulator (``rtl/accumulator.sv``) steps the divider between N and
N + 1 so that the mean ratio is N + K/M, and turns its residue into the DTC
code. DIV is its only clock, and it stops in standby with every register
held. Reset is asynchronous and active low.

On each rising edge of DIV the accumulator adds K. When the sum reaches M it
subtracts M and sets the carry, and the divider then runs N + 1 for the
cycle that begins at that edge. The divider code is P = N - 16 + carry, so
the ratio is 16 + P. P is formed from the registered carry and the NINT
input, so it reads N - 16 during reset. Its settling time is clock to Q plus
a 5-bit add, and the divider must sample it no earlier than that after the
rising edge of DIV.

The DTC code follows from the sum of the ratios. If acc(k) is the value
written at the edge that begins cycle k, the edge that ends cycle k comes
acc(k)/M of a VCO period before its ideal time. The code is therefore

    dtc_code = min(255, (acc(k) * dtc_gain) >> 8)

where dtc_gain is in units of 1/256 of a DTC code per accumulator count. The
integrator sets dtc_gain = round(256 * Tvco / (M * LSB)) from the measured
DTC LSB, which is 9275 at N = 18.4, K/M = 2/5 and 1.2 ps. The product is
registered on the rising edge and copied to ``dtc_code`` on the falling
edge, after the rising edge has left the DTC.

2. Ports
--------

The ports are listed below in module order.

============  =========  =====  ==============================================
Port          Direction  Width  Function
============  =========  =====  ==============================================
div           in         1      DIV, the divider output and the only clock
rst_n         in         1      asynchronous reset, active low
nint          in         5      integer part N, 16 to 19 in use
frac_k        in         8      numerator K, below M
frac_m        in         8      modulus M, at least 1
dtc_gain      in         16     DTC code per count, in units of 1/256
mmd_p         out        4      divider code P, ratio 16 + P
dtc_code      out        8      DTC code, changes on the falling edge of DIV
============  =========  =====  ==============================================

3. Registers and reset values
-----------------------------

The registers and their values after reset are listed below. Every output
is defined as soon as reset is asserted.

============  ==========  ===========  ====================================
Register      Clock edge  Reset value  Contents
============  ==========  ===========  ====================================
acc           DIV rise    0            accumulator, below M
carry_q       DIV rise    0            carry of the last step
code_pipe     DIV rise    0            DTC codes waiting for their cycle
dtc_code      DIV fall    0            code applied to the next rising edge
============  ==========  ===========  ====================================

4. Values out of range
----------------------

M = 0 or K >= M holds the accumulator at zero with no carry, so the divider
runs plain N and the DTC code stays at zero. NINT below 16 is taken as 16,
and NINT = 31 with a carry gives P = 15. A product above 255 codes
saturates at 255.

5. Divider latency
------------------

The parameter ``P_LATENCY`` sets how many DIV cycles pass between P leaving
the logic and the divider applying it. With 0 the divider uses P in the cycle
that begins at the edge which produced it. With 1 it uses P one cycle later,
so the accumulator runs one step ahead of the edges and each DTC code waits
one more rising edge in ``code_pipe`` before the falling edge loads it. The
first ``P_LATENCY`` cycles after reset run at the reset ratio with code 0.

To change the alignment, set ``P_LATENCY`` on the accumulator (for the
co-simulation, ``-Ploop_logic.P_LATENCY=1`` on the iverilog line) and the
same value on the behavioural divider (``-GP_LATENCY=1``). A mismatch of the
two shows as a DTC code that corrects the wrong edge, and the loop bench's
``offset_pp_ps`` then grows to the size of the residue.

6. Verification
---------------

``tests/cases/accumulator_tb.sv`` plays the divider with the chosen latency
and checks every cycle against the VCO count alone. It forms the residue
from the count and the ideal edge times, requires it to lie in 0 to M - 1,
and requires the DTC code present at each rising edge to equal the
saturated code of that residue. It also checks the ratio and zero code for
the out-of-range fractions, the mean ratio over whole periods of M, and the
reset values, including an asynchronous reset while DIV is high. Every
output is checked for X after each edge. ``tests/test_accumulator.py`` runs
the bench in Icarus at ``P_LATENCY`` 0 and 1.

The results are listed below.

==========  ========  ===============
P_LATENCY   failures  unknown_outputs
==========  ========  ===============
0           0         0
1           0         0
==========  ========  ===============

Three slips were planted by hand in copies of the RTL to check that the
bench sees them (code taken from the old accumulator value, carry on
``sum > M``, carry reset to X). They gave 250, 56 and 11 failures, the last
with 14 unknown outputs. They are not kept as fault patches.
