# ------------------------------------------------------------------
# test_wake_top.py   Icarus run of wake_top through start and wake
# ------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "wake_top_tb.sv"
WRAPPER = Path("benches") / "cosim" / "wake_top.sv"
SWAP = ROOT / "tests" / "cases" / "wake_top_dac_swap.patch"
RTL = sorted((ROOT / "rtl").glob("*.sv"))

# BIAS_START, PHASE_LOCK, TRIM, LOCKED, STANDBY, WAKE, LOCKED
STATES = [1, 4, 5, 6, 7, 8, 6]

# REF cycles after the release of RST_N at the bench's shortest timing
RELEASE_CYCLES = 8
HOLD_CYCLES    = 2


def figure(text, name):
    match = re.search(rf"^{name} = (-?\d+)$", text, re.M)
    assert match, f"the bench printed no {name}:\n{text[-3000:]}"
    return int(match[1])


def states_of(text):
    match = re.search(r"^states = ([\d ]+)$", text, re.M)
    assert match, f"the bench printed no states:\n{text[-3000:]}"
    return [int(word) for word in match[1].split()]


def run_bench(folder, parameters, wrapper=ROOT / WRAPPER):
    program = folder / "wake_top_tb.vvp"
    argv = ["iverilog", "-g2012", "-o", program, "-s", "wake_top_tb",
            *(f"-Pwake_top_tb.{name}={value}" for name, value in parameters.items()), BENCH, wrapper, *RTL]
    subprocess.run(argv, check=True, capture_output=True, text=True, timeout=60)
    return subprocess.run(["vvp", "-n", program], capture_output=True, text=True, timeout=120)


def check_run(done):
    assert done.returncode == 0, done.stdout + done.stderr
    text = done.stdout
    print(text)
    assert figure(text, "failures") == 0, text
    assert figure(text, "unknown_outputs") == 0, text
    assert figure(text, "port_mismatches") == 0, text
    assert states_of(text) == STATES, text
    assert figure(text, "hold_after_preset_ref_cycles") == HOLD_CYCLES, text
    assert 0 < figure(text, "release_ref_cycles") < figure(text, "lock_ref_cycles"), text
    return text


@pytest.mark.parametrize("lms", [0, 1])
def test_forced_start_standby_and_wake(tmp_path, lms):
    text = check_run(run_bench(tmp_path, {"LMS_ENABLE": lms}))
    assert figure(text, "release_ref_cycles") == RELEASE_CYCLES, text
    assert figure(text, "comparator_offset_codes") == 6, text
    assert figure(text, "drive_offset_codes") == -9, text


def test_swapped_dac_lines_fail(tmp_path):
    copy = tmp_path / "copy"
    (copy / WRAPPER).parent.mkdir(parents=True)
    shutil.copy(ROOT / WRAPPER, copy / WRAPPER)
    subprocess.run(["patch", "-p1", "-s", "-i", SWAP], cwd=copy, check=True, timeout=30)
    done = run_bench(tmp_path, {}, copy / WRAPPER)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "failures") > 0, done.stdout
    assert figure(done.stdout, "port_mismatches") > 0, done.stdout


@pytest.mark.parametrize("preset", [{"ICP": 32}, {"CMP_OFFSET": 63}, {"CMP_OFFSET": -40, "DRIVE_OFFSET": -30}])
def test_preset_out_of_range_stops(tmp_path, preset):
    done = run_bench(tmp_path, preset)
    assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
    assert not re.search(r"^failures = 0$", done.stdout, re.M), done.stdout


def test_missing_figure_fails():
    with pytest.raises(AssertionError):
        figure("failures = \nunknown_outputs = 0\n", "failures")
    with pytest.raises(AssertionError):
        states_of("states = \n")
