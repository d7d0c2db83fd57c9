#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop.py   closed loop on transistors at one corner
# ------------------------------------------------------------------

import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from atiwake import cosim, loopdeck  # noqa: E402
from atiwake.edges import WaveformError, crossings, read_wrdata  # noqa: E402
from atiwake.lock import lock_figures, probe_fit  # noqa: E402

# ------------------------------------------------------------------
# Loop constants
# ------------------------------------------------------------------

F_REF          = 250e6
NINT           = 18
FRAC_K, FRAC_M = 2, 5
RATIO          = NINT + FRAC_K / FRAC_M
F_TARGET       = RATIO * F_REF
PHASE_STEP     = 40e-12
RUN_TIME       = 200e-9
ICP_KV         = 38e-6 * 1e9
ICP_CODE0      = 12.6e-6
ICP_STEP       = 1.08
ENABLE_AT      = 0.2e-9
DIVIDER_RELEASE = 1.5e-9
LOGIC_RELEASE  = 1.0e-9
MAX_STEP       = "2p"
PROBE_CYCLES   = 6
PUMP_SETTLE    = 1e-6

# With every code bit low the pump's operating point fails and, in the
# loop, it moved many times the charge of its pulses, so code 0 is not used
# until the pump is mended.
PUMP_CODE_MIN  = 1

# Options that every deck with these blocks needs. The tolerances cut the
# Newton iterations of the kit models about eight-fold, and minbreak keeps
# colliding break points of the bridges from collapsing the step.
OPTIONS = ".option method=trap abstol=1e-11 vntol=1e-5 rshunt=1e9 minbreak=10f"


class LoopError(RuntimeError):
    pass


def setting():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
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
    return {"folder": folder, "header": header, "netlist": netlist, "vdd": vdd, "osdi": osdi, "points": points}


