MMD: divider interface and timing
=================================

1 Design
--------

The divider is a ripple chain of four TSPC 2/3 cells (``tspc23``) with a
ratio N = 16 + P, where P3 is the MSB. Cell 0 is clocked by ``clock0``,
a NOR of DIVIN and RST, so the chain counts the falling edges of DIVIN.
Each later cell is clocked by the CKOUT of the cell before it.

A cell divides by 2. When MODIN is high it raises MODOUT for one of its
input periods, and if P is also high it holds CKOUT low for one more input
period, so that it divides by 3 once. MODOUT of the last cell marks the
end of a divider cycle and stays high for one input period of that cell,
which is 8 DIVIN periods at P = 0 and longer when the earlier cells
swallow. This pulse is DIV before retiming, so no separate stretcher is
needed.

The pulse is sampled by a TSPC flop on ``clock1`` and then by a second
one on ``clock0``. DIV therefore rises one flop delay after a falling edge
of DIVIN, and the chain delay does not reach the DIV edge.

2 Ports
-------

The ports of the divider are listed below.

===== ========= ===========================================================
Port  Direction Function
===== ========= ===========================================================
VDD   supply    0.665 to 0.735 V
VSS   supply    ground
DIVIN in        input clock from the output buffer chain, 4.0 to 4.8 GHz
P0-P3 in        ratio code, N = 16 + P, P3 is the MSB, active high
RST   in        active high, holds the chain and DIV low
DIV   out       divided clock, rising edge retimed by DIVIN
===== ========= ===========================================================

The ports of the cell are listed below.

====== ========= ==========================================================
Port   Direction Function
====== ========= ==========================================================
CKIN   in        cell clock, rising edge active
MODIN  in        active high, tied to VDD in the last cell
P      in        active high, divide by 3 once in the cycle of MODOUT
CKOUT  out       cell output, clocks the next cell on its rising edge
MODOUT out       active high for one CKIN period, to MODIN of the cell before
====== ========= ==========================================================

The cell has no reset port. Its CKOUT and MODOUT nodes are the TSPC output
nodes themselves, which are undriven while CKIN is low. In reset the
divider holds every cell clock low and clamps these nodes low from outside.

3 Modulus timing
----------------

Each cell reads its P bit once per divider cycle, at the clock edge that
ends its MODOUT pulse. Counted in DIVIN periods from the DIVIN edge that
makes DIV rise, the first of these reads is 5 periods later and the last
is 12 periods later (P = 15). A new P must therefore be stable from 4
DIVIN periods after a DIV rising edge until the reads of that cycle have
passed, and the ratio it sets is that of the DIV cycle which this rising
edge begins.

The window for a change of P is given below, relative to the DIV rising
edge at 50% of the supply.

========== ================= =============
Limit      DIVIN periods     At 4.8 GHz
========== ================= =============
earliest   -10               -2.08 ns
latest     +4                +0.83 ns
========== ================= =============

The earliest limit is set by the previous cycle at N = 16, whose last read
is 11 periods before the next DIV edge. The window was checked at 4.8 GHz
with a copy of the testbench in which the P steps alternate between
-9.95 and +4.05 periods (ss_0v665_125c) and between -9.84 and +4.16
periods (ff_0v735_m40c), and every ratio was right. It was not run at
tt_0v70_25c.

4 Reset and start
-----------------

While RST is high, ``clock0`` is low, every CKOUT and MODOUT is clamped
low and both retiming flops are set, so DIV is low. The state is static
and needs no DIVIN. After RST falls, DIV rises on the 12th falling edge
of DIVIN. RST should be released while DIVIN is high or stopped, because
a release while DIVIN is low makes a rising edge on ``clock0`` at once.

5 Results
---------

The results below are from the testbench ``benches/mmd.sp`` on the
schematic. DIVIN comes from a pulse source through a BUFx2 cell, DIV is
loaded by two INVx1 inputs, and the P lines are driven by INVx1 cells.
Ratios are counted from the DIVIN falling edges between successive DIV
rising edges. The top frequency is the highest input frequency tried
(4.8 and 6.0 GHz) at which all 15 counted cycles were right.

================ ============ ============== ==============
Figure           tt_0v70_25c  ss_0v665_125c  ff_0v735_m40c
================ ============ ============== ==============
ratio, P = 0..4  16 to 20     16 to 20       16 to 20
ratio, P = 15    31           31             31
DIV high (ps)    1666         1666           1665
top tried (GHz)  6.0          6.0            6.0
P after DIV (ps) 87           74             96
power (uW)       12.7         11.1           15.5
CPU (s)          242          239            269
================ ============ ============== ==============

Power is that of the divider supply alone at 4.8 GHz and N = 18. The
input gate load is charged by the DIVIN driver and is not included.
