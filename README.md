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

The table below holds every row of the specification. Every figure is from the schematic (pre-layout, ideal passives with the corner spread, 0.15 fF on every local net), simulated in ngspice by the bench named in its row. Nothing is drawn or extracted. Figures not yet measured are listed in signoff/pending with their reason. The block figures are from `signoff sim signoff/atiwakeclock.toml BENCH --corner C` at each corner, and the loop figures from the loop bench described in the datasheet, section 5 (doc/).

| Row | Limit | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c | Bench, source |
|---|---|---|---|---|---|
| Output range, lowest band | at most 4.0 GHz | 2.66 | 1.99 | 3.51 | ring, schematic |
| Output range, highest band | at least 4.8 GHz | 8.28 | 6.34 | 10.16 | ring, schematic |
| Band overlap | at least 30% of a step | 243% | 70% | 499% | ring, schematic |
| Quadrature error, 3 sigma of 30 seeds, 4.8 GHz | at most 3° | 2.40 | 2.84 | 2.21 | ring, schematic |
| DTC span | at least 275 ps | 360.0 | 437.6 | 306.2 | dtc, schematic |
| DTC span, wire loads doubled | at least 275 ps | 361.6 | 439.4 | 307.6 | dtc, schematic |
| Loop locks at N = 18.4, typical | locked = 1 | not locked (pending) | | | loop, schematic |
| Loop locks at N = 18.4, every corner | locked = 1 | not locked (pending) | see sign-off log | see sign-off log | loop, schematic |
| Loop locks, wire loads doubled | locked = 1 | 0, mean offset 28.7 ps, code 0 run (pending) | | | loop, schematic |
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

The loop bench (`make loop`, or `signoff sim signoff/atiwakeclock.toml loop --corner tt_0v70_25c`) runs every analog block on transistors, about 780 FinFETs with the kit cells around the logic, and the accumulator and DTC code in Icarus through d_cosim. It does not lock yet, and the three lock rows stand in signoff/pending.

The last loop run that went to the end before the sign-off was at tt_0v70_25c with the wire loads doubled, a 3 ps maximum step and the pump at code 0. Its closed 200 ns took 2,329 s of CPU (39 minutes) over 68,968 time points, and the whole bench 2,669 s, which is over the 30 minutes a corner past which the specification's two-run form applies. REF led by 36 ps at the start, the offset grew to 122 ps while VCTRL fell, and it ended near -12 ps, a mean of 28.7 ps over the last 32 cycles. The bench now uses a 2 ps step (3 ps stops at the fast corner), starts the pump and bias from their settled node voltages and keeps the pump at code 1 or above. A 45 ns copy of the sign-off's tt run with those changes still ran away (33 ps to 154 ps in 11 cycles). The cause was then found in the start of the deck rather than in a block: under `uic` the supply node starts at 0 V, so every capacitor to VDD starts with the wrong voltage, and the pump's up source is held off while its OTA slews back. A 30 ns copy with `.ic v(vdd)` added held the offset between 33 and 37 ps (design note "Start of the loop from initial conditions"). That line is not yet in the bench, because it has not been through a whole loop run. The sign-off run's own figures are in its log, build/atiwakeclock.signoff.log.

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
