#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py   model parameters from block runs, then model rows
# ------------------------------------------------------------------

import argparse
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from atiwake import area, cosim, loopeq, modelsim, params, stepfit, wakestate  # noqa: E402
from atiwake.edges import WaveformError, crossings, read_wrdata  # noqa: E402

# ------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------

F_REF          = 250e6
N_LOCK         = 18.4
ICP_KV         = 38e-6 * 1e9
SAMPLING_DELAY = 2e-9
PUMP_SKEWS     = (-20e-12, -10e-12, 0.0, 10e-12, 20e-12)
COARSE_SKEWS   = tuple(step * 1e-12 for step in range(-8, 9, 2))
FINE_STEP      = 0.5e-12
FINE_SPAN      = 1.0e-12
BBPD_PERIOD    = 1e-9
# At a 2 ps step the 1 ns cycles of the BBPD runs stop with "timestep too
# small" at a REF edge at ff_0v735_m40c
BBPD_STEP      = 1e-12
CMP_SPAN       = 4e-3
CMP_STEP       = 0.5e-3
CMP_PERIOD     = 2e-9
CMP_CODE_LEVEL = 0.35
SETTLE_FROM    = 0.35
SETTLE_TO      = 0.22
SETTLE_WITHIN  = 2e-3
SETTLE_STOP    = 0.8e-6
LEAK_STOP      = 100e-3
LEAK_STEP      = 1e-3
HOLD_STEP      = 1e-3
START_WITHIN   = 0.02
LOCK_PERIODS   = 5.0
LOCK_SETTLE    = 0.5e-9
DTC_GROUPS     = 4
DTC_LINE_ERROR = 5e-3
DONE           = "params_run_complete"
WORKERS        = 4

# Noise budget shares behind the model's seeded jitter (estimates, not runs)
RING_JITTER_BUDGET = 1.0e-12
REF_JITTER_BUDGET  = 0.4e-12
BUDGET_BANDWIDTH   = 5e6


class BenchError(RuntimeError):
    pass


# Block runs go side by side. Each keeps its printed lines until the main
# thread prints them in a fixed order, so the log reads the same every run.
_output = threading.local()
_cpu_lock = threading.Lock()


def say(text):
    lines = getattr(_output, "lines", None)
    if lines is None:
        print(text)
    else:
        lines.append(text)


def quiet(function, *arguments):
    _output.lines = []
    try:
        result = function(*arguments)
    finally:
        lines, _output.lines = _output.lines, None
    return result, lines


def shown(future):
    result, lines = future.result()
    for line in lines:
        print(line)
    return result


# ------------------------------------------------------------------
# Setting and runs
# ------------------------------------------------------------------

def setting():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        factors = {"rfactor": float(os.environ["SIGNOFF_RFACTOR"]),
                   "cfactor": float(os.environ["SIGNOFF_CFACTOR"])}
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}") from error
    osdi = None
    for line in header.read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)/ngspice/\S+\.pm", line, re.I)
        if found:
            osdi = Path(found.group(1)) / "osdi" / "bsimcmg.osdi"
    if osdi is None or not osdi.exists():
        raise BenchError(f"no BSIM-CMG osdi beside the models named in {header}")
    return {"folder": folder, "header": header, "netlist": netlist, "vdd": vdd, "corner": corner,
            "factors": factors, "osdi": osdi, "cpu": 0.0, "text": netlist.read_text()}


def simulate(setup, name, text, waves="waves.txt"):
    """Run one deck in a folder of its own and return its log, and its waveforms if it writes them."""
    folder = setup["folder"] / "blocks" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {setup['osdi']}\n")
    (folder / "run.sp").write_text(text)
    for old in folder.glob("*.txt"):
        old.unlink()
    try:
        log, cpu = cosim.run_timed(["ngspice", "-b", "run.sp"], folder, "run.log")
        cosim.check_ngspice_log(log, folder / "run.log")
    except cosim.CosimError as error:
        raise BenchError(f"{name}: {str(error).splitlines()[0]}") from error
    with _cpu_lock:
        setup["cpu"] += cpu
    if DONE not in log or re.search(r"(?i)singular matrix.*\n.*aborted|no convergence", log):
        raise BenchError(f"{name}: the run did not finish, see {folder / 'run.log'}")
    say(f"run {name}: {cpu:.1f} s CPU")
    data = read_wrdata(folder / waves) if waves else None
    return log, data, folder


