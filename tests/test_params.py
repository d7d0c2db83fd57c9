# ------------------------------------------------------------------
# test_params.py   parameter file and block fits against known answers
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from atiwake import params


def full_params(vdd=0.7):
    """A complete parameter set of round numbers."""
    levels = params.ring_levels(vdd)
    values = {key: 1e-9 for key in params.SCALARS}
    values.update(corner="tt_0v70_25c", vdd=vdd, bleed_step_a=2e-9, dac_offset_v=0.01, cmp_offset_v=-1e-3,
                  leak_vc1_v_per_s=-50.0)
    values["ring"] = [(band, level, 3e9 + 0.1e9 * band + 2e9 * level) for band in range(16) for level in levels]
    values["dtc"] = [(code, 150e-12 + 1.4e-12 * code) for code in range(256)]
    values["cp_up"], values["cp_dn"] = pump_tables(levels)
    return values


def pump_tables(levels, down_share=0.98):
    """Code c: 12.6 uA times 1.08^c, halved at codes 16 to 31; down a share of up."""
    up = [(code, level, 12.6e-6 * 1.08 ** (code % 16) / (2 if code >= 16 else 1))
          for code in range(32) for level in levels]
    down = [(code, level, current * down_share) for code, level, current in up]
    return up, down


# Parameter file

def test_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(params.format_params(full_params(), "make model-params"))
    text = path.read_text()
    assert text.splitlines()[0] == "# written by: make model-params"
    read = params.read_params(path)
    assert read["corner"] == "tt_0v70_25c"
    assert read["bleed_step_a"] == pytest.approx(2e-9)
    assert read["leak_vc1_v_per_s"] == pytest.approx(-50.0)
    assert len(read["ring"]) == 16 * params.RING_POINTS


def test_missing_key_fails(tmp_path):
    values = full_params()
    del values["bbpd_offset_s"]
    with pytest.raises(params.ParamsError, match="bbpd_offset_s"):
        params.format_params(values, "x")


