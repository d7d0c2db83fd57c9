#!/usr/bin/env python3
# ------------------------------------------------------------------
# wake.py   standby and wake of the analog core with the whole logic
# ------------------------------------------------------------------

import importlib.util
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from atiwake import cosim, loopdeck, modelsim, wake  # noqa: E402
from atiwake.edges import WaveformError, crossings, read_wrdata  # noqa: E402
from atiwake.params import ParamsError, band_curve, lock_pair, read_params  # noqa: E402

spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

# ------------------------------------------------------------------
# Run constants
# ------------------------------------------------------------------

F_TARGET       = loop.F_TARGET
N_TARGET       = 18.4
REF_PERIOD     = loopdeck.REF_PERIOD
REF_DELAY      = 2e-9
LOGIC_RELEASE  = 1e-9
MAX_STEP       = "2p"
LATENCY_STEP   = "2p"
RUN_LIMIT      = 1.6e-6
FIRST_MARGIN   = 10e-12
REF_BUFFER     = 20e-12
STANDBY_CYCLES = 13
AFTER_CYCLES   = 27
PUMP_RUN_SPAN  = 100e-9
LATENCY_STOP   = 6e-9
CODE_STEPS     = 12

# Start timing of the forced start, in REF cycles. The run starts in lock
# from the presets, so the cold start's waits for the preset drive and the
# phase lock only cost CPU here, and each is cut to the least the
# sequencer accepts. The deck holds BIAS_EN from the operating point, so
# the bias and the pump's OTA have settled before the MMD's release. The DAC
# runs from the operating point, so the drive needs no start wait, and
# DRIVE_START_CYCLES = BIAS_CYCLES leaves it two cycles before the release.
# DAC_SETTLE_CYCLES = 3 is the least with which the DAC's first decision
# reads a clocked comparator. The lock test of the start takes 7 of 8
# edges, since the run starts settled. None of these acts before the run
# ends at the wake, whose timing is the product's.
START_TIMING = {
    "BIAS_CYCLES":         4,
    "DRIVE_START_CYCLES":  4,
    "TEST_CYCLES":         8,
    "TEST_MATCHES":        7,
    "PRESET_CYCLES":       1,
    "DRIVE_SETTLE_CYCLES": 1,
    "PHASE_LOCK_CYCLES":   1,
    "TRIM_MIN_CYCLES":     1,
    "SLEEP_TRACK_CYCLES":  100,
    "DAC_STEP_CYCLES":     6,
    "DAC_SETTLE_CYCLES":   3,
    "P_LATENCY":           0,
}

# The LMS is off, because its settling test alone would add 64 DIV cycles
# before the first lock test, and the gain preset is the one that the
# model's LMS settled on.
LMS_ENABLE = 0

# Nets of the core that the run reads
VC1 = loopdeck.node("vc1", ring=False)

# Lines of the logic, most significant bit first within each vector
LOOP_LINES  = ([f"mp{index}" for index in (3, 2, 1, 0)] + [f"d{index}" for index in range(7, -1, -1)] + ["mmd_rst"]
               + [f"b{index}" for index in (3, 2, 1, 0)] + [f"c{index}" for index in (3, 2, 1, 0)]
               + [f"t{index}" for index in range(6, -1, -1)] + ["bias_en", "ring_en", "cp_en", "dtc_en"])
DAC_LINES   = ([f"v{index}" for index in range(9, -1, -1)]
               + ["dac_en", "preset", "strong", "hold", "cmp_en", "zero", "cp_low", "lock"]
               + [f"state{index}" for index in (3, 2, 1, 0)])
BENCH_LINES = ["sleep", "done", "dac_on"] + [f"rise{index}" for index in range(12, -1, -1)]

