# ------------------------------------------------------------------
# test_agreement.py   tests of the model against a loop run
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from atiwake import modelsim
from atiwake.agreement import AgreementError, compare, cycle_frequencies, first_cycles, worst_difference

PARAMS = Path(__file__).resolve().parents[1] / "model" / "params" / "tt_0v70_25c.txt"

# Start state of the transistor run at tt_0v70_25c
STATE = {
    "vctrl":         0.36333,
    "vc1":           0.36353,
    "band":          9,
    "pump_code":     1,
    "trim":          64,
    "dtc_gain":      7921,
    "start":         40e-12,
    "ring_error_hz": -0.33e6,
    "ring_vctrl":    0.36342,
}

# A record that falls from the step, about as the loop does over ten cycles
DECAY = 40e-12 * np.exp(-np.arange(10) / 14.0)


@pytest.fixture(scope="module")
def model_record(tmp_path_factory):
    result = compare(PARAMS, STATE, DECAY, tmp_path_factory.mktemp("agreement"), "reference")
    return result["model_offsets"]


# Model runs

def test_model_against_itself_reads_near_zero(model_record, tmp_path):
    assert model_record[0] == pytest.approx(40e-12, abs=0.3e-12)
    assert model_record[-1] < 30e-12
    result = compare(PARAMS, STATE, model_record, tmp_path, "again")
    assert result["error_pct"] < 0.5
    assert result["model_offsets"].size == model_record.size


def test_doubled_record_reads_large(model_record, tmp_path):
    result = compare(PARAMS, STATE, 2 * model_record, tmp_path, "doubled")
    assert result["error_pct"] > 60
    assert result["worst_cycle"] == 0


def test_sign_flipped_record_reads_large(model_record, tmp_path):
    result = compare(PARAMS, STATE, -model_record, tmp_path, "flipped")
    assert result["error_pct"] > 150


def test_ring_off_its_table_moves_the_record(model_record, tmp_path):
    # 2 MHz at the VCO is 1.7 ps of phase a REF cycle
    fast = dict(STATE, ring_error_hz=STATE["ring_error_hz"] + 2e6)
    result = compare(PARAMS, fast, model_record, tmp_path, "fast")
    assert 20 < result["error_pct"] < 60
    assert np.all(np.diff(result["model_offsets"] - model_record) < 0)


# Worst cycle

def test_worst_difference_in_either_order():
    run = np.full(8, 20e-12)
    model = run.copy()
    model[2] += 3e-12
    model[6] -= 5e-12
    assert worst_difference(model, run) == pytest.approx((12.5, 6))
    model = run.copy()
    model[2] -= 5e-12
    model[6] += 3e-12
    assert worst_difference(model, run) == pytest.approx((12.5, 2))
    assert worst_difference(run, model) == pytest.approx((12.5, 2))


def test_unequal_counts_fail():
    with pytest.raises(AgreementError, match="cycles"):
        worst_difference(np.zeros(9), np.zeros(10))


def test_model_count_that_does_not_match_fails(monkeypatch, tmp_path):
    def short_run(*arguments, **options):
        return {"step_error_ps": [40.0] * 9, "step_cycles": 9.0, "step_start_hz": 4.6e9}
    monkeypatch.setattr(modelsim, "run", short_run)
    with pytest.raises(AgreementError, match="9 cycles"):
        compare(PARAMS, STATE, DECAY, tmp_path, "short")


# First closed cycles

def test_falling_offset_reads_as_a_fast_vco():
    # 1 ps earlier each cycle at N = 18.4 is 18.4 / 3.999 ns - 4.6 GHz
    offsets = 40e-12 - 1e-12 * np.arange(4)
    assert cycle_frequencies(offsets, 18.4) == pytest.approx(np.full(3, 1.15029e6), rel=1e-4)
    assert cycle_frequencies(offsets[::-1], 18.4) == pytest.approx(np.full(3, -1.14971e6), rel=1e-4)


