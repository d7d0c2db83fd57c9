# ------------------------------------------------------------------
# cosim_ports.py   bit order of d_cosim output ports in ngspice
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from atiwake.cosim import CosimError, check_ngspice_log, cpu_seconds, run, run_timed  # noqa: E402
from atiwake.edges import WaveformError, read_wrdata  # noqa: E402

VDD        = 0.7
REF_PERIOD = 4e-9
REF_FIRST  = 2e-9
INPUTS     = ["ref", "div", "rst_n", "early", "higher", "sleep"]

# ==================================================================
# Nodes
# ==================================================================


def bus(prefix, width):
    return [f"{prefix}{index}" for index in range(width - 1, -1, -1)]


WALK_PORTS = {"first": 32, "second": 22, "third": 8}
WALK_NODES = [node for name, width in WALK_PORTS.items() for node in bus(name[0], width)]

LOOP_LINES = bus("p", 4) + bus("d", 8) + ["mmd_rst"] + bus("b", 4) + bus("c", 4) + bus("t", 7) \
    + ["bias_en", "ring_en", "cp_en", "dtc_en"]
DAC_LINES = bus("v", 10) + ["dac_en", "preset", "strong", "hold", "cmp_en", "zero", "cp_low", "lock"] \
    + bus("s", 4)

# Presets of the wake_top run and what they give at the MMD release
WAKE_PRESETS = {"BAND": 9, "ICP": 22, "VCODE": 520, "CMP_OFFSET": 6, "DRIVE_OFFSET": -9, "BIAS_CYCLES": 1,
                "DRIVE_START_CYCLES": 0, "PRESET_CYCLES": 1, "DRIVE_SETTLE_CYCLES": 1, "PHASE_LOCK_CYCLES": 1, "DAC_SETTLE_CYCLES": 3}
WAKE_RELEASE_CYCLES = 8
WAKE_STATES = [0, 1, 4, 5]

# ==================================================================
# Deck
# ==================================================================