# Lines into the analog core, in its port order, and lines the run only
# records. The core's DAC_EN and BIAS_EN are the logic's, held high from
# the operating point by the deck until the logic raises them.
CORE_LINES   = ([f"d{index}" for index in range(8)] + [f"c{index}" for index in range(4)] + ["cp_low"]
                + [f"t{index}" for index in range(7)] + [f"v{index}" for index in range(10)]
                + ["bias_en", "cp_en", "dtc_en", "dac_on", "preset", "strong", "hold", "cmp_en", "zero"])
RECORD_LINES = ["mmd_rst", "ring_en", "lock", "sleep", "done", "dac_en"] + [f"state{index}" for index in (3, 2, 1, 0)]

# Only the DTC code reaches the core through kit buffers, as in the
# settling run. Every other line changes a few times a run or, for the DAC
# code, once in six REF cycles, and takes the bridge's flop edge directly.
# A kit buffer on each of those 31 lines tripled the CPU of a time point.
BUFFERED_LINES = [f"d{index}" for index in range(8)]


class WakeBenchError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Presets
# ------------------------------------------------------------------

def model_presets(params_path, folder):
    """Band, pump code and range, trim, DAC code and DTC gain of the model's cold start at N = 18.4."""
    cold = modelsim.run(params_path, "cold", folder, n=N_TARGET)
    # The cold scenario prints no gain, so the spur scenario's cold start,
    # which is the same run, gives it after a short hold
    spur = modelsim.run(params_path, "spur", folder, n=N_TARGET, settle_us=0.1)
    if spur["band"] != cold["band"] or spur["dac_code"] != cold["dac_code"]:
        raise WakeBenchError("the model's two cold starts at N = 18.4 disagree")
    presets = {
        "band": int(cold["band"]),
        "pump_code": int(cold["pump_code"]),
        "pump_low": int(cold["pump_low"]),
        "trim": int(cold["trim"]),
        "vcode": int(cold["dac_code"]),
        "dtc_gain": int(spur["dtc_gain"]),
        "model_vctrl": float(cold["vctrl_v"]),
    }
    return presets, cold["cpu_s"] + spur["cpu_s"]


def offset_codes(params):
    """Comparator and drive offsets in DAC codes, as the logic's searches find them.

    Each search settles on the code where HIGHER changes, so the offsets are
    the parameter file's offsets (schematic, no mismatch) in whole codes.
    """
    lsb = params["dac_lsb_v"]
    cmp_code = int(round(params["cmp_offset_v"] / lsb))
    drive_code = int(round(params["drive_offset_v"] / lsb))
    if not (-63 <= cmp_code <= 62 and -63 <= cmp_code + drive_code <= 62):
        raise WakeBenchError(f"offsets of {cmp_code} and {drive_code} codes lie outside the searches' range")
    return cmp_code, drive_code


def ring_fit(params, band):
    levels, frequencies = band_curve(params["ring"], band)
    pair = lock_pair(params["ring"], band)
    if pair is None:
        raise WakeBenchError(f"band {band} holds no lock pair in the parameter file")
    centre = pair[0]
    f0 = float(np.interp(centre, levels, frequencies))
    fit = wake.oscillator_fit(levels, frequencies, (centre, f0), pair[1])
    return fit, (float(levels[0]), float(levels[-1]))


def dtc_delay(params, code):
    table = {int(row[0]): row[1] for row in params["dtc"]}
    if code not in table:
        raise WakeBenchError(f"no DTC delay for code {code} in the parameter file")
    return table[code]


def pump_current(params, code, low, vctrl):
    """Mean of the up and down currents of the pump's table code at vctrl."""
    table = code + 16 * low
    currents = []
    for key in ("cp_up", "cp_dn"):
        rows = np.asarray([row for row in params[key] if int(row[0]) == table], dtype=float)
        if len(rows) < 2 or not rows[:, 1].min() <= vctrl <= rows[:, 1].max():
            raise WakeBenchError(f"{key} of code {table} does not cover VCTRL = {vctrl:.4f} V")
        rows = rows[np.argsort(rows[:, 1])]
        currents.append(float(np.interp(vctrl, rows[:, 1], rows[:, 2])))
    return sum(currents) / 2


