Co-simulation link
==================

1. Design
---------

The DIV-domain logic runs in Icarus Verilog inside ngspice through the
XSPICE ``d_cosim`` model, with ``simulation="ivlng"`` (the shim
``/usr/local/lib/ngspice/ivlng.so``, which loads ``libvvp`` and the VPI
module ``ivlng.vpi``). The top ``loop_logic`` in
``benches/cosim/loop_logic.sv`` wraps ``accumulator`` with its settings as
parameters, fixed when the program is compiled. It has one input vector and
one output vector. The shim maps the most significant bit of each vector to
the first node in the ``d_cosim`` list.

The vectors are listed below in ``d_cosim`` order.

=========  =========  ===============================================
Vector     Direction  Nodes, first to last
=========  =========  ===============================================
inputs     in         DIV, RST_N
outputs    out        P[3], P[2], P[1], P[0], D[7] ... D[0]
=========  =========  ===============================================

The file sets ```timescale 1fs/1fs``. The shim counts Verilog time in the
simulation unit, and a coarser one would round every input event.

2. Compile and instance lines
-----------------------------

The program is compiled with the settings of the run, for example N = 18.4
and the DTC gain of 9275:

.. code-block:: none

   iverilog -g2012 -o build/cosim/loop_logic_g9275_l0.vvp -s loop_logic \
     -Ploop_logic.NINT=18 -Ploop_logic.FRAC_K=2 -Ploop_logic.FRAC_M=5 \
     -Ploop_logic.DTC_GAIN=9275 -Ploop_logic.P_LATENCY=0 \
     benches/cosim/loop_logic.sv rtl/accumulator.sv

``loop_logic.sv`` must come first so that ``accumulator`` takes its time
scale. The instance and bridge lines of ``benches/loop_behavioural.sp`` are
shown below with the values that the tt run used.

.. code-block:: none

   alin   [div] [div_l] to_logic
   alogic [div_l rst_d] [p3_l p2_l p1_l p0_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l] logic
   aflop  [p3_l p2_l p1_l p0_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l]
   +      [p3_q p2_q p1_q p0_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q] flop_out
   xbp3   0 vdd p3_q p3 BUFx2_ASAP7_75t_R
   ...
   .model to_logic adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
   .model flop_out dac_bridge out_low=0 out_high=0.7 t_rise=23.3p t_fall=23.3p
   .model logic    d_cosim simulation="ivlng"
   +               sim_args=["/work/main/build/cosim/loop_logic_g9275_l0.vvp"]
   +               delay=35.5p irreversible=1

The path in ``sim_args`` is absolute, because ngspice runs in the run folder.

The behavioural divider is the companion module ``loop_divider`` in the
same file, built by Verilator in ``build/cosim/divider_l0/`` from a copy
named ``loop_divider.v`` (``vlnggen`` names its library after a ``.v``
file). Its input vector is VCO, RST_N, P[3:0] and its output is DIV.

.. code-block:: none

   ngspice vlnggen -- -Wno-fatal --top-module loop_divider \
     -GP_LATENCY=0 -GRESET_P=2 loop_divider.v

   adiv [vco_d rst_d p3_d p2_d p1_d p0_d] [div_d] divider
   .model divider d_cosim simulation="/work/main/build/cosim/divider_l0/loop_divider.so"
   +              delay=10p irreversible=2

3. Bridge delays
----------------

The output bridges stand for the logic's flip-flops. Their timing comes from
DFFHQNx1_ASAP7_75t_R at tt (0.7 V, 25 C), simulated on the kit's extracted
netlist with the clock and data through BUFx2_ASAP7_75t_R and QN loaded by a
BUFx2_ASAP7_75t_R input and the wire load. ``benches/loop_behavioural.py``
repeats this run before every loop run. The figures are listed below, with
the Liberty values (``asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib``, 10 ps input
slew, 1.44 fF load) for comparison.

=====================  =========  =========
Figure (ps)            Simulated  Liberty
=====================  =========  =========
CLK to QN, QN falling  47.7       47.1
CLK to QN, QN rising   48.6       48.6
QN edge, 10 to 90%     18.7       about 25
=====================  =========  =========

The ``dac_bridge`` ramp is the 10 to 90% edge over 0.8 (23.3 ps). The
``d_cosim`` delay is the mean clock to Q less half the ramp and the 1 ps of
the input bridge (35.5 ps), so an output crosses VDD/2 48.1 ps after DIV
does. Each output then reaches its analog input through a
BUFx2_ASAP7_75t_R. The input bridges carry 1 ps, the least that XSPICE
accepts, and switch at VDD/2.

4. Hazards
----------

The points below cost time on this machine.

1. Every XSPICE delay defaults to 1 ns, which would hide the DTC code
   hazard of design review finding DR-6. Every bridge, gate and flop in the
   deck sets its own.
2. An ``adc_bridge`` reports a crossing at the first accepted time point
   after it, so an edge into the logic can be late by up to one time step
   (1 ps here).
3. A second Icarus instance in one ngspice process is refused ("This VVP
   simulation has already run and can not be reused"), because both share
   one ``libvvp``. The behavioural divider is therefore compiled with
   Verilator (``ngspice vlnggen``) into its own library.
4. Two ``d_cosim`` instances with the same ``irreversible`` number crash
   ngspice (signal 11) at the first time step. The logic uses 1 and the
   divider 2.