def simulate(setup, name, text, stop):
    """Run one deck in a folder of its own and return its waveforms and CPU seconds."""
    folder = setup["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    # XSPICE parts set trtol to 1 unless xtrtol says otherwise, and the
    # extracted kit cells then hold the step near 10 fs.
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset xtrtol=7\nosdi {setup['osdi']}\n")
    (folder / "run.sp").write_text(text)
    waves = folder / "waves.txt"
    if waves.exists():
        waves.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = cosim.run(["ngspice", "-b", "run.sp"], folder, "run.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cosim.check_ngspice_log(log, folder / "run.log")
    data = read_wrdata(waves)
    if data["time"][-1] < stop * 0.999:
        raise LoopError(f"{name}: the run stopped at {data['time'][-1]:.4g} s, see {folder / 'run.log'}")
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    return data, {
        "cpu": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
        "points": int(points[1]) if points else 0,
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
    deck.add(f"vrst mmd_rst 0 {{vdd}}")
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
        "wrdata waves.txt v(ck0)",
        ".endc",
        ".end",
    )
    deck.wire("vctrl", "divin", "div", *loopdeck.PHASES, *loopdeck.OUTPUTS)
    return deck.text()


def ring_tuning(setup, band, record):
    window = 1.6e-9
    stop = 3 * window
    data, cost = simulate(setup, f"ring_band{band:02d}", ring_deck(setup, band, stop, window), stop)
    record["cpu"] += cost["cpu"]
    frequencies = []
    for index in range(3):
        keep = (data["time"] >= window * index + 0.6e-9) & (data["time"] <= window * (index + 1))
        rising = crossings(data["time"][keep], data["v(ck0)"][keep], setup["vdd"] / 2)
        if len(rising) < 3:
            raise LoopError(f"band {band}: too few ring edges at VCTRL = {setup['points'][index]} V")
        frequencies.append((len(rising) - 1) / (rising[-1] - rising[0]))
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
    return code, vctrl, kv, table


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
    record["cpu"] += cost["cpu"]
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


def pump_state(setup, preset, record):
    """Node voltages of the bias and the idle pump after they have settled at the preset VCTRL.

    The bias starts in about 20 ns and the pump's OTA settles for longer, so
    the loop starts the pump from these voltages, as from a standby in which
    the bias has been running.
    """
    deck = loopdeck.Deck()
    loopdeck.header(deck, "* pump bias at rest", setup["header"], setup["netlist"], ROOT)
    loopdeck.tie(deck, "pump_en", 1)
    loopdeck.tie_word(deck, "c", preset.pump_code, 4)
    loopdeck.tie_word(deck, "t", preset.bleed, 7)
    for net, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
        loopdeck.tie(deck, net, level)
    names = {"cp": internal_nodes(ROOT / "spice" / "cp.sp"), "bias": internal_nodes(ROOT / "spice" / "bias.sp")}
    probes = [f"v(x{block}.{node})" for block, nodes in names.items() for node in nodes] + ["v(iref)"]
    deck.add(
        "Xbias vdd 0 pump_en iref bias",
        "Xcp vdd 0 up upb dn dnb iref c0 c1 c2 c3 " + " ".join(f"t{index}" for index in range(7)) + " pump_en vctrl cp",
        "Xlpf vctrl vc1 0 lpf",
        f".ic v(vctrl)={preset.vctrl:.5f} v(vc1)={preset.vctrl:.5f}",
        OPTIONS,
        f".tran 10p {PUMP_SETTLE:.4e} 0 20p uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata waves.txt {' '.join(probes)}",
        ".endc",
        ".end",
    )
    deck.wire("vctrl", "vc1", "iref")
    data, cost = simulate(setup, "pump_state", deck.text(), PUMP_SETTLE)
    record["cpu"] += cost["cpu"]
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


# ------------------------------------------------------------------
# Loop deck
# ------------------------------------------------------------------

def loop_deck(setup, preset, bridge, vvp, stop, pump_enable, pump_preset=None):
    deck = loopdeck.Deck()
    loopdeck.header(deck, "* atiwakeclock closed loop", setup["header"], setup["netlist"], ROOT)
    loopdeck.reference(deck, preset.ref_delay)
    loopdeck.stimulus(deck, "en", ENABLE_AT)
    deck.add(f"vmmd_rst mmd_rst_source 0 pwl(0 {{vdd}} {DIVIDER_RELEASE:.4e} {{vdd}} {DIVIDER_RELEASE + 20e-12:.4e} 0)",
             f"Xmmd_rst_buffer 0 vdd mmd_rst_source mmd_rst {loopdeck.KIT_BUF}")
    deck.wire("mmd_rst")
    pump_net = "pump_en"
    loopdeck.tie(deck, "pump_en", 1 if pump_enable else 0)

    # Static presets through kit tie cells
    loopdeck.tie_word(deck, "b", preset.band, 4)
    loopdeck.tie_word(deck, "c", preset.pump_code, 4)
    loopdeck.tie_word(deck, "t", preset.bleed, 7)
    loopdeck.tie_word(deck, "v", preset.vcode, 8)
    loopdeck.tie(deck, "hold", 0)
    loopdeck.tie(deck, "preset", 0)

    loopdeck.logic(deck, vvp, bridge, LOGIC_RELEASE, setup["vdd"])
    loopdeck.analog_blocks(deck, pump_net)
    deck.add(
        "",
        "* start from reset with the control voltage preset",
        f".ic v(vctrl)={preset.vctrl:.5f} v(vc1)={preset.vctrl:.5f}",
        ".ic v(xpfd.up_n)={vdd} v(xpfd.dn_n)={vdd} v(xpfd.rst)=0",
        ".ic v(xbbpd.early_int)=0 v(xbbpd.early_int_n)={vdd}",
        ".ic v(higher)=0 v(xdac.higherb)={vdd}",
        *(f".ic v({node})={value:.5f}" for node, value in (pump_preset or {}).items()),
        OPTIONS,
        f".tran 0.5p {stop:.4e} 0 {MAX_STEP} uic",
        ".control",
        "run",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(ref) v(ddiv) v(div) v(divin) v(vctrl) v(early)",
        ".endc",
        ".end",
    )
    return deck.text()


def edges_of(setup, data):
    half = setup["vdd"] / 2
    return {net: crossings(data["time"], data[f"v({net})"], half) for net in ("ref", "ddiv", "div", "divin")}


def probe(setup, preset, bridge, vvp, record, name):
    """Open-loop run with the pump off: frequency, DTC slope and the first DDIV and REF edges."""
    stop = DIVIDER_RELEASE + PROBE_CYCLES / F_REF
    data, cost = simulate(setup, name, loop_deck(setup, preset, bridge, vvp, stop, False), stop)
    record["cpu"] += cost["cpu"]
    found = edges_of(setup, data)
    if found["ref"].size < 1:
        raise LoopError(f"{name}: no REF edge")
    fit = probe_fit(found["div"], found["ddiv"], RATIO, FRAC_K, FRAC_M)
    fit["ref_first"] = float(found["ref"][0])
    return fit


def main():
    setup = setting()
    started = time.time()
    record = {"cpu": 0.0}

    # Presets measured at this corner
    band, vctrl, kv, table = band_search(setup, record)
    lsb, dtc_delay = dtc_lsb(setup, record)
    vco_period = 1 / F_TARGET
    gain = round(256 * vco_period / (FRAC_M * lsb))
    icp = ICP_KV / kv
    pump_code = int(min(15, max(PUMP_CODE_MIN, round(math.log(icp / ICP_CODE0) / math.log(ICP_STEP)))))
    (setup["folder"] / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {setup['osdi']}\n")
    flop = cosim.flop_timing(setup["folder"], setup["header"], setup["netlist"], setup["vdd"])
    bridge = cosim.bridge_timing(flop)
    vvp = cosim.logic_vvp(setup["folder"] / "cosim",
                          {"NINT": NINT, "FRAC_K": FRAC_K, "FRAC_M": FRAC_M, "DTC_GAIN": gain, "P_LATENCY": 0})
    preset = loopdeck.Preset(band=band, pump_code=pump_code, vctrl=vctrl, dtc_gain=gain)

    # Open-loop probe. The corrections move the first DDIV edge by a few ps
    # only, because that edge comes twelve VCO periods after reset with code 0.
    preset.ref_delay = DIVIDER_RELEASE + 12 / F_TARGET
    measured = probe(setup, preset, bridge, vvp, record, "probe")
    error = 1 / measured["period"] - F_REF
    slope_ratio = measured["dtc_ratio"]
    preset.vctrl -= error * RATIO / kv
    gain = round(gain / slope_ratio)
    preset.dtc_gain = gain
    vvp = cosim.logic_vvp(setup["folder"] / "cosim",
                          {"NINT": NINT, "FRAC_K": FRAC_K, "FRAC_M": FRAC_M, "DTC_GAIN": gain, "P_LATENCY": 0})

    # Closed loop, REF a phase step ahead of the first DDIV edge
    preset.ref_delay += measured["first"] - PHASE_STEP - measured["ref_first"]
    stop = preset.ref_delay + RUN_TIME
    pump_preset = pump_state(setup, preset, record)
    deck = loop_deck(setup, preset, bridge, vvp, stop, True, pump_preset)
    data, cost = simulate(setup, "loop", deck, stop)
    record["cpu"] += cost["cpu"]
    found = edges_of(setup, data)
    figures = lock_figures(found["ref"], found["ddiv"], found["div"], found["divin"], RATIO)

    settle = figures["settle"]
    print(f"locked = {figures['locked']}")
    print(f"mean_offset_ps = {figures['mean_offset'] * 1e12:.3f}")
    print(f"offset_pp_ps = {figures['offset_pp'] * 1e12:.3f}")
    print(f"initial_offset_ps = {figures['first_offset'] * 1e12:.2f}")
    print(f"settle_ns = {settle * 1e9:.2f}" if settle is not None else "settle_ns = nan")
    print(f"vco_count = {figures['count']}")
    print(f"expected_count = {figures['expected_count']:.1f}")
    print(f"band_code = {band}")
    print(f"pump_code = {pump_code}")
    print(f"vctrl_preset_v = {preset.vctrl:.4f}")
    print(f"kv_ghz_per_v = {kv / 1e9:.3f}")
    print(f"dtc_lsb_ps = {lsb * 1e12:.3f}")
    print(f"dtc_gain_word = {gain}")
    print(f"probe_error_mhz = {error * RATIO / 1e6:.2f}")
    print(f"probe_residual_ps = {measured['residual'] * 1e12:.2f}")
    print(f"probe_dtc_slope_ratio = {slope_ratio:.4f}")
    print(f"loop_time_steps = {cost['points']}")
    print(f"loop_cpu_s = {cost['cpu']:.0f}")
    print(f"cpu_s = {record['cpu']:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, WaveformError, cosim.CosimError) as error:
        sys.exit(f"loop: {error}")
