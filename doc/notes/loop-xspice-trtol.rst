Extracted kit cells beside d_cosim
==================================

1. Failure
----------

A 40 ns deck of three extracted BUFx2_ASAP7_75t_R cells with one
adc_bridge and one dac_bridge had made no visible progress after several
minutes, while the same deck without the bridges ran at the 2 ps maximum
step.

2. Cause
--------

ngspice reduces trtol to 1 whenever an XSPICE 'A' device is in the deck
and says so in the log ("Reducing trtol to 1 for xspice 'A' devices").
A `.option trtol` line does not change this. With trtol at 1, the many
small parasitic capacitors of the extracted kit cells hold the local
truncation error estimate above its bound, so the step stays near 10 fs.

3. Fix
------

The loop decks set the front-end variable xtrtol to 7 in their
.spiceinit, which ngspice takes in place of the reduction ("Override trtol
to 7 for xspice 'A' devices"). The same 40 ns deck then ran 20,188 time
points, every one at the maximum step. The loop keeps the kit's extracted
cells, which is what signoff simulates.

4. Run
------

The three-buffer deck above, run with and without `set xtrtol=7` at
tt_0v70_25c, 25 C.
