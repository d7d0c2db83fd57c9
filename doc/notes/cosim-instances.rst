Two co-simulated models in one deck
===================================

1. Failure
----------

The behavioural divider was first written as a second Icarus program
beside the logic. ngspice printed "This VVP simulation has already run and
can not be reused" for the second ``d_cosim`` instance, which then did
nothing. With the divider compiled by Verilator instead, ngspice stopped on
signal 11 at the first time step, after the warning "Duplicate value 1 in
cm_irreversible() for instance alogic".

2. Cause
--------

Every Icarus instance in a process shares the one ``libvvp`` that the shim
loads, and it can run only one program. Each ``d_cosim`` instance also
declares itself irreversible with the number in its ``irreversible``
parameter, which defaults to 1 for both.

3. Fix
------

The divider is the Verilator library ``loop_divider.so``, built by
``ngspice vlnggen`` from ``benches/cosim/loop_logic.sv`` with
``--top-module loop_divider``. The logic model sets ``irreversible=1`` and
the divider ``irreversible=2``.

4. Run
------

A scratch deck with two Icarus programs (an inverter and a divide-by-two),
and a 2 ns cut of ``benches/loop_behavioural.sp`` before and after the
``irreversible`` change (exit code 139, then 0).
