# atiwakeclock

atiwakeclock is a fractional-N clock PLL for the forwarded clock of a die-to-die link, designed on the ASAP7 predictive FinFET kit at 0.7 V ±5% from -40 to 125 °C. From a 250 MHz reference it drives four quadrature phases at 4.0 to 4.8 GHz from a pseudo-differential inverter ring. A TSPC multi-modulus divider steps between N and N+1 under a first-order accumulator, and a DTC delays each divider edge by the accumulator residue, so the PFD compares the reference with an edge whose fractional error has already been removed. The loop bandwidth is 5 MHz. Standby stops the ring, pump and DTC and keeps the calibration, so the loop can wake and relock in under a microsecond. The circuits are hand-written SPICE subcircuits for ngspice, and the logic is synthesisable SystemVerilog, co-simulated with the transistors through d_cosim.

```
 REF ──┬─────────────────►┌─────┐  UP, DN  ┌────┐       ┌─────┐ VCTRL  ┌───────────┐      ┌────────┐
       │           DDIV ─►│ PFD ├─────────►│ CP ├──────►│ LPF ├───────►│ ring      ├─────►│ outbuf ├──► CK0, CK90,
       │                  └─────┘          └─▲──┘       └──▲──┘        │ cap bank  │      └───┬────┘    CK180, CK270
       │                                     │             │ preset    │ fine tune │          │ DIVIN
       ├──►┌──────┐       ┌─────┐            │             │ VC1 hold  └─────▲─────┘      ┌───▼───┐
       │   │ BBPD │◄─DDIV─┤ DTC │◄──── DIV ──┼─────────────┼─────────────────┼────────────┤  MMD  │
       │   └──┬───┘       └──▲──┘            │          ┌──┴──────┐          │            └───▲───┘
       │      │ EARLY        │ D[7:0]        │ ICP[3:0] │ DAC and │          │ B[3:0]         │ P[3:0]
       │      ▼              │               │ TRIM     │ cmp     │          │                │
       │   ┌─────────────────┴───────────────┴──────────┴─▲───┬───┴──────────┴────────────────┴──┐
       └──►│ logic: accumulator, DTC code and LMS in the DIV domain; sequencer, calibration,     │
           │ offset trim, DAC tracking, lock detect and registers in the REF domain              │
           └─────────────────────────────────────────────────────────────────────────────────────┘
```

## 1 Results

The table below holds every row of the specification and the project's own rows of the block repairs. Block and loop figures are from the schematic (pre-layout, ideal passives with the corner spread, 0.15 fF on every local net), simulated in ngspice by the bench named in the row. Model figures are from the real-number model in Icarus, each the worst over its cases (N = 16.25 to 19.2, seeds 1 to 5, the jitter at 0 to 2 times its estimate), with parameters measured by the model bench's parameter step at each corner. Nothing is drawn or extracted. Every row not met is listed in signoff/pending with its reason.