def deck(title, program, outputs, release, stop):
    logic_nodes = " ".join(f"{node}_logic" for node in outputs)
    lines = [
        f"* {title}",
        f"vref ref 0 pulse(0 {VDD} {REF_FIRST - 10e-12:.4e} 20p 20p {REF_PERIOD / 2 - 20e-12:.4e} {REF_PERIOD:.4e})",
        f"vdiv div 0 pulse(0 {VDD} 0.1n 20p 20p 0.1n 0.217n)",
        f"vrst_n rst_n 0 pwl(0 0 {release:.4e} 0 {release + 20e-12:.4e} {VDD})",
        "vearly early 0 0",
        f"vhigher higher 0 pulse(0 {VDD} 0 20p 20p 3.98n 8n)",
        "vsleep sleep 0 0",
        f"Abridge_in [{' '.join(INPUTS)}] [{' '.join(f'{node}_logic' for node in INPUTS)}] logic_input",
        f"Alogic [{' '.join(f'{node}_logic' for node in INPUTS)}] [{logic_nodes}] logic",
        f"Abridge_out [{logic_nodes}] [{' '.join(outputs)}] logic_output",
        *(f"r{node} {node} 0 1meg" for node in outputs),
        f".model logic_input adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p",
        f".model logic_output dac_bridge out_low=0 out_high={VDD} t_rise=10p t_fall=10p",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{program}"] delay=10p irreversible=1',
        f".tran 20p {stop:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata waves.txt " + " ".join(f"v({node})" for node in outputs),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ==================================================================
# Reading
# ==================================================================


def sample(waves, nodes, times):
    """Logic level of each node at each time, as an array of rows of bits."""
    time = waves["time"]
    if times[-1] > time[-1]:
        raise CosimError(f"the waves end at {time[-1]:.3e} s, before {times[-1]:.3e} s")
    rows = np.searchsorted(time, times, side="right") - 1
    bits = []
    for node in nodes:
        key = f"v({node})"
        if key not in waves:
            raise CosimError(f"no column {key} in the waves")
        bits.append(waves[key][rows] > VDD / 2)
    return np.array(bits, dtype=int).T


def word(row, nodes, names):
    value = 0
    for name in names:
        value = 2 * value + int(row[nodes.index(name)])
    return value


def walk_misses(bits, ports):
    """Samples at which a walking-one port differs, row c taken after c REF edges."""
    misses = 0
    for cycle, row in enumerate(bits):
        column = 0
        for width in ports.values():
            expected = np.zeros(width, dtype=int)
            expected[width - 1 - cycle % width] = 1
            misses += int(np.sum(row[column:column + width] != expected))
            column += width
    return misses


def cycle_times(count, release):
    """One time after RST_N and 1 ns after each of the next count - 1 REF edges."""
    first_edge = REF_FIRST + REF_PERIOD * np.ceil((release + 0.1e-9 - REF_FIRST) / REF_PERIOD)
    return np.concatenate([[release + 0.5e-9], first_edge + 1e-9 + REF_PERIOD * np.arange(count - 1)])


def wake_figures(bits, nodes):
    """REF cycle of the MMD release, codes at the release and the states in order."""
    states, release = [], None
    for cycle, row in enumerate(bits):
        state = word(row, nodes, bus("s", 4))
        if not states or states[-1] != state:
            states.append(state)
        if release is None and row[nodes.index("mmd_rst")] == 0:
            release = {"cycle": cycle, "vcode": word(row, nodes, bus("v", 10)), "band": word(row, nodes, bus("b", 4)),
                       "icp": word(row, nodes, ["cp_low"] + bus("c", 4))}
    zero = int(np.sum(bits[:, nodes.index("zero")]))
    return release, states, zero


# ==================================================================
# Run
# ==================================================================


def run_deck(folder, title, program, outputs, release, stop):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(deck(title, program, outputs, release, stop))
    text, cpu = run_timed(["ngspice", "-b", "deck.cir"], folder, "ngspice.log")
    check_ngspice_log(text, folder / "ngspice.log")
    try:
        return read_wrdata(folder / "waves.txt"), cpu
    except WaveformError as error:
        raise CosimError(str(error)) from error


def main():
    parser = argparse.ArgumentParser(description="d_cosim output ports and their bit order")
    parser.add_argument("--out", type=Path, required=True, help="folder of the decks and their runs")
    options = parser.parse_args()
    out = options.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    failures = 0

    # Walking one on three ports
    walk = out / "port_order.vvp"
    run(["iverilog", "-g2012", "-o", walk, "-s", "port_order", ROOT / "benches" / "cosim" / "port_order.sv"],
        out, "iverilog_port_order.log")
    cycles = 64
    release = 1e-9
    waves, cpu = run_deck(out / "port_order", "walking one on three d_cosim output ports", walk, WALK_NODES,
                          release, REF_FIRST + REF_PERIOD * cycles)
    misses = walk_misses(sample(waves, WALK_NODES, cycle_times(cycles, release)), WALK_PORTS)
    print(f"walk_ports = {' '.join(f'{name}[{width - 1}:0]' for name, width in WALK_PORTS.items())}")
    print(f"walk_samples = {cycles * len(WALK_NODES)}")
    print(f"walk_misses = {misses}")
    print(f"walk_cpu_s = {cpu:.1f}")
    failures += misses != 0

    # wake_top at its shortest timing
    wake = out / "wake_top.vvp"
    run(["iverilog", "-g2012", "-o", wake, "-s", "wake_top",
         *(f"-Pwake_top.{name}={value}" for name, value in WAKE_PRESETS.items()),
         ROOT / "benches" / "cosim" / "wake_top.sv", *sorted((ROOT / "rtl").glob("*.sv"))],
        out, "iverilog_wake_top.log")
    cycles = 16
    release = 11e-9
    nodes = LOOP_LINES + DAC_LINES
    waves, cpu = run_deck(out / "wake_top", "wake_top in d_cosim, loop_lines and dac_lines", wake, nodes, release,
                          release + REF_PERIOD * (cycles + 1))
    found, states, zero = wake_figures(sample(waves, nodes, cycle_times(cycles, release)), nodes)
    if found is None:
        print("wake_release = none")
        failures += 1
    else:
        expected = {"cycle": WAKE_RELEASE_CYCLES, "vcode": WAKE_PRESETS["VCODE"] - WAKE_PRESETS["DRIVE_OFFSET"],
                    "band": WAKE_PRESETS["BAND"], "icp": WAKE_PRESETS["ICP"]}
        for name, value in found.items():
            print(f"wake_release_{name} = {value} (expected {expected[name]})")
            failures += value != expected[name]
    print(f"wake_states = {' '.join(str(state) for state in states)} (expected "
          f"{' '.join(str(state) for state in WAKE_STATES)})")
    print(f"wake_zero_samples = {zero}")
    print(f"wake_cpu_s = {cpu:.1f}")
    failures += (states != WAKE_STATES) + (zero != 0)

    print(f"failures = {failures}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CosimError as error:
        print(f"cosim ports error: {error}", file=sys.stderr)
        sys.exit(1)
