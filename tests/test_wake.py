# ------------------------------------------------------------------
# test_wake.py   wake figures and the wake state file
# ------------------------------------------------------------------

import numpy as np
import pytest

from atiwake import wake

VDD = 0.7
PERIOD = 4e-9
VCO = 1 / 4.6e9


def edge_wave(time, edges, width=1e-9, ramp=20e-12):
    """Square wave that rises at each of edges."""
    value = np.zeros_like(time)
    for edge in edges:
        rising = np.clip((time - edge) / ramp, 0, 1)
        falling = np.clip((time - edge - width) / ramp, 0, 1)
        value += VDD * (rising - falling)
    return value


def bits_of(code):
    return [VDD * ((code >> bit) & 1).astype(float) for bit in (3, 2, 1, 0)]


# ------------------------------------------------------------------
# A known wake
# ------------------------------------------------------------------

STANDBY, WAKE, PUMP = 40.2e-9, 100.2e-9, 180.1e-9


def known_run(first=37.5e-12, pump_start=-12e-12, step=0.5e-3, vc1_step=-0.2e-3):
    time = np.arange(0, 260e-9, 1e-12)
    reference = np.arange(4e-9, 260e-9, PERIOD)
    code = np.full(time.size, 4)
    code[time >= 20e-9] = wake.S_LOCKED
    code[time >= STANDBY] = wake.S_STANDBY
    code[time >= WAKE] = wake.S_WAKE
    vctrl = np.full(time.size, 0.364)
    vc1 = np.full(time.size, 0.3641)
    # Lock ripple that averages to zero over a REF cycle
    vctrl += 1e-3 * np.sin(2 * np.pi * time / PERIOD) * (time < STANDBY)
    pump_edge = reference[reference <= PUMP][-1]
    vctrl[time >= pump_edge - 2e-9] += step
    vc1[time >= pump_edge - 2e-9] += vc1_step
    release = 120.05e-9
    ddiv = [edge for edge in reference if edge < STANDBY]
    ddiv += [124e-9 + first, 136e-9 + first + VCO, pump_edge + PERIOD + pump_start, pump_edge + 2 * PERIOD]
    data = {
        "time": time,
        "v(vctrl)": vctrl,
        "v(vc1)": vc1,
        "v(cp_en)": VDD * ((time >= PUMP) | ((time > 22e-9) & (time < STANDBY))),
    }
    return data, reference, np.array(sorted(ddiv)), release, code


def figures_of(data, reference, ddiv, release, code):
    points = wake.sequence(data["time"], code, data["v(cp_en)"], VDD)
    return wake.wake_figures(data, reference, ddiv, release, points, VDD, VCO)