def circuit_code(params, vctrl):
    """DAC code whose level on the schematic's ladder lies nearest vctrl."""
    return int(round((vctrl - params["dac_offset_v"]) / params["dac_lsb_v"]))


# ------------------------------------------------------------------
# Divider latency
# ------------------------------------------------------------------

def latency_deck(setup, frequency):
    """Phase ramp, tanh and the kit buffer into the DTC, as in the wake deck, with RISE_AT stepped by hand."""
    deck = loopdeck.Deck()
    loopdeck.header(deck, "* behavioural divider latency", setup["header"], setup["netlist"], ROOT)
    vdd = setup["vdd"]
    deck.add(
        f"Bphase 0 phase i = 1p*{frequency:.6e}",
        "Cphase phase 0 1p",
        ".ic v(phase)=0",
        "vrise rise_at 0 pwl(0 4 2.2n 4 2.22n 20)",
        f"Bdiv div_raw 0 v = {vdd / 2:.6f}*(1 + tanh(40*(v(phase) - v(rise_at))))",
        f"Xdiv_buffer 0 vdd div_raw div {loopdeck.KIT_BUF}",
    )
    loopdeck.tie(deck, "en", 1)
    loopdeck.tie_word(deck, "d", 7, 8)
    deck.add(
        "Xdtc vdd 0 div " + " ".join(f"d{index}" for index in range(8)) + " en ddiv dtc",
        f"Xload_pfd 0 vdd ddiv ddiv_pfd {loopdeck.KIT_INV}",
        f"Xload_bbpd 0 vdd ddiv ddiv_bbpd {loopdeck.KIT_INV}",
        loop.OPTIONS,
        f".tran 0.5p {LATENCY_STOP:.4e} 0 {LATENCY_STEP}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(phase) v(div) v(ddiv)",
        ".endc",
        ".end",
    )
    deck.wire("div", "div_raw", "ddiv", "ddiv_pfd", "ddiv_bbpd")
    return deck.text()


def divider_latency(setup, frequency):
    """Time from the phase crossing a whole count to DIV, and from DIV to DDIV at code 7."""
    data, cost = loop.simulate(setup, "latency", latency_deck(setup, frequency), LATENCY_STOP)
    half = setup["vdd"] / 2
    div = crossings(data["time"], data["v(div)"], half)
    ddiv = crossings(data["time"], data["v(ddiv)"], half)
    if div.size != 2 or ddiv.size != 2:
        raise WakeBenchError(f"latency run: {div.size} DIV and {ddiv.size} DDIV edges, 2 of each expected")
    crossing = np.interp([4.0, 20.0], data["v(phase)"], data["time"])
    return float(div[1] - crossing[1]), float(ddiv[1] - div[1]), cost["cpu"]


# ------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------

def logic_parameters(presets, offsets):
    icp = presets["pump_code"] | (presets["pump_low"] << 4)
    return {"NINT": loop.NINT, "FRAC_K": loop.FRAC_K, "FRAC_M": loop.FRAC_M, "DTC_GAIN": presets["dtc_gain"],
            "BAND": presets["band"], "ICP": icp, "TRIM": presets["trim"], "VCODE": presets["vcode"],
            "CMP_OFFSET": offsets[0], "DRIVE_OFFSET": offsets[1], "LMS_ENABLE": LMS_ENABLE, **START_TIMING}


def compile_top(folder, top, parameters, bench_file):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{top}.vvp"
    sources = [ROOT / "benches" / "cosim" / "wake_top.sv", ROOT / "benches" / "cosim" / bench_file,
               *sorted((ROOT / "rtl").glob("*.sv"))]
    argv = ["iverilog", "-g2012", "-o", target, "-s", top,
            *(f"-P{top}.{name}={value}" for name, value in parameters.items()), *sources]
    cosim.run(argv, folder, f"{top}.log")
    return target


