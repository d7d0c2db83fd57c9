# ------------------------------------------------------------------
# test_lock_monitor.py   Icarus run of the lock monitor bench
# ------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "lock_monitor_tb.sv"
RTL = [ROOT / "rtl" / name for name in ("sync_bit.sv", "lock_detect.sv", "lms.sv")]


def test_lock_monitor_bench(tmp_path):
    program = tmp_path / "lock_monitor.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", program, "-s", "lock_monitor_tb", BENCH, *RTL],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", program], check=True, capture_output=True, text=True)
    found = re.search(r"^failures = (\d+)$", done.stdout, re.M)
    assert found, f"the bench printed no failures line:\n{done.stdout}"
    assert int(found[1]) == 0, done.stdout
