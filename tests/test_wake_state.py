# ------------------------------------------------------------------
# test_wake_state.py   reader of the wake start state file
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from atiwake.wakestate import KEYS, WakeStateError, read_wake_state, state_path

GOOD = Path(__file__).resolve().parent / "cases" / "wake_tt_0v70_25c.txt"
CORNER = "tt_0v70_25c"


def edited(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "wake_tt_0v70_25c.txt"
    path.write_text(text.replace(old, new))
    return path


def test_good_file_reads_every_key():
    state = read_wake_state(GOOD, CORNER)
    assert set(state) == set(KEYS)
    assert state["corner"] == CORNER
    assert state["vctrl_error_mv"] == pytest.approx(0.123)
    assert state["vc1_error_mv"] == pytest.approx(-0.045)
    assert state["pump_start_offset_ps"] == pytest.approx(-12.0)
    assert state["first_offset_ps"] == pytest.approx(37.5)
    assert state["vco_period_ps"] == pytest.approx(217.4)


def test_committed_file_of_a_corner_sits_beside_its_parameters():
    assert state_path(CORNER).parts[-3:] == ("model", "params", "wake_tt_0v70_25c.txt")


@pytest.mark.parametrize("key", KEYS)
def test_missing_key_fails(tmp_path, key):
    text = "".join(line for line in GOOD.read_text().splitlines(keepends=True) if not line.startswith(f"{key} "))
    path = tmp_path / "wake.txt"
    path.write_text(text)
    with pytest.raises(WakeStateError, match=f"no {key}"):
        read_wake_state(path, CORNER)


@pytest.mark.parametrize("old, new, message", [
    ("= 0.123", "= 0.12.3", "vctrl_error_mv = 0.12.3 is not a finite number"),
    ("= -0.045", "= nan", "vc1_error_mv = nan is not a finite number"),
    ("= -12.0", "= -12.0 ps", "unparsed line"),
    ("vco_period_ps        = 217.4", "vco_period_ps        = 0", "not positive"),
    ("= -12.0", "= -2500.0", "more than half a REF period"),
    ("first_offset_ps", "first_offset", "unknown key first_offset"),
    ("vco_period_ps        = 217.4", "vco_period_ps = 217.4\nvctrl_error_mv = 0.2", "vctrl_error_mv given twice"),
])
def test_garbled_value_fails(tmp_path, old, new, message):
    with pytest.raises(WakeStateError, match=message):
        read_wake_state(edited(tmp_path, old, new), CORNER)


def test_wrong_corner_line_fails(tmp_path):
    with pytest.raises(WakeStateError, match="corner ss_0v665_125c where tt_0v70_25c is wanted"):
        read_wake_state(edited(tmp_path, "= tt_0v70_25c", "= ss_0v665_125c"), CORNER)
    with pytest.raises(WakeStateError, match="corner tt_0v70_25c where ff_0v735_m40c is wanted"):
        read_wake_state(GOOD, "ff_0v735_m40c")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WakeStateError, match="No such file"):
        read_wake_state(tmp_path / "wake_tt_0v70_25c.txt", CORNER)
