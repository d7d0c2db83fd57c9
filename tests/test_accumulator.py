# ------------------------------------------------------------------
# test_accumulator.py   Icarus run of the accumulator bench
# ------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "accumulator_tb.sv"
RTL = ROOT / "rtl" / "accumulator.sv"


def figure(text, name):
    match = re.search(rf"^{name} = (\d+)$", text, re.M)
    assert match, f"the bench printed no {name}:\n{text}"
    return int(match[1])


@pytest.mark.parametrize("latency", [0, 1])
def test_accumulator_bench(tmp_path, latency):
    program = tmp_path / f"accumulator_{latency}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", program, f"-Paccumulator_tb.P_LATENCY={latency}", BENCH, RTL],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", program], check=True, capture_output=True, text=True)
    assert figure(done.stdout, "failures") == 0, done.stdout
    assert figure(done.stdout, "unknown_outputs") == 0, done.stdout
