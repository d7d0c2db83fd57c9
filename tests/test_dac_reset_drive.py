# ------------------------------------------------------------------
# test_dac_reset_drive.py   figures of the dac bench's reset start
# ------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "dac.sp"
VDD = 0.7
LEVEL = 0.35


def reset_case():
    """The case's control lines, cut from the bench as they stand."""
    text = BENCH.read_text()
    start = text.index("* Drive start after reset")
    end = text.index("alterparam en_on     = 1\n", start)
    return text[start:end]


def run(tmp_path, vctrl, vc1, drv, en=f"0 0 1n 0 1.05n {VDD}", stop=None):
    """Run the case on ideal sources in place of the DAC, and return the log."""
    case = reset_case()
    if stop:
        case = case.replace("tran 1p 95n 0 5p", f"tran 1p {stop} 0 5p")
    deck = f"""* reset drive start on ideal sources
.csparam vsup = {VDD}
.param hold_on = 0 en_on = 1 en_to = 1 t_en = 1 t_mode = 1 v_init = {LEVEL} v_init1 = {LEVEL}

.subckt stub
vdrv drv 0 pwl({drv})
vout out 0 {LEVEL}
.ends
xdut stub

ven    en    0 pwl({en})
vvctrl vctrl 0 pwl({vctrl})
vvc1   vc1   0 pwl({vc1})

.control
set level512 = "{LEVEL}"
{case}
.endc
.end
"""
    (tmp_path / "case.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def figure(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


SETTLED_DRV = f"0 0 1n 0 30n {LEVEL - 0.010} 40n {LEVEL}"


def test_dip_below_both_levels(tmp_path):
    vctrl = f"0 {LEVEL} 65.1n {LEVEL} 65.5n {LEVEL - 0.0010} 70n {LEVEL + 0.0002}"
    vc1 = f"0 {LEVEL} 66n {LEVEL} 70n {LEVEL + 0.0003} 80n {LEVEL - 0.0001}"
    log = run(tmp_path, vctrl, vc1, SETTLED_DRV)
    assert figure(log, "reset_drive_throw_mv") == pytest.approx(1.0, abs=0.01)
    assert figure(log, "reset_drive_vc1_mv") == pytest.approx(0.3, abs=0.01)
    # DRV enters the 5 mV band at 35 ns, EN crosses half the supply at 1.025 ns
    assert figure(log, "reset_drv_settle_ns") == pytest.approx(33.975, abs=0.02)


def test_throw_above_both_levels(tmp_path):
    vctrl = f"0 {LEVEL} 65.1n {LEVEL} 65.5n {LEVEL + 0.0013} 70n {LEVEL - 0.0002}"
    vc1 = f"0 {LEVEL} 66n {LEVEL} 70n {LEVEL - 0.0004} 80n {LEVEL + 0.0001}"
    log = run(tmp_path, vctrl, vc1, SETTLED_DRV)
    assert figure(log, "reset_drive_throw_mv") == pytest.approx(1.3, abs=0.01)
    assert figure(log, "reset_drive_vc1_mv") == pytest.approx(0.4, abs=0.01)


def test_larger_of_dip_and_throw_in_both_orders(tmp_path):
    first = run(tmp_path, f"0 {LEVEL} 66n {LEVEL} 67n {LEVEL - 0.0008} 68n {LEVEL + 0.0005} 70n {LEVEL}",
                f"0 {LEVEL}", SETTLED_DRV)
    second = run(tmp_path, f"0 {LEVEL} 66n {LEVEL} 67n {LEVEL + 0.0005} 68n {LEVEL - 0.0008} 70n {LEVEL}",
                 f"0 {LEVEL}", SETTLED_DRV)
    assert figure(first, "reset_drive_throw_mv") == pytest.approx(0.8, abs=0.01)
    assert figure(second, "reset_drive_throw_mv") == pytest.approx(0.8, abs=0.01)
    assert figure(run(tmp_path, f"0 {LEVEL} 66n {LEVEL} 67n {LEVEL - 0.0004} 68n {LEVEL + 0.0009} 70n {LEVEL}",
                      f"0 {LEVEL}", SETTLED_DRV), "reset_drive_throw_mv") == pytest.approx(0.9, abs=0.01)


def test_move_between_the_levels_is_no_throw(tmp_path):
    vctrl = f"0 {LEVEL} 66n {LEVEL} 80n {LEVEL + 0.0006}"
    log = run(tmp_path, vctrl, f"0 {LEVEL}", SETTLED_DRV)
    assert figure(log, "reset_drive_throw_mv") == pytest.approx(0.0, abs=1e-4)


def test_overshoot_of_drv_counts_until_it_returns(tmp_path):
    drv = f"0 0 1n 0 20n {LEVEL + 0.020} 50n {LEVEL + 0.004}"
    log = run(tmp_path, f"0 {LEVEL}", f"0 {LEVEL}", drv)
    # DRV falls back through OUT + 5 mV at 48.125 ns
    assert figure(log, "reset_drv_settle_ns") == pytest.approx(47.1, abs=0.02)


def test_drv_late_at_the_edge_is_an_error(tmp_path):
    drv = f"0 0 1n 0 64n {LEVEL - 0.020} 70n {LEVEL}"
    log = run(tmp_path, f"0 {LEVEL}", f"0 {LEVEL}", drv)
    assert re.search(r"(?m)^Error: DRV is not within 5 mV", log)
    assert not re.search(r"(?m)^reset_drv_settle_ns = ", log)


def test_en_that_never_rises_gives_no_settling_time(tmp_path):
    log = run(tmp_path, f"0 {LEVEL}", f"0 {LEVEL}", SETTLED_DRV, en="0 0 1n 0")
    assert re.search(r"(?mi)meas tran en_rise .*failed", log)
    assert not re.search(r"(?m)^reset_drv_settle_ns = \S", log)


def test_short_run_fails_its_measures(tmp_path):
    log = run(tmp_path, f"0 {LEVEL}", f"0 {LEVEL}", SETTLED_DRV, stop="80n")
    assert re.search(r"(?mi)meas tran reset_end .*failed", log)
    assert not re.search(r"(?m)^reset_drive_throw_mv = \S", log)