def start_edges(folder, parameters):
    """REF edges of the forced start's RING_EN rise and MMD release, from the logic alone."""
    tb = dict(parameters, REF_DELAY_PS=round(REF_DELAY * 1e12), RELEASE_PS=round(LOGIC_RELEASE * 1e12))
    program = compile_top(folder, "wake_start_tb", tb, "wake_start_tb.sv")
    log, cpu = cosim.run_timed(["vvp", "-n", program], folder, "wake_start_tb.run.log")
    names = ("ring_en_edge", "preset_edge", "release_edge")
    found = {name: re.search(rf"^{name} = (\d+)", log, re.M) for name in names}
    if not all(found.values()):
        raise WakeBenchError(f"the forced start gave no RING_EN rise, PRESET rise or MMD release, see {folder}")
    return [int(found[name][1]) for name in names], cpu


# ------------------------------------------------------------------
# Wake deck
# ------------------------------------------------------------------

def wake_deck(setup, fit, lead, vvp, bridge, start, vctrl, ring_on):
    """Analog core, behavioural oscillator and divider, and the whole logic from reset to the end of the wake."""
    vdd = setup["vdd"]
    deck = loopdeck.Deck()
    loopdeck.header(deck, "* atiwakeclock standby and wake", setup["header"], setup["netlist"], ROOT)
    loopdeck.reference(deck, REF_DELAY)
    deck.add(f"vrst_n rst_n 0 pwl(0 0 {LOGIC_RELEASE:.4e} 0 {LOGIC_RELEASE + 20e-12:.4e} {{vdd}})")

    # Behavioural oscillator and divider
    # The phase stops while RING_EN is low and runs on from where it stood.
    frequency = " + ".join(f"({coefficient:.9e})*pow(v(vctrl),{len(fit) - 1 - power})"
                           for power, coefficient in enumerate(fit))
    count = " + ".join(f"{1 << bit}*v(rise{bit})" for bit in range(13))
    deck.add(
        "",
        "* behavioural oscillator and divider",
        f"Bphase 0 phase i = 1p*({frequency})*v(ring_en)/{vdd:.6f}",
        "Cphase phase 0 1p",
        f"Bring_clk ring_clk 0 v = {vdd / 2:.6f}*(1 + tanh(8*sin(6.283185307*v(phase))))",
        f"Brise_at rise_at 0 v = ({count})/{vdd:.6f}",
        f"Bdiv div_raw 0 v = {vdd / 2:.6f}*(1 + tanh(40*(v(phase) - v(rise_at) + {lead:.6f})))",
        f"Xdiv_buffer 0 vdd div_raw div {loopdeck.KIT_BUF}",
    )
    deck.wire("div_raw")

    # Logic
    inputs = ["ref", "div", "rst_n", "early", "higher", "ring_clk"]
    outputs = LOOP_LINES + DAC_LINES + BENCH_LINES
    deck.add(
        "",
        "* whole logic, bench sequence and phase divider",
        "Abridge_in [" + " ".join(inputs) + "] [" + " ".join(f"{net}_logic" for net in inputs) + "] logic_input",
        "Alogic [" + " ".join(f"{net}_logic" for net in inputs) + "] ["
        + " ".join(f"{net}_out" for net in outputs) + "] logic",
    )
    direct = [net for net in CORE_LINES if net not in BUFFERED_LINES] + RECORD_LINES
    deck.add("Abridge_code [" + " ".join(f"{net}_out" for net in BUFFERED_LINES) + "] ["
             + " ".join(f"{net}_flop" for net in BUFFERED_LINES) + "] logic_output")
    deck.add("Abridge_out [" + " ".join(f"{net}_out" for net in direct) + "] [" + " ".join(direct) + "] logic_output")
    deck.add("Abridge_count [" + " ".join(f"rise{bit}_out" for bit in range(13)) + "] ["
             + " ".join(f"rise{bit}" for bit in range(13)) + "] count_output")
    deck.add(*(f"X{net}_buffer 0 vdd {net}_flop {net} {loopdeck.KIT_BUF}" for net in BUFFERED_LINES))
    deck.wire(*CORE_LINES, *(f"{net}_flop" for net in BUFFERED_LINES))
    loopdeck.bridge_models(deck, vvp, bridge, vdd)
    deck.add(f".model count_output dac_bridge out_low=0 out_high={vdd:.4f} t_rise=20p t_fall=20p")

    # The DAC and the bias run from the operating point, so that the
    # drive's amplifier and the pump's OTA have settled before the forced
    # start closes the loop, and follow the logic's DAC_EN and BIAS_EN from
    # their rise on. The logic raises both on its first cycle after reset,
    # before RING_EN.
    deck.add("", "* DAC and bias enables from the operating point",
             f"vdac_start dac_start 0 pwl(0 {{vdd}} {ring_on + 2e-9:.4e} {{vdd}} {ring_on + 2.02e-9:.4e} 0)",
             "Bdac_en dac_en_core 0 v = max(v(dac_on), v(dac_start))",
             "Bbias_en bias_en_core 0 v = max(v(bias_en), v(dac_start))")

    # Analog core
    pins = [{"dac_on": "dac_en_core", "bias_en": "bias_en_core"}.get(net, net) for net in CORE_LINES]
    deck.add("", "* analog core",
             "Xcore vdd 0 ref div vctrl ddiv early higher " + " ".join(pins) + " atiwakeclock_core")
    deck.wire("div", "ring_clk")

    deck.add(
        "",
        "* start in lock with the control voltage at its lock level",
        f".ic v(vctrl)={vctrl:.5f} v({VC1})={vctrl:.5f} v(phase)={start:.6f}",
        *loop.start_state(None, ring=False),
        loop.OPTIONS,
        f".tran 0.5p {RUN_LIMIT:.4e} 0 {MAX_STEP}",
        ".control",
        f"stop when v(done) > {vdd / 2:.4f}",
        "run",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(ref) v(ddiv) v(div) v(phase) v(vctrl) "
        f"v({VC1}) v(cp_en) v(dtc_en) v(hold) v(preset) v(strong) v(bias_en) "
        + " ".join(f"v({net})" for net in RECORD_LINES),
        ".endc",
        ".end",
    )
    return deck.text()


