DAC comparator: kickback offset
===============================

1 Failure
---------

In the comparator run of the DAC bench (code 128, VCTRL forced 2 mV
above and then 2 mV below OUT through 100 ohm, typical corner), HIGHER
stayed high in both cases. The comparator node OM fell in every
evaluation, so the comparator read VCTRL as higher even when it was
2 mV lower.

2 Cause
-------

The likely cause, not yet confirmed by a run, is kickback. OUT is the
ladder output, with 17.5 k of source resistance and only a few
femtofarads on it, while VCTRL sits on the 1.2 pF filter capacitor.
The charge that the input pair couples back at each evaluation moves
OUT far more than VCTRL, which favours the VCTRL side by more than the
2 mV test overdrive. The pair is drawn without mismatch in this run
(mismatch = 0), so the error is systematic.

3 Fix tried
-----------

A capacitor from OUT to VSS (200 fF and 1 pF, times cfactor) was tried
in scratch copies of the comparator run at the typical corner. The
comparator then read VCTRL as lower in both cases, and the forced
VCTRL averaged 0.296 V and 0.134 V in place of 0.348 V. That result is
not understood, so the capacitor was not kept in spice/dac.sp.

4 Fix
-----

The comparator was rebuilt with a preamplifier between both inputs and
the latch, and with inverters between the latch and its set-reset
latch (see the note "DAC comparator: preamplifier, latch and offset
check"). The rebuild found a second cause that this comparator shares.
Its NAND set-reset latch loads OM and OP according to its own state,
so the side that won the last decision discharges faster. In a scratch
run of the new preamplifier with this output latch, HIGHER held its
last decision against a 9 mV split at the latch input.
