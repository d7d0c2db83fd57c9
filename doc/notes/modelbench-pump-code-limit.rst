Cold start of the model at the lowest pump code
===============================================

1. Failure
----------

With the parameters of ff_0v735_m40c from the model bench, the model's
cold start at N = 18.4 ends in the fail state (state 9) and prints no lock
within 60 us, so the bench stops before its rows. The bench's own lock
point is in band 1 at VCTRL = 0.383 V, where the ring's Kv is
3.80 GHz/V. The first parameter file of tt_0v70_25c, made with the ring
of the first cut (Kv 5.02 GHz/V in band 8), failed in the same way.

2. Cause
--------

The gain measurement sets the pump code so that Icp Kv holds 38 uA GHz/V.
At 3.80 GHz/V that asks for 10.0 uA (7.6 uA at 5.02 GHz/V), while code 0
gives 12.6 uA. The calibration ends at its limit, which the sequencer
treats as a failure. The ring's Kv is above the 3.2 GHz/V of the plan
there (ring_kv on the pending list). With the committed files, the model
locks at tt_0v70_25c at code 0 with Kv 3.13 GHz/V in band 7, and at
ss_0v665_125c at code 6 with Kv 2.08 GHz/V in band 14.

3. Fix
------

The ring's Kv is still above the plan's 3.2 GHz/V at tt and ff after
three attempts (design note "Ring oscillator gain"), so the logic was
changed instead. Its pump-code table now reaches six codes beyond each end
of the pump's range, and a gain within that reach is clamped to code 0 or
15. Only a gain beyond it ends in the fail state. At code 0 and Kv
4.1 GHz/V the loop equations give 6.98 MHz of bandwidth and 62 degrees of
phase margin at ff_0v735_m40c, so the bandwidth row judges what the clamp
costs.

After the change the model's cold start at ff_0v735_m40c locks in
13.7 us at code 0 in band 2 (model step of ``benches/model.py`` on the
committed file ``model/params/ff_0v735_m40c.txt``).

4. Run
------

``make model-params``, then the model step of ``benches/model.py`` on each
file of ``model/params``. The first tt file came from the model bench with
``ATIWAKE_MODEL=params`` before the ring was changed.
