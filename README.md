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
       └──►│ logic: accumulator and DTC code in the DIV domain (built); sequencer, calibration,  │
           │ LMS, lock detect and registers (not built yet)                                      │
           └─────────────────────────────────────────────────────────────────────────────────────┘
```

## 1 Results

The table below holds every row of the specification. Every figure is from the schematic (pre-layout, ideal passives with the corner spread, 0.15 fF on every local net), simulated in ngspice by the bench named in its row. Nothing is drawn or extracted. Figures not yet measured are listed in signoff/pending with their reason. The block figures are from `signoff sim signoff/atiwakeclock.toml BENCH --corner C` at each corner, and the loop figures from the loop bench in the sign-off of a clean-clone run of `.ci/run` (section 3).

| Row | Limit | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c | Bench, source |
|---|---|---|---|---|---|
| Output range, lowest band | at most 4.0 GHz | 2.66 | 1.99 | 3.51 | ring, schematic |
| Output range, highest band | at least 4.8 GHz | 8.28 | 6.34 | 10.16 | ring, schematic |
| Band overlap | at least 30% of a step | 243% | 70% | 499% | ring, schematic |
| Quadrature error, 3 sigma of 30 seeds, 4.8 GHz | at most 3° | 2.40 | 2.84 | 2.21 | ring, schematic |
| DTC span | at least 275 ps | 360.0 | 437.6 | 306.2 | dtc, schematic |
| DTC span, wire loads doubled | at least 275 ps | 361.6 | 439.4 | 307.6 | dtc, schematic |
| Loop locks at N = 18.4, typical | locked = 1 | 1 (settling run -4.7 ps in 23 CPU minutes, transistor run 10 of 10 signs in 16) | | | loop, schematic, sign-off run |
| Loop locks at N = 18.4, every corner | locked = 1 | 1 | 0, settling run -11.1 ps (pending) | no figure, see section 3 (pending) | loop, schematic, sign-off run |
| Loop locks, wire loads doubled | locked = 1 | 1 (settling run -5.2 ps, transistor run 10 of 10 signs) | | | loop, schematic, sign-off run |
| Bandwidth, phase margin, jitter, spur, cold start, relock, area | see specification | not built | | | model, pending |
| Power at 4.8 GHz, standby power | 32 mW, 0.3 mW | not built | | | power, pending |
| Logic bench, reset test, slack, routing | 0 failures, 0 slack | not built | | | logic and flow, pending |

## 2 Set-up

The project needs these tools on the PATH, which the machine image carries: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, and `signoff`, the sign-off command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands set up a fresh machine and run the work:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages, builds the logic, runs the tests and `signoff run` on every configuration in signoff/ |
| `python3 -m pip install -r requirements.txt && make test` | installs the Python packages and runs the tests |

Every package named by the specification is served here.

## 3 Transistor loop

The whole transistor loop holds about 780 FinFETs with the kit cells around the logic and costs about 16 s of CPU a simulated nanosecond, so its first closed 200 ns took 51 minutes of CPU at tt. That is over the 30 minutes a corner past which the specification's two-run form applies, and the loop bench (`make loop`, or `signoff sim signoff/atiwakeclock.toml loop --corner C`) uses that form at every corner. The settling run holds every block on transistors but the ring, its buffers and the MMD, which follow their fits at the corner, and runs 200 ns from a 40 ps phase step. The transistor run holds every block on transistors, corrects VCTRL and the DTC gain from ten open-loop cycles, and runs ten closed cycles from the same step. The datasheet, section 5, describes both runs and the lock test of each.

The figures below are from the loop bench in the sign-off of a clean-clone run of `.ci/run` (commit f33a9de), on the schematic. The four loop runs went side by side with the rest of the sign-off and a whole transistor run, so the CPU times are those of a loaded machine. `signoff sim` of the same bench at tt on a less loaded machine gave the same figures, with 980 s of CPU for the settling run and 750 s for the transistor run.

| Figure | tt_0v70_25c | tt, wire loads doubled | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|---|
| locked (both runs) | 1 | 1 | 0 | no figure |
| settling run, mean offset over the last 32 cycles (ps) | -4.7 | -5.2 | -11.1 | stopped at 176 ns of 204 |
| settling run, offset within 10 ps from (ns) | 36 | 36 | never | |
| settling run, CPU (s) | 1,357 | 1,341 | 1,332 | |
| transistor run, right signs of 10 cycles | 10 | 10 | 10 | operating point fails |
| transistor run, offset in the first and last cycle (ps) | 37.6, 5.9 | 35.8, 5.4 | 39.1, 19.3 | |
| transistor run, VCO count (184) | 184 | 184 | 184 | |
| transistor run, VCTRL drift in the open-loop cycles (mV) | 0.008 | 0.008 | 0.028 | |
| transistor run, CPU (s) | 962 | 991 | 986 | |
| whole bench, CPU and wall time (s) | 3,685 and 2,507 | 3,701 and 2,532 | 3,650 and 2,504 | 456 and 2,060 |

At ss the loop settles with DDIV 11.1 ps ahead, about the 6 ps that the pump's 7.4% mismatch gives with the 81.5 ps reset pulse plus the pump's leakage. At ff the operating point of the transistor deck does not converge, and the settling run stopped with "timestep too small". Both stand in signoff/pending.

That clean-clone run of `.ci/run` took 2,749 s (46 minutes) on 8 cores, with an empty HOME, and ended SIGNOFF OPEN. The loop bench sets that time: its four runs took about 42 minutes of wall time each on the loaded machine. A later clean-clone run of commit 17b690e, on a machine running nothing else, took 1,754 s (29 minutes), ended SIGNOFF OPEN with the same lock figures, and its loop runs took about 26 minutes of wall time each.

The whole transistor run at tt from the same step is `make loop-full`. Its one run so far gave no figure, because the 110-minute time-out of the loop bench ended it at 249 ns of 304 (datasheet, section 5.2).

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block |
| rtl/ | SystemVerilog logic |
| benches/ | ngspice decks and bench scripts |
| atiwake/ | measurement code of the benches |
| tests/ | tests of the measurement code, test inputs in tests/cases/ |
| signoff/ | sign-off configuration, its locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |
