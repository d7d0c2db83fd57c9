# ------------------------------------------------------------------
# test_lock.py   tests of the lock measurement
# ------------------------------------------------------------------

import numpy as np
import pytest

from atiwake.lock import (LockError, bleed_trim, cycle_count, lock_figures, probe_fit, reference_offsets, residues,
                          settle_time)

T_REF = 4e-9
RATIO = 18.4
T_VCO = T_REF / RATIO


def divider_edges(cycles, ratio=RATIO):
    """VCO edges and the DIV edges of an ideal first-order divider."""
    vco = np.arange(1, int(cycles * ratio) + 40) * T_VCO
    counts, accumulator = [0], 0.0
    for _ in range(cycles):
        accumulator += ratio - int(ratio)
        carry = int(accumulator >= 1 - 1e-9)
        accumulator -= carry
        counts.append(counts[-1] + int(ratio) + carry)
    return vco, vco[np.array(counts)]


def reference_edges(cycles):
    return (np.arange(cycles) + 1) * T_REF


# Offsets

def test_offset_known_answer_and_sign():
    reference = reference_edges(10)
    assert np.allclose(reference_offsets(reference, reference + 5e-12), 5e-12, rtol=1e-6, atol=0)
    assert np.allclose(reference_offsets(reference, reference - 5e-12), -5e-12, rtol=1e-6, atol=0)


def test_offset_takes_nearest_edge_not_next():
    reference = reference_edges(10)
    late = np.concatenate([[reference[0] - 1e-9], reference + 3e-9])
    assert np.allclose(reference_offsets(reference, late), -1e-9, rtol=1e-6, atol=0)


def test_offset_missing_partner_fails():
    reference = reference_edges(10)
    with pytest.raises(LockError):
        reference_offsets(reference, reference[:3] + 1e-12)


@pytest.mark.parametrize("divided", [[], [np.nan, 1e-9], [2e-9, 1e-9]])
def test_offset_garbled_input_fails(divided):
    with pytest.raises(LockError):
        reference_offsets(reference_edges(10), divided)


# Settle time

def test_settle_picks_last_excursion_in_either_order():
    times = np.arange(6) * T_REF
    early = [40e-12, -12e-12, 3e-12, 2e-12, -1e-12, 0.0]
    late = [3e-12, 2e-12, 40e-12, -12e-12, -1e-12, 0.0]
    assert settle_time(times, early, 10e-12) == pytest.approx(2 * T_REF)
    assert settle_time(times, late, 10e-12) == pytest.approx(4 * T_REF)


def test_settle_never_and_at_once():
    times = np.arange(4) * T_REF
    assert settle_time(times, [0, 0, 0, 20e-12], 10e-12) is None
    assert settle_time(times, [1e-12, -1e-12, 0, 0], 10e-12) == pytest.approx(0.0)


# Cycle count

def test_cycle_count_known_answer():
    vco = np.arange(1, 101) * T_VCO
    assert cycle_count(vco, vco[9], vco[27]) == 18
    assert cycle_count(vco, vco[9] - 1e-13, vco[27] + 1e-13) == 19
    with pytest.raises(LockError):
        cycle_count(vco, vco[27], vco[9])


# Figures

def test_figures_locked_loop():
    cycles = 40
    vco, div = divider_edges(cycles)
    reference = div[1:] + 0.3e-12
    divided = div[1:] + np.where(np.arange(cycles) % 2, 2e-12, -2e-12)
    figures = lock_figures(reference, divided, div, vco, RATIO)
    assert figures["locked"] == 1
    assert figures["mean_offset"] == pytest.approx(-0.3e-12, abs=1e-15)
    assert figures["offset_pp"] == pytest.approx(4e-12, rel=1e-6)
    assert figures["count"] == pytest.approx(figures["expected_count"], abs=1)


def test_figures_offset_out_of_window_and_sign():
    cycles = 40
    vco, div = divider_edges(cycles)
    late = lock_figures(div[1:], div[1:] + 12e-12, div, vco, RATIO)
    early = lock_figures(div[1:], div[1:] - 12e-12, div, vco, RATIO)
    assert late["locked"] == 0 and early["locked"] == 0
    assert late["mean_offset"] == pytest.approx(12e-12, rel=1e-6)
    assert early["mean_offset"] == pytest.approx(-12e-12, rel=1e-6)


def test_figures_wrong_ratio_is_not_locked():
    cycles = 40
    vco, div = divider_edges(cycles, ratio=18.0)
    figures = lock_figures(div[1:], div[1:], div, vco, RATIO)
    assert figures["locked"] == 0
    assert figures["expected_count"] - figures["count"] > 10


def test_figures_drop_reference_crossing_before_start():
    cycles = 40
    vco, div = divider_edges(cycles)
    reference, divided = div[1:] + 3e-12, div[1:]
    spurious = np.concatenate([[4e-12], reference])
    clean = lock_figures(reference, divided, div, vco, RATIO)
    assert lock_figures(spurious, divided, div, vco, RATIO, after=1e-9) == clean
    assert lock_figures(reference, divided, div, vco, RATIO, after=1e-9) == clean
    assert clean["first_offset"] == pytest.approx(-3e-12, rel=1e-6)
    assert reference_offsets(spurious, divided, after=1e-9).size == cycles
    with pytest.raises(LockError):
        lock_figures(spurious, divided, div, vco, RATIO)


def test_figures_too_few_cycles_fails():
    vco, div = divider_edges(20)
    with pytest.raises(LockError):
        lock_figures(div[1:], div[1:], div, vco, RATIO)


# Open-loop probe

def probe_edges(count, dtc_ratio, period=T_REF, ratio=RATIO, delay=50e-12):
    """DIV edges of a divider running N or N + 1 and DDIV edges from a DTC of given gain ratio."""
    vco = period / ratio
    fractions = np.array([(index * 2 % 5) / 5 for index in range(count)])
    ideal = 1e-9 + np.arange(count) * period
    div = ideal - fractions * vco
    return div, div + delay + dtc_ratio * fractions * vco


def test_probe_known_answer():
    div, divided = probe_edges(8, 1.0)
    found = probe_fit(div, divided, RATIO, 2, 5)
    assert found["period"] == pytest.approx(T_REF, rel=1e-9)
    assert found["dtc_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert found["first"] == pytest.approx(1e-9 + 50e-12, abs=1e-15)


def test_probe_catches_double_and_half_gain():
    assert probe_fit(*probe_edges(8, 2.0), RATIO, 2, 5)["dtc_ratio"] == pytest.approx(2.0, abs=1e-6)
    assert probe_fit(*probe_edges(8, 0.5), RATIO, 2, 5)["dtc_ratio"] == pytest.approx(0.5, abs=1e-6)


def test_probe_frequency_error_sign():
    div, divided = probe_edges(8, 1.0, period=T_REF * 1.001)
    assert probe_fit(div, divided, RATIO, 2, 5)["period"] > T_REF


def test_probe_swapped_edges_fail():
    div, divided = probe_edges(8, 1.0)
    with pytest.raises(LockError):
        probe_fit(divided, div, RATIO, 2, 5)


def test_probe_skip_keeps_residue_places():
    div, divided = probe_edges(10, 0.5, period=T_REF * 1.001)
    div[:3] += [60e-12, 40e-12, 20e-12]
    divided[:3] += [60e-12, 40e-12, 80e-12]
    found = probe_fit(div, divided, RATIO, 2, 5, skip=3)
    assert found["period"] == pytest.approx(T_REF * 1.001, rel=1e-9)
    assert found["dtc_ratio"] == pytest.approx(0.5, abs=1e-6)
    assert found["first"] == pytest.approx(1e-9 + 50e-12, abs=1e-15)
    whole = probe_fit(div, divided, RATIO, 2, 5)
    assert whole["period"] != pytest.approx(T_REF * 1.001, rel=1e-4)
    assert whole["dtc_ratio"] != pytest.approx(0.5, abs=1e-2)


def test_probe_skip_leaving_too_few_fails():
    div, divided = probe_edges(8, 1.0)
    with pytest.raises(LockError):
        probe_fit(div, divided, RATIO, 2, 5, skip=4)
    with pytest.raises(LockError):
        probe_fit(div, divided, RATIO, 2, 5, skip=-1)


def test_probe_too_few_edges_fail():
    div, divided = probe_edges(3, 1.0)
    with pytest.raises(LockError):
        probe_fit(div, divided, RATIO, 2, 5)


def test_residues_of_bad_fraction_fail():
    with pytest.raises(LockError):
        residues(4, 5, 5)


# ------------------------------------------------------------------
# Bleed trim
# ------------------------------------------------------------------

def pump_case(step=2e-9, lock=-8e-12, slope=18e-6):
    codes = [32, 64, 96]
    currents = [step * (code - 64) + 30e-9 for code in codes]
    offsets = np.array([-10e-12, 0.0, 10e-12])
    return codes, currents, offsets, slope * (offsets - lock)


def test_bleed_trim_moves_lock_point_to_zero():
    found = bleed_trim(*pump_case(), T_REF, 64)
    assert found["trim"] == 46
    assert found["lock"] == pytest.approx(-8e-12)
    assert found["step"] == pytest.approx(2e-9)


def test_bleed_trim_follows_step_and_sign():
    assert bleed_trim(*pump_case(step=4e-9), T_REF, 64)["trim"] == 55
    assert bleed_trim(*pump_case(lock=8e-12), T_REF, 64)["trim"] == 82


def test_bleed_trim_to_a_threshold():
    assert bleed_trim(*pump_case(), T_REF, 64, target=-2e-12)["trim"] == 50


def test_bleed_trim_clips_at_the_ends():
    assert bleed_trim(*pump_case(lock=-100e-12), T_REF, 64)["trim"] == 0
    assert bleed_trim(*pump_case(lock=100e-12), T_REF, 64)["trim"] == 127


def test_bleed_trim_of_swapped_or_bad_input_fails():
    codes, currents, offsets, charges = pump_case()
    with pytest.raises(LockError):
        bleed_trim(codes, currents[::-1], offsets, charges, T_REF, 64)
    with pytest.raises(LockError):
        bleed_trim(codes, currents, offsets, charges[::-1], T_REF, 64)
    with pytest.raises(LockError):
        bleed_trim(codes, currents, offsets, [0.0, np.nan, 1e-16], T_REF, 64)
    with pytest.raises(LockError):
        bleed_trim(codes[:1], currents[:1], offsets, charges, T_REF, 64)
    with pytest.raises(LockError):
        bleed_trim(codes, currents, offsets, charges, 0.0, 64)