def test_known_wake():
    data, reference, ddiv, release, code = known_run()
    figures = figures_of(data, reference, ddiv, release, code)
    assert figures["vctrl_before_v"] == pytest.approx(0.364, abs=1e-6)
    assert figures["vc1_before_v"] == pytest.approx(0.3641, abs=1e-9)
    assert figures["vctrl_error_mv"] == pytest.approx(0.5, abs=1e-3)
    assert figures["vc1_error_mv"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["first_offset_ps"] == pytest.approx(37.5, abs=0.01)
    assert figures["pump_start_offset_ps"] == pytest.approx(-12.0, abs=0.01)


def test_sequence_times():
    data, _, _, _, code = known_run()
    points = wake.sequence(data["time"], code, data["v(cp_en)"], VDD)
    assert points["locked"] == pytest.approx(20e-9, abs=2e-12)
    assert points["standby"] == pytest.approx(STANDBY, abs=2e-12)
    assert points["wake"] == pytest.approx(WAKE, abs=2e-12)
    # The CP_EN rise in lock comes before the standby and is not the pump's start
    assert points["pump"] == pytest.approx(PUMP, abs=2e-12)


def test_swapped_sign():
    data, reference, ddiv, release, code = known_run(first=-37.5e-12, pump_start=12e-12)
    figures = figures_of(data, reference, ddiv, release, code)
    assert figures["first_offset_ps"] == pytest.approx(-37.5, abs=0.01)
    assert figures["pump_start_offset_ps"] == pytest.approx(12.0, abs=0.01)


def test_step_sign_both_ways():
    data, reference, ddiv, release, code = known_run(step=-0.5e-3, vc1_step=0.2e-3)
    figures = figures_of(data, reference, ddiv, release, code)
    assert figures["vctrl_error_mv"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["vc1_error_mv"] == pytest.approx(0.2, abs=1e-6)


def test_offset_in_vco_periods():
    data, reference, ddiv, release, code = known_run(first=VCO / 2)
    points = wake.sequence(data["time"], code, data["v(cp_en)"], VDD)
    figures = wake.wake_figures(data, reference, ddiv, release, points, VDD, VCO)
    assert figures["first_offset_periods"] == pytest.approx(0.5, abs=1e-4)
    doubled = wake.wake_figures(data, reference, ddiv, release, points, VDD, 2 * VCO)
    assert doubled["first_offset_periods"] == pytest.approx(0.25, abs=1e-4)


def test_first_edge_in_both_orders():
    # The first edge after the release counts, whichever of the two is nearer its REF edge
    reference = np.arange(0, 40e-9, PERIOD)
    assert wake.nearest_offset(reference, wake.first_after([8e-9 + 90e-12, 12e-9 + 5e-12], 7e-9)) == \
        pytest.approx(90e-12)
    assert wake.nearest_offset(reference, wake.first_after([8e-9 + 5e-12, 12e-9 + 90e-12], 7e-9)) == \
        pytest.approx(5e-12)


def test_nearest_edge_either_side():
    reference = np.arange(0, 40e-9, PERIOD)
    assert wake.nearest_offset(reference, 12e-9 - 1.4e-9) == pytest.approx(-1.4e-9)
    assert wake.nearest_offset(reference, 12e-9 + 1.4e-9) == pytest.approx(1.4e-9)


def test_before_standby_takes_the_last_cycle():
    time = np.arange(0, 40e-9, 1e-12)
    value = np.where(time < 24e-9, 0.2, 0.3)
    reference = np.arange(0, 40e-9, PERIOD)
    assert wake.before_standby(time, value, reference, 29e-9) == pytest.approx(0.3, abs=1e-4)
    assert wake.before_standby(time, value, reference, 25e-9) == pytest.approx(0.2, abs=1e-4)


# ------------------------------------------------------------------
# DDIV after the pump's start

def pump_edges(offsets, start=100e-9):
    reference = np.arange(0, 260e-9, PERIOD)
    ddiv = reference[reference > start][:len(offsets)] + np.asarray(offsets)
    return reference, ddiv


def test_pump_run_known_offsets():
    offsets = np.full(26, 5e-12)
    offsets[3] = 40e-12
    reference, ddiv = pump_edges(offsets)
    run = wake.pump_run(reference, ddiv, 100e-9, 100e-9)
    assert run["pump_run_edges"] == 25
    assert run["pump_run_max_ps"] == pytest.approx(40.0, abs=1e-6)
    assert run["pump_run_mean_ps"] == pytest.approx((24 * 5 + 40) / 25, abs=1e-6)


def test_pump_run_keeps_the_sign_of_the_largest_in_both_orders():
    early_first = np.full(26, 2e-12)
    early_first[2], early_first[10] = -30e-12, 20e-12
    late_first = np.full(26, 2e-12)
    late_first[2], late_first[10] = 20e-12, -30e-12
    for offsets in (early_first, late_first):
        reference, ddiv = pump_edges(offsets)
        assert wake.pump_run(reference, ddiv, 100e-9, 100e-9)["pump_run_max_ps"] == pytest.approx(-30.0, abs=1e-6)
    reference, ddiv = pump_edges(-early_first)
    assert wake.pump_run(reference, ddiv, 100e-9, 100e-9)["pump_run_max_ps"] == pytest.approx(30.0, abs=1e-6)


def test_pump_run_short_run_fails():
    reference, ddiv = pump_edges(np.zeros(20))
    with pytest.raises(wake.WakeError, match="DDIV edges"):
        wake.pump_run(reference, ddiv, 100e-9, 100e-9)


def test_pump_run_lost_edge_fails():
    reference, ddiv = pump_edges(np.zeros(26))
    with pytest.raises(wake.WakeError, match="DDIV edges"):
        wake.pump_run(reference, np.delete(ddiv, 5), 100e-9, 100e-9)


# ------------------------------------------------------------------
# Failing input
# ------------------------------------------------------------------

def test_no_standby_fails():
    data, _, _, _, code = known_run()
    code[code == wake.S_STANDBY] = wake.S_LOCKED
    with pytest.raises(wake.WakeError, match="standby"):
        wake.sequence(data["time"], code, data["v(cp_en)"], VDD)


def test_wake_before_standby_fails():
    data, _, _, _, code = known_run()
    code[data["time"] > 20e-9] = wake.S_LOCKED
    code[data["time"] > 30e-9] = wake.S_WAKE
    code[data["time"] > 60e-9] = wake.S_STANDBY
    with pytest.raises(wake.WakeError, match="never woke"):
        wake.sequence(data["time"], code, data["v(cp_en)"], VDD)


def test_no_pump_start_fails():
    data, _, _, _, code = known_run()
    data["v(cp_en)"] = VDD * ((data["time"] > 22e-9) & (data["time"] < STANDBY))
    with pytest.raises(wake.WakeError, match="CP_EN"):
        wake.sequence(data["time"], code, data["v(cp_en)"], VDD)


def test_missing_vc1_fails():
    data, reference, ddiv, release, code = known_run()
    del data["v(vc1)"]
    with pytest.raises(wake.WakeError, match="vc1"):
        figures_of(data, reference, ddiv, release, code)


def test_no_ddiv_after_pump_fails():
    data, reference, ddiv, release, code = known_run()
    with pytest.raises(wake.WakeError, match="no edge"):
        figures_of(data, reference, ddiv[ddiv < PUMP], release, code)


def test_state_bits_decode():
    code = np.array([0, 6, 7, 8, 9])
    time = np.arange(code.size, dtype=float)
    assert list(wake.state_codes(time, bits_of(code), VDD)) == [0, 6, 7, 8, 9]
    with pytest.raises(wake.WakeError):
        wake.state_codes(time, bits_of(code)[:3], VDD)


# ------------------------------------------------------------------
# State file
# ------------------------------------------------------------------

STATE = {"vctrl_before_v": 0.3640, "vc1_before_v": 0.3641, "vctrl_error_mv": 0.123, "vc1_error_mv": -0.045,
         "first_offset_ps": 37.5, "pump_start_offset_ps": -12.0, "vco_period_ps": 217.4}


def test_state_round_trip(tmp_path):
    path = tmp_path / "wake_tt_0v70_25c.txt"
    path.write_text(wake.format_state("tt_0v70_25c", STATE))
    assert path.read_text().startswith("# wake_tt_0v70_25c.txt")
    assert wake.read_state(path, "tt_0v70_25c") == STATE
    assert wake.state_matches(STATE, dict(STATE)) == (1, None)


def test_state_differs():
    moved = dict(STATE, vc1_error_mv=STATE["vc1_error_mv"] + 0.1)
    assert wake.state_matches(STATE, moved) == (0, "vc1_error_mv")
    moved = dict(STATE, pump_start_offset_ps=-14.0)
    assert wake.state_matches(moved, STATE) == (0, "pump_start_offset_ps")
    moved = dict(STATE, vctrl_before_v=0.3642)
    assert wake.state_matches(moved, STATE) == (0, "vctrl_before_v")


@pytest.mark.parametrize("change", ["missing", "garbled", "corner", "number", "file"])
def test_bad_state_file_fails(tmp_path, change):
    path = tmp_path / "wake.txt"
    text = wake.format_state("tt_0v70_25c", STATE)
    if change == "missing":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("vco_period_ps"))
    elif change == "garbled":
        text += "vc1_error_mv -0.045\n"
    elif change == "corner":
        text = text.replace("corner               = tt_0v70_25c", "corner               = ss_0v665_125c")
    elif change == "number":
        text = text.replace("= 217.4", "= 217.4ps")
    if change != "file":
        path.write_text(text)
    with pytest.raises(wake.WakeError):
        wake.read_state(path, "tt_0v70_25c")


def test_state_needs_every_figure():
    with pytest.raises(wake.WakeError, match="vco_period_ps"):
        wake.format_state("tt_0v70_25c", {key: value for key, value in STATE.items() if key != "vco_period_ps"})


# ------------------------------------------------------------------
# Oscillator and start
# ------------------------------------------------------------------

def test_oscillator_fit_keeps_the_lock_pair():
    levels = np.array([0.2, 0.275, 0.355, 0.375, 0.425, 0.5])
    frequencies = 4.0e9 + 3.5e9 * (levels - 0.2) - 2e9 * (levels - 0.2) ** 2
    fit = wake.oscillator_fit(levels, frequencies, (0.365, 4.6e9), 3.2e9)
    assert np.polyval(fit, 0.365) == pytest.approx(4.6e9, rel=1e-12)
    assert np.polyval(np.polyder(fit), 0.365) == pytest.approx(3.2e9, rel=1e-9)
    assert fit[0] == pytest.approx(-2e9, rel=1e-6)
    assert wake.lock_vctrl(fit, 4.6e9, 0.2, 0.5) == pytest.approx(0.365, abs=1e-9)
    with pytest.raises(wake.WakeError):
        wake.lock_vctrl(fit, 9e9, 0.2, 0.5)
    with pytest.raises(wake.WakeError):
        wake.oscillator_fit(levels[:2], frequencies[:2], (0.365, 4.6e9), 3.2e9)


def test_start_phase():
    first, start = wake.start_phase(4.6e9, 14e-9, 30e-9 + 25e-12)
    cycles = 4.6e9 * (16e-9 + 25e-12)
    assert first == int(np.ceil(cycles))
    assert start == pytest.approx(first - cycles)
    assert 0 <= start < 1
    with pytest.raises(wake.WakeError):
        wake.start_phase(4.6e9, 30e-9, 14e-9)


# ------------------------------------------------------------------
# Loop start
# ------------------------------------------------------------------

LOOP_PUMP = (12.6e-6, PERIOD)
LOOP_FILTER = (1e4, 24e-12, 1.2e-12)
LOOP_GAIN = 3.2 / 4.6
LATE = [244e-12, 157e-12, 70e-12]
DRIVE = (12e-9, 0.683e-3, 12, 0.0)


def test_held_offset_moves_edges_earlier():
    # A tiny pump leaves VCTRL at its 1 mV offset, so the second edge
    # comes Kv / f * 1 mV * Tref earlier
    errors = wake.edge_errors([0.0], (1e-3, 1e-3), (1e-15, PERIOD), LOOP_FILTER, LOOP_GAIN, 2)
    assert errors[0] == 0.0
    assert errors[1] == pytest.approx(-LOOP_GAIN * 1e-3 * PERIOD, rel=1e-3)


def test_late_edges_pump_up():
    errors = wake.edge_errors([10e-12], (0.0, 0.0), LOOP_PUMP, LOOP_FILTER, LOOP_GAIN, 3)
    assert errors[0] == 10e-12
    assert errors[1] < errors[0]


def test_start_levels_settle_a_late_start():
    offset, step = wake.start_levels(LATE, LOOP_PUMP, LOOP_FILTER, LOOP_GAIN, DRIVE)
    assert offset < 0
    vctrl = step * DRIVE[1]
    vc1 = offset + (vctrl - offset) * (1 - np.exp(-DRIVE[0] / (LOOP_FILTER[0] * LOOP_FILTER[1])))
    settled = wake.edge_errors(LATE, (vc1, vctrl), LOOP_PUMP, LOOP_FILTER, LOOP_GAIN, 48)
    plain = wake.edge_errors(LATE, (0.0, 0.0), LOOP_PUMP, LOOP_FILTER, LOOP_GAIN, 48)
    assert np.max(np.abs(settled[12:])) < 3e-12
    assert np.max(np.abs(plain[12:])) > 6e-12


def test_start_levels_follow_the_sign_of_the_start():
    late = wake.start_levels(LATE, LOOP_PUMP, LOOP_FILTER, LOOP_GAIN, DRIVE)
    early = wake.start_levels([-error for error in LATE], LOOP_PUMP, LOOP_FILTER, LOOP_GAIN, DRIVE)
    assert early[0] == pytest.approx(-late[0], rel=1e-3, abs=1e-6)
    assert early[1] == -late[1]


@pytest.mark.parametrize("pump, first", [((0.0, PERIOD), LATE), (LOOP_PUMP, [])])
def test_loop_start_needs_its_inputs(pump, first):
    with pytest.raises(wake.WakeError):
        wake.edge_errors(first, (0.0, 0.0), pump, LOOP_FILTER, LOOP_GAIN, 8)