def test_first_cycles_pick_the_worst_with_its_sign():
    run = np.full(10, 40e-12)
    model = 40e-12 - np.cumsum([0, 1, 3, 2, 2, 9, 9, 9, 9, 9]) * 1e-12
    first = first_cycles(model, run, 18.4)
    assert first["phase_error_s"] == pytest.approx(-8e-12)
    assert first["phase_cycle"] == 4
    assert first["frequency_error_hz"] == pytest.approx(3.4526e6, rel=1e-4)
    assert first["frequency_cycle"] == 1
    assert first["run_hz"] == pytest.approx(np.zeros(4), abs=1e-3)
    swapped = first_cycles(run, model, 18.4)
    assert swapped["frequency_error_hz"] == pytest.approx(-3.4526e6, rel=1e-4)
    assert swapped["phase_error_s"] == pytest.approx(8e-12)


def test_first_cycles_in_either_order_of_size():
    run = np.full(6, 20e-12)
    model = run + np.array([0, 2, 2, -3, -3, -3]) * 1e-12
    first = first_cycles(model, run, 18.4)
    assert (first["phase_error_s"], first["phase_cycle"]) == pytest.approx((-3e-12, 3))
    assert first["frequency_cycle"] == 2
    model = run + np.array([0, -2, -2, 3, 3, 3]) * 1e-12
    first = first_cycles(model, run, 18.4)
    assert (first["phase_error_s"], first["phase_cycle"]) == pytest.approx((3e-12, 3))
    assert first["frequency_cycle"] == 2


def test_kv_error_shows_in_the_first_cycles():
    # A correction 30% faster moves the first cycles' frequency by about 30%
    cycles = np.arange(10)
    run = 40e-12 * np.exp(-cycles / 14.0)
    model = 40e-12 * np.exp(-1.3 * cycles / 14.0)
    first = first_cycles(model, run, 18.4)
    assert first["frequency_error_hz"] / first["run_hz"][0] == pytest.approx(0.3, abs=0.05)
    assert first["phase_error_s"] < -1e-12


@pytest.mark.parametrize("model, run, n", [(np.zeros(4), np.zeros(4), 18.4), (np.zeros(5), np.zeros(6), 18.4),
                                           (np.append(np.zeros(4), np.nan), np.zeros(5), 18.4),
                                           (np.zeros(5), np.zeros(5), "18.4"), (np.zeros(5), np.zeros(5), 0.5)])
def test_short_or_garbled_first_cycles_fail(model, run, n):
    with pytest.raises(AgreementError):
        first_cycles(model, run, n)


def test_compare_returns_the_first_cycles(monkeypatch, tmp_path):
    record = DECAY - 1e-12 * np.arange(10)
    def fixed_run(*arguments, **options):
        return {"step_error_ps": list(record * 1e12), "step_cycles": 10.0, "step_start_hz": 4.6e9}
    monkeypatch.setattr(modelsim, "run", fixed_run)
    first = compare(PARAMS, STATE, DECAY, tmp_path, "fixed")["first"]
    assert first["phase_error_s"] == pytest.approx(-4e-12)
    assert first["frequency_error_hz"] == pytest.approx(1.15e6, rel=0.01)


# Bad input

@pytest.mark.parametrize("offsets", [DECAY[:3], [], DECAY.reshape(2, 5), np.append(DECAY, np.nan),
                                     list(DECAY[:9]) + ["19.5p"], DECAY * 1e12])
def test_short_or_garbled_offsets_fail(offsets, tmp_path):
    with pytest.raises(AgreementError):
        compare(PARAMS, STATE, offsets, tmp_path, "bad")


@pytest.mark.parametrize("change", [{"vctrl": None}, {"band": 9.5}, {"trim": 200}, {"vc1": "0.36353"},
                                    {"start": float("nan")}, {"pump_code": True}, {"gain": 7921}])
def test_missing_or_garbled_state_fails(change, tmp_path):
    state = dict(STATE)
    for name, value in change.items():
        if value is None:
            del state[name]
        else:
            state[name] = value
    with pytest.raises(AgreementError):
        compare(PARAMS, state, DECAY, tmp_path, "bad")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(AgreementError, match="no parameter file"):
        compare(tmp_path / "absent.txt", STATE, DECAY, tmp_path, "absent")


def test_failed_model_run_fails(tmp_path):
    broken = tmp_path / "broken.txt"
    broken.write_text(PARAMS.read_text().replace("lpf_c1_f", "lpf_c1"))
    with pytest.raises(AgreementError, match="step run failed"):
        compare(broken, STATE, DECAY, tmp_path, "broken")
