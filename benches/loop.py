#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop.py   closed loop on transistors at one corner
# ------------------------------------------------------------------

import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from atiwake import agreement, cosim, loopdeck, modelsim  # noqa: E402
from atiwake.edges import WaveformError, crossings, read_wrdata  # noqa: E402
from atiwake.lock import (LockError, bleed_trim, correction_figures, drift, filter_charges,  # noqa: E402
                          lock_figures, probe_fit, reference_offsets)

# ------------------------------------------------------------------
# Loop constants
# ------------------------------------------------------------------

F_REF             = 250e6
NINT              = 18
FRAC_K, FRAC_M    = 2, 5
RATIO             = NINT + FRAC_K / FRAC_M
F_TARGET          = RATIO * F_REF
PHASE_STEP        = 40e-12
SETTLE_TIME       = 200e-9
FULL_TIME         = 300e-9
TRANSISTOR_CYCLES = 10
ICP_KV            = 38e-6 * 1e9
ICP_CODE0         = 12.6e-6
ICP_STEP          = 1.08
ENABLE_AT         = 0.2e-9
DIVIDER_RELEASE   = 1.5e-9
LOGIC_RELEASE     = 1.0e-9
REST_LEAD         = 20e-9
HOLD_RAMP         = 0.1e-9
HOLD_OHMS         = 100
MAX_STEP          = "2p"
SETTLE_STEP       = "2p"
PROBE_CYCLES      = 5
PROBE_SKIP        = 2
SETTLE_CYCLES     = 6
TRIM_ZERO         = 64
TRIM_CODES        = (32, 64, 96)
TRIM_SKEWS        = (0.0, -10e-12, 0.0, 10e-12)
PUMP_SETTLE       = 0.3e-6
C1                = 24e-12
C2                = 1.2e-12
REF_HIGH          = 2e-9 - 15e-12

# With every code bit low the first pump's operating point failed and, in
# the loop, it moved many times the charge of its pulses. The mended pump
# solves at code 0 (cp_code0 bench), but the loop has not been run there
# yet, so the lock runs stay at code 1 or above.
PUMP_CODE_MIN     = 1

# Options that every deck with these blocks needs. The tolerances cut the
# Newton iterations of the kit models about eight-fold, and minbreak keeps
# colliding break points of the bridges from collapsing the step.
# rshunt puts 1 Gohm from every node to ground, and every deck says why
# that is negligible there. 1.6 fC a REF cycle against 15 uA or more of
# pump current is 0.1 ps, and 0.4 nA for 30 ns on C1 is under 1 uV.
OPTIONS = ("* rshunt draws about 0.4 nA from each filter node, a quarter of one bleed trim\n"
           "* step (about 1.7 nA), at most 0.1 ps of static phase offset in lock and\n"
           "* under 1 uV of VC1 over an open-loop probe.\n"
           ".option method=trap abstol=1e-11 vntol=1e-5 rshunt=1e9 minbreak=10f")
OPTRAN  = "optran 1 1 1 2p 10n 0"


# Nets inside the analog top that the transistor runs read
LOOP_NAMES   = {name: loopdeck.node(name) for name in ("ddiv", "divin", "vctrl", "vc1")}
SETTLE_NAMES = {"vc1": loopdeck.node("vc1", ring=False)}


class LoopError(RuntimeError):
    pass


class OperatingPointError(LoopError):
    pass


def spend(record, piece, cpu):
    record["cpu"] += cpu
    pieces = record.setdefault("pieces", {})
    pieces[piece] = pieces.get(piece, 0.0) + cpu


class Shared:
    """A result that both runs need, made once by whichever run asks first."""

    def __init__(self, work):
        self.work = work
        self.lock = threading.Lock()
        self.result = None
        self.error = None

    def get(self, record):
        with self.lock:
            if self.result is None and self.error is None:
                try:
                    self.result = self.work(record)
                except Exception as error:
                    self.error = error
        if self.error is not None:
            raise self.error
        return self.result