@pytest.mark.parametrize("line", ["mmd_delay_s 1.2e-10 3", "mmd_delay_s fast", "ring 3 0.3", "widget 1.0",
                                  "mmd_delay_s 1e-10"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "params.txt"
    path.write_text(params.format_params(full_params(), "x") + line + "\n")
    with pytest.raises(params.ParamsError):
        params.read_params(path)


def test_band_with_too_few_points_fails():
    values = full_params()
    values["ring"] = [row for row in values["ring"] if not (row[0] == 7 and row[1] > 0.45)]
    with pytest.raises(params.ParamsError, match="band 7"):
        params.check_params(values)


def test_falling_ring_fails():
    values = full_params()
    values["ring"] = [(band, level, 5e9 - level * 1e9) for band, level, _ in values["ring"]]
    with pytest.raises(params.ParamsError, match="rise"):
        params.check_params(values)


def test_negative_delay_fails():
    values = full_params()
    values["mmd_delay_s"] = -1e-10
    with pytest.raises(params.ParamsError, match="mmd_delay_s"):
        params.check_params(values)


@pytest.mark.parametrize("change", ["drop", "swap", "repeat"])
def test_dtc_table_without_every_code_in_order_fails(change):
    values = full_params()
    rows = list(values["dtc"])
    if change == "drop":
        del rows[37]
    elif change == "swap":
        rows[36], rows[37] = rows[37], rows[36]
    else:
        rows[37] = rows[36]
    values["dtc"] = rows
    with pytest.raises(params.ParamsError, match="dtc"):
        params.check_params(values)


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParamsError):
        params.read_params(tmp_path / "none.txt")


def test_pump_table_needs_the_low_range():
    values = full_params()
    for key in ("cp_up", "cp_dn"):
        values[key] = [row for row in values[key] if row[0] < 16]
    with pytest.raises(params.ParamsError, match="codes other than 0 to 31"):
        params.check_params(values)


def test_pump_code_past_the_low_range_fails():
    values = full_params()
    for key in ("cp_up", "cp_dn"):
        values[key] = values[key] + [(32, level, 5e-6) for level in params.ring_levels(0.7)]
    with pytest.raises(params.ParamsError, match="codes other than 0 to 31"):
        params.check_params(values)


def test_pump_low_code_with_too_few_points_fails():
    values = full_params()
    for key in ("cp_up", "cp_dn"):
        values[key] = [row for row in values[key] if not (row[0] == 21 and row[1] > 0.45)]
    with pytest.raises(params.ParamsError, match="code 21"):
        params.check_params(values)


# Pump code choice

@pytest.mark.parametrize("wanted, code", [
    (30e-6, 11),    # high range alone
    (15e-6, 2),     # both ranges reach, high kept (low would be 27)
    (8e-6, 19),     # below the high range: low code 3
    (3e-6, 16),     # below both: low code 0
    (100e-6, 15),   # above both: high code 15
])
def test_pump_choice_known(wanted, code):
    up, down = pump_tables(params.ring_levels(0.7))
    assert params.pump_choice(up, down, 0.35, wanted)[0] == code


def test_pump_choice_edge_of_the_high_range():
    up, down = pump_tables(params.ring_levels(0.7), down_share=1.0)
    # Half a step below code 0 of the high range, either side
    assert params.pump_choice(up, down, 0.35, 12.6e-6 / 1.08 ** 0.45)[0] == 0
    assert params.pump_choice(up, down, 0.35, 12.6e-6 / 1.08 ** 0.55)[0] == 16 + 8


def test_pump_choice_means_up_and_down_in_either_order():
    levels = params.ring_levels(0.7)
    up, down = pump_tables(levels, down_share=0.9)
    code, means = params.pump_choice(up, down, 0.35, 20e-6)
    swapped_code, swapped = params.pump_choice(down, up, 0.35, 20e-6)
    assert code == swapped_code
    assert means[7] == pytest.approx(12.6e-6 * 1.08 ** 7 * 0.95)
    assert means[23] == pytest.approx(means[7] / 2)
    assert swapped == pytest.approx(means)
    reversed_code, _ = params.pump_choice(up[::-1], down[::-1], 0.35, 20e-6)
    assert reversed_code == code


@pytest.mark.parametrize("garble", ["missing", "negative", "outside", "wanted"])
def test_pump_choice_garbled_fails(garble):
    up, down = pump_tables(params.ring_levels(0.7))
    vctrl, wanted = 0.35, 20e-6
    if garble == "missing":
        up = [row for row in up if row[0] != 20]
    elif garble == "negative":
        down = [(code, level, -current if code == 3 else current) for code, level, current in down]
    elif garble == "outside":
        vctrl = 0.6
    else:
        wanted = float("nan")
    with pytest.raises(params.ParamsError):
        params.pump_choice(up, down, vctrl, wanted)


# Ring fits

def quadratic_ring():
    """Band b: f = 3 GHz + 0.2 GHz b + 4 GHz/V v + 2 GHz/V^2 v^2."""
    return np.array([(band, level, 3e9 + 0.2e9 * band + 4e9 * level + 2e9 * level ** 2)
                     for band in range(16) for level in params.ring_levels(0.7)])


def test_kv_known():
    assert params.kv_at(quadratic_ring(), 5, 0.30) == pytest.approx(4e9 + 4e9 * 0.30, rel=1e-9)


def test_kv_outside_the_points_fails():
    with pytest.raises(params.ParamsError):
        params.kv_at(quadratic_ring(), 5, 0.6)


def test_lock_point_nearest_mid_range():
    ring = quadratic_ring()
    band, vctrl = params.lock_point(ring, 4.6e9)
    frequency = 3e9 + 0.2e9 * band + 4e9 * vctrl + 2e9 * vctrl ** 2
    assert frequency == pytest.approx(4.6e9, rel=1e-9)
    assert abs(vctrl - 0.35) < 0.05
    with pytest.raises(params.ParamsError):
        params.lock_point(ring, 9e9)


# Kv at the lock point

def lock_run(vctrl, kv=4.6e9, curve=2e9, target=4.6e9):
    """Three lock levels on f = target + kv (v - vctrl) + curve (v - vctrl)^2."""
    levels = params.lock_levels(vctrl)
    return levels, target + kv * (levels - vctrl) + curve * (levels - vctrl) ** 2


def test_lock_gain_known():
    levels, frequencies = lock_run(0.347)
    kv, vctrl = params.lock_gain(levels, frequencies, 4.6e9)
    assert kv == pytest.approx(4.6e9, rel=1e-9)
    assert vctrl == pytest.approx(0.347, abs=1e-9)
    # 4.6 MHz above the middle level is 1 mV above it
    kv, vctrl = params.lock_gain(levels, frequencies, 4.6046e9)
    assert vctrl == pytest.approx(0.348, abs=1e-6)
    kv, vctrl = params.lock_gain(levels, frequencies, 4.5954e9)
    assert vctrl == pytest.approx(0.346, abs=1e-6)


@pytest.mark.parametrize("case", ["falling", "far", "two", "order", "nan"])
def test_lock_gain_garbled_fails(case):
    levels, frequencies = lock_run(0.347)
    target = 4.6e9
    if case == "falling":
        frequencies = frequencies[::-1]
    elif case == "far":
        target = 4.7e9
    elif case == "two":
        levels, frequencies = levels[:2], frequencies[:2]
    elif case == "order":
        levels = levels[::-1]
    else:
        frequencies = np.array([frequencies[0], np.nan, frequencies[2]])
    with pytest.raises(params.ParamsError):
        params.lock_gain(levels, frequencies, target)


def test_lock_pair_sets_kv_about_the_lock_point():
    ring = quadratic_ring()
    fitted = params.kv_at(ring, 5, 0.33)
    levels = params.lock_levels(0.33)
    # A lock run whose slope differs from the band's quadratic by a known amount
    frequencies = 3e9 + 1e9 + 4e9 * levels + 2e9 * levels ** 2 + np.array([-1e6, 0, 1e6])
    table = params.with_lock_pair(ring, 5, levels, frequencies)
    expected = (frequencies[2] - frequencies[0]) / 0.02
    assert expected == pytest.approx(fitted + 0.1e9, rel=1e-6)
    for vctrl in (0.312, 0.33, 0.348):
        assert params.kv_at(table, 5, vctrl) == pytest.approx(expected, rel=1e-9)
    # Away from the pair, and in other bands, the quadratic still holds
    assert params.kv_at(table, 5, 0.45) == pytest.approx(4e9 + 4e9 * 0.45, rel=2e-2)
    assert params.kv_at(table, 6, 0.33) == pytest.approx(fitted, rel=1e-9)
    # The model's table gives the same slope between the pair
    curve = params.band_curve(table, 5)
    slope = np.diff(np.interp([0.325, 0.335], *curve)) / 0.01
    assert slope[0] == pytest.approx(expected, rel=1e-9)


def test_lock_pair_replaces_near_points_and_keeps_the_ends():
    ring = quadratic_ring()
    coarse = params.ring_levels(0.7)
    for vctrl in (coarse[2] + 0.005, coarse[0] + 0.012, coarse[-1] - 0.012):
        levels = params.lock_levels(vctrl)
        frequencies = 3e9 + 1e9 + 4e9 * levels + 2e9 * levels ** 2
        table = params.with_lock_pair(ring, 5, levels, frequencies)
        band_levels, _ = params.band_curve(table, 5)
        assert band_levels[0] == pytest.approx(min(coarse[0], levels[0]))
        assert band_levels[-1] == pytest.approx(max(coarse[-1], levels[2]))
        inner = band_levels[1:-1]
        assert not np.any((np.abs(inner - vctrl) < params.LOCK_CLEAR) & ~np.isin(inner, levels))
        assert levels[0] in band_levels and levels[2] in band_levels
        assert len(table) >= len(ring) + 1
    # The table stays sorted by band and level, which the model's reader needs
    assert np.all(np.diff(table[:, 0]) >= 0)
    values = full_params()
    values["ring"] = params.with_lock_pair(values["ring"], 8, params.lock_levels(0.35),
                                           [3.8e9 + 0.69e9, 3.8e9 + 0.7e9, 3.8e9 + 0.71e9])
    params.check_params(values)


def test_two_lock_pairs_each_give_their_own_kv():
    ring = quadratic_ring()
    first = params.lock_levels(0.3)
    table = params.with_lock_pair(ring, 5, first, 4e9 + 4e9 * first)
    second = params.lock_levels(0.45)
    table = params.with_lock_pair(table, 5, second, 4e9 + 6e9 * second)
    assert params.kv_at(table, 5, 0.3) == pytest.approx(4e9, rel=1e-9)
    assert params.kv_at(table, 5, 0.46) == pytest.approx(6e9, rel=1e-9)
    assert params.lock_kv(table, 5, 0.44) == pytest.approx((6e9, 0.45), rel=1e-9)
    # The wake bench wants the one pair of its band
    with pytest.raises(params.ParamsError, match="lock pairs"):
        params.lock_pair(table, 5)


def test_lock_kv_has_no_fit_to_fall_back_on():
    ring = quadratic_ring()
    levels = params.lock_levels(0.3)
    table = params.with_lock_pair(ring, 5, levels, 4e9 + 4e9 * levels)
    assert params.lock_kv(table, 5, 0.319) == pytest.approx((4e9, 0.3), rel=1e-9)
    for band, vctrl in ((5, 0.322), (5, 0.45), (6, 0.3)):
        with pytest.raises(params.ParamsError, match="no lock pair"):
            params.lock_kv(table, band, vctrl)


def test_a_new_pair_must_not_break_an_old_one():
    ring = quadratic_ring()
    levels = params.lock_levels(0.3)
    table = params.with_lock_pair(ring, 5, levels, 4e9 + 4e9 * levels)
    levels = params.lock_levels(0.32)
    with pytest.raises(params.ParamsError):
        params.with_lock_pair(table, 5, levels, 4e9 + 4e9 * levels)


def test_gaps_of_a_pair_side_by_side_fail():
    ring = np.array([(5, level, 4e9 * level) for level in (0.2, 0.3, 0.32, 0.34, 0.5)])
    with pytest.raises(params.ParamsError, match="side by side"):
        params.lock_pairs(ring, 5)


# DTC linearity

def test_dtc_linearity_known_step_at_the_carry():
    codes = np.arange(256)
    delays = 150e-12 + 1.4e-12 * codes
    delays[128:] += 0.7e-12
    found = params.dtc_linearity(codes, delays)
    # The line through a half-LSB step at mid-code leaves a quarter LSB at each side
    assert found["lsb"] == pytest.approx(1.4e-12 + 0.7e-12 * 3 * 128 * 128 / (256 ** 3 - 256), rel=1e-3)
    assert abs(found["inl_max"]) == pytest.approx(0.25, abs=0.01)
    assert found["dnl_max"] == pytest.approx(0.5, abs=0.01)
    assert found["dnl_code"] == 128
    delays[128:] -= 1.4e-12
    found = params.dtc_linearity(codes, delays)
    assert found["dnl_max"] == pytest.approx(-0.5, abs=0.01)
    assert found["dnl_code"] == 128


def test_dtc_linearity_worst_in_either_order():
    codes = np.arange(64)
    delays = 1e-12 * codes
    delays[10] += 0.3e-12
    delays[50] -= 0.4e-12
    found = params.dtc_linearity(codes, delays)
    assert found["inl_code"] == 50 and found["inl_max"] < -0.35
    delays = 1e-12 * codes
    delays[10] -= 0.4e-12
    delays[50] += 0.3e-12
    found = params.dtc_linearity(codes, delays)
    assert found["inl_code"] == 10 and found["inl_max"] < -0.35


@pytest.mark.parametrize("codes, delays", [([0, 1, 3], [1e-12, 2e-12, 3e-12]), ([0, 1, 2], [3e-12, 2e-12, 1e-12]),
                                           ([0, 1], [1e-12, 2e-12]), ([0, 1, 2], [1e-12, np.nan, 3e-12])])
def test_dtc_linearity_garbled_fails(codes, delays):
    with pytest.raises(params.ParamsError):
        params.dtc_linearity(codes, delays)


# Lock point, thresholds and settling

def test_linear_root_known_and_signed():
    skew = np.array([-20e-12, -10e-12, 0, 10e-12, 20e-12])
    assert params.linear_root(skew, 20e-6 * (skew - 3e-12))[0] == pytest.approx(3e-12, rel=1e-9)
    assert params.linear_root(skew, 20e-6 * (skew + 3e-12))[0] == pytest.approx(-3e-12, rel=1e-9)
    with pytest.raises(params.ParamsError):
        params.linear_root(skew, np.zeros(5))


def test_flip_point_and_hysteresis_in_both_orders():
    up = np.arange(-2, 2.5, 0.5)
    down = up[::-1]
    decide_up = (up > 0.6).astype(float)
    decide_down = (down > 0.1).astype(float)
    assert params.flip_point(up, decide_up) == pytest.approx(0.75)
    middle, hysteresis = params.threshold(up, decide_up, down, decide_down)
    assert middle == pytest.approx((0.75 + 0.25) / 2)
    assert hysteresis == pytest.approx(0.5)
    middle, hysteresis = params.threshold(up, (up > 0.1).astype(float), down, (down > 0.6).astype(float))
    assert hysteresis == pytest.approx(-0.5)


@pytest.mark.parametrize("decisions", [[0, 0, 0, 0], [0, 1, 0, 1], [0, 2, 1, 1]])
def test_flip_point_garbled_fails(decisions):
    with pytest.raises(params.ParamsError):
        params.flip_point([0, 1, 2, 3], decisions)


def test_settle_time_known():
    time = np.linspace(0, 1e-6, 10001)
    value = 0.22 + 0.13 * np.exp(-time / 50e-9)
    expected = 50e-9 * math.log(0.13 / 2e-3)
    assert params.settle_time(time, value, 0.22, 2e-3, 0.0) == pytest.approx(expected, abs=0.2e-9)
    with pytest.raises(params.ParamsError):
        params.settle_time(time, 0.22 + 0.13 * np.exp(-time / 500e-9), 0.22, 2e-3, 0.0)


# Standby drift

def standby_run(rate, wander=20e-9, span=0.1):
    time = np.concatenate([[0.0], np.geomspace(1e-9, span, 120)])
    sign = np.where(np.arange(time.size) % 2, 1.0, -1.0)
    sign[0] = sign[-1] = 0.0
    return time, 0.3497 + rate * time + wander * sign


@pytest.mark.parametrize("rate", [2e-5, -2e-5])
def test_standby_drift_signed_with_its_resolution(rate):
    found, resolution = params.standby_drift(*standby_run(rate), 0.1)
    assert found == pytest.approx(rate, rel=1e-9)
    assert resolution == pytest.approx(40e-9 / 0.1, rel=1e-6)


def test_standby_drift_within_its_wander_is_not_resolved():
    found, resolution = params.standby_drift(*standby_run(3e-7), 0.1)
    assert found == pytest.approx(3e-7, rel=1e-6)
    assert abs(found) < resolution


def test_standby_drift_of_a_flat_run_resolves_the_written_digit():
    time = np.linspace(0.0, 0.1, 101)
    found, resolution = params.standby_drift(time, np.full(time.size, 0.3497), 0.1)
    assert found == 0.0
    assert resolution == pytest.approx(1e-9 / 0.1)


@pytest.mark.parametrize("change", ["nan", "short", "late", "reversed", "few", "zero"])
def test_standby_drift_of_a_bad_run_fails(change):
    time, value = standby_run(1e-5)
    span = 0.1
    if change == "nan":
        value[40] = np.nan
    elif change == "short":
        span = 0.2
    elif change == "late":
        time = time + 1e-9
    elif change == "reversed":
        time[[30, 31]] = time[[31, 30]]
    elif change == "few":
        time, value = time[[0, -1]], value[[0, -1]]
    else:
        value = np.zeros(time.size)
    with pytest.raises(params.ParamsError):
        params.standby_drift(time, value, span)


# VC1 hold

def hold_points(ohm, standby, levels=(0.349, 0.351)):
    return list(levels), [(level - standby) / ohm for level in levels]


def test_hold_fit_known():
    levels, currents = hold_points(25e3, 0.3498)
    ohm, standby, leak = params.hold_fit(levels, currents, 0.35)
    assert ohm == pytest.approx(25e3, rel=1e-6)
    assert standby == pytest.approx(0.3498, abs=1e-9)
    assert leak == pytest.approx(8e-9, rel=1e-6)


def test_hold_fit_twice_the_resistance_halves_the_leak():
    levels, currents = hold_points(50e3, 0.3498)
    ohm, standby, leak = params.hold_fit(levels, currents, 0.35)
    assert ohm == pytest.approx(50e3, rel=1e-6)
    assert leak == pytest.approx(4e-9, rel=1e-6)


def test_hold_fit_in_either_order_and_with_the_level_above():
    levels, currents = hold_points(25e3, 0.3503)
    forward = params.hold_fit(levels, currents, 0.35)
    backward = params.hold_fit(levels[::-1], currents[::-1], 0.35)
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward[2] == pytest.approx(-12e-9, rel=1e-6)


def test_hold_fit_current_of_the_wrong_sign_fails():
    levels, currents = hold_points(25e3, 0.3498)
    with pytest.raises(params.ParamsError, match="does not rise"):
        params.hold_fit(levels, [-current for current in currents], 0.35)


@pytest.mark.parametrize("levels, currents", [([0.349], [1e-9]), ([0.35, 0.35], [1e-9, 2e-9]),
                                              ([0.349, float("nan")], [1e-9, 2e-9]), ([0.349, 0.351], [1e-9])])
def test_hold_fit_garbled_fails(levels, currents):
    with pytest.raises(params.ParamsError):
        params.hold_fit(levels, currents, 0.35)


def test_hold_resistance_must_be_positive():
    values = full_params()
    values["dac_hold_ohm"] = 0.0
    with pytest.raises(params.ParamsError, match="dac_hold_ohm"):
        params.check_params(values)


def test_charge_of_a_pulse():
    time = np.linspace(0, 8e-9, 8001)
    current = np.where((time > 1e-9) & (time < 1.05e-9), 20e-6, 0.0) + 1e-9
    found = params.charges(time, current, [1e-9, 5e-9], 0.5e-9, 2e-9)
    assert found[0] == pytest.approx(20e-6 * 50e-12 + 1e-9 * 2.5e-9, rel=2e-2)
    assert found[1] == pytest.approx(1e-9 * 2.5e-9, rel=1e-6)
    with pytest.raises(params.ParamsError):
        params.charges(time, current, [7e-9], 0.5e-9, 2e-9)


def test_overlap_known():
    time = np.linspace(0, 1e-9, 10001)
    up = np.where((time > 0.2e-9) & (time < 0.5e-9), 0.7, 0.0)
    down = np.where((time > 0.3e-9) & (time < 0.6e-9), 0.7, 0.0)
    assert params.overlap(time, up, down, 0.35, 0, 1e-9) == pytest.approx(0.2e-9, rel=1e-2)


def test_period_jitter_known():
    # c = 2 pi^2 5 MHz (1 ps)^2 = 9.87e-17 s, period jitter sqrt(c / 4.6 GHz)
    assert params.period_jitter(1e-12, 5e6, 4.6e9) == pytest.approx(0.1465e-12, rel=1e-3)


# Netlist values

def test_values_of_the_netlist():
    assert params.spice_number("24p") == pytest.approx(24e-12)
    assert params.spice_number("1Meg") == pytest.approx(1e6)
    assert params.value_of("{10k*rfactor}", {"rfactor": 1.15}) == pytest.approx(11.5e3)
    with pytest.raises(params.ParamsError):
        params.value_of("{10k*wfactor}", {"rfactor": 1.0})


LPF = """.subckt lpf VCTRL VC1 VSS
R1 VCTRL VC1 {10k*rfactor}
C1 VC1   VSS {24p*cfactor}
C2 VCTRL VSS {1.2p*cfactor}
.ends lpf
"""


def test_filter_values_known():
    found = params.filter_values(LPF, {"rfactor": 0.85, "cfactor": 1.15})
    assert found == pytest.approx({"lpf_r_ohm": 8.5e3, "lpf_c1_f": 27.6e-12, "lpf_c2_f": 1.38e-12})
    with pytest.raises(params.ParamsError):
        params.filter_values(LPF.replace("C2 VCTRL", "C2 VC1"), {"rfactor": 1.0, "cfactor": 1.0})


DAC = """.subckt dac VDD VSS V0 V1 V2 V3 V4 V5 V6 V7 V8 V9 HOLD PRESET STRONG ZERO EN CLK VCTRL VC1 HIGHER
Ndin DX1 OUT   DTAIL VSS nmos_slvt nfin=16 l=84n delvtrand={mismatch*agauss(0, avt, 1)}
Ndfb DXD VCTRL DTAIL VSS nmos_slvt nfin=16 l=84n delvtrand={mismatch*agauss(0, avt, 1)}
Ndml DXD DXD   VDD   VDD pmos_slvt nfin=8 l=168n delvtrand={mismatch*agauss(0, avt, 1)}
Ndmr DX1 DXD   VDD   VDD pmos_slvt nfin=8 l=168n delvtrand={mismatch*agauss(0, avt, 1)}
Npip PA  CINP  PTAIL VSS nmos_slvt nfin=4 l=21n delvtrand={mismatch*agauss(0, avt, 1)}
Npin PB  OUT   PTAIL VSS nmos_slvt nfin=4 l=21n delvtrand={mismatch*agauss(0, avt, 1)}
Nten TAILEN EN VSS VSS nmos_lvt nfin=8
.ends dac
"""


def test_pair_sigmas_known():
    sigmas = params.pair_sigmas(DAC, has_drive=True)
    # comparator: sqrt(2) 25 mV / sqrt(4); drive: pair and mirror, each 3.125 mV a device
    assert sigmas["comparator"] == pytest.approx(math.sqrt(2) * 12.5e-3)
    assert sigmas["drive"] == pytest.approx(math.sqrt(4) * 3.125e-3)
    layout = params.dac_ports(DAC)
    assert layout["width"] == 10 and layout["strong"] and layout["zero"]


def test_pair_sigmas_with_feedback_select():
    sigmas = params.pair_sigmas(DAC.replace("Ndfb DXD VCTRL", "Ndfb DXD FB   "), has_drive=True)
    assert sigmas["comparator"] == pytest.approx(math.sqrt(2) * 12.5e-3)
    assert sigmas["drive"] == pytest.approx(math.sqrt(4) * 3.125e-3)


def test_pair_sigmas_two_comparator_pairs_fail():
    with pytest.raises(params.ParamsError):
        params.pair_sigmas(DAC.replace("Ndfb DXD VCTRL", "Ndfb DXD CINP "), has_drive=True)


def test_dac_without_enough_bits_fails():
    with pytest.raises(params.ParamsError):
        params.dac_ports(".subckt dac VDD VSS V0 V1 HOLD PRESET EN CLK VCTRL VC1 HIGHER\n.ends dac\n")


def linear_band(band, at_target, target=4.6e9, kv=2e9):
    return [(band, level, target + kv * (level - at_target)) for level in params.ring_levels(0.7)]


def test_lock_point_takes_the_band_nearer_mid_range_in_either_order():
    lower_band_far = np.array(linear_band(3, 0.26) + linear_band(4, 0.37))
    lower_band_far_above = np.array(linear_band(3, 0.42) + linear_band(4, 0.33))
    assert params.lock_point(lower_band_far, 4.6e9) == (4, pytest.approx(0.37))
    assert params.lock_point(lower_band_far_above, 4.6e9) == (4, pytest.approx(0.33))
    upper_band_far = np.array(linear_band(3, 0.34) + linear_band(4, 0.45))
    assert params.lock_point(upper_band_far, 4.6e9) == (3, pytest.approx(0.34))


# Pump decks

def pump_line(text):
    return next(line.split() for line in text.splitlines() if line.startswith("Xcp "))


def test_lock_deck_ties_the_low_range_from_bit_4():
    setup = {"header": "header.spice", "netlist": "cells.spice"}
    edges, skews = params.lock_schedule([0.0], [])
    # Code 19 is low-range code 3: C0 and C1 high, C2 and C3 low, LOW high
    words = pump_line(params.lock_deck(setup, 19, 0.35, edges, skews))
    assert words[8:13] == ["tie_high", "tie_high", "tie_low", "tie_low", "tie_high"]
    words = pump_line(params.lock_deck(setup, 3, 0.35, edges, skews))
    assert words[8:13] == ["tie_high", "tie_high", "tie_low", "tie_low", "tie_low"]
    with pytest.raises(params.ParamsError):
        params.lock_deck(setup, 32, 0.35, edges, skews)


def test_lock_candidates_take_the_nearest_band_each_side_of_mid_range():
    # Mid-range is 0.35 V. Band 1 locks 13 mV above it, band 2 20 mV below, band 3 further below.
    ring = np.array(linear_band(1, 0.363) + linear_band(2, 0.33) + linear_band(3, 0.25))
    assert params.lock_candidates(ring, 4.6e9) == [(1, pytest.approx(0.363)), (2, pytest.approx(0.33))]
    ring = np.array(linear_band(1, 0.37) + linear_band(2, 0.343) + linear_band(3, 0.25))
    assert params.lock_candidates(ring, 4.6e9) == [(2, pytest.approx(0.343)), (1, pytest.approx(0.37))]
    # Every band on one side: one candidate
    ring = np.array(linear_band(1, 0.36) + linear_band(2, 0.45))
    assert params.lock_candidates(ring, 4.6e9) == [(1, pytest.approx(0.36))]
    assert params.lock_candidates(ring, 9e9) == []


def test_kv_at_follows_the_band_that_holds_the_pair():
    ring = np.array(linear_band(1, 0.363, kv=4.0e9) + linear_band(2, 0.33, kv=4.6e9))
    for band, vctrl, kv in ((1, 0.363, 4.05e9), (2, 0.33, 4.62e9)):
        levels = params.lock_levels(vctrl)
        ring = params.with_lock_pair(ring, band, levels, 4.6e9 + kv * (levels - vctrl))
    assert params.kv_at(ring, 1, 0.365) == pytest.approx(4.05e9)
    assert params.kv_at(ring, 2, 0.331) == pytest.approx(4.62e9)