def run_deck(setup, text):
    folder = setup["folder"] / "wake"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset xtrtol=7\n"
                                       f"{loop.OPTRAN}\nosdi {setup['osdi']}\n")
    (folder / "run.sp").write_text(text)
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    log, cpu = cosim.run_timed(["ngspice", "-b", "run.sp"], folder, "run.log")
    # The run ends on the bench sequence's DONE, which ngspice reports as an
    # interrupted run. Only that one interruption is taken for the end.
    stopped = re.search(r"condition met: stop\s+when", log)
    if stopped:
        log = log.replace("run simulation interrupted", "", 1)
    cosim.check_ngspice_log(log, folder / "run.log")
    data = read_wrdata(waves)
    data["v(vc1)"] = data[f"v({VC1})"]
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    return data, cpu, int(points[1]) if points else 0, bool(stopped)


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def phase_costs(data, points, cpu):
    """CPU shares of the lock, standby and wake phases, by their time points."""
    time = data["time"]
    bounds = {"lock": (0.0, points["standby"]), "standby": (points["standby"], points["wake"]),
              "wake": (points["wake"], time[-1])}
    total = len(time)
    costs = {}
    for name, (start, stop) in bounds.items():
        count = int(np.count_nonzero((time >= start) & (time < stop)))
        costs[name] = (count / total * cpu, (stop - start) * 1e9)
    return costs