def setting():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        cfactor = float(os.environ["SIGNOFF_CFACTOR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        raise LoopError(f"signoff environment incomplete: {error}") from error
    osdi = None
    for line in header.read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)/ngspice/\S+\.pm", line, re.I)
        if found:
            osdi = Path(found.group(1)) / "osdi" / "bsimcmg.osdi"
    if osdi is None or not osdi.exists():
        raise LoopError(f"no BSIM-CMG osdi beside the models named in {header}")
    # Control range ends and middle, as the ring bench tunes them
    points = (0.20, vdd / 2, vdd - 0.20)
    return {"folder": folder, "header": header, "netlist": netlist, "vdd": vdd, "cfactor": cfactor, "osdi": osdi,
            "points": points, "corner": corner}


def simulate(setup, name, text, stop, names=None, optran=True):
    """Run one deck in a folder of its own and return its waveforms and CPU seconds.

    names maps a plain net name to its column in the deck, for nets inside
    the analog top.
    """
    folder = setup["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    # XSPICE parts set trtol to 1 unless xtrtol says otherwise, and the
    # extracted kit cells then hold the step near 10 fs. Where gmin and
    # source stepping both fail, the operating point comes from 10 ns of
    # transient at a 2 ps step with the sources held (optran). A deck run
    # without it stops at a failed operating point within minutes.
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset xtrtol=7\n"
                                       + (f"{OPTRAN}\n" if optran else "") + f"osdi {setup['osdi']}\n")
    (folder / "run.sp").write_text(text)
    waves = folder / "waves.txt"
    if waves.exists():
        waves.unlink()
    try:
        log, cpu = cosim.run_timed(["ngspice", "-b", "run.sp"], folder, "run.log")
        cosim.check_ngspice_log(log, folder / "run.log")
    except cosim.CosimError as error:
        text = (folder / "run.log").read_text(errors="replace")
        if not optran and re.search(r"source stepping failed", text, re.I):
            raise OperatingPointError(f"{name}: the operating point failed, see {folder / 'run.log'}") from error
        raise
    data = read_wrdata(waves)
    for plain, inner in (names or {}).items():
        if f"v({inner})" not in data:
            raise LoopError(f"{name}: no column v({inner}) in {waves}")
        data[f"v({plain})"] = data[f"v({inner})"]
    if data["time"][-1] < stop * 0.999:
        raise LoopError(f"{name}: the run stopped at {data['time'][-1]:.4g} s, see {folder / 'run.log'}")
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    return data, {
        "cpu": cpu,
        "points": int(points[1]) if points else 0,
        "op_failed": bool(re.search(r"source stepping failed", log, re.I)),
    }


# ------------------------------------------------------------------
# Block runs for the presets
# ------------------------------------------------------------------

def ring_deck(setup, band, stop, window):
    deck = loopdeck.Deck()
    loopdeck.header(deck, f"* ring tuning, band {band}", setup["header"], setup["netlist"], ROOT)
    points = setup["points"]
    levels = [f"0 {points[0]}"]
    for index in range(1, 3):
        start = window * index
        levels.append(f"{start:.4e} {points[index - 1]} {start + 10e-12:.4e} {points[index]}")
    deck.add(
        f"vctrl vctrl 0 pwl({' '.join(levels)})",
        "",
    )
    loopdeck.stimulus(deck, "en", ENABLE_AT)
    # The divider is released before the ring starts, as in the loop
    deck.add("vmmd_rst mmd_rst_source 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)",
             f"Xmmd_rst_buffer 0 vdd mmd_rst_source mmd_rst {loopdeck.KIT_BUF}")
    loopdeck.tie_word(deck, "b", band, 4)
    loopdeck.tie_word(deck, "mp", NINT - 16, 4)
    deck.add(
        "Xring vdd 0 vctrl en b0 b1 b2 b3 " + " ".join(loopdeck.PHASES) + " ring",
        "Xoutbuf vdd 0 en " + " ".join(loopdeck.PHASES) + " " + " ".join(loopdeck.OUTPUTS) + " divin outbuf",
        "Xmmd vdd 0 divin mp0 mp1 mp2 mp3 mmd_rst div mmd",
        *(f"Cload_{net} {net} 0 {{30f*cfactor}}" for net in loopdeck.OUTPUTS),
        OPTIONS,
        f".tran 0.5p {stop:.4e} 0 {MAX_STEP} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(ck0) v(divin) v(div)",
        ".endc",
        ".end",
    )
    deck.wire("vctrl", "divin", "div", "mmd_rst", *loopdeck.PHASES, *loopdeck.OUTPUTS)
    return deck.text()


def ring_tuning(setup, band, record):
    """Frequency at the three control points, and the MMD's delay from a DIVIN fall to DIV."""
    window = 1.6e-9
    stop = 3 * window
    data, cost = simulate(setup, f"ring_band{band:02d}", ring_deck(setup, band, stop, window), stop)
    spend(record, "band_search", cost["cpu"])
    frequencies = []
    for index in range(3):
        keep = (data["time"] >= window * index + 0.6e-9) & (data["time"] <= window * (index + 1))
        rising = crossings(data["time"][keep], data["v(ck0)"][keep], setup["vdd"] / 2)
        if len(rising) < 3:
            raise LoopError(f"band {band}: too few ring edges at VCTRL = {setup['points'][index]} V")
        frequencies.append((len(rising) - 1) / (rising[-1] - rising[0]))
    half = setup["vdd"] / 2
    falls = crossings(data["time"], data["v(divin)"], half, "fall")
    rises = crossings(data["time"], data["v(div)"], half)
    delays = [rise - falls[falls < rise][-1] for rise in rises if np.any(falls < rise)]
    if not delays:
        raise LoopError(f"band {band}: no DIV edge after a DIVIN edge")
    record.setdefault("mmd_delay", {})[band] = float(np.mean(delays))
    return frequencies


def band_search(setup, record):
    """Band and VCTRL for the target, by a successive-approximation search over the bands."""
    table = {}
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        table[trial] = ring_tuning(setup, trial, record)
        if table[trial][1] <= F_TARGET:
            band = trial
    for neighbour in (band, band + 1):
        if 0 <= neighbour <= 15 and neighbour not in table:
            table[neighbour] = ring_tuning(setup, neighbour, record)
    rows = np.full((16, 3), np.nan)
    for code, frequencies in table.items():
        rows[code] = frequencies
    measured = [code for code in table]
    reach = [code for code in measured if rows[code, 0] <= F_TARGET <= rows[code, 2]]
    if not reach:
        raise LoopError(f"no measured band reaches {F_TARGET / 1e9:.3f} GHz: {table}")
    code = min(reach, key=lambda candidate: abs(rows[candidate, 1] - F_TARGET))
    fit = np.polyfit(setup["points"], rows[code], 2)
    shifted = fit.copy()
    shifted[-1] -= F_TARGET
    roots = [root.real for root in np.roots(shifted) if abs(root.imag) < 1e-12
             and setup["points"][0] - 1e-9 <= root.real <= setup["points"][2] + 1e-9]
    if not roots:
        raise LoopError(f"band {code}: no control voltage gives the target")
    vctrl = roots[0]
    kv = float(np.polyval(np.polyder(fit), vctrl))
    return code, vctrl, kv, fit


def dtc_deck(setup):
    deck = loopdeck.Deck()
    loopdeck.header(deck, "* dtc span", setup["header"], setup["netlist"], ROOT)
    deck.add(
        f"vdiv div_source 0 pulse(0 {{vdd}} 0.5n 15p 15p 1.6n 4n)",
        f"Xdiv_buffer 0 vdd div_source div {loopdeck.KIT_BUF}",
    )
    loopdeck.tie(deck, "en", 1)
    loopdeck.tie(deck, "low", 0)
    loopdeck.tie(deck, "high", 1)

    # Code lines through kit buffers, as the logic drives them in the loop
    for case in ("zero", "full"):
        level = "low" if case == "zero" else "high"
        deck.add(*(f"X{case}_code{index} 0 vdd {level} {case}_d{index} {loopdeck.KIT_BUF}" for index in range(8)))
        deck.wire(*(f"{case}_d{index}" for index in range(8)))
    deck.add(
        "Xdtc_zero vdd 0 div " + " ".join(f"zero_d{index}" for index in range(8)) + " en ddiv_zero dtc",
        "Xdtc_full vdd 0 div " + " ".join(f"full_d{index}" for index in range(8)) + " en ddiv_full dtc",
        f"Xload_zero_pfd 0 vdd ddiv_zero zero_pfd {loopdeck.KIT_INV}",
        f"Xload_zero_bbpd 0 vdd ddiv_zero zero_bbpd {loopdeck.KIT_INV}",
        f"Xload_full_pfd 0 vdd ddiv_full full_pfd {loopdeck.KIT_INV}",
        f"Xload_full_bbpd 0 vdd ddiv_full full_bbpd {loopdeck.KIT_INV}",
        OPTIONS,
        f".tran 0.5p 9n 0 {MAX_STEP} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(div) v(ddiv_zero) v(ddiv_full)",
        ".endc",
        ".end",
    )
    deck.wire("div", "ddiv_zero", "ddiv_full", "zero_pfd", "zero_bbpd", "full_pfd", "full_bbpd")
    return deck.text()


def dtc_lsb(setup, record):
    data, cost = simulate(setup, "dtc_span", dtc_deck(setup), 9e-9)
    spend(record, "dtc_span", cost["cpu"])
    half = setup["vdd"] / 2
    div = crossings(data["time"], data["v(div)"], half)
    zero = crossings(data["time"], data["v(ddiv_zero)"], half)
    full = crossings(data["time"], data["v(ddiv_full)"], half)
    if len(div) < 2 or len(zero) < 2 or len(full) < 2:
        raise LoopError("dtc span run: too few edges")
    span = float(full[1] - zero[1])
    if not span > 0:
        raise LoopError(f"dtc span run: span {span:.3g} s is not positive")
    return span / 255, float(zero[1] - div[1])


def internal_nodes(path):
    """Local nets of the one subcircuit in path, from its device lines."""
    nodes, ports = [], set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = {word.lower() for word in words[2:]}
            continue
        count = {"n": 4, "r": 2, "c": 2}.get(words[0][0].lower())
        if count:
            nodes.extend(word.lower() for word in words[1:1 + count])
    return [node for node in dict.fromkeys(nodes) if node not in ports and node not in ("0", "gnd")]


def pump_state(setup, preset, record, name="pump_state"):
    """Node voltages of the bias and the idle pump after they have settled at the preset VCTRL.

    The bias starts in about 20 ns and the pump's OTA settles for longer, so
    the loop starts the pump from these voltages, as from a standby in which
    the bias has been running.
    """
    deck = loopdeck.Deck()
    loopdeck.header(deck, "* pump bias at rest", setup["header"], setup["netlist"], ROOT)
    loopdeck.tie(deck, "pump_en", 1)
    loopdeck.tie_word(deck, "c", preset.pump_code, 4)
    loopdeck.tie(deck, "cp_low", preset.pump_code >> 4)
    loopdeck.tie_word(deck, "t", preset.bleed, 7)
    for net, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
        loopdeck.tie(deck, net, level)
    names = {"cp": internal_nodes(ROOT / "spice" / "cp.sp"), "bias": internal_nodes(ROOT / "spice" / "bias.sp")}
    probes = [f"v(x{block}.{node})" for block, nodes in names.items() for node in nodes] + ["v(iref)"]
    deck.add(
        "Xbias vdd 0 pump_en iref bias",
        "Xcp vdd 0 up upb dn dnb iref c0 c1 c2 c3 cp_low " + " ".join(f"t{index}" for index in range(7)) + " pump_en pump_en vctrl cp",
        "Xlpf vctrl vc1 0 lpf",
        f".ic v(vctrl)={preset.vctrl:.5f} v(vc1)={preset.vctrl:.5f}",
        OPTIONS,
        # From the operating point, because under uic the tie cells switch
        # within picoseconds of the start and the step stalls in that edge.
        f".tran 10p {PUMP_SETTLE:.4e} 0 10p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata waves.txt {' '.join(probes)}",
        ".endc",
        ".end",
    )
    deck.wire("vctrl", "vc1", "iref")
    data, cost = simulate(setup, name, deck.text(), PUMP_SETTLE)
    spend(record, name, cost["cpu"])
    state = {}
    for probe_name in probes:
        node = probe_name[2:-1]
        values = data[probe_name]
        # Settled means the last tenth of the run moved less than 1 mV
        tail = values[data["time"] >= 0.9 * PUMP_SETTLE]
        if np.ptp(tail) > 1e-3:
            raise LoopError(f"pump bias not settled at {node}: {np.ptp(tail) * 1e3:.2f} mV in the last tenth")
        state[node] = float(values[-1])
    return state


def operating_point(setup, name, text, vector, piece, record):
    """One printed vector of an operating-point deck run in a folder of its own."""
    folder = setup["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {setup['osdi']}\n")
    (folder / "run.sp").write_text(text)
    log, cpu = cosim.run_timed(["ngspice", "-b", "run.sp"], folder, "run.log")
    spend(record, piece, cpu)
    cosim.check_ngspice_log(log, folder / "run.log")
    found = re.search(rf"^{re.escape(vector)}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise LoopError(f"{name}: {vector} not printed, see {folder / 'run.log'}")
    return float(found[1])


def dac_level(setup, code, record):
    """VCTRL that the DAC's preset drive holds at code, from the operating point."""
    deck = loopdeck.Deck()
    loopdeck.header(deck, "* dac preset level", setup["header"], setup["netlist"], ROOT)
    loopdeck.tie(deck, "en", 1)
    loopdeck.tie(deck, "preset", 1)
    loopdeck.tie(deck, "strong", 0)
    loopdeck.tie(deck, "hold", 0)
    loopdeck.tie(deck, "zero", 0)
    loopdeck.tie(deck, "clk", 0)
    loopdeck.tie_word(deck, "v", code << 2, 10)
    deck.add(
        "Xdac vdd 0 " + " ".join(f"v{index}" for index in range(10))
        + " hold preset strong zero en clk vctrl vc1 higher dac",
        "Xlpf vctrl vc1 0 lpf",
        ".nodeset v(higher)=0 v(xdac.higherb)={vdd}",
        OPTIONS,
        ".op",
        ".control",
        "run",
        "print v(vctrl)",
        ".endc",
        ".end",
    )
    deck.wire("vctrl", "vc1", "higher")
    level = operating_point(setup, "dac_level", deck.text(), "v(vctrl)", "dac_level", record)
    if not 0.1 < level < setup["vdd"] - 0.1:
        raise LoopError(f"dac preset level {level:.4f} V at code {code} is outside the control range")
    return level


# ------------------------------------------------------------------
# Bleed trim preset
# ------------------------------------------------------------------

def idle_current(setup, vctrl, pump_code, trim, record):
    """Net current of the enabled, idle pump into VCTRL held at vctrl, from the operating point."""
    deck = loopdeck.Deck()
    loopdeck.header(deck, f"* idle pump current, trim {trim}", setup["header"], setup["netlist"], ROOT)
    loopdeck.tie(deck, "pump_en", 1)
    loopdeck.tie_word(deck, "c", pump_code, 4)
    loopdeck.tie(deck, "cp_low", pump_code >> 4)
    loopdeck.tie_word(deck, "t", trim, 7)
    for net, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
        loopdeck.tie(deck, net, level)
    deck.add(
        "Xbias vdd 0 pump_en iref bias",
        "Xcp vdd 0 up upb dn dnb iref c0 c1 c2 c3 cp_low " + " ".join(f"t{index}" for index in range(7)) + " pump_en pump_en vctrl cp",
        f"vctl vctrl 0 dc {vctrl:.5f}",
        OPTIONS,
        ".op",
        ".control",
        "run",
        "print i(vctl)",
        ".endc",
        ".end",
    )
    deck.wire("vctrl", "iref")
    # The source takes what the pump puts into VCTRL
    return operating_point(setup, f"idle_trim{trim:03d}", deck.text(), "i(vctl)", "bleed_trim", record)


def lock_point_deck(setup, vctrl, pump_code, trim, first, stop):
    deck = loopdeck.Deck()
    loopdeck.header(deck, f"* pump lock point, trim {trim}", setup["header"], setup["netlist"], ROOT)
    loopdeck.reference(deck, first)
    ramp, high = 15e-12, REF_HIGH
    points = ["0 0"]
    for index, skew in enumerate(TRIM_SKEWS):
        rise = first + index / F_REF + skew
        points.append(f"{rise:.7e} 0 {rise + ramp:.7e} {{vdd}} {rise + ramp + high:.7e} {{vdd}} "
                      f"{rise + 2 * ramp + high:.7e} 0")
    deck.add(f"vddiv ddiv_source 0 pwl({' '.join(points)})",
             f"Xddiv_buffer 0 vdd ddiv_source ddiv {loopdeck.KIT_BUF}")
    loopdeck.tie(deck, "pump_en", 1)
    loopdeck.tie_word(deck, "c", pump_code, 4)
    loopdeck.tie(deck, "cp_low", pump_code >> 4)
    loopdeck.tie_word(deck, "t", trim, 7)

    # REF and DDIV carry the loads they see in the core
    deck.add(
        "Xbias vdd 0 pump_en iref bias",
        "Xpfd vdd 0 ref ddiv up upb dn dnb pfd",
        "Xcp vdd 0 up upb dn dnb iref c0 c1 c2 c3 cp_low " + " ".join(f"t{index}" for index in range(7)) + " pump_en pump_en vctrl cp",
        f"Xref_load_bbpd 0 vdd ref ref_bbpd {loopdeck.KIT_INV}",
        f"Xref_load_gate 0 vdd ref ref_gate {loopdeck.KIT_INV}",
        f"Xddiv_load_bbpd 0 vdd ddiv ddiv_bbpd {loopdeck.KIT_INV}",
        f"vctl vctrl 0 dc {vctrl:.5f}",
        ".nodeset v(xpfd.up_n)={vdd} v(xpfd.dn_n)={vdd} v(xpfd.rst)=0",
        OPTIONS,
        f".tran 0.5p {stop:.4e} 0 {MAX_STEP}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(ref) v(ddiv) i(vctl)",
        ".endc",
        ".end",
    )
    deck.wire("ddiv", "iref", "vctrl", "up", "upb", "dn", "dnb", "ref_bbpd", "ref_gate", "ddiv_bbpd")
    return deck.text()


def bleed_preset(setup, vctrl, pump_code, record):
    """Bleed trim that puts the pump's lock point at zero offset, at this corner and VCTRL.

    The logic's offset trim would move the bleed there in its first locked
    cycles. This preset is the value that its CTRL force bits would write.
    """
    # Bleed step from the idle pump at three codes
    currents = [idle_current(setup, vctrl, pump_code, trim, record) for trim in TRIM_CODES]

    # Charge a cycle against REF to DDIV offset at the middle code
    first = 1e-9
    stop = first + len(TRIM_SKEWS) / F_REF
    data, cost = simulate(setup, "lock_point", lock_point_deck(setup, vctrl, pump_code, TRIM_ZERO, first, stop), stop)
    spend(record, "bleed_trim", cost["cpu"])
    found = edges_of(setup, data, ("ref", "ddiv"))
    reference = found["ref"][found["ref"] > first - 0.5 / F_REF]
    if reference.size != len(TRIM_SKEWS):
        raise LoopError(f"lock point run: {reference.size} REF edges, {len(TRIM_SKEWS)} expected")
    offsets = reference_offsets(reference, found["ddiv"])
    charges = []
    for edge in reference[1:]:
        start, end = edge - 1e-9, edge + 3e-9
        inside = (data["time"] > start) & (data["time"] < end)
        grid = np.concatenate([[start], data["time"][inside], [end]])
        charges.append(float(np.trapezoid(np.interp(grid, data["time"], data["i(vctl)"]), grid)))

    # The first cycle settles the PFD and is left out
    found = bleed_trim(TRIM_CODES, currents, offsets[1:], charges, 1 / F_REF, TRIM_ZERO)
    found["idle"] = currents[TRIM_CODES.index(TRIM_ZERO)]
    return found


# ------------------------------------------------------------------
# Transistor loop
# ------------------------------------------------------------------

def loop_deck(setup, preset, bridge, vvp, stop, pump_enable, pump_preset=None, hold=False, lead=0.0):
    """Every block on transistors.

    With hold the DAC holds VC1 and its preset drive holds VCTRL at
    preset.vcode, as in standby and at the start of a wake. HOLD also keeps
    the ladder alive before EN rises, so VCTRL does not follow the unpowered
    ladder down at the start. A lead other than zero starts the deck from
    its initial conditions (uic) and holds them and every stimulus for lead
    first.
    """
    deck = loopdeck.Deck()
    loopdeck.header(deck, "* atiwakeclock closed loop", setup["header"], setup["netlist"], ROOT)
    loopdeck.reference(deck, preset.ref_delay)
    loopdeck.stimulus(deck, "en", lead + ENABLE_AT)
    release = lead + DIVIDER_RELEASE
    deck.add(f"vmmd_rst mmd_rst_source 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 20e-12:.4e} 0)",
             f"Xmmd_rst_buffer 0 vdd mmd_rst_source mmd_rst {loopdeck.KIT_BUF}")
    deck.wire("mmd_rst")
    loopdeck.tie(deck, "pump_en", 1 if pump_enable else 0)

    # Static presets through kit tie cells
    loopdeck.tie_word(deck, "b", preset.band, 4)
    loopdeck.tie_word(deck, "c", preset.pump_code, 4)
    loopdeck.tie(deck, "cp_low", preset.pump_code >> 4)
    loopdeck.tie_word(deck, "t", preset.bleed, 7)
    loopdeck.tie_word(deck, "v", preset.vcode << 2, 10)
    loopdeck.tie(deck, "hold", 1 if hold else 0)
    loopdeck.tie(deck, "preset", 1 if hold else 0)

    loopdeck.logic(deck, vvp, bridge, lead + LOGIC_RELEASE, setup["vdd"])
    loopdeck.analog_blocks(deck, "pump_en")
    vctrl, vc1 = loopdeck.node("vctrl"), loopdeck.node("vc1")
    levels = [(vctrl, f"{preset.vctrl:.5f}"), (vc1, f"{preset.vctrl:.5f}")]
    levels.extend(pair for group in start_levels(pump_preset, ring=True) for pair in group)
    deck.add(
        "",
        "* start from reset with the control voltage preset",
        f".ic v({vctrl})={preset.vctrl:.5f} v({vc1})={preset.vctrl:.5f}",
        *start_state(pump_preset, ring=True),
        *(rest_hold(levels, lead) if lead > 0 else []),
        OPTIONS,
        # From the operating point with the initial conditions held, not from
        # uic: under uic the inner nodes of every device start at 0 V, which
        # kicks the pump's bleed mirror gate above VDD. Where the operating
        # point fails, the rest lead holds the initial conditions instead.
        f".tran 0.5p {stop:.4e} 0 {MAX_STEP}" + (" uic" if lead > 0 else ""),
        ".control",
        "run",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(ref) v(div) v(early) "
        + " ".join(f"v({net})" for net in LOOP_NAMES.values()),
        ".endc",
        ".end",
    )
    return deck.text()


def start_levels(pump_preset, ring):
    """Nets that a start from reset sets, in groups, each net with its level."""
    def inner(name):
        return loopdeck.node(name, ring)

    return [
        [(inner("xpfd.up_n"), "{vdd}"), (inner("xpfd.dn_n"), "{vdd}"), (inner("xpfd.rst"), "0")],
        [(inner("xbbpd.early_int"), "0"), (inner("xbbpd.early_int_n"), "{vdd}")],
        [("higher", "0"), (inner("xdac.higherb"), "{vdd}")],
        *([(inner(node), f"{value:.5f}")] for node, value in (pump_preset or {}).items()),
    ]


def start_state(pump_preset, ring):
    return [".ic " + " ".join(f"v({net})={level}" for net, level in group)
            for group in start_levels(pump_preset, ring)]


def rest_hold(levels, lead):
    """Clamps that hold every initial condition of a start from uic until the end of its rest lead.

    Under uic the inner nodes of every device start at 0 V and kick the nets
    around them at the first step. The weakly biased nets of the pump need
    far longer than the rest lead to come back (the bleed mirror gate, kicked above
    1.1 V at ff_0v735_m40c, falls about 16 mV/ns), so each net is held at
    its solved level while the inner nodes settle, and let go before EN rises.
    """
    if lead <= HOLD_RAMP:
        raise LoopError(f"rest lead of {lead:.3g} s is no longer than the {HOLD_RAMP:.3g} s release of its clamps")
    lines = ["", "* initial conditions held through the rest lead",
             f"vrest_hold rest_hold 0 pwl(0 1 {lead - HOLD_RAMP:.4e} 1 {lead:.4e} 0)"]
    lines.extend(f"Brest_hold{index} {net} 0 i = v(rest_hold)*(v({net}) - {level})/{HOLD_OHMS}"
                 for index, (net, level) in enumerate(levels))
    return lines


def edges_of(setup, data, nets=("ref", "ddiv", "div", "divin"), after=0.0):
    """Rising edges of nets, those within the rest lead-in left out."""
    half = setup["vdd"] / 2
    found = {net: crossings(data["time"], data[f"v({net})"], half) for net in nets}
    if after > 0:
        found = {net: times[times > after] for net, times in found.items()}
    return found


def probe(setup, preset, bridge, vvp, record, name, lead=0.0):
    """Open-loop run, pump off and VCTRL held by the DAC: frequency, DTC slope, first edges and drift.

    VCTRL dips by some 0.2 mV while the blocks start and the DAC's preset
    drive (17.5 k) restores it within about 10 ns, so the fit leaves out the
    first PROBE_SKIP DIV edges.
    """
    stop = lead + DIVIDER_RELEASE + (PROBE_SKIP + PROBE_CYCLES) / F_REF
    data, cost = simulate(setup, name, loop_deck(setup, preset, bridge, vvp, stop, False, hold=True, lead=lead), stop,
                          LOOP_NAMES, optran=False)
    spend(record, "probe", cost["cpu"])
    if cost["op_failed"]:
        raise OperatingPointError(f"{name}: the operating point failed, see {setup['folder'] / name / 'run.log'}")
    found = edges_of(setup, data, after=lead)
    if found["ref"].size < 1 or found["ddiv"].size < 1:
        raise LoopError(f"{name}: no REF or no DDIV edge")
    fit = probe_fit(found["div"], found["ddiv"], RATIO, FRAC_K, FRAC_M, skip=PROBE_SKIP)
    fit["ref_first"] = float(found["ref"][0])
    fit["first_edge"] = float(found["ddiv"][0])
    first, last = found["div"][PROBE_SKIP], found["div"][-1]
    fit["vctrl"] = float(np.mean(data["v(vctrl)"][(data["time"] >= first) & (data["time"] <= last)]))
    fit["drift"] = drift(data["time"], data["v(vctrl)"], first, last)
    return fit


def loop_vvp(setup, gain):
    return cosim.logic_vvp(setup["folder"] / "cosim",
                           {"NINT": NINT, "FRAC_K": FRAC_K, "FRAC_M": FRAC_M, "DTC_GAIN": gain, "P_LATENCY": 0})


def corrected_start(setup, preset, bridge, gain, kv, record):
    """Open-loop cycles at the DAC level nearest the preset, then VCTRL and the DTC gain corrected by them."""
    preset.vcode = int(min(255, max(0, round(preset.vctrl / setup["vdd"] * 256))))
    preset.vctrl = dac_level(setup, preset.vcode, record)
    preset.ref_delay = DIVIDER_RELEASE + 12 / F_TARGET
    # ngspice's transient operating point ignores the initial conditions,
    # so a deck whose operating point fails is run again from them.
    try:
        measured = probe(setup, preset, bridge, loop_vvp(setup, gain), record, "probe")
    except OperatingPointError:
        preset.lead = REST_LEAD
        preset.ref_delay += REST_LEAD
        measured = probe(setup, preset, bridge, loop_vvp(setup, gain), record, "probe_rest", REST_LEAD)
    measured["lead"] = preset.lead
    measured["error"] = 1 / measured["period"] - F_REF
    preset.vctrl = measured["vctrl"] - measured["error"] * RATIO / kv
    preset.dtc_gain = round(gain / measured["dtc_ratio"])

    # REF a phase step ahead of the first DDIV edge
    preset.ref_delay += measured["first_edge"] - PHASE_STEP - measured["ref_first"]
    return measured


def transistor_run(setup, preset, bridge, gain, kv, trim, record):
    """Open-loop cycles to correct VCTRL and the DTC gain, then ten closed cycles from the phase step."""
    measured = corrected_start(setup, preset, bridge, gain, kv, record)
    vvp = loop_vvp(setup, preset.dtc_gain)
    preset.bleed = trim.get(record)["trim"]

    # Closed loop
    stop = preset.ref_delay + TRANSISTOR_CYCLES / F_REF + 0.5e-9
    pump_preset = pump_state(setup, preset, record)
    deck = loop_deck(setup, preset, bridge, vvp, stop, True, pump_preset, lead=preset.lead)
    data, cost = simulate(setup, "transistor", deck, stop, LOOP_NAMES)
    spend(record, "transistor", cost["cpu"])
    found = edges_of(setup, data, after=preset.lead)
    reference = found["ref"][found["ref"] > preset.ref_delay]
    charges = filter_charges(data["time"], data["v(vc1)"], data["v(vctrl)"], C1 * setup["cfactor"],
                             C2 * setup["cfactor"], reference, found["ddiv"])
    signs = correction_figures(charges["charge"], charges["offset"])
    div = found["div"][found["div"] > reference[0] - 0.5 / F_REF]
    if div.size < TRANSISTOR_CYCLES + 1:
        raise LoopError(f"transistor run: {div.size} DIV edges after the first REF edge")
    count = int(np.count_nonzero((found["divin"] > div[0]) & (found["divin"] <= div[TRANSISTOR_CYCLES])))
    expected = TRANSISTOR_CYCLES * RATIO
    first_cycle = found["divin"][(found["divin"] > div[0]) & (found["divin"] <= div[1])]

    # Start state of the closed run, from which the model is run alike
    state = start_of(data, reference, preset, preset.dtc_gain, charges["offset"][0],
                     measured["error"] * RATIO, measured["vctrl"])
    return {
        "locked": int(signs["all_right"] == 1 and abs(count - expected) < 0.5),
        "count": count,
        "expected": expected,
        "signs": signs,
        "charges": charges,
        "probe": measured,
        "close_error": (first_cycle.size - 1) / (first_cycle[-1] - first_cycle[0]) - F_TARGET,
        "cost": cost,
        "state": state,
        "offsets": charges["offset"][:TRANSISTOR_CYCLES],
    }


def start_of(data, reference, preset, gain, start, ring_error, ring_vctrl):
    """Filter voltages a quarter period before the first closed REF edge, with the codes of the run."""
    sample = reference[0] - 0.25 * float(np.median(np.diff(reference)))
    return {
        "vctrl": float(np.interp(sample, data["time"], data["v(vctrl)"])),
        "vc1": float(np.interp(sample, data["time"], data["v(vc1)"])),
        "band": preset.band,
        "pump_code": preset.pump_code,
        "trim": preset.bleed,
        "dtc_gain": gain,
        "start": float(start),
        "ring_error_hz": float(ring_error),
        "ring_vctrl": float(ring_vctrl),
    }


# ------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------

def settle_deck(setup, preset, bridge, vvp, fit, lead, stop, pump_enable, pump_preset=None):
    """Every block on transistors but the ring, its buffers and the MMD, which follow their fits."""
    deck = loopdeck.Deck()
    loopdeck.header(deck, "* atiwakeclock settling run", setup["header"], setup["netlist"], ROOT)
    loopdeck.reference(deck, preset.ref_delay)
    loopdeck.stimulus(deck, "en", ENABLE_AT)
    loopdeck.tie(deck, "pump_en", 1 if pump_enable else 0)
    loopdeck.tie_word(deck, "c", preset.pump_code, 4)
    loopdeck.tie(deck, "cp_low", preset.pump_code >> 4)
    loopdeck.tie_word(deck, "t", preset.bleed, 7)
    loopdeck.tie_word(deck, "v", preset.vcode << 2, 10)
    loopdeck.tie(deck, "hold", 0)
    loopdeck.tie(deck, "preset", 0)
    loopdeck.phase_oscillator(deck, fit, lead, setup["vdd"])
    loopdeck.settle_logic(deck, vvp, bridge, LOGIC_RELEASE, setup["vdd"])
    loopdeck.analog_blocks(deck, "pump_en", ring=False)
    vc1 = loopdeck.node("vc1", ring=False)
    deck.add(
        "",
        "* start from reset with the control voltage preset",
        f".ic v(vctrl)={preset.vctrl:.5f} v({vc1})={preset.vctrl:.5f} v(phase)=-2",
        *start_state(pump_preset, ring=False),
        OPTIONS,
        f".tran 0.5p {stop:.4e} 0 {SETTLE_STEP}",
        ".control",
        "run",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata waves.txt v(ref) v(ddiv) v(div) v(phase) v(rise_at) v(vctrl) v({vc1})",
        ".endc",
        ".end",
    )
    return deck.text()


def phase_edges(data):
    """Times at which the behavioural phase passes each whole cycle, as the ring's edges."""
    phase = data["phase"] if "phase" in data else data["v(phase)"]
    if np.any(np.diff(phase) < 0):
        raise LoopError("the behavioural phase runs backwards")
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    keep = np.concatenate([[True], np.diff(phase) > 0])
    return np.interp(whole, phase[keep], data["time"][keep])


def settle_vvp(setup, gain, first):
    return cosim.logic_vvp(setup["folder"] / "cosim",
                           {"NINT": NINT, "FRAC_K": FRAC_K, "FRAC_M": FRAC_M, "DTC_GAIN": gain, "FIRST": first},
                           top="settle_logic")


def settling_run(setup, preset, bridge, gain, fit, mmd_delay, trim, record):
    """Settling run from the phase step, with the ring and MMD behavioural."""
    frequency = float(np.polyval(fit, preset.vctrl))
    first = int(np.ceil(frequency * DIVIDER_RELEASE - 2)) + 12
    vvp = settle_vvp(setup, gain, first)

    # Open loop: the divider's latency without lead, and the DTC slope
    preset.ref_delay = DIVIDER_RELEASE + 12 / F_TARGET
    stop = (first + 2 + SETTLE_CYCLES * RATIO) / frequency
    data, cost = simulate(setup, "settle_probe", settle_deck(setup, preset, bridge, vvp, fit, 0.0, stop, False), stop,
                          SETTLE_NAMES)
    spend(record, "settle_probe", cost["cpu"])
    found = edges_of(setup, data, ("ref", "ddiv", "div"))
    measured = probe_fit(found["div"], found["ddiv"], RATIO, FRAC_K, FRAC_M)
    rise_at = np.interp(found["div"], data["time"], data["v(rise_at)"])
    crossing = np.interp(np.round(rise_at), data["v(phase)"], data["time"])
    latency = float(np.mean(found["div"] - crossing))
    lead = (latency - mmd_delay) * frequency
    gain = round(gain / measured["dtc_ratio"])
    vvp = settle_vvp(setup, gain, first)

    # Closed, REF a phase step ahead of the first DDIV edge with the fitted divider delay
    ref_first = float(found["ref"][0])
    preset.ref_delay += measured["first"] - (latency - mmd_delay) - PHASE_STEP - ref_first
    stop = preset.ref_delay + SETTLE_TIME
    preset.bleed = trim.get(record)["trim"]
    pump_preset = pump_state(setup, preset, record, "settle_pump_state")
    deck = settle_deck(setup, preset, bridge, vvp, fit, lead, stop, True, pump_preset)
    data, cost = simulate(setup, "settle", deck, stop, SETTLE_NAMES)
    spend(record, "settle", cost["cpu"])
    found = edges_of(setup, data, ("ref", "ddiv", "div"))
    figures = lock_figures(found["ref"], found["ddiv"], found["div"], phase_edges(data), RATIO,
                           after=preset.ref_delay)
    figures.update(latency=latency, lead=lead, gain=gain, cost=cost, dtc_ratio=measured["dtc_ratio"])

    # Start state and first cycles, for the model's comparison
    reference = found["ref"][found["ref"] > preset.ref_delay]
    try:
        offsets = reference_offsets(reference, found["ddiv"])[:TRANSISTOR_CYCLES]
    except LockError as error:
        figures["compare_error"] = str(error)
        return figures
    figures["state"] = start_of(data, reference, preset, gain, offsets[0], frequency - F_TARGET, preset.vctrl)
    figures["offsets"] = offsets
    return figures


# ------------------------------------------------------------------
# Whole transistor run
# ------------------------------------------------------------------

def full_run(setup, preset, bridge, gain, kv, trim, record):
    """Every block on transistors, closed from the phase step until it settles."""
    measured = corrected_start(setup, preset, bridge, gain, kv, record)
    vvp = loop_vvp(setup, preset.dtc_gain)
    preset.bleed = trim.get(record)["trim"]
    stop = preset.ref_delay + FULL_TIME
    pump_preset = pump_state(setup, preset, record)
    deck = loop_deck(setup, preset, bridge, vvp, stop, True, pump_preset, lead=preset.lead)
    data, cost = simulate(setup, "full", deck, stop, LOOP_NAMES)
    spend(record, "full", cost["cpu"])
    found = edges_of(setup, data, after=preset.lead)
    figures = lock_figures(found["ref"], found["ddiv"], found["div"], found["divin"], RATIO, after=preset.ref_delay)
    figures.update(cost=cost, probe=measured)
    return figures


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def print_settle(settle):
    settled = settle["settle"]
    print(f"settle_locked = {settle['locked']}")
    print(f"settle_mean_offset_ps = {settle['mean_offset'] * 1e12:.3f}")
    print(f"settle_offset_pp_ps = {settle['offset_pp'] * 1e12:.3f}")
    print(f"settle_initial_offset_ps = {settle['first_offset'] * 1e12:.2f}")
    print(f"settle_settle_ns = {settled * 1e9:.2f}" if settled is not None else "settle_settle_ns = nan")
    print(f"settle_vco_count = {settle['count']}")
    print(f"settle_expected_count = {settle['expected_count']:.1f}")
    print(f"settle_divider_latency_ps = {settle['latency'] * 1e12:.2f}")
    print(f"settle_dtc_slope_ratio = {settle['dtc_ratio']:.4f}")
    print(f"settle_time_steps = {settle['cost']['points']}")
    print(f"settle_cpu_s = {settle['cost']['cpu']:.0f}")


def print_transistor(transistor):
    signs = transistor["signs"]
    charges = transistor["charges"]
    print(f"transistor_locked = {transistor['locked']}")
    print(f"transistor_vco_count = {transistor['count']}")
    print(f"transistor_expected_count = {transistor['expected']:.1f}")
    print(f"transistor_right_signs = {signs['right']}")
    print(f"transistor_judged_cycles = {signs['judged']}")
    print(f"transistor_first_offset_ps = {charges['offset'][0] * 1e12:.2f}")
    print(f"transistor_last_offset_ps = {charges['offset'][-1] * 1e12:.2f}")
    print(f"transistor_first_charge_fc = {charges['charge'][0] * 1e15:.3f}")
    print(f"transistor_rest_lead_ns = {transistor['probe']['lead'] * 1e9:.1f}")
    print(f"transistor_start_vctrl_v = {transistor['state']['vctrl']:.5f}")
    print(f"transistor_start_vc1_v = {transistor['state']['vc1']:.5f}")
    print(f"transistor_probe_drift_mv = {transistor['probe']['drift'] * 1e3:.3f}")
    print(f"transistor_probe_error_mhz = {transistor['probe']['error'] * RATIO / 1e6:.2f}")
    print(f"transistor_probe_residual_ps = {transistor['probe']['residual'] * 1e12:.3f}")
    print(f"transistor_close_error_mhz = {transistor['close_error'] / 1e6:.2f}")
    print(f"transistor_dtc_slope_ratio = {transistor['probe']['dtc_ratio']:.4f}")
    print(f"transistor_time_steps = {transistor['cost']['points']}")
    print(f"transistor_cpu_s = {transistor['cost']['cpu']:.0f}")


def print_trim(trim):
    print(f"bleed_trim = {trim['trim']}")
    print(f"bleed_step_na = {trim['step'] * 1e9:.3f}")
    print(f"pump_idle_na = {trim['idle'] * 1e9:.2f}")
    print(f"pump_lock_offset_ps = {trim['lock'] * 1e12:.2f}")
    print(f"pump_charge_slope_ua = {trim['slope'] * 1e6:.2f}")


def print_pieces(record, records):
    """CPU of every block run and of each run's own chain, the presets counted in both."""
    pieces = dict(record.get("pieces", {}))
    for own in records.values():
        for piece, cpu in own.get("pieces", {}).items():
            pieces[piece] = pieces.get(piece, 0.0) + cpu
    for piece in ("settle", "transistor", "full"):
        pieces.pop(piece, None)
    for piece, cpu in pieces.items():
        print(f"{piece}_cpu_s = {cpu:.0f}")
    for name, own in records.items():
        print(f"{name}_path_cpu_s = {record['cpu'] - sum(other['cpu'] for other in records.values()) + own['cpu']:.0f}")


def print_full(figures):
    settled = figures["settle"]
    print(f"full_locked = {figures['locked']}")
    print(f"full_mean_offset_ps = {figures['mean_offset'] * 1e12:.3f}")
    print(f"full_offset_pp_ps = {figures['offset_pp'] * 1e12:.3f}")
    print(f"full_initial_offset_ps = {figures['first_offset'] * 1e12:.2f}")
    print(f"full_settle_ns = {settled * 1e9:.2f}" if settled is not None else "full_settle_ns = nan")
    print(f"full_vco_count = {figures['count']}")
    print(f"full_expected_count = {figures['expected_count']:.1f}")
    print(f"full_probe_drift_mv = {figures['probe']['drift'] * 1e3:.3f}")
    print(f"full_probe_error_mhz = {figures['probe']['error'] * RATIO / 1e6:.2f}")
    print(f"full_time_steps = {figures['cost']['points']}")
    print(f"full_cpu_s = {figures['cost']['cpu']:.0f}")


def compare_model(setup, results):
    """The model's step response from each run's own start state, cycle by cycle against the run.

    A comparison that fails prints why and no figure, so its row fails
    while the lock figures stand.
    """
    params_path = ROOT / "model" / "params" / f"{setup['corner']}.txt"
    for name, figure in (("transistor", "model_error_pct"), ("settle", "settle_model_error_pct")):
        if name not in results:
            continue
        run = results[name]
        if "state" not in run:
            print(f"# no {figure}: {run.get('compare_error', 'no start state')}")
            continue
        try:
            compared = agreement.compare(params_path, run["state"], run["offsets"], setup["folder"] / "agreement",
                                         name, n=RATIO)
        except modelsim.ModelError as error:
            print(f"# no {figure}: {str(error).splitlines()[0]}")
            continue
        first = compared["first"]
        prefix = figure.replace("_error_pct", "")
        print(f"{figure} = {compared['error_pct']:.2f}")
        print(f"{name}_model_worst_cycle = {compared['worst_cycle']}")
        print(f"{prefix}_first_phase_error_ps = {abs(first['phase_error_s']) * 1e12:.3f}")
        print(f"{prefix}_first_freq_error_mhz = {abs(first['frequency_error_hz']) / 1e6:.3f}")
        print(f"# first {agreement.FIRST_CYCLES} closed cycles, model less {name} run: phase "
              f"{first['phase_error_s'] * 1e12:+.3f} ps at sample {first['phase_cycle']}, VCO frequency "
              f"{first['frequency_error_hz'] / 1e6:+.3f} MHz in cycle {first['frequency_cycle']}")
        print(f"# {name} run VCO less N F_REF, MHz: " + " ".join(f"{value / 1e6:+.2f}" for value in first["run_hz"]))
        print(f"# model from its state, MHz: " + " ".join(f"{value / 1e6:+.2f}" for value in first["model_hz"]))
        print(f"# {name} run offsets, ps: " + " ".join(f"{value * 1e12:.2f}" for value in run["offsets"]))
        print(f"# model from its state, ps: " + " ".join(f"{value * 1e12:.2f}" for value in compared["model_offsets"]))


def main():
    setup = setting()
    started = time.time()
    record = {"cpu": 0.0}

    # ATIWAKE_LOOP=full runs the whole transistor loop instead of the two
    # runs, and =settle or =transistor runs one of the two alone.
    form = os.environ.get("ATIWAKE_LOOP", "two-run")
    if form not in ("two-run", "full", "settle", "transistor"):
        raise LoopError(f"ATIWAKE_LOOP={form} is none of two-run, full, settle, transistor")

    # Presets measured at this corner, the DTC span beside the band search
    span_record = {"cpu": 0.0}
    with ThreadPoolExecutor(max_workers=1) as pool:
        span = pool.submit(dtc_lsb, setup, span_record)
        band, vctrl, kv, fit = band_search(setup, record)
    lsb, _ = span.result()
    spend(record, "dtc_span", span_record["cpu"])
    mmd_delay = record["mmd_delay"][band]
    gain = round(256 / F_TARGET / (FRAC_M * lsb))
    icp = ICP_KV / kv
    pump_code = int(min(15, max(PUMP_CODE_MIN, round(math.log(icp / ICP_CODE0) / math.log(ICP_STEP)))))
    (setup["folder"] / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {setup['osdi']}\n")
    flop = cosim.flop_timing(setup["folder"], setup["header"], setup["netlist"], setup["vdd"])
    bridge = cosim.bridge_timing(flop)

    print(f"band_code = {band}")
    print(f"pump_code = {pump_code}")
    print(f"kv_ghz_per_v = {kv / 1e9:.3f}")
    print(f"vctrl_fit_v = {vctrl:.4f}")
    print(f"mmd_delay_ps = {mmd_delay * 1e12:.2f}")
    print(f"dtc_lsb_ps = {lsb * 1e12:.3f}")

    def preset():
        return loopdeck.Preset(band=band, pump_code=pump_code, vctrl=vctrl)

    # The pump runs of the trim need no open-loop result, so the first run
    # that comes to its closed deck makes them while the other probes.
    trim = Shared(lambda own: bleed_preset(setup, vctrl, pump_code, own))

    # Runs side by side, one ngspice process each, each with its own CPU record
    runs = {}
    if form == "full":
        runs["full"] = lambda own: full_run(setup, preset(), bridge, gain, kv, trim, own)
    if form in ("two-run", "settle"):
        runs["settle"] = lambda own: settling_run(setup, preset(), bridge, gain, fit, mmd_delay, trim, own)
    if form in ("two-run", "transistor"):
        runs["transistor"] = lambda own: transistor_run(setup, preset(), bridge, gain, kv, trim, own)
    records = {name: {"cpu": 0.0} for name in runs}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(run, records[name]) for name, run in runs.items()}
    results, failures = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except (LoopError, WaveformError, cosim.CosimError) as error:
            failures.append(f"{name} run: {error}")
    record["cpu"] += sum(own["cpu"] for own in records.values())

    if trim.result is not None:
        print_trim(trim.result)
    if "full" in results:
        print_full(results["full"])
    if "settle" in results:
        print_settle(results["settle"])
    if "transistor" in results:
        print_transistor(results["transistor"])
    compare_model(setup, results)
    print_pieces(record, records)
    print(f"cpu_s = {record['cpu']:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")

    # A run that gave no figures fails the bench, after the other's figures
    if failures:
        raise LoopError("; ".join(failures))
    if form == "two-run":
        both = results["settle"]["locked"] == 1 and results["transistor"]["locked"] == 1
        print(f"locked = {int(both)}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, WaveformError, cosim.CosimError, modelsim.ModelError) as error:
        sys.exit(f"loop: {error}")
