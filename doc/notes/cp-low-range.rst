Pump low range
==============

1 Design
--------

At ff_0v735_m40c the ring's gain near the lock point (4.1 to 4.7 GHz/V) asks for less pump current than code 0 of the first pump gave (15.3 uA), so the gain calibration clamped at code 0. The pump now has a low range. LOW puts a second 10-fin diode (Nn3l) beside Nn3, so vbn carries half the current a fin, and the output sink and the replica sink both halve. The OTA then sets vbp so that the up source matches the down source at the new current, and the replica stays matched without any change to it.

The finger is switched at its gate. An slvt pass device (Nlowsw) ties the gate to vbn while LOW is high, and Nlowoff holds it at VSS while LOW is low. The gate carries no DC current, so no switch drop enters the ratio. The low range runs a little above half of the high range, because vbn sits lower and the last code mirror sees a larger drain voltage. In standby vbn is pulled to VSS, and the finger's gate follows it through the pass device or is held by Nlowoff, so every new node has a path in every state.

The model parameter file holds the low range as codes 16 to 31 of the tables cp_up and cp_dn, where code 16 + c is code c with LOW high. The gain calibration of the model bench takes the high range wherever its nearest code lies within half a step of the wanted current, and the low range only below that.

2 Attempts
----------

Each switched finger below was run in the cp_code0 bench, which solves the PFD, pump and filter at every code of both ranges as a loop deck starts. The ss_0v665_125c and ff_0v735_m40c runs solved every code wherever they were made. At tt_0v70_25c most designs failed at one code, with gmin stepping, source stepping and the transient operating point all failing and NaN at the inner nodes of the kit buffers on REF and DDIV in the last Newton iteration.

.. list-table::
   :header-rows: 1

   * - Switched finger
     - Operating points at tt_0v70_25c, REF and DDIV through kit buffers
     - Low range against half the high range (cp bench, tt_0v70_25c)
   * - Gate switched through an lvt pass device
     - failed at code 2
     - not measured
   * - Gate switched through an slvt pass device
     - failed at code 16
     - 2.0 to 3.0% high
   * - Drain switched, drain held at VSS through an inverted LOW
     - failed at code 0
     - not measured
   * - Source switched through 4 fins, source parked at VDD
     - 32 of 32
     - 7.7 to 16% high
   * - Source switched through 20 fins, source parked at VDD
     - failed at code 16
     - not measured

Taking the three new devices out of the failing deck made it solve, and so did a 20-fin Nn3 with no switch, so the low current alone does not break the operating point. A nodeset on the PFD's stack and NAND nodes, or on vbn and vbp, did not help, nor did 400 DC iterations, the KLU solver or more gmin steps. Finer gmin steps (``gminfactor=3``) and skipping the plain Newton iteration (``noopiter``) each solved the failing code in a scratch copy, but the whole bench then failed at other codes (10, 21 and 28 with the first, 0 with the second). The design note "Pump at code 0" describes the same fragility of this deck at single codes that moved with each change.

A source switch sits inside the finger's gate loop, and its drop lowers the finger's current by several percent, because the finger runs near weak inversion. That design was not kept.

3 Fix
-----

The gate-switched finger with the slvt pass device was kept. The cp_code0 bench now drives REF and DDIV from their sources through 1 kohm, as the block decks of the model bench drive their clocks, in place of the kit buffers at whose inner nodes Newton failed. The bench only solves the operating point with both inputs low, so their edges do not enter it. The code lines and EN keep their kit buffers. The loop decks still drive REF through a kit buffer. They run the high range only and fall back to a transient start where gmin and source stepping fail.

4 Result
--------

The table gives the cp_code0 bench (schematic) with the fix, ``signoff sim signoff/atiwakeclock.toml cp_code0`` at each corner.

=====================  ==========  ==========  ==========
Corner                 code0_ok    op_codes    CPU (s)
=====================  ==========  ==========  ==========
tt_0v70_25c            1           32          46.9
ss_0v665_125c          1           32          51.2
ff_0v735_m40c          1           32          74.3
=====================  ==========  ==========  ==========

The table gives the cp bench (schematic) with the fix, ``signoff sim signoff/atiwakeclock.toml cp`` at each corner. Currents are the mean of up and down at VCTRL = VDD/2, mismatch is the worst over 0.2 V to VDD - 0.2 V and every code of the range, and the last column is the largest departure of a low-range code from half the same code of the high range.

=====================  ============  ============  ============  ============  ==========  ==========  ==========
Corner                 High code 0   High code 15  Low code 0    Low code 15   High (%)    Low (%)     Half (%)
=====================  ============  ============  ============  ============  ==========  ==========  ==========
tt_0v70_25c            12.55 uA      39.35 uA      6.40 uA       20.27 uA      1.04        1.19        3.0
ss_0v665_125c          11.81 uA      36.00 uA      6.15 uA       18.91 uA      3.60        4.01        5.0
ff_0v735_m40c          15.27 uA      48.18 uA      7.77 uA       24.68 uA      0.39        0.38        2.4
=====================  ============  ============  ============  ============  ==========  ==========  ==========

The worst mismatch is low code 0 at ss_0v665_125c, 1.0 percentage point inside the limit. At ss_0v665_125c the high range runs 0.9% lower at code 0 than before the change (11.92 uA), and 0.3% lower at code 15 (36.10 uA). Leakage of the off finger at 125 C is the likely cause, but it was not measured apart. The tt and ff figures of the high range moved by less than 0.1%. The bench took 274.7, 201.8 and 205.5 s of CPU at tt, ss and ff on the shared machine, against 94 s at tt for the high range alone before the change.

5 Loop decks
------------

Every loop deck ties CP_LOW low, and the loop bench still presets its pump code in the high range only. Short runs of the loop's decks were made at tt_0v70_25c from a scratch script that calls the deck writers of the loop bench, with band 9, code 1, trim 64 and VCTRL 0.363 V (schematic). The idle pump operating point and 1.5 ns of the pump lock-point deck solved. The transistor deck solved its operating point with gmin stepping and ran 0.4 ns in 69 s of CPU. The settling deck's operating point failed gmin and source stepping and came from the transient start, and the deck ran 0.4 ns in 412 s of CPU. The pump as it was before the change failed the same two steps in the same script, and that run was stopped during its transient start. The operating points of the cp_switch and bbpd_lock decks at tt_0v70_25c were solved from scratch copies cut to 2 ps, and the whole of those two benches was not run.
