#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop_behavioural.py   behavioural loop runs and lock figures
# ------------------------------------------------------------------

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from atiwake import cosim  # noqa: E402
from atiwake.edges import crossings, read_wrdata  # noqa: E402
from atiwake.lock import lock_figures  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
KIT_NETLIST = PDK / "netlist" / "asap7sc7p5t_28_R.sp"
KIT_SCHEMATIC = PDK / "netlist" / "asap7sc7p5t_28_R.cdl"
MODELS = PDK / "models" / "ngspice" / "7nm_TT.pm"
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"
FLOP_CELLS = ["BUFx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
LOOP_CELLS = ["BUFx2_ASAP7_75t_R"]

RUN = ROOT / "build" / "loop_behavioural"
COSIM = ROOT / "build" / "cosim"

# Loop constants
VDD = 0.7
F_REF = 250e6
NINT, FRAC_K, FRAC_M = 18, 2, 5
RATIO = NINT + FRAC_K / FRAC_M
T_VCO = 1 / (RATIO * F_REF)
DTC_LSB = 1.2e-12
DTC_OFFSET = 20e-12
PHASE_STEP = 40e-12
DIVIDER_DELAY = 10e-12

CASES = {
    "right":    {"gain": round(256 * T_VCO / (FRAC_M * DTC_LSB)), "invert": 0},
    "zero":     {"gain": 0, "invert": 0},
    "inverted": {"gain": round(256 * T_VCO / (FRAC_M * DTC_LSB)), "invert": 1},
}


def fail(message):
    sys.exit(f"loop_behavioural: {message}")


def run(argv, folder, log):
    try:
        return cosim.run(argv, folder, log)
    except cosim.CosimError as error:
        fail(str(error))


# ------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------

def kit_cells(names):
    """The named cells and their parasitic subcircuits, with BSIM-CMG device names."""
    text = KIT_NETLIST.read_text(errors="replace")
    parts = {}
    for part in re.split(r"(?i)\n\.subckt\s", "\n" + text)[1:]:
        body = ".subckt " + part
        end = re.search(r"(?im)^\.ends.*$", body)
        parts[part.split(None, 1)[0].lower()] = body[:end.end()] if end else body
    taken, order = set(), []

    def add(name):
        key = name.lower()
        if key in taken:
            return
        if key not in parts:
            fail(f"{name} is not in {KIT_NETLIST}")
        taken.add(key)
        for used in re.findall(r"(?m)(PM_\S+)\s*$", parts[key]):
            if used.lower() != key:
                add(used)
        order.append(parts[key])

    for name in names:
        add(name)
    cells = "\n".join(order)
    cells = re.sub(r"(?m)^M(\S+)", r"NM\1", cells)
    return re.sub(r"(?i)\sW=\S+", "", cells) + "\n"


def kit_schematics(names):
    """The named cells from the kit's CDL, transistors only, in the port order of its extracted netlist."""
    extracted = KIT_NETLIST.read_text(errors="replace")
    schematic = KIT_SCHEMATIC.read_text(errors="replace")
    cells = []
    for name in names:
        ports = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", extracted)
        body = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?\n(.*?)^\.ends", schematic)
        if not ports or not body:
            fail(f"{name} is not in both kit netlists")
        devices = re.sub(r"(?m)^M(\S+)", r"NM\1", body[1])
        devices = re.sub(r"(?i)\sw=\S+", "", devices)
        cells.append(f".subckt {name} {ports[1].strip()}\n{devices}.ends {name}\n")
    return "".join(cells)


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    flop_header = folder / "flop_header.spice"
    flop_header.write_text(f".include {MODELS}\n.temp 25\n.param vdd={VDD} cwire=0.15f\n")
    flop_cells = folder / "flop_cells.spice"
    flop_cells.write_text(kit_cells(FLOP_CELLS))

    # The loop takes the kit's schematic buffers. With any XSPICE device in
    # the deck ngspice sets trtol to 1, and the parasitic network of the
    # extracted cells then holds the step near 10 fs.
    loop_header = folder / "loop_header.spice"
    loop_header.write_text(f".include {MODELS}\n.temp 25\n" + kit_schematics(LOOP_CELLS))
    return flop_header, flop_cells, loop_header


# ------------------------------------------------------------------
# Digital models
# ------------------------------------------------------------------

def logic_vvp(gain, latency):
    parameters = {"NINT": NINT, "FRAC_K": FRAC_K, "FRAC_M": FRAC_M, "DTC_GAIN": gain, "P_LATENCY": latency}
    return cosim.logic_vvp(COSIM, parameters)


def divider_library(latency):
    # vlnggen names its output after a .v file, so the source is copied under that name.
    folder = COSIM / f"divider_l{latency}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "cosim" / "loop_logic.sv", folder / "loop_divider.v")
    run(["ngspice", "vlnggen", "--", "-Wno-fatal", "--top-module", "loop_divider",
         f"-GP_LATENCY={latency}", f"-GRESET_P={NINT - 16}", "loop_divider.v"], folder, "vlnggen.log")
    library = folder / "loop_divider.so"
    if not library.exists():
        fail(f"no {library.name}, see {folder / 'vlnggen.log'}")
    return library


# ------------------------------------------------------------------
# Loop run
# ------------------------------------------------------------------

def first_ddiv_estimate():
    # Reset releases before the first VCO edge at half a period, and the
    # divider rises on edge 16 + P, after its bridge, model delay and half
    # its output ramp.
    first_div = (NINT - 0.5) * T_VCO + 1e-12 + DIVIDER_DELAY + 7.5e-12
    return first_div + DTC_OFFSET


def loop_run(name, case, header, flop, divider, latency):
    folder = RUN / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(RUN / ".spiceinit", folder / ".spiceinit")

    # Output bridge: the ramp carries the flop's 10-90% edge and the model
    # delay makes up the rest of clock to Q, less the 1 ps input bridge.
    bridge = cosim.bridge_timing(flop)
    ramp, delay, clk_to_q = bridge["ramp"], bridge["delay"], bridge["clk_to_q"]
    buffer_delay = 15e-12
    fields = {
        "HEADER": header,
        "ROOT": ROOT,
        "DTC_INVERT": case["invert"],
        "REF_DELAY": f"{first_ddiv_estimate() - PHASE_STEP - buffer_delay:.6e}",
        "FLOP_RAMP": f"{ramp:.4e}",
        "LOGIC_VVP": logic_vvp(case["gain"], latency),
        "LOGIC_DELAY": f"{delay:.4e}",
        "DIVIDER_SO": divider,
        "DIVIDER_DELAY": f"{DIVIDER_DELAY:.4e}",
    }
    deck = (ROOT / "benches" / "loop_behavioural.sp").read_text()
    for key, value in fields.items():
        deck = deck.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z_]+@", deck):
        fail("a field of loop_behavioural.sp was left unfilled")
    (folder / "run.sp").write_text(deck)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run(["ngspice", "-b", "run.sp"], folder, "run.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if re.search(r"(?i)^\s*(error|fatal)|timestep too small|simulation interrupted", text, re.M):
        fail(f"ngspice reported a failure, see {folder / 'run.log'}")

    waves = read_wrdata(folder / "waves.txt")
    time = waves["time"]
    if time[-1] < 299e-9:
        fail(f"the run stopped at {time[-1]:.4g} s, see {folder / 'run.log'}")
    edges = {net: crossings(time, waves[f"v({net})"], VDD / 2) for net in ("ref", "ddiv", "div", "vco")}
    figures = lock_figures(edges["ref"], edges["ddiv"], edges["div"], edges["vco"], RATIO)
    figures.update(cpu=cpu, gain=case["gain"], delay=delay, ramp=ramp, clk_to_q=clk_to_q,
                   points=time.size)
    return figures


def report(prefix, figures):
    settle = figures["settle"]
    print(f"{prefix}locked = {figures['locked']}")
    print(f"{prefix}mean_offset_ps = {figures['mean_offset'] * 1e12:.3f}")
    print(f"{prefix}offset_pp_ps = {figures['offset_pp'] * 1e12:.3f}")
    print(f"{prefix}settle_ns = {settle * 1e9:.2f}" if settle is not None else f"{prefix}settle_ns = nan")
    print(f"{prefix}initial_offset_ps = {figures['first_offset'] * 1e12:.2f}")
    print(f"{prefix}vco_count = {figures['count']}")
    print(f"{prefix}expected_count = {figures['expected_count']:.1f}")
    print(f"{prefix}dtc_gain = {figures['gain']}")
    print(f"{prefix}time_points = {figures['points']}")
    print(f"{prefix}cpu_s = {figures['cpu']:.1f}")


def main():
    parser = argparse.ArgumentParser(description="Behavioural loop runs at N = 18.4")
    parser.add_argument("--case", choices=[*CASES, "all"], default="all")
    parser.add_argument("--p-latency", type=int, choices=[0, 1], default=0)
    options = parser.parse_args()

    RUN.mkdir(parents=True, exist_ok=True)
    flop_header, flop_cells, loop_header = prepare(RUN)
    flop = cosim.flop_timing(RUN, flop_header, flop_cells, VDD)
    print(f"clk_to_q_ps = {(flop['clk_to_qn_fall'] + flop['clk_to_qn_rise']) / 2 * 1e12:.2f}")
    print(f"clk_to_qn_fall_ps = {flop['clk_to_qn_fall'] * 1e12:.2f}")
    print(f"clk_to_qn_rise_ps = {flop['clk_to_qn_rise'] * 1e12:.2f}")
    print(f"qn_edge_10_90_ps = {max(flop['qn_fall_time'], flop['qn_rise_time']) * 1e12:.2f}")
    divider = divider_library(options.p_latency)

    names = list(CASES) if options.case == "all" else [options.case]
    for name in names:
        figures = loop_run(name, CASES[name], loop_header, flop, divider, options.p_latency)
        report("" if name == "right" else f"{name}_", figures)
        sys.stdout.flush()


if __name__ == "__main__":
    main()
