MMD: charge sharing onto the TSPC input node
============================================

1 Failure
---------

The first transient of the divider (schematic, tt_0v70_25c, 4.8 GHz,
P = 0, RST released after five input periods) showed the first cell
dividing by 1. CKOUT of cell 0 (``clock1``) fell at a clock edge and rose
again about 20 ps later, within the same high phase of ``clock0``.

After the first fix the same transient divided, but gave ratios of 16, 17
and 17 at P = 0. The third cell (``clock3``) took an extra edge in the
second DIV cycle, and MODOUT of the last cell rose twice in a cycle.

2 Cause
-------

Both faults were charge sharing onto ``toggle_x`` while the clock was high
and that node had to stay low.

The clock PMOS of the AOI21 input stage was placed at the supply end of
the stack. When CKOUT fell, the PMOS gated by CKOUT connected the
precharged stack nodes to ``toggle_x`` and lifted it to about 0.48 V. The
precharge stage then discharged ``toggle_y`` and CKOUT was pulled high
again.

In the pull-down, the MODOUT device was next to ``toggle_x``. The node
between it and the P device kept the charge of an earlier cycle, and when
MODOUT rose it lifted ``toggle_x`` to 0.29 V. In cell 1 this let
``toggle_y`` fall to 0.29 V and CKOUT rose again.

3 Fix
-----

The clock PMOS is now next to ``toggle_x`` in every TSPC input stage
(``tspc23`` and both retiming flops in ``mmd``), so that no stack node is
connected to the input node while the clock is high. In the AOI21
pull-down the P device is next to ``toggle_x``. P is static within a
cycle, so the inner node is either tied to ``toggle_x`` or isolated from
it when MODOUT moves.

The rerun of the same transient gave 16, 16 and 16 at P = 0, and the
testbench (``benches/mmd.sp``) then gave every ratio from 16 to 20 and 31.
