Behavioural divider reset
=========================

1. Failure
----------

With ``--p-latency 1`` the first DIV edge of
``python3 benches/loop_behavioural.py`` came 32 VCO periods after reset
instead of 18, so DDIV was 3.06 ns after the first REF edge and
``atiwake.lock`` stopped with "no divided edge within half a period of the
reference edge at 3.803e-09 s".

2. Cause
--------

The divider runs in Verilator, which is two-state. RST_N is low from time
zero, so its asynchronous reset saw no falling edge and never fired, and
the ratio register started at 0 (a count of 32). With ``P_LATENCY = 0`` the
fault was hidden, because the ratio is loaded from P on the third VCO edge
of the first cycle, before it is used.

3. Fix
------

Every register of ``loop_divider`` now starts at its reset value. The
runs with ``P_LATENCY = 0`` are not affected, and their first DIV edge
was at 18 VCO periods as expected.

4. Run
------

``python3 benches/loop_behavioural.py --case right --p-latency 1`` before
and after the change.