def save_traces(folder, data, reference, ddiv, points):
    """VCTRL, VC1 and the REF to DDIV offsets through the wake, for the plot."""
    time = data["time"]
    keep = time >= points["standby"] - 20e-9
    step = max(1, int(np.count_nonzero(keep) // 4000))
    with open(folder / "wake_traces.txt", "w") as handle:
        handle.write("# trace time_ns value\n")
        for name in ("vctrl", "vc1"):
            for instant, value in zip(time[keep][::step], data[f"v({name})"][keep][::step]):
                handle.write(f"{name}_mv {instant * 1e9:.4f} {value * 1e3:.4f}\n")
        for edge in ddiv[ddiv > points["standby"] - 20e-9]:
            try:
                offset = wake.nearest_offset(reference, edge)
            except wake.WakeError:
                continue
            handle.write(f"offset_ps {edge * 1e9:.4f} {offset * 1e12:.3f}\n")
        for name in ("standby", "wake", "pump"):
            handle.write(f"mark_{name} {points[name] * 1e9:.4f} 0\n")


def main():
    setup = loop.setting()
    corner = setup["corner"]
    started = time.time()
    cpu = {}
    params_path = ROOT / "model" / "params" / f"{corner}.txt"
    try:
        params = read_params(params_path)
    except ParamsError as error:
        raise WakeBenchError(str(error)) from error

    # Presets of the model's cold start
    presets, cpu["model"] = model_presets(params_path, setup["folder"] / "model")
    offsets = offset_codes(params)
    fit, span = ring_fit(params, presets["band"])
    vctrl = wake.lock_vctrl(fit, F_TARGET, *span)
    frequency = float(np.polyval(fit, vctrl))

    # Bridges and the divider's latency
    (setup["folder"] / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {setup['osdi']}\n")
    before = cosim.cpu_seconds()
    bridge = cosim.bridge_timing(cosim.flop_timing(setup["folder"], setup["header"], setup["netlist"], setup["vdd"]))
    cpu["flop"] = cosim.cpu_seconds() - before
    latency, dtc_seven, cpu["latency"] = divider_latency(setup, frequency)
    mmd_delay = params["mmd_delay_s"]
    lead = (latency - mmd_delay) * frequency

    # The model's DAC code sits about 3 LSB from the schematic's ladder at
    # the lock level, and the preset drive holds VCTRL at the code's level
    # for the last cycles before the release. The start takes the ladder's
    # own code for the lock level instead, stepped as the start levels need.
    presets["model_vcode"] = presets["vcode"]
    presets["vcode"] = circuit_code(params, vctrl)

    # First DDIV errors
    # DIV's first edge follows DTC_EN, so the DTC times it, and the two
    # cycles that the DIV-domain reset runs without the fraction each come
    # K / M VCO periods short.
    parameters = logic_parameters(presets, offsets)
    (ring_edge, preset_edge, release_edge), cpu["start_edges"] = start_edges(setup["folder"] / "cosim", parameters)
    enabled = REF_BUFFER + bridge["clk_to_q"] + bridge["ramp"] / 2
    first_delay = max(25e-12, enabled + FIRST_MARGIN - mmd_delay)
    short = loop.FRAC_K / loop.FRAC_M / frequency
    first_edge = first_delay + mmd_delay + dtc_seven - params["pump_lock_offset_s"]
    first_errors = [first_edge, first_edge - short, first_edge - 2 * short]

    # Start levels of VC1 and of the preset code that settle the loop on
    # its first edges
    icp = pump_current(params, presets["pump_code"], presets["pump_low"], vctrl)
    kv = float(np.polyval(np.polyder(fit), vctrl))
    filter_rc = (params["lpf_r_ohm"], params["lpf_c1_f"], params["lpf_c2_f"])
    ring_on = REF_DELAY + ring_edge * REF_PERIOD + bridge["clk_to_q"]
    drive_on = REF_DELAY + preset_edge * REF_PERIOD + bridge["clk_to_q"]
    crossing = REF_DELAY + release_edge * REF_PERIOD + first_delay
    if not ring_on < drive_on < crossing:
        raise WakeBenchError("the forced start does not raise RING_EN, PRESET and release the MMD in that order")
    level = params["dac_offset_v"] + presets["vcode"] * params["dac_lsb_v"]
    drive = (crossing - drive_on, params["dac_lsb_v"], CODE_STEPS, level - vctrl)
    offset, step = wake.start_levels(first_errors, (icp, REF_PERIOD), filter_rc, kv / frequency, drive)
    vstart = vctrl + offset
    presets["vcode"] += step
    parameters = logic_parameters(presets, offsets)
    vpreset = level + step * params["dac_lsb_v"]

    # Start phase. The ring runs at the start level until the drive takes
    # VCTRL to the preset level.
    cycles = float(np.polyval(fit, vstart)) * (drive_on - ring_on) \
        + float(np.polyval(fit, vpreset)) * (crossing - drive_on)
    first, start = wake.start_phase(cycles / (crossing - ring_on), ring_on, crossing)
    deck_parameters = dict(parameters, FIRST=first, COUNT_START=0, STANDBY_CYCLES=STANDBY_CYCLES,
                           AFTER_CYCLES=AFTER_CYCLES)
    before = cosim.cpu_seconds()
    vvp = compile_top(setup["folder"] / "cosim", "wake_deck", deck_parameters, "wake_deck.sv")
    cpu["compile"] = cosim.cpu_seconds() - before

    print(f"band_code = {presets['band']}")
    print(f"pump_code = {presets['pump_code']}")
    print(f"pump_low = {presets['pump_low']}")
    print(f"bleed_trim = {presets['trim']}")
    print(f"dac_code = {presets['vcode']}")
    print(f"model_dac_code = {presets['model_vcode']}")
    print(f"dtc_gain = {presets['dtc_gain']}")
    print(f"cmp_offset_code = {offsets[0]}")
    print(f"drive_offset_code = {offsets[1]}")
    print(f"model_vctrl_v = {presets['model_vctrl']:.4f}")
    print(f"lock_vctrl_v = {vctrl:.5f}")
    print(f"vco_ghz = {frequency / 1e9:.5f}")
    print(f"divider_latency_ps = {latency * 1e12:.2f}")
    print(f"dtc_code7_delay_ps = {dtc_seven * 1e12:.2f}")
    print(f"mmd_delay_ps = {mmd_delay * 1e12:.2f}")
    print(f"ring_on_edge = {ring_edge}")
    print(f"preset_edge = {preset_edge}")
    print(f"release_edge = {release_edge}")
    print(f"first_delay_ps = {first_delay * 1e12:.2f}")
    print(f"first_errors_ps = " + " ".join(f"{error * 1e12:.1f}" for error in first_errors))
    print(f"pump_ua = {icp * 1e6:.3f}")
    print(f"kv_ghz_per_v = {kv / 1e9:.3f}")
    print(f"start_offset_mv = {offset * 1e3:.4f}")
    print(f"preset_code_step = {step}")
    print(f"first_count = {first}")
    print(f"start_phase = {start:.4f}")
    sys.stdout.flush()

    # Wake run
    deck = wake_deck(setup, fit, lead, vvp, bridge, start, vstart, ring_on)
    data, cpu["wake"], timepoints, stopped = run_deck(setup, deck)
    report(setup, data, fit, cpu, timepoints, stopped)
    print(f"wall_s = {time.time() - started:.0f}")


def report(setup, data, fit, cpu, timepoints, stopped):
    """Figures of the wake run, its traces and state file; raises on any failure after printing."""
    corner = setup["corner"]
    vdd = setup["vdd"]
    code = wake.state_codes(data["time"], [data[f"v(state{index})"] for index in (3, 2, 1, 0)], vdd)
    failures = [] if stopped else [f"the run reached {RUN_LIMIT * 1e9:.0f} ns before the end of the wake"]
    try:
        points = wake.sequence(data["time"], code, data["v(cp_en)"], vdd)
    except wake.WakeError as error:
        points = None
        failures.append(str(error))
    states_ok = int(points is not None)

    figures = None
    if points is not None:
        half = vdd / 2
        reference = crossings(data["time"], data["v(ref)"], half)
        ddiv = crossings(data["time"], data["v(ddiv)"], half)
        try:
            points["release"] = wake.release_after(data["time"], data["v(mmd_rst)"], points["wake"], vdd)
            vctrl_before = wake.before_standby(data["time"], data["v(vctrl)"], reference, points["standby"])
            period = 1 / float(np.polyval(fit, vctrl_before))
            figures = wake.wake_figures(data, reference, ddiv, points["release"], points, vdd, period)
        except wake.WakeError as error:
            failures.append(str(error))
        save_traces(setup["folder"], data, reference, ddiv, points)

    # Figures
    print(f"states_ok = {states_ok}")
    if points is not None:
        for name in ("locked", "standby", "wake", "release", "pump"):
            if name in points:
                print(f"{name}_at_ns = {points[name] * 1e9:.3f}")
        print(f"standby_ns = {(points['wake'] - points['standby']) * 1e9:.2f}")
        for name, (share, span_ns) in phase_costs(data, points, cpu["wake"]).items():
            print(f"{name}_phase_ns = {span_ns:.1f}")
            print(f"{name}_phase_cpu_s = {share:.0f}")
            print(f"{name}_phase_cpu_s_per_ns = {share / span_ns:.2f}")
    if figures is not None:
        for name in ("vctrl_error_mv", "vc1_error_mv"):
            print(f"{name} = {figures[name]:.4f}")
            print(f"{name.replace('_mv', '_abs_mv')} = {abs(figures[name]):.4f}")
        print(f"vctrl_before_v = {figures['vctrl_before_v']:.5f}")
        print(f"vc1_before_v = {figures['vc1_before_v']:.5f}")
        for name in ("first_offset", "pump_start_offset"):
            print(f"{name}_ps = {figures[name + '_ps']:.2f}")
            print(f"{name}_periods = {figures[name + '_periods']:.4f}")
            print(f"{name}_abs_periods = {abs(figures[name + '_periods']):.4f}")
        print(f"vco_period_ps = {figures['vco_period_ps']:.2f}")
        try:
            run = wake.pump_run(reference, ddiv, points["pump"], PUMP_RUN_SPAN)
            print(f"pump_run_edges = {run['pump_run_edges']}")
            print(f"pump_run_max_ps = {run['pump_run_max_ps']:.2f}")
            print(f"pump_run_max_abs_ps = {abs(run['pump_run_max_ps']):.2f}")
            print(f"pump_run_mean_ps = {run['pump_run_mean_ps']:.2f}")
        except wake.WakeError as error:
            failures.append(str(error))

        # State file of this run, kept only from a run without failures,
        # and its match with the committed one
        state_path = setup["folder"] / f"wake_{corner}.txt"
        written = setup["folder"] / "state" / state_path.name
        written.parent.mkdir(exist_ok=True)
        written.write_text(wake.format_state(corner, figures))
        if not failures:
            state_path.write_text(written.read_text())
        committed = ROOT / "model" / "params" / f"wake_{corner}.txt"
        current = 0
        try:
            current, key = wake.state_matches(wake.read_state(written, corner), wake.read_state(committed, corner))
            if not current:
                print(f"# {committed.name} differs from this run at {key}")
        except wake.WakeError as error:
            print(f"# no committed state to compare: {error}")
        print(f"state_current = {current}")
    print(f"wake_time_steps = {timepoints}")
    for name, seconds in cpu.items():
        print(f"{name}_run_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {cosim.cpu_seconds():.0f}")
    if failures:
        raise WakeBenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (WakeBenchError, wake.WakeError, loop.LoopError, WaveformError, cosim.CosimError,
            modelsim.ModelError, ParamsError) as error:
        sys.exit(f"wake: {error}")