| Row | Limit | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c | Bench, source |
|---|---|---|---|---|---|
| Output range, lowest band | at most 4.0 GHz | 2.72 | 1.95 | 3.70 | ring, schematic |
| Output range, highest band | at least 4.8 GHz | 7.09 | 5.25 | 8.98 | ring, schematic |
| Band overlap | at least 30% of a step | 180% | 41% | 384% | ring, schematic |
| Quadrature error, 3 sigma of 30 seeds, 4.8 GHz | at most 3° | 2.40 | 2.63 | 2.22 | ring, schematic |
| Largest Kv of the bands in use (project row) | at most 3.2 GHz/V | 3.91 (pending) | 2.87 | 4.72 (pending) | ring, schematic |
| DTC span | at least 275 ps | 359.9 | 437.7 | 306.2 | dtc, schematic |
| DTC span, wire loads doubled | at least 275 ps | 361.6 | 439.5 | 307.5 | dtc, schematic |
| Pump up and down mismatch, every code of both ranges (project row) | at most 5% | 1.19 | 3.91 | 0.39 | cp, schematic |
| Pump solved at codes 0 and 16 with PFD and filter (project row) | 1 | 1 | 1 | 1 | cp_code0, schematic |
| Pump and bleed currents one REF cycle after CP_EN, 144 ns after BIAS_EN (project row) | at most 2% | 0.111 | 0.110 | 0.061 | cp_start, schematic |
| Bias current at the typical R1, and its range at 0.665 and 0.735 V, -40 and 125 °C (project rows) | 4.1 to 5.0 uA | 4.548 (4.403 to 4.699) | 4.544 (4.544 to 4.800) | 4.619 (4.300 to 4.619) | bias, schematic |
| DAC comparator at ±2 mV, kick, strong preset error (project rows) | 1, 0.1 mV, 2 mV | 1, 0.010, 0.37 | 1, 0.009, 0.44 | 1, 0.018, 0.15 | dac, schematic |
| DAC drive start, VCTRL dip (project row) | at most 0.5 mV | 0.049 | 0.037 | 0.065 | dac, schematic |
| DAC drive start after reset, VCTRL throw (project row) | at most 0.5 mV | 0.049 | 0.037 | 0.076 | dac, schematic |
| DAC at a wake, largest move of VCTRL and VC1 in 50 ns (project row) | at most 2 mV | 0.330 | 0.529 | 0.248 | dac, schematic |
| BBPD and PFD near zero offset (project row) | 1 | 1 | 1 | 1 | bbpd_near, schematic |
| BBPD decides, and its offset against the pump's lock point (project rows) | runs | 1, 1.41 ps | 1, 7.56 ps | 1, 1.04 ps | bbpd and bbpd_lock, schematic |
| Loop locks at N = 18.4, typical | locked = 1 | 1 (settling run 0.57 ps, 593 s CPU; transistor run 10 of 10 signs, 435 s CPU) | | | loop, schematic |
| Loop locks at N = 18.4, every corner | locked = 1 | 1 | 1 (settling run -1.60 ps, 614 s CPU; transistor run 10 of 10 signs, 441 s CPU) | 1 (settling run -2.07 ps, 553 s CPU; transistor run 10 of 10 signs, 453 s CPU) | loop, schematic |
| Loop locks, wire loads doubled | locked = 1 | 1 (settling run 0.95 ps, 582 s CPU; transistor run 10 of 10 signs, 417 s CPU) | | | loop, schematic |
| Model against transistors | at most 20% | 4.64 | 5.57 | 3.32 | loop and model |
| Bandwidth, worst of N = 16.25, 18.4, 19.2, Kv from each N's lock point | 3.0 to 7.0 MHz | 5.44 | 3.51 | 5.71 | model, lock runs on the schematic |
| Bandwidth at ss transistors, 0.665 V, -40 °C, worst of N (project row) | 3.0 to 7.0 MHz | | 5.72 | | model, lock runs on the schematic |
| Bandwidth of a fit to the model's REF step against the equations, worst of N (project row) | at most 5% | 0.90 | 0.49 | 1.32 | model, lock runs on the schematic |
| Phase margin, worst of N | at least 55° | 62.7 | 60.2 | 62.3 | model, lock runs on the schematic |
| Cold start to lock, worst of 89 cases | at most 20 us | 18.89 | 18.92 | 19.91 | model |
| Relock from standby, worst of 18 cases (9 from the wake bench's start states) | at most 1.0 us (stretch 0.5) | 0.710 | 0.710 | 0.798 | model |
| Mean phase at relock, worst of 18 cases | at most 10 ps | 5.83 | 4.76 | 5.43 | model |
| Relock and its mean phase at ss transistors, -40 °C, 0.70 and 0.735 V (project rows) | at most 1.0 us, 10 ps | | 0.918 and 0.794 us, 6.59 and 6.10 ps | | model |
| Wake on transistors: VCTRL, VC1 at the pump's start against before standby | within 2 mV, 1 mV (bench not in the configuration, pending) | -0.86, -0.38 mV | -0.85, -0.42 mV | -0.52, -0.46 mV (before the fine delay) | wake bench (make wake-state) on the tree before this bias and hold code, schematic |
| Fractional spur, N = 18 + 1/64, worst of 7 cases | at most -35 dBc | -50.7 | -49.1 | -50.5 | model |
| Fractional spur over eight fractions, M = 2 to 255, worst of 56 cases (project row) | at most -35 dBc | -47.1 | -47.3 | -38.7 | model |
| Area estimate | stretch | 14,617 um² | 16,804 um² | 12,430 um² | model bench, estimate |
| Jitter, 10 kHz to 125 MHz | at most 5 ps | not built (pending) | | | model, estimate |
| Power at 4.8 GHz, standby power | 32 mW, 0.3 mW | not built (pending) | | | power |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, Icarus |
| Setup and hold slack, routing violations | 0 ns, 0 ns, 0 | not built (pending) | | | flow |

The ring figures are from the sign-off run of commit e28b74b (the ring is unchanged), and the DTC figures from that of commit a96ad89. The BBPD and bbpd_near figures are from `signoff sim signoff/atiwakeclock.toml BENCH --corner C` at each corner on these blocks as committed, and the DAC figures from the dac bench on this tree. The bias, pump, cp_start and bbpd_lock figures are from `signoff sim` at each corner on this tree, the bias range with `--at temp=-40,125 --at vdd=0.665,0.735`. The loop and model-against-transistor figures, with the CPU seconds of each run, are from the sign-off of the clean-clone `.ci/run` on commit 52735e1 (section 3). The model figures are from the model bench of this tree at each corner and at ss, -40 °C, 0.665, 0.70 and 0.735 V (`signoff sim signoff/atiwakeclock.toml model --corner C`, its own parameter step on the schematic and its model step in Verilator, datasheet, section 7). Each model row is the worst over its cases at N = 16.25, 18.4 and 19.2 (the spur at N = 18 + 1/64), seeds 1 to 5 with the jitter at its estimate and seed 1 at 0 and 2 times. The spur over fractions adds M up to 255, and of the pump's restarts only the wake is run (datasheet, section 7). The model bench over every crossing of process, supply and temperature held the bandwidth and phase margin wherever it ran on commit 8d04349 and missed the cold start at some crossings, and for the 18 cases of the relock rows (M = 4 and 5) the relock of this tree's logic is within 1 us at every crossing that they ran (datasheet, section 7, signoff/pending: crossings); for wakes at long fraction periods see the datasheet, section 7, the paragraph on them (signoff/pending: relock_fractions). The wake figures are from `make wake-state` on the tree before the bias and the DAC hold code of this tree (at ff_0v735_m40c from the run before the fine delay of the phase walk, whose rerun stopped before standby), whose state files the model's relock rows take (datasheet, section 8).

## 2 Set-up

The project needs these tools on the PATH, which the machine image carries: ngspice 45 with XSPICE and d_cosim, Icarus Verilog (logic bench, reset test and co-simulation), Verilator 5 (the model bench's model runs, design note "Model bench run time and its simulator"), and `signoff`, the sign-off command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands set up a fresh machine and run the work:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages, builds the logic, runs the tests and `signoff run` on every configuration in signoff/ |
| `python3 -m pip install -r requirements.txt && make test` | installs the Python packages and runs the tests |

Every package named by the specification is served here.

## 3 Transistor loop

The whole transistor loop holds about 780 FinFETs with the kit cells around the logic and costs about 16 s of CPU a simulated nanosecond, so its first closed 200 ns took 51 minutes of CPU at tt. That is over the 30 minutes a corner past which the specification's two-run form applies, and the loop bench (`make loop`, or `signoff sim signoff/atiwakeclock.toml loop --corner C`) uses that form at every corner. The settling run holds every block on transistors but the ring, its buffers and the MMD, which follow their fits at the corner, and runs 200 ns from a 40 ps phase step. The transistor run holds every block on transistors, corrects VCTRL and the DTC gain from ten open-loop cycles, and runs ten closed cycles from the same step. The datasheet, section 5, describes both runs and the lock test of each.

Both runs instantiate the analog top, spice/atiwakeclock.sp: the transistor run its top level and the settling run its core without the ring, its buffers and the MMD. Both start from the bleed trim that the logic's offset trim would reach, measured at the corner. The latest figures of each corner are in the datasheet, section 5.1. In the clean-clone CI run of commit fadc99c, as in those of commits 9c2418e and a96ad89, both runs locked at every corner and with the doubled wire loads (settling run 0.54, -0.92 and -2.10 ps over the last 32 cycles at tt, ss and ff and 0.92 ps with doubled wires, transistor run 10 of 10 signs), and the model started from each transistor run's state stayed within 4.64% at tt and 5.54% at ss of the 40 ps step. At ff the transistor deck's operating point still fails (signoff/pending: loop_ff_op), so the transistor run starts at rest under uic. In that CI run it closed 8 MHz slow and the model differed from it by 43.08%. With every net that carries an initial condition held at its level through the rest lead, the loop bench of a later tree printed 3.15% there (datasheet, section 5.1, design note "Transistor loop start at the fast corner").

The loop bench took 2,186 to 2,321 s of CPU a corner in that run (its settling path 829 to 871 s and its transistor path 610 to 667 s, run side by side), against a budget of 25 minutes, because the kit cells need a 2 ps step through their edges. This is listed in signoff/pending as loop_settle_cpu.

The clean-clone run of `.ci/run` on commit 52735e1 (8 cores, empty HOME, no other run on the machine) took 3,319 s (55 minutes) and about 24,100 s of CPU (the machine's busy time over the run, from /proc/stat), and ended SIGNOFF OPEN, with exit 0. It ran the tests (436 passed), the spec check in 2,567 s (36 of 42 items passed, every miss on the pending list) and the faults in 694 s, and both planted faults were caught. The model bench took 1,698, 1,872 and 1,671 s of CPU at tt, ss and ff and 1,581 s at ss, 0.665 V and -40 °C (its model step 1,057 to 1,219 s), the loop bench 1,523 to 1,597 s a run (settling runs 553 to 614 s, transistor runs 417 to 453 s) and the logic bench 175 s with failures = 0. The wake bench is in the configuration without rows, so the sign-off does not run it (datasheet, section 8). The clean-clone run of `.ci/run` on commit 3bbf9d8 did not end within 120 minutes: it had passed the tests (436) and the lock check and was still in the spec check after 114 minutes, with the model bench at 4,147 to 4,596 s of CPU a run (its model step in Icarus 2,736 to 2,901 s) and the loop bench at 3,441 to 3,887 s, and its configuration ran the model bench nine times (three corners, three crossings at ss and -40 °C, the filter fault at three corners). The model step now runs in Verilator, 133 to 177 s a run, and the filter fault is caught by row bandwidth_ss_cold at one crossing (2.53 MHz with the fault, `signoff sim` at ss, -40 °C, 0.665 V), so the model bench runs seven times (design note "Model bench run time and its simulator"; signoff/pending: ci_time). The clean-clone run of `.ci/run` on commit c1603ae (8 cores, empty HOME, no other run on the machine) took 5,196 s (87 minutes) and about 36,900 s of CPU (the machine's busy time over the run, from /proc/stat), and ended SIGNOFF OPEN, with exit 0: the tests (437 passed in 347 s), the spec check in 4,450 s (38 of 44 items passed, every miss on the pending list) and the faults in 388 s, both caught (the filter fault by bandwidth_ss_cold at 2.53 MHz, the logic fault with 50 failures). The model bench took 1,400, 1,722 and 1,459 s of CPU at tt, ss and ff and 1,079 to 1,172 s at the three crossings (model step 132 to 199 s), the loop bench 3,292 to 3,476 s a run (44 to 49 minutes of wall time), the ring bench 675 to 751 s and the logic bench 446 s with failures = 0. The clean-clone run of commit 7a90111 took 5,360 s (89 minutes; tests 439 passed in 113 s, spec check 4,753 s, faults 487 s, both caught) and ended SIGNOFF FAIL with exit 1: the cp_start deck, about 1,170 s of CPU a corner and 28 minutes of wall time in the run of c1603ae, passed the default 30 minutes at every corner beside the other benches, and gave no figure. The configuration now gives that bench 60 minutes. The clean-clone run of `.ci/run` on commit 5df6bad, whose code is that of the change (8 cores, empty HOME, no other run on the machine), took 3,568 s (59 minutes) and about 25,800 s of CPU (from /proc/stat), and ended SIGNOFF OPEN, with exit 0: the tests (439 passed in 93 s), the spec check in 3,134 s (38 of 44 items passed, every miss on the pending list) and the faults in 333 s, both caught (the filter fault by bandwidth_ss_cold at 2.53 MHz, the logic fault with 50 failures). The cp_start bench took 770 to 785 s of CPU a corner, the model bench 958, 1,192 and 1,010 s at tt, ss and ff and 832 to 877 s at the crossings, the loop bench 2,361 to 2,480 s a run, the dac bench 457 to 523 s, the ring bench 469 to 519 s and the logic bench 238 s (signoff/pending: ci_time).

The whole transistor run at tt from the same step is `make loop-full`. Its one run so far gave no figure, because the 110-minute time-out of the loop bench ended it at 249 ns of 304 (datasheet, section 5.2).

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the analog top atiwakeclock.sp |
| rtl/ | SystemVerilog logic, top atiwakeclock_logic |
| model/ | real-number models of the analog blocks around the logic, and their measured parameters |
| benches/ | ngspice decks and bench scripts |
| atiwake/ | measurement code of the benches |
| tests/ | tests of the measurement code, test inputs in tests/cases/ |
| signoff/ | sign-off configuration, its locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |
