# ------------------------------------------------------------------
# test_pump_range.py   pump low range tables of the model
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from atiwake.modelsim import ModelError, run

ROOT = Path(__file__).resolve().parents[1]
FAST = ROOT / "model" / "params" / "ff_0v735_m40c.txt"


def pump_row(line):
    words = line.split()
    return words[:1] in (["cp_up"], ["cp_dn"])


def high_range_only(path):
    return [line for line in path.read_text().splitlines() if not (pump_row(line) and int(line.split()[1]) > 15)]


def with_low_range(path, target, below_v=None):
    """Copy with codes 16 to 31 at half the current of codes 0 to 15, code 16 cut below below_v if given."""
    lines = high_range_only(path)
    added = []
    for line in filter(pump_row, lines):
        key, code, level, current = line.split()
        if below_v is None or code != "0" or float(level) < below_v:
            added.append(f"{key} {int(code) + 16} {level} {float(current) / 2:.6e}")
    target.write_text("\n".join(lines + added) + "\n")
    return target


def test_file_without_the_low_range_loads_but_stops_when_selected(tmp_path):
    # The fast corner's gain asks for the low range at N = 18.4
    plain = tmp_path / "plain.txt"
    plain.write_text("\n".join(high_range_only(FAST)) + "\n")
    with pytest.raises(ModelError, match="no pump table for code (1[6-9]|2[0-9]|3[01])"):
        run(plain, "cold", tmp_path)


def test_low_range_with_too_few_points_is_refused(tmp_path):
    short = with_low_range(FAST, tmp_path / "short.txt", below_v=0.3)
    with pytest.raises(ModelError, match="pump code 16 has too few points"):
        run(short, "cold", tmp_path)


def test_low_range_locks_at_the_fast_corner(tmp_path):
    figures = run(with_low_range(FAST, tmp_path / "low.txt"), "cold", tmp_path)
    assert figures["cold_start_us"] < 20
    assert 0 <= figures["pump_code"] <= 31
