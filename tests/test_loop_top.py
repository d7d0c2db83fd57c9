# ------------------------------------------------------------------
# test_loop_top.py   Icarus run of loop_top against loop_logic
# ------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "loop_top_tb.sv"
SOURCES = [BENCH, ROOT / "benches" / "cosim" / "loop_top.sv", ROOT / "benches" / "cosim" / "loop_logic.sv",
           *sorted((ROOT / "rtl").glob("*.sv"))]

COMPARE_CYCLES = 100

# Shortest start timing. DAC_SETTLE_CYCLES = 3 is kept from the start that
# still searched both offsets, where a smaller value read a stale HIGHER.
SHORT_START = {"BIAS_CYCLES": 1, "DRIVE_START_CYCLES": 0, "PRESET_CYCLES": 1, "DRIVE_SETTLE_CYCLES": 1, "DAC_SETTLE_CYCLES": 3}


def figure(text, name):
    match = re.search(rf"^{name} = (-?\d+)$", text, re.M)
    assert match, f"the bench printed no {name}:\n{text}"
    return int(match[1])


def run_bench(folder, parameters):
    program = folder / "loop_top_tb.vvp"
    argv = ["iverilog", "-g2012", "-o", program, "-s", "loop_top_tb",
            *(f"-Ploop_top_tb.{name}={value}" for name, value in parameters.items()), *SOURCES]
    subprocess.run(argv, check=True, capture_output=True, text=True, timeout=60)
    return subprocess.run(["vvp", "-n", program], capture_output=True, text=True, timeout=60)


def check_match(done):
    assert done.returncode == 0, done.stdout + done.stderr
    text = done.stdout
    assert figure(text, "failures") == 0, text
    assert figure(text, "unknown_outputs") == 0, text
    assert figure(text, "matched_edges") >= COMPARE_CYCLES, text
    assert figure(text, "div_lag_edges") == 2, text
    assert figure(text, "pedestal_codes") == 7, text
    assert figure(text, "release_ref_cycles") > 0, text
    return text


@pytest.mark.parametrize("timing", ["product", "short"])
def test_top_matches_reference(tmp_path, timing):
    check_match(run_bench(tmp_path, SHORT_START if timing == "short" else {}))


def test_top_matches_long_modulus(tmp_path):
    # N = 17 + 200/255 with a DTC gain of 182
    parameters = dict(SHORT_START, NINT=17, FRAC_K=200, FRAC_M=255, DTC_GAIN=182)
    check_match(run_bench(tmp_path, parameters))


def test_wrong_gain_is_caught(tmp_path):
    done = run_bench(tmp_path, dict(SHORT_START, REFERENCE_GAIN=2 * 9275))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "failures") > 0, done.stdout
    assert figure(done.stdout, "matched_edges") < COMPARE_CYCLES, done.stdout


def test_preset_out_of_range_stops(tmp_path):
    done = run_bench(tmp_path, {"NINT": 20})
    assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
    assert not re.search(r"^failures = 0$", done.stdout, re.M), done.stdout


def test_missing_figure_fails():
    with pytest.raises(AssertionError):
        figure("failures = \nunknown_outputs = 0\n", "failures")
    with pytest.raises(AssertionError):
        figure("", "matched_edges")