def echoed(log, name, where):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{where}: {name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError as error:
        raise BenchError(f"{where}: {name} = {found[0]} is not a number") from error


# ------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------

def window_frequency(setup, data, start, stop):
    """Mean frequency over the rising edges of the four outputs between start and stop."""
    keep = (data["time"] >= start) & (data["time"] <= stop)
    periods = []
    for net in params.OUTPUTS:
        rising = crossings(data["time"][keep], data[f"v({net})"][keep], setup["vdd"] / 2)
        if len(rising) >= 2:
            periods.append((rising[-1] - rising[0]) / (len(rising) - 1))
    if not periods:
        raise BenchError(f"no output with two rising edges in {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return 1.0 / float(np.mean(periods))


def ring_run(setup, band, levels):
    _, data, _ = simulate(setup, f"ring_band{band:02d}", params.ring_deck(setup, band, levels))
    return data


def ring_table(setup, runs):
    """Frequency at each level of every band, and the start time of each band from EN."""
    levels = params.ring_levels(setup["vdd"])
    half = setup["vdd"] / 2
    rows, start = [], {}
    for band in range(16):
        _, windows = params.ring_schedule(levels, band)
        data = shown(runs[band])
        for level, (begin, end) in zip(levels, windows):
            rows.append((band, float(level), window_frequency(setup, data, begin, end)))
        enable = crossings(data["time"], data["v(en)"], half)
        rising = crossings(data["time"], data["v(ck0)"], half)
        if enable.size != 1 or not np.any(rising > enable[0]):
            raise BenchError(f"band {band}: no enable edge or no CK0 edge after it")
        start[band] = float(rising[rising > enable[0]][0] - enable[0])
        print(f"band {band:2d}: " + " ".join(f"{row[2] / 1e9:.3f}" for row in rows[-len(levels):])
              + f" GHz, first CK0 edge {start[band] * 1e12:.0f} ps after EN")
    return np.array(rows), start


def ring_lock(setup, band, vctrl):
    """Lock band at the lock VCTRL and LOCK_SPAN either side, over windows of LOCK_PERIODS floor periods."""
    levels = params.lock_levels(vctrl)
    deck = params.ring_deck(setup, band, levels, LOCK_PERIODS, LOCK_SETTLE)
    _, data, _ = simulate(setup, f"ring_lock_band{band:02d}", deck)
    _, windows = params.ring_schedule(levels, band, LOCK_PERIODS, LOCK_SETTLE)
    frequencies = np.array([window_frequency(setup, data, begin, end) for begin, end in windows])
    say(f"lock run, band {band}: " + " ".join(f"{frequency / 1e9:.4f}" for frequency in frequencies)
        + " GHz at " + " ".join(f"{level:.4f}" for level in levels) + " V")
    return levels, frequencies


def divider_delay(setup, frequency):
    """Time from a falling DIVIN edge to the rising DIV edge that it clocks, N = 18."""
    _, data, _ = simulate(setup, "divider", params.divider_deck(setup, frequency))
    half = setup["vdd"] / 2
    falls = crossings(data["time"], data["v(divin)"], half, "fall")
    rises = crossings(data["time"], data["v(div)"], half)
    delays = [rise - falls[falls < rise][-1] for rise in rises if np.any(falls < rise)]
    if not delays:
        raise BenchError("divider run: no DIV edge after a DIVIN edge")
    return float(np.mean(delays))


# ------------------------------------------------------------------
# DTC
# ------------------------------------------------------------------

def dtc_delays(setup, group):
    """Delay of every code of one group of DTC codes, each from its own operating point."""
    codes = params.DTC_CODES[group::DTC_GROUPS]
    name = f"dtc_{group}"
    log, _, _ = simulate(setup, name, params.dtc_deck(setup, codes), waves=None)
    rows = []
    for code in codes:
        delay = echoed(log, f"dtc_{code}", name)
        if not 0 < delay < params.DTC_STOP:
            raise BenchError(f"dtc code {code}: no DDIV edge within the run ({delay:.4g} s)")
        lines = echoed(log, f"lines_{code}", name)
        if not lines < DTC_LINE_ERROR:
            raise BenchError(f"dtc code {code}: the code lines start {lines * 1e3:.2f} mV off their levels")
        rows.append((code, delay))
    return rows


def dtc_table(setup, groups):
    """The whole DTC table from its groups, with its linearity."""
    rows = sorted(row for group in groups for row in shown(group))
    delays = np.array(rows)
    linearity = params.dtc_linearity(delays[:, 0], delays[:, 1])
    print(f"dtc: {delays[0, 1] * 1e12:.2f} ps at code 0, lsb {linearity['lsb'] * 1e12:.4f} ps, "
          f"INL {linearity['inl_max']:.3f} LSB at code {linearity['inl_code']}, "
          f"DNL {linearity['dnl_max']:.3f} LSB at code {linearity['dnl_code']}")
    print(f"dtc_inl_max_lsb = {abs(linearity['inl_max']):.4f}")
    print(f"dtc_dnl_max_lsb = {abs(linearity['dnl_max']):.4f}")
    if not delays[-1, 1] > delays[0, 1]:
        raise BenchError("dtc delay at code 255 is not above that at code 0")
    return delays


# ------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------

def pump_tables(setup):
    _, _, folder = simulate(setup, "pump", params.pump_deck(setup, setup["vdd"]), waves=None)

    def sweep(name):
        data = read_wrdata(folder / name)
        return data["v-sweep"], data["i(vctl)"]

    up_rows, down_rows = [], []
    for code in range(params.PUMP_CODES):
        levels, idle = sweep(f"cp_{code}_idle.txt")
        _, up = sweep(f"cp_{code}_up.txt")
        _, down = sweep(f"cp_{code}_dn.txt")
        for level, current_up, current_down in zip(levels, up - idle, idle - down):
            if not (current_up > 0 and current_down > 0):
                raise BenchError(f"pump code {code}: no current at VCTRL = {level:.3f} V")
            up_rows.append((code, float(level), float(current_up)))
            down_rows.append((code, float(level), float(current_down)))
    middle = setup["vdd"] / 2
    for name, first in (("high", 0), ("low", params.PUMP_LOW)):
        ends = [pump_current(np.array(up_rows), code, middle) for code in (first, first + params.PUMP_LOW - 1)]
        say(f"pump {name} range at {middle:.3f} V: {ends[0] * 1e6:.2f} to {ends[1] * 1e6:.2f} uA up")
    bleed = {}
    for trim in (0, 64, 127):
        levels, current = sweep(f"bleed_{trim}.txt")
        bleed[trim] = float(np.interp(middle, levels, current))
    step = (bleed[127] - bleed[0]) / 127
    say(f"bleed at trim 0, 64, 127: {bleed[0] * 1e9:.2f} {bleed[64] * 1e9:.2f} {bleed[127] * 1e9:.2f} nA")
    return np.array(up_rows), np.array(down_rows), step


def pump_current(table, code, vctrl):
    rows = table[table[:, 0] == code]
    return float(np.interp(vctrl, rows[:, 1], rows[:, 2]))


# ------------------------------------------------------------------
# Lock point of the pump and threshold of the BBPD
# ------------------------------------------------------------------

def edge_skews(setup, data, after):
    """REF edges after after, and the time from each to the nearest DDIV edge."""
    half = setup["vdd"] / 2
    ref = crossings(data["time"], data["v(ref)"], half)
    ddiv = crossings(data["time"], data["v(ddiv)"], half)
    ref = ref[ref > after]
    if ref.size == 0 or ddiv.size == 0:
        raise BenchError("no REF or no DDIV edge")
    nearest = ddiv[np.argmin(np.abs(ddiv[None, :] - ref[:, None]), axis=1)]
    return ref, nearest - ref


def decisions(setup, data, ref, period):
    """EARLY just before each next REF edge, 1 when DDIV led."""
    level = np.interp(ref + 0.9 * period, data["time"], data["v(early)"])
    return (level > setup["vdd"] / 2).astype(float)


def lock_runs(setup, pump_code, vctrl):
    """Pump lock point, PFD reset overlap and BBPD threshold, all on REF to DDIV time at the block inputs."""
    edges, skews = params.lock_schedule(PUMP_SKEWS, [])
    _, data, _ = simulate(setup, "lock_pump", params.lock_deck(setup, pump_code, vctrl, edges, skews))
    ref, measured = edge_skews(setup, data, 0.5e-9)
    if ref.size != len(skews):
        raise BenchError(f"lock run: {ref.size} REF edges, {len(skews)} expected")
    charge = params.charges(data["time"], data["i(vctl)"], ref[1:], 1e-9, 3e-9)
    lock_offset, slope = params.linear_root(measured[1:], charge)
    say("pump charge a cycle: " + ", ".join(f"{s * 1e12:+.2f} ps {q * 1e15:+.3f} fC"
                                              for s, q in zip(measured[1:], charge)))
    zero = 1 + int(np.argmin(np.abs(measured[1:])))
    reset = params.overlap(data["time"], data["v(up)"], data["v(dn)"], setup["vdd"] / 2,
                           ref[zero] - 0.5e-9, ref[zero] + 1.5e-9)

    # BBPD threshold: a coarse sweep, then a fine one up and down about it
    coarse = [*COARSE_SKEWS]
    data = bbpd_run(setup, "lock_bbpd_coarse", pump_code, vctrl, coarse)
    ref, measured = edge_skews(setup, data, 0.5e-9)
    found = decisions(setup, data, ref, BBPD_PERIOD)
    rough = params.flip_point(measured[1:], found[1:])
    count = int(round(FINE_SPAN / FINE_STEP))
    rising = [rough + FINE_STEP * (index - count) for index in range(2 * count + 1)]
    fine = [rising[0] - 10e-12, *rising, rising[-1] + 10e-12, *rising[::-1]]
    data = bbpd_run(setup, "lock_bbpd_fine", pump_code, vctrl, fine)
    ref, measured = edge_skews(setup, data, 0.5e-9)
    found = decisions(setup, data, ref, BBPD_PERIOD)
    up = slice(2, 2 + len(rising))
    down = slice(3 + len(rising), 3 + 2 * len(rising))
    flip, hysteresis = params.threshold(measured[up], found[up], measured[down], found[down])
    say(f"pump lock point {lock_offset * 1e12:+.3f} ps, slope {slope * 1e6:.2f} uA, "
          f"BBPD flip {flip * 1e12:+.3f} ps, hysteresis {hysteresis * 1e12:.2f} ps")
    return {"pump_lock_offset_s": lock_offset, "bbpd_offset_s": flip - lock_offset, "pfd_reset_s": reset,
            "charge_slope": slope}


def bbpd_text(setup, pump_code, vctrl, skews, step=BBPD_STEP):
    """The lock deck at BBPD_PERIOD with a settling cycle first."""
    edges = np.array([1e-9 + BBPD_PERIOD * index for index in range(len(skews) + 1)])
    return params.lock_deck(setup, pump_code, vctrl, edges, np.array([0.0, *skews]), period=BBPD_PERIOD,
                            step=step)


def bbpd_run(setup, name, pump_code, vctrl, skews):
    """Waveforms of a BBPD lock deck, run again at half the step where the solver stopped on its time step.

    At 0.665 V and -40 C with tt transistors the fine run stops with
    "Timestep too small" at a REF edge at 1 ps and runs through at 0.5 ps.
    """
    try:
        _, data, _ = simulate(setup, name, bbpd_text(setup, pump_code, vctrl, skews))
        return data
    except BenchError:
        log = setup["folder"] / "blocks" / name / "run.log"
        if not log.exists() or "timestep too small" not in log.read_text().lower():
            raise
    say(f"{name}: time step too small at {BBPD_STEP * 1e12:g} ps, run again at {BBPD_STEP * 0.5e12:g} ps")
    _, data, _ = simulate(setup, f"{name}_half_step", bbpd_text(setup, pump_code, vctrl, skews, BBPD_STEP / 2))
    return data


# ------------------------------------------------------------------
# DAC
# ------------------------------------------------------------------

def dac_parameters(setup, found, missing):
    layout = params.dac_ports(setup["text"])
    width = layout["width"]
    top = (1 << width) - 1
    codes = [round(top * index / 5) for index in range(6)]
    middle = 1 << (width - 1)

    # Levels through the plain preset, then the codes nearest the settling step
    guess = setup["vdd"] / (1 << width)
    step_codes = [round(SETTLE_FROM / guess), round(SETTLE_TO / guess), round(CMP_CODE_LEVEL / guess)]
    deck = params.dac_deck(setup, layout, "dac levels and drive")
    strong_codes = sorted({middle, *step_codes})
    control = params.dac_static_control(layout, codes, middle, strong_codes)
    log, _, _ = simulate(setup, "dac_static", deck.text(control), waves=None)
    plain = {code: echoed(log, f"plain_{code}", "dac_static") for code in codes}
    slope, intercept, residual = params.line_fit(codes, [plain[code] for code in codes])
    found["dac_lsb_v"] = slope
    found["dac_offset_v"] = plain[0]
    probe = [echoed(log, f"probe_{index}", "dac_static") for index in range(2)]
    found["dac_source_ohm"] = (probe[0] - probe[1]) / 2e-6
    say(f"dac: {width} bits, lsb {slope * 1e3:.4f} mV, offset {plain[0] * 1e3:.2f} mV, "
          f"largest residual {residual * 1e3:.2f} mV, source {found['dac_source_ohm'] / 1e3:.2f} kohm")
    sigmas = params.pair_sigmas(setup["text"], layout["strong"])
    if "comparator" in sigmas:
        found["cmp_offset_sigma_v"] = sigmas["comparator"]
    else:
        missing["cmp_offset_sigma_v"] = "no comparator input pair found in the dac subcircuit"

    # Strong drive: its offset, settling and the level it settles to
    if not layout["strong"]:
        reason = "the dac subcircuit has no STRONG port, so there is no strong preset drive to measure"
        for key in ("drive_offset_v", "drive_offset_sigma_v", "preset_settle_s"):
            missing[key] = reason
    else:
        strong = {code: echoed(log, f"strong_{code}", "dac_static") for code in strong_codes}
        found["drive_offset_v"] = strong[middle] - plain_level(plain, codes, middle, slope, intercept)
        if "drive" in sigmas:
            found["drive_offset_sigma_v"] = sigmas["drive"]
        else:
            missing["drive_offset_sigma_v"] = "no drive input pair found in the dac subcircuit"
        found["preset_settle_s"] = preset_settle(setup, layout, step_codes, strong)

    # Comparator offset, VCTRL forced about the level of a code near 0.35 V
    if "ZERO" not in layout["ports"]:
        say("note: the dac subcircuit has no ZERO port; the comparator offset is read from a VCTRL sweep")
    code = step_codes[2]
    level = plain_level(plain, codes, code, slope, intercept)
    found["cmp_offset_v"] = comparator_offset(setup, layout, code, level)

    # VC1 hold in standby: the hold's resistance and leak, and the drift left
    found.update(standby_hold(setup, layout, middle, found["dac_offset_v"] + middle * slope))


def plain_level(plain, codes, code, slope, intercept):
    return plain[code] if code in plain else slope * code + intercept


def preset_settle(setup, layout, step_codes, strong):
    first, second = step_codes[0], step_codes[1]
    deck = params.dac_deck(setup, layout, "dac strong preset step", pump=True,
                           fixed={"code": second, "en": 1, "preset": 1, "strong": 1})
    deck.add(f".ic v(vctrl)={strong[first]:.6f} v(vc1)={strong[first]:.6f}", f".tran 1n {SETTLE_STOP:.4e} 0 2n")
    control = ["run", *params.wrdata("waves.txt", "v(vctrl)")]
    _, data, _ = simulate(setup, "dac_settle", deck.text(control))
    settle = params.settle_time(data["time"], data["v(vctrl)"], strong[second], SETTLE_WITHIN, 0.0)
    say(f"strong preset {strong[first]:.4f} to {strong[second]:.4f} V: within 2 mV after {settle * 1e9:.1f} ns")
    return settle


def comparator_offset(setup, layout, code, level):
    """Offset that the model adds to VCTRL - level before the decision (positive reads HIGHER early)."""
    count = int(round(CMP_SPAN / CMP_STEP))
    rising = [level + CMP_STEP * (index - count) for index in range(2 * count + 1)]
    levels = [rising[0] - 10e-3, *rising, rising[-1] + 10e-3, *rising[::-1]]
    first = 2e-9
    edges = [first + CMP_PERIOD * index for index in range(len(levels))]
    clock = f"pulse(0 {{vdd}} {first:.4e} 20p 20p {CMP_PERIOD / 2 - 20e-12:.4e} {CMP_PERIOD:.4e})"
    deck = params.dac_deck(setup, layout, "dac comparator offset", clock=clock,
                           force=params.staircase(levels, edges, CMP_PERIOD / 2), fixed={"code": code, "en": 1})
    stop = edges[-1] + CMP_PERIOD * 0.95
    # A 5 ps step stopped with "timestep too small" at a clock edge at ff_0v735_m40c
    deck.add(f".ic v(vctrl)={levels[0]:.6f} v(vc1)={level:.6f}", f".tran 1p {stop:.4e} 0 2p")
    control = ["run", *params.wrdata("waves.txt", "v(vctrl)", "v(higher)")]
    _, data, _ = simulate(setup, "dac_comparator", deck.text(control))
    sampled = np.interp(np.array(edges) + 0.9 * CMP_PERIOD, data["time"], data["v(higher)"])
    higher = (sampled > setup["vdd"] / 2).astype(float)
    forced = np.interp(np.array(edges), data["time"], data["v(vctrl)"]) - level
    up = slice(1, 1 + len(rising))
    down = slice(2 + len(rising), 2 + 2 * len(rising))
    try:
        flip, hysteresis = params.threshold(forced[up], higher[up], forced[down], higher[down])
    except params.ParamsError as error:
        raise BenchError(f"comparator: no single decision change within +-{CMP_SPAN * 1e3:.1f} mV "
                         f"of the DAC level ({error})") from error
    say(f"comparator flips {flip * 1e3:+.3f} mV from the DAC level, hysteresis {hysteresis * 1e3:.3f} mV")
    return -flip


def standby_hold(setup, layout, code, level):
    """Hold of VC1 in standby at code, the case of the dac bench's hold runs, against the model's level.

    VC1 is forced HOLD_STEP below and above the level, which gives the
    resistance that VC1 sees through the hold switch and the ladder. With
    the force let go, the standby operating point gives the standby level.
    The run from it over the longest standby of the relock rows gives the
    drift and the drift that the run resolves.
    """
    points = (level - HOLD_STEP, level + HOLD_STEP)
    deck = params.hold_deck(setup, layout, code, points, LEAK_STOP, LEAK_STEP)
    log, data, _ = simulate(setup, "dac_standby", deck)
    levels = [echoed(log, f"hold_v_{index}", "dac_standby") for index in range(len(points))]
    currents = [echoed(log, f"hold_i_{index}", "dac_standby") for index in range(len(points))]
    ohm, standby, leak = params.hold_fit(levels, currents, level)
    offset = float(data["v(vc1)"][0] - level)
    rate, resolution = params.standby_drift(data["time"], data["v(vc1)"], LEAK_STOP)
    say(f"standby hold: {ohm / 1e3:.2f} kohm, leak {leak * 1e9:+.3f} nA against the model's level; standby level "
        f"{offset * 1e6:+.1f} uV off it ({(standby - level) * 1e6:+.1f} uV by the forced points)")
    say(f"standby drift: VC1 moved {rate * LEAK_STOP * 1e9:+.1f} nV in {LEAK_STOP * 1e3:g} ms from the standby "
        f"operating point, {drift_note(rate, resolution)}")
    return {"dac_hold_ohm": ohm, "dac_hold_offset_v": offset, "leak_vc1_v_per_s": rate,
            "leak_vc1_resolution_v_per_s": resolution}


def drift_note(rate, resolution):
    verdict = "a resolved drift" if abs(rate) > resolution else "so no drift is resolved"
    return f"{rate:+.2e} V/s against a resolution of {resolution:.2e} V/s, {verdict}"


# ------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------

def bias_start(setup, vctrl):
    _, data, _ = simulate(setup, "bias_start", params.bias_deck(setup, vctrl))
    enable = crossings(data["time"], data["v(en)"], setup["vdd"] / 2)
    if enable.size != 1:
        raise BenchError("bias run: no enable edge")
    current = -data["i(viref)"]
    final = float(current[-1])
    if not final > 0:
        raise BenchError(f"bias run: reference current {final:.3g} A at the end")
    start = params.settle_time(data["time"], current, final, START_WITHIN * final, enable[0])
    say(f"bias: {final * 1e6:.3f} uA, within 2% {start * 1e9:.1f} ns after EN")
    return start


# ------------------------------------------------------------------
# Parameter step
# ------------------------------------------------------------------

def parameter_step(setup):
    found = {"corner": setup["corner"], "vdd": setup["vdd"]}
    missing = {}

    # Runs that need nothing from another, side by side
    levels = params.ring_levels(setup["vdd"])
    workers = int(os.environ.get("ATIWAKE_MODEL_WORKERS", WORKERS))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        dac = pool.submit(quiet, dac_parameters, setup, found, missing)
        pump = pool.submit(quiet, pump_tables, setup)
        dtc = [pool.submit(quiet, dtc_delays, setup, group) for group in range(DTC_GROUPS)]
        divider = pool.submit(quiet, divider_delay, setup, N_LOCK * F_REF)
        rings = {band: pool.submit(quiet, ring_run, setup, band, levels) for band in range(16)}

        # Lock points from the band tables, then Kv and the lock VCTRL from their own runs
        found["ring"], starts = ring_table(setup, rings)
        candidates = params.lock_candidates(found["ring"], N_LOCK * F_REF)
        if not candidates:
            raise BenchError(f"no band reaches {N_LOCK * F_REF / 1e9:.4f} GHz")
        locks = {band: pool.submit(quiet, ring_lock, setup, band, guess) for band, guess in candidates}
        for index, (band, guess) in enumerate(candidates):
            fitted = params.kv_at(found["ring"], band, guess)
            lock_levels, lock_frequencies = shown(locks[band])
            lock_kv, lock_vctrl = params.lock_gain(lock_levels, lock_frequencies, N_LOCK * F_REF)
            found["ring"] = params.with_lock_pair(found["ring"], band, lock_levels, lock_frequencies)
            print(f"{'lock point' if index == 0 else 'other lock'} at N = {N_LOCK}: band {band}, "
                  f"VCTRL {lock_vctrl:.4f} V, Kv {lock_kv / 1e9:.3f} GHz/V "
                  f"(quadratic through the band: {guess:.4f} V, {fitted / 1e9:.3f} GHz/V)")
            if index == 0:
                kv, vctrl = lock_kv, lock_vctrl
        band = candidates[0][0]
        bias = pool.submit(quiet, bias_start, setup, vctrl)
        found["ring_start_s"] = starts[band]
        found["mmd_delay_s"] = shown(divider)
        found["dtc"] = dtc_table(setup, dtc)
        found["cp_up"], found["cp_dn"], found["bleed_step_a"] = shown(pump)

        # Pump code that the gain calibration would pick for this Kv, over both ranges
        wanted = ICP_KV / kv
        pump_code, mean = params.pump_choice(found["cp_up"], found["cp_dn"], vctrl, wanted)
        side = "low" if pump_code >= params.PUMP_LOW else "high"
        print(f"pump code {pump_code} ({side} range, {mean[pump_code] * 1e6:.2f} uA) for Icp {wanted * 1e6:.2f} uA "
              f"at Kv {kv / 1e9:.3f} GHz/V")
        lock = shown(pool.submit(quiet, lock_runs, setup, pump_code, vctrl))
        # The charge a cycle must grow with the skew at about the pump current
        if not 0.5 < lock["charge_slope"] / mean[pump_code] < 2.0:
            raise BenchError(f"lock run: charge slope {lock['charge_slope'] * 1e6:.2f} uA against a pump current "
                             f"of {mean[pump_code] * 1e6:.2f} uA")
        found.update({key: value for key, value in lock.items() if key in params.SCALARS})

        shown(dac)
        found["bias_start_s"] = shown(bias)
    found.update(params.filter_values(setup["text"], setup["factors"]))
    found["ring_jitter_s"] = params.period_jitter(RING_JITTER_BUDGET, BUDGET_BANDWIDTH, N_LOCK * F_REF)
    found["ref_jitter_s"] = REF_JITTER_BUDGET
    for key in params.SCALARS:
        if key in found:
            found[key] = float(found[key])
    print(f"parameter_cpu_s = {setup['cpu']:.0f}")
    return found, missing


def write_parameters(setup, found, missing, mode):
    command = (f"{'ATIWAKE_MODEL=params ' if mode == 'params' else ''}signoff sim signoff/atiwakeclock.toml model"
               f" --corner {setup['corner']} (benches/model.py, parameter step)")
    notes = ["Block runs on the schematic at this corner; ring_jitter_s and ref_jitter_s are estimates",
             "from the noise budget, not simulated.",
             "Sigmas of the comparator and drive offsets are designed values from the device sizes."]
    if "leak_vc1_resolution_v_per_s" in found:
        notes += [f"leak_vc1_v_per_s is the mean rate of VC1 over {LEAK_STOP * 1e3:g} ms of standby from its "
                  "operating point,",
                  drift_note(found["leak_vc1_v_per_s"], found["leak_vc1_resolution_v_per_s"]) + "."]
    if missing:
        partial = setup["folder"] / "params_partial.txt"
        lines = [f"# partial, not for the model: {command}"]
        for key, value in found.items():
            if key in params.SCALARS:
                lines.append(f"{key} {value:.6e}")
        partial.write_text("\n".join(lines) + "\n")
        for key, reason in missing.items():
            print(f"parameter {key} not measured: {reason}", file=sys.stderr)
        raise BenchError(f"{len(missing)} parameters not measured, no params.txt written "
                         f"(measured ones in {partial})")
    path = setup["folder"] / "params.txt"
    path.write_text(params.format_params(found, command, notes))
    params.read_params(path)
    print(f"parameters written to {path}")
    return path


# ------------------------------------------------------------------
# Model rows
# ------------------------------------------------------------------

LOOP_N      = (16.25, 18.4, 19.2)
SEEDS       = (1, 2, 3, 4, 5)
JITTERS     = (0.0, 1.0, 2.0)
SPUR_N      = 18 + 1 / 64
HOLD_US     = 300.0
SHARE_US    = 200.0
# Bandwidth of the design, 5 MHz +-40%; the worst N is the one nearest
# either end of that band
BANDWIDTH        = 5.0
BANDWIDTH_SPREAD = 0.4

# Relock runs cost about four cold starts each, so they cover each axis
# without the whole cross product: every seed at N = 18.4, every jitter
# scale there, and N = 16.25 and 19.2 once each at the outer scales.
RELOCK_CASES = ([(N_LOCK, seed, 1.0) for seed in SEEDS]
                + [(N_LOCK, 1, 0.0), (N_LOCK, 1, 2.0), (16.25, 2, 2.0), (19.2, 3, 0.0)])

# The relock cases run again from the wake bench's start state at the pump's
# start, two wakes a case after 10 us of standby, since that state replaces
# what standby leaves. The placed start offset carries the REF edge's jitter
# and the ring's over its last 4 ns, 1.5 ps rms at twice the estimates, so a
# wake may start up to START_WITHIN_PS from it.
START_WITHIN_PS = 8.0

# Cold starts: every N and seed with the jitter on, and every N at the outer
# scales for seed 1. Relock, spur and locked runs start cold as well.
COLD_CASES = ([(n, seed, 1.0) for n in LOOP_N for seed in SEEDS]
              + [(n, 1, scale) for n in LOOP_N for scale in (0.0, 2.0)])


# Fractions of the spur_fractions row besides SPUR_N, M from 2 to 255. Each
# takes the seeds and jitter scales of the spur cases at SPUR_N, whose runs
# the row reads as well.
SPUR_FRACTIONS = (Fraction(37, 2), Fraction(55, 3), Fraction(289, 16), 18 + Fraction(1, 128), 18 + Fraction(7, 200),
                  18 + Fraction(254, 255), 16 + Fraction(1, 255))


def start_options(state):
    """Plusargs of the wake_state scenario from a wake state file's keys."""
    return (("vctrl_error_mv", state["vctrl_error_mv"]), ("vc1_error_mv", state["vc1_error_mv"]),
            ("start_offset_ps", state["pump_start_offset_ps"]))


# Locked time: one run of HOLD_US at N = 18.4. At N = 18 + 1/64 the five
# spur runs with the jitter at its estimate each go on to SHARE_US after
# LOCK, 1 ms over five seeds. The run at 18.4 is held to 300 us because the
# bench runs six times a sign-off; the logic bench's long group holds lock
# for 1 ms at that N.
def model_cases(state):
    """The model step's runs, longest first so that side-by-side runs end together."""
    cases = [modelsim.Case("locked", N_LOCK, 1, 1.0, (("hold_us", HOLD_US),))]
    cases += [modelsim.Case("spur", SPUR_N, seed, 1.0, (("hold_us", SHARE_US),)) for seed in SEEDS]
    cases += [modelsim.Case("spur", SPUR_N, 1, scale) for scale in (0.0, 2.0)]
    for n in sorted(SPUR_FRACTIONS, key=lambda fraction: -fraction.denominator):
        cases += [modelsim.Case("spur", n, seed, 1.0) for seed in SEEDS]
        cases += [modelsim.Case("spur", n, 1, scale) for scale in (0.0, 2.0)]
    cases += [modelsim.Case("relock", n, seed, scale) for n, seed, scale in RELOCK_CASES]
    cases += [modelsim.Case("wake_state", n, seed, scale, start_options(state)) for n, seed, scale in RELOCK_CASES]
    started = {(case.n, case.seed, case.jitter) for case in cases}
    cases += [modelsim.Case("cold", n, seed, scale) for n, seed, scale in COLD_CASES
              if (n, seed, scale) not in started]
    return cases


def pump_code_of(figures):
    """Pump code as the parameter tables number it, 16 up for the low range."""
    return int(round(figures["pump_code"])) + 16 * int(round(figures.get("pump_low", 0.0)))


def loop_rows(values, code, band, vctrl, n=N_LOCK):
    """Bandwidth and phase margin at a lock point, with code and the codes either side."""
    ring = np.asarray(values["ring"])
    up, down = np.asarray(values["cp_up"]), np.asarray(values["cp_dn"])
    codes = set(up[:, 0].astype(int))
    if code not in codes:
        raise BenchError(f"pump code {code} is not in the parameter tables")
    kv, _ = params.lock_kv(ring, band, vctrl)
    figures = {}
    # The codes either side stay in the range of code
    for name, trial in (("", code), ("_code_minus", code - 1), ("_code_plus", code + 1)):
        if trial not in codes or trial // 16 != code // 16:
            continue
        icp = (pump_current(up, trial, vctrl) + pump_current(down, trial, vctrl)) / 2
        loop = loopeq.Loop(icp=icp, kv=kv, n=n, r=values["lpf_r_ohm"], c1=values["lpf_c1_f"],
                           c2=values["lpf_c2_f"], delay=SAMPLING_DELAY)
        figures[f"bandwidth{name}_mhz"] = loopeq.bandwidth(loop) / 1e6
        figures[f"phase_margin{name}_deg"] = loopeq.phase_margin(loop)
        if not name:
            figures["icp_lock_ua"] = icp * 1e6
    figures["kv_lock_ghz_per_v"] = kv / 1e9
    return figures


def lock_vctrl(values, figures):
    # The DAC level of the tracked code stands in where the model prints no VCTRL
    if "vctrl_v" in figures:
        return figures["vctrl_v"]
    return values["dac_offset_v"] + values["dac_lsb_v"] * figures["dac_code"]


# An error text can hold "name = value", which must not read as a figure
def plain(text):
    return text.replace(" = ", " is ")


def case_line(outcome, text):
    print(plain(f"case {outcome.case.label()}: {text} ({outcome.figures.get('cpu_s', 0.0):.0f} s CPU)"))


def withheld(row, outcomes):
    failed = [outcome for outcome in outcomes if not outcome.ok]
    reasons = "; ".join(f"{outcome.case.label()}: {outcome.error}" for outcome in failed[:3])
    print(plain(f"{row} not printed: {len(failed)} of {len(outcomes)} cases have no figure ({reasons})"))


def cold_rows(outcomes):
    for outcome in outcomes:
        if "cold_start_us" in outcome.figures:
            case_line(outcome, f"cold start {outcome.figures['cold_start_us']:.3f} us, "
                               f"pump code {pump_code_of(outcome.figures)}, band {outcome.figures['band']:.0f}")
        else:
            case_line(outcome, f"no cold start figure ({outcome.error})")
    found = modelsim.worst(outcomes, "cold_start_us")
    if found is None:
        withheld("cold_start_us", outcomes)
        return
    print(f"cold start worst of {len(outcomes)} cases: {found.case.label()}")
    print(f"cold_start_us = {found.figures['cold_start_us']:.4f}")


def bandwidth_rows(values, outcomes):
    """Loop equations at the lock point of every cold start at each N of LOOP_N, worst printed.

    Kv comes from the lock pair about each lock point, so a cold start that
    ends where no lock run has been withholds the row.
    """
    low, high = BANDWIDTH * (1 - BANDWIDTH_SPREAD), BANDWIDTH * (1 + BANDWIDTH_SPREAD)
    bandwidths, margins = [], []
    for n in LOOP_N:
        locked = [outcome for outcome in outcomes if outcome.case.n == n and "pump_code" in outcome.figures]
        if not locked:
            print(f"bandwidth_mhz not printed: no cold start locked at N = {n}")
            return
        found = []
        try:
            for outcome in locked:
                figures = outcome.figures
                rows = loop_rows(values, pump_code_of(figures), int(round(figures["band"])),
                                 lock_vctrl(values, figures), n)
                found.append((rows["bandwidth_mhz"], rows["phase_margin_deg"]))
        except (BenchError, params.ParamsError) as error:
            print(plain(f"bandwidth_mhz not printed: {error} (N {n})"))
            return
        bandwidth = modelsim.worst_bandwidth([value for value, _ in found], low, high)
        margin = min(value for _, value in found)
        codes = sorted({pump_code_of(outcome.figures) for outcome in locked})
        print(f"loop at N = {n}: bandwidth {bandwidth:.3f} MHz, phase margin {margin:.2f} deg, "
              f"pump codes {codes}, over {len(locked)} locked cold starts")
        bandwidths.append(bandwidth)
        margins.append(margin)
    print(f"bandwidth_mhz = {modelsim.worst_bandwidth(bandwidths, low, high):.4f}")
    print(f"phase_margin_deg = {min(margins):.4f}")


def listed(values, unit):
    values = values if isinstance(values, list) else [values]
    return ", ".join(f"{value:+.2f}" for value in values) + f" {unit}"


def start_miss(outcome, state):
    """Why a wake_state case did not start from the state, or an empty text."""
    figures = outcome.figures
    given = {"start_vctrl_error_mv": (state["vctrl_error_mv"], 1e-4),
             "start_vc1_error_mv":   (state["vc1_error_mv"], 1e-4),
             "start_offset_ps":      (state["pump_start_offset_ps"], 1e-3)}
    for name, (value, within) in given.items():
        if name in figures and not abs(figures[name] - value) <= within:
            return f"the model read {name} = {figures[name]} for {value}"
    placed = figures.get("case_start_offset_ps", [])
    for offset in (placed if isinstance(placed, list) else [placed]):
        if not abs(offset - state["pump_start_offset_ps"]) <= START_WITHIN_PS:
            return (f"a wake started {offset:+.2f} ps from REF for {state['pump_start_offset_ps']:+.2f} ps "
                    f"(limit {START_WITHIN_PS} ps)")
    return ""


def relock_rows(own, wake, state):
    """Relock rows over the model's own wakes and over the wakes from the wake bench's start state."""
    for outcome in own + wake:
        figures = outcome.figures
        if "relock_us" not in figures:
            case_line(outcome, f"no relock figure ({outcome.error})")
        elif outcome.case.scenario == "wake_state":
            case_line(outcome, f"relock {figures['relock_us']:.3f} us, phase {figures['relock_phase_ps']:+.2f} ps, "
                               f"own start {listed(figures['case_own_offset_ps'], 'ps')}, "
                               f"{listed(figures['case_own_vctrl_error_mv'], 'mV')} VCTRL, "
                               f"{listed(figures['case_own_vc1_error_mv'], 'mV')} VC1, "
                               f"placed {listed(figures['case_start_offset_ps'], 'ps')}")
        else:
            case_line(outcome, f"relock {figures['relock_us']:.3f} us, phase {figures['relock_phase_ps']:+.2f} ps")
    # The errors are applied to the model's own levels before standby. The
    # wake bench's levels, its first offset and its VCO period are printed
    # for comparison only.
    print(f"wake start state: VCTRL {state['vctrl_error_mv']:+.3f} mV, VC1 {state['vc1_error_mv']:+.3f} mV, "
          f"DDIV {state['pump_start_offset_ps']:+.2f} ps from REF at the pump's start ({state['path']})")
    print(f"wake bench before standby: VCTRL {state['vctrl_before_v']:.4f} V, VC1 {state['vc1_before_v']:.4f} V; "
          f"first DDIV {state['first_offset_ps']:+.2f} ps from REF at the release, VCO period "
          f"{state['vco_period_ps']:.1f} ps")
    print(f"relock_cases = {len(own) + len(wake)}")

    found = {}
    for name, outcomes in (("own", own), ("wake_state", wake)):
        rows = f"relock_{name}_us and relock_phase_{name}_ps"
        if not outcomes:
            print(f"{rows} not printed: no cases")
            continue
        missed = [(outcome, start_miss(outcome, state)) for outcome in outcomes]
        missed = [(outcome, reason) for outcome, reason in missed if reason]
        if missed:
            print(plain(f"{rows} not printed: {len(missed)} of {len(outcomes)} cases did not start from the wake "
                        f"state ({missed[0][0].case.label()}: {missed[0][1]})"))
            continue
        slow = modelsim.worst(outcomes, "relock_us")
        phase = modelsim.worst(outcomes, "relock_phase_ps")
        if slow is None or phase is None:
            withheld(rows, outcomes)
            continue
        print(f"relock worst of the {len(outcomes)} {name} cases: {slow.case.label()}, phase {phase.case.label()}")
        print(f"relock_{name}_cases = {len(outcomes)}")
        print(f"relock_{name}_us = {slow.figures['relock_us']:.4f}")
        print(f"relock_phase_{name}_ps = {abs(phase.figures['relock_phase_ps']):.4f}")
        found[name] = (slow, phase)

    if len(found) != 2:
        print("relock_us and relock_phase_ps not printed: a set of relock cases has no figure")
        return
    slow = max((pair[0] for pair in found.values()), key=lambda outcome: outcome.figures["relock_us"])
    phase = max((pair[1] for pair in found.values()), key=lambda outcome: abs(outcome.figures["relock_phase_ps"]))
    print(f"relock worst of {len(own) + len(wake)} cases: {slow.case.label()}, phase {phase.case.label()}")
    # The row bounds the size of the mean phase error, and the sign is kept apart
    print(f"relock_us = {slow.figures['relock_us']:.4f}")
    print(f"relock_phase_ps = {abs(phase.figures['relock_phase_ps']):.4f}")
    print(f"relock_phase_signed_ps = {phase.figures['relock_phase_ps']:.4f}")


def spur_rows(outcomes):
    slipped, missing = [], []
    for outcome in outcomes:
        figures = outcome.figures
        if "spur_dbc" in figures:
            case_line(outcome, f"largest line {figures['spur_dbc']:.2f} dBc, floor beside it "
                               f"{figures['spur_floor_dbc']:.2f} dBc, phase excursion {figures['slip_cycles']:.3f} "
                               f"cycles, lock at end {figures['lock_at_end']:.0f}")
            if figures["slip_cycles"] > modelsim.SLIP_LIMIT or figures["lock_at_end"] != 1.0:
                slipped.append(outcome)
        else:
            case_line(outcome, f"no spur figure ({outcome.error})")
            missing.append(outcome)

    read = [outcome for outcome in outcomes if "spur_dbc" in outcome.figures]
    if read:
        found = modelsim.worst(read, "spur_dbc", key=lambda value: value)
        period = int(found.figures["period_cycles"])
        print(f"spur lines of the worst case read, {found.case.label()} (512 fraction periods, folded):")
        for harmonic, level, floor in found.figures["spur_lines"]:
            print(f"  line {harmonic:2d} at {harmonic * F_REF / period / 1e6:7.3f} MHz: {level:7.2f} dBc, "
                  f"floor {floor:7.2f} dBc")
    if missing:
        withheld("spur_dbc", outcomes)
    if slipped:
        print(f"spur_dbc not printed: in {len(slipped)} of {len(outcomes)} spur cases the phase left N cycles a REF "
              f"cycle by more than {modelsim.SLIP_LIMIT} cycles (a slip) or LOCK was low at the end")
    if missing or slipped:
        return
    print(f"spur_dbc = {found.figures['spur_dbc']:.3f}")


def spur_fraction_rows(outcomes):
    """Worst spur of each fraction, and spur_fractions_dbc over all of them."""
    for outcome in outcomes:
        figures = outcome.figures
        if "spur_dbc" in figures:
            case_line(outcome, f"largest line {figures['spur_dbc']:.2f} dBc, DTC gain {figures.get('dtc_gain', -1):.0f} "
                               f"at the record's start and {figures.get('dtc_gain_end', -1):.0f} at its end, phase "
                               f"excursion {figures['slip_cycles']:.3f} cycles, lock at end {figures['lock_at_end']:.0f}")
        else:
            case_line(outcome, f"no spur figure ({outcome.error})")
    try:
        found, overall = modelsim.spur_over_fractions(outcomes)
    except modelsim.ModelError as error:
        print(plain(f"spur_fractions_dbc not printed: {error}"))
        return
    for nint, k, m, outcome, count in found:
        print(f"spur at N = {nint} + {k}/{m}: worst {outcome.figures['spur_dbc']:.2f} dBc of {count} cases, "
              f"{outcome.case.label()}")
    print(f"spur over fractions worst: {overall.case.label()}")
    print(f"spur_fractions_cases = {sum(count for *_, count in found)}")
    print(f"spur_fractions_dbc = {overall.figures['spur_dbc']:.3f}")


def lock_event_rows(outcomes, suffix):
    """Retests and losses of lock a millisecond, summed over the locked time of the outcomes."""
    total = {"retests": 0.0, "losses": 0.0, "locked_span_us": 0.0}
    for outcome in outcomes:
        figures = outcome.figures
        if not all(isinstance(figures.get(name), float) for name in total):
            case_line(outcome, f"no lock event figures ({outcome.error or 'not printed'})")
            print(f"retests_per_ms{suffix} and losses_per_ms{suffix} not printed")
            return
        case_line(outcome, f"{figures['retests']:.0f} retests and {figures['losses']:.0f} losses of lock "
                           f"in {figures['locked_span_us']:.1f} us after LOCK")
        for name in total:
            total[name] += figures[name]
    print(f"retests_per_ms{suffix} = {modelsim.event_rate(total, 'retests'):.3f}")
    print(f"losses_per_ms{suffix} = {modelsim.event_rate(total, 'losses'):.3f}")


# ------------------------------------------------------------------
# Kv at the lock point of every N
# ------------------------------------------------------------------

def lock_points(values, outcomes, n_values=LOOP_N):
    """Band and mean lock VCTRL of the locked cold starts at each N, with their spread and count."""
    points = []
    for n in n_values:
        locked = [outcome for outcome in outcomes if outcome.case.n == n and "pump_code" in outcome.figures]
        for band in sorted({int(round(outcome.figures["band"])) for outcome in locked}):
            levels = [lock_vctrl(values, outcome.figures) for outcome in locked
                      if int(round(outcome.figures["band"])) == band]
            points.append((n, band, float(np.mean(levels)), min(levels), max(levels), len(levels)))
    return points


def loop_lock_run(setup, n, band, vctrl):
    """Band at vctrl and LOCK_SPAN either side, in a run named after N.

    A run that stops is run again at 1 ps steps, because the run of band 0
    at N = 16.25 at ff_0v735_m40c stopped with "timestep too small" on
    VCTRL at its second level step at 2 ps.
    """
    levels = params.lock_levels(vctrl)
    name = f"ring_lock_n{n:.4f}_band{band:02d}".replace(".", "p")
    try:
        _, data, _ = simulate(setup, name, params.ring_deck(setup, band, levels, LOCK_PERIODS, LOCK_SETTLE))
    except BenchError as error:
        say(f"{name} again at 1 ps steps: {error}")
        deck = params.ring_deck(setup, band, levels, LOCK_PERIODS, LOCK_SETTLE, step=1e-12)
        _, data, _ = simulate(setup, f"{name}_1ps", deck)
    _, windows = params.ring_schedule(levels, band, LOCK_PERIODS, LOCK_SETTLE)
    frequencies = np.array([window_frequency(setup, data, begin, end) for begin, end in windows])
    return levels, frequencies


def loop_lock_pairs(setup, values, points, workers):
    """Ring table with a lock pair at every lock point that has none, from ring runs on transistors."""
    ring = np.asarray(values["ring"], dtype=float)
    targets = [(n, band, vctrl) for n, band, vctrl, *_ in points if params.nearest_pair(ring, band, vctrl) is None]
    cpu = setup["cpu"]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        runs = [pool.submit(quiet, loop_lock_run, setup, *target) for target in targets]
        found = [shown(run) for run in runs]
    for (n, band, guess), (levels, frequencies) in zip(targets, found):
        fitted = params.kv_at(ring, band, guess)
        kv, vctrl = params.lock_gain(levels, frequencies, n * F_REF)
        ring = params.with_lock_pair(ring, band, levels, frequencies)
        print(f"lock pair at N = {n}: band {band}, about {guess:.4f} V, lock on transistors at {vctrl:.4f} V, "
              f"Kv {kv / 1e9:.3f} GHz/V (quadratic through the band: {fitted / 1e9:.3f} GHz/V)")
    print(f"loop_lock_pair_cpu_s = {setup['cpu'] - cpu:.0f}")
    return ring


def loop_parameters(setup, path, values, outcomes, workdir, workers):
    """The parameter file with a lock pair at the lock point of every N, written into workdir.

    The lock points are those of the cold starts, which run on the file as
    it is, so that the pairs move no other row. The pairs need the
    transistor decks, so a model step on its own keeps the file, and the
    rows that need a pair at a lock point are withheld.
    """
    points = lock_points(values, outcomes)
    if "header" not in setup:
        print(f"lock pairs of every N not measured: no transistor decks in a model step on its own; {path} as it is")
        return path, values, points
    values = dict(values)
    values["ring"] = loop_lock_pairs(setup, values, points, workers)
    loop_path = workdir / "params_loop.txt"
    command = f"benches/model.py, model step: {path} with a lock pair at the cold starts' lock points of N = " \
              + ", ".join(f"{n}" for n in LOOP_N)
    loop_path.write_text(params.format_params(values, command, ["Block runs on the schematic at this corner."]))
    params.read_params(loop_path)
    print(f"parameters with the lock pairs written to {loop_path}")
    return loop_path, values, points


def lock_kv_lines(values, points, outcomes):
    """Kv of every lock point from its lock pair, beside the slope of the model's table at its cold starts."""
    ring = np.asarray(values["ring"])
    lines = []
    for n, band, vctrl, low, high, count in points:
        kv, centre = params.lock_kv(ring, band, vctrl)
        own = [outcome.figures["kv_ghz_per_v"] for outcome in outcomes if outcome.case.n == n
               and "kv_ghz_per_v" in outcome.figures and int(round(outcome.figures.get("band", -1))) == band]
        table = f", model table {np.mean(own):.3f} GHz/V" if own else ""
        lines.append(f"Kv at N = {n}: band {band}, VCTRL {vctrl:.4f} V over {count} cold starts "
                     f"({low:.4f} to {high:.4f} V), {kv / 1e9:.3f} GHz/V from the lock pair about {centre:.4f} V"
                     f"{table}")
    return lines


# ------------------------------------------------------------------
# Bandwidth from the model's step response
# ------------------------------------------------------------------

STEP_PS     = 5.0
STEP_CYCLES = 256
# The equations are judged against a fit of the model's own step at the
# same lock point, within 5%
STEP_WITHIN_PCT = 5.0


def dtc_gain_for(values, n):
    """DTC gain register that maps the residue at n onto the DTC table's mean LSB."""
    dtc = np.asarray(values["dtc"], dtype=float)
    lsb = params.dtc_linearity(dtc[:, 0], dtc[:, 1])["lsb"]
    _, _, modulus = modelsim.ratio(n)
    return int(round(256 * params.REF_PERIOD / (n * modulus * lsb)))


def step_cases(values, outcomes):
    """A step case at each N of LOOP_N from its cold start without jitter (seed 1), or the reason it has none."""
    cases, missing = [], {}
    for n in LOOP_N:
        cold = [outcome for outcome in outcomes if outcome.case.n == n and outcome.case.seed == 1
                and outcome.case.jitter == 0.0 and "pump_code" in outcome.figures and "trim" in outcome.figures]
        if not cold:
            missing[n] = "no cold start without jitter locked"
            continue
        figures = cold[0].figures
        vctrl = lock_vctrl(values, figures)
        options = (("band", int(round(figures["band"]))), ("pump_code", pump_code_of(figures)),
                   ("trim", int(round(figures["trim"]))), ("dtc_gain", dtc_gain_for(values, n)),
                   ("vctrl", f"{vctrl:.6f}"), ("vc1", f"{vctrl:.6f}"), ("step_ps", STEP_PS),
                   ("cycles", STEP_CYCLES))
        cases.append(modelsim.Case("step", n, 1, 0.0, options))
    return cases, missing


def step_fit(values, outcome):
    """Loop equations at a step case's lock point, and the fit of their gain to its record."""
    options = dict(outcome.case.options)
    band, code = options["band"], options["pump_code"]
    vctrl = float(options["vctrl"])
    ring = np.asarray(values["ring"])
    up, down = np.asarray(values["cp_up"]), np.asarray(values["cp_dn"])
    kv, _ = params.lock_kv(ring, band, vctrl)
    icp = (pump_current(up, code, vctrl) + pump_current(down, code, vctrl)) / 2
    loop = loopeq.Loop(icp=icp, kv=kv, n=outcome.case.n, r=values["lpf_r_ohm"], c1=values["lpf_c1_f"],
                       c2=values["lpf_c2_f"], delay=SAMPLING_DELAY)
    record = np.atleast_1d(np.asarray(outcome.figures["step_error_ps"], dtype=float)) * 1e-12
    if record.size != STEP_CYCLES:
        raise stepfit.StepFitError(f"the model printed {record.size} step cycles for {STEP_CYCLES}")
    _, _, modulus = modelsim.ratio(outcome.case.n)
    found = stepfit.fit(record, loop, STEP_PS * 1e-12, modulus)
    found.update({"row_hz": loopeq.bandwidth(loop), "sampled_hz": loopeq.sampled_bandwidth(loop), "kv": kv,
                  "icp": icp, "band": band, "code": code, "vctrl": vctrl})
    return found


def bandwidth_step_rows(path, values, outcomes, workdir, workers):
    """Model steps at every N of LOOP_N, the bandwidth of a fit of each beside the equations', worst printed.

    Returns the CPU seconds of the step runs.
    """
    cases, missing = step_cases(values, outcomes)
    print(f"step cases: a {STEP_PS:g} ps REF step at each N of {LOOP_N} from the band, pump code and trim of its "
          f"cold start without jitter, the loop's own state, {STEP_CYCLES} REF cycles recorded")
    runs = modelsim.run_cases(path, cases, workdir, workers) if cases else []
    cpu = sum(outcome.figures.get("cpu_s", 0.0) for outcome in runs)
    pairs, reasons = [], dict(missing)
    for outcome in runs:
        n = outcome.case.n
        if not outcome.ok:
            reasons[n] = outcome.error
            continue
        try:
            found = step_fit(values, outcome)
        except (stepfit.StepFitError, params.ParamsError, loopeq.LoopError) as error:
            reasons[n] = str(error)
            continue
        ratio = found["bandwidth_hz"] / found["row_hz"]
        case_line(outcome, f"band {found['band']}, pump code {found['code']}, VCTRL {found['vctrl']:.4f} V, "
                           f"Kv {found['kv'] / 1e9:.3f} GHz/V, Icp {found['icp'] * 1e6:.2f} uA: equations "
                           f"{found['row_hz'] / 1e6:.3f} MHz, step fit {found['bandwidth_hz'] / 1e6:.3f} MHz, "
                           f"ratio {ratio:.4f}, gain factor {found['factor']:.4f}, misfit "
                           f"{found['misfit_s'] * 1e12:.4f} ps rms ({found['unscaled_misfit_s'] * 1e12:.4f} ps "
                           f"unscaled); sampled pump without the delay {found['sampled_hz'] / 1e6:.3f} MHz")
        pairs.append((n, found["row_hz"], found["bandwidth_hz"]))
    for n, reason in sorted(reasons.items()):
        print(plain(f"step fit, N {n}: none ({reason})"))
    print(f"model_step_cpu_s = {cpu:.0f}")
    if reasons:
        print("bandwidth_step_error_pct not printed: a step at an N of LOOP_N has no fit")
        return cpu
    worst, error = stepfit.worst_error([(row, fitted) for _, row, fitted in pairs])
    print(f"bandwidth step fit worst at N = {pairs[worst][0]}: {error:+.3f}% against the equations")
    print(f"bandwidth_step_error_pct = {abs(error):.4f}")
    return cpu


def loop_kv_rows(setup, path, values, outcomes, workdir, workers):
    """Lock pairs at every N's lock point, the bandwidth row on their Kv, and the model steps that check it.

    Returns the CPU seconds of the model steps.
    """
    cold = [outcome for outcome in outcomes if outcome.case.n in LOOP_N]
    loop_path, loop_values, points = loop_parameters(setup, path, values, cold, workdir, workers)
    try:
        for line in lock_kv_lines(loop_values, points, cold):
            print(line)
    except params.ParamsError as error:
        print(plain(f"Kv at the lock points: {error}"))
    bandwidth_rows(loop_values, cold)
    try:
        return bandwidth_step_rows(loop_path, loop_values, outcomes, workdir, workers)
    except modelsim.ModelError as error:
        raise BenchError(f"model steps: {str(error).splitlines()[0]}") from error


def model_step(setup, path, state):
    """Model runs over N, seeds and jitter scales, side by side, and the rows from their worst cases."""
    workdir = setup["folder"] / "model"
    workdir.mkdir(parents=True, exist_ok=True)
    workers = int(os.environ.get("ATIWAKE_MODEL_WORKERS", WORKERS))
    values = params.read_params(path)
    cases = model_cases(state)
    print(f"model cases: {len(cases)} runs, {workers} at a time; cold starts at every N of {LOOP_N} and seed "
          f"with the jitter at 1, and at 0 and 2 for seed 1; relock at N = {N_LOCK} for every seed at 1, "
          f"and at 0 and 2 for seed 1, at N = 16.25 (seed 2, 2) and 19.2 (seed 3, 0); spur at N = 18 + 1/64 "
          f"for every seed at 1, and seed 1 at 0 and 2, and so at N = "
          f"{', '.join(f'{int(n)} + {n - int(n)}' for n in SPUR_FRACTIONS)}; locked {HOLD_US:.0f} us at N = {N_LOCK} (seed 1, 1) and "
          f"{SHARE_US:.0f} us in each spur run at 1; each relock case again from the wake start state. "
          f"Jitter scales multiply the ring and REF jitter estimates")
    try:
        outcomes = modelsim.run_cases(path, cases, workdir, workers)
    except modelsim.ModelError as error:
        raise BenchError(f"model: {str(error).splitlines()[0]}") from error
    cpu = sum(outcome.figures.get("cpu_s", 0.0) for outcome in outcomes)
    broken = [outcome for outcome in outcomes if not outcome.ok and outcome.locked]

    def scenario(*names):
        return [outcome for outcome in outcomes if outcome.case.scenario in names]

    # Lock point at N = 18.4, seed 1
    nominal = next(outcome for outcome in outcomes if outcome.case == cases[0])
    if "pump_code" in nominal.figures:
        figures = nominal.figures
        code, band, vctrl = pump_code_of(figures), int(round(figures["band"])), lock_vctrl(values, figures)
        rows = loop_rows(values, code, band, vctrl)
        print(f"icp_code = {code}")
        print(f"band = {band}")
        print(f"vctrl_lock_v = {vctrl:.4f}")
        print(f"kv_lock_ghz_per_v = {rows['kv_lock_ghz_per_v']:.4f}")
        print(f"model_kv_ghz_per_v = {figures['kv_ghz_per_v']:.4f}")
        print(f"icp_lock_ua = {rows['icp_lock_ua']:.3f}")
        for name in sorted(rows):
            if name.startswith(("bandwidth_code", "phase_margin_code")):
                print(f"{name} = {rows[name]:.4f}")

    cpu += loop_kv_rows(setup, path, values, outcomes, workdir, workers)
    cold_rows(outcomes)
    relock_rows(scenario("relock"), scenario("wake_state"), state)
    spur_rows([outcome for outcome in scenario("spur") if outcome.case.n == SPUR_N])
    spur_fraction_rows(scenario("spur"))
    lock_event_rows([nominal], "")
    lock_event_rows([outcome for outcome in scenario("spur") if dict(outcome.case.options).get("hold_us")], "_spur")

    print(f"model_wake_state_cpu_s = {sum(outcome.figures.get('cpu_s', 0.0) for outcome in scenario('wake_state')):.0f}")
    print(f"model_cpu_s = {cpu:.0f}")
    setup["cpu"] += cpu
    if broken:
        raise BenchError(f"{len(broken)} model runs failed other than by not locking, first "
                         f"{broken[0].case.label()}: {broken[0].error}")


def start_state(path, corner):
    state = wakestate.read_wake_state(path, corner)
    state["path"] = str(path)
    return state


def main():
    arguments = argparse.ArgumentParser(
        description="model parameters from block runs, then model rows",
        epilog="Under signoff, ATIWAKE_MODEL=params stops after the parameter file, ATIWAKE_MODEL=model runs the "
               "model step on model/params/CORNER.txt with the lock runs that it needs, and ATIWAKE_MODEL_WORKERS "
               "sets the runs side by side. A model step on its own (--params) has no transistor decks, so it "
               "withholds the bandwidth rows wherever a lock point has no lock pair in the file.")
    arguments.add_argument("--params", type=Path, help="run only the model step on this parameter file")
    arguments.add_argument("--out", type=Path, help="work folder of a model step run on its own")
    arguments.add_argument("--wake-state", type=Path,
                           help="wake state file of a model step run on its own (default: that of its corner)")
    options = arguments.parse_args()
    if options.params:
        if not options.out:
            raise BenchError("--params needs --out")
        corner = params.read_params(options.params)["corner"]
        state = start_state(options.wake_state or wakestate.state_path(corner), corner)
        model_step({"folder": options.out, "cpu": 0.0}, options.params, state)
        return
    if options.wake_state:
        raise BenchError("--wake-state is for a model step run on its own (--params)")

    setup = setting()
    mode = os.environ.get("ATIWAKE_MODEL", "all")
    if mode not in ("all", "params", "model"):
        raise BenchError(f"ATIWAKE_MODEL={mode} is none of all, params and model")

    # Read ahead of the block runs, so that a missing state file costs no run
    state = start_state(wakestate.state_path(setup["corner"]), setup["corner"]) if mode != "params" else None

    estimate = area.estimate(setup["text"], setup["factors"])
    print(f"area_estimate_um2 = {estimate['total_um2']:.1f}")
    print(f"area summed over: {estimate['source']}")
    for part, value in sorted(estimate["parts"].items()):
        print(f"area of {part}: {value:.1f} um2")

    # ATIWAKE_MODEL=model runs the model step on the committed parameter
    # file, with the block runs that the model step needs itself
    if mode == "model":
        path = ROOT / "model" / "params" / f"{setup['corner']}.txt"
    else:
        found, missing = parameter_step(setup)
        path = write_parameters(setup, found, missing, mode)
        if mode == "params":
            return
    model_step(setup, path, state)
    print(f"cpu_s = {setup['cpu']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, params.ParamsError, wakestate.WakeStateError, loopeq.LoopError, WaveformError,
            OSError) as error:
        sys.exit(f"model: {error}")
