# ------------------------------------------------------------------
# test_ring.py   ring figures against cases of known answer
# ------------------------------------------------------------------

import numpy as np
import pytest

from atiwake import ring

VCTRL = (0.20, 0.35, 0.50)


def harmonic_table(bands=16, top=6.0e9, unit=0.08, fine=0.18, points=5):
    """Bands of f = top / (1 + n unit), n = 15 - code, tuned +-fine/2 about mid."""
    table = {}
    for code in range(bands):
        mid = top / (1 + (bands - 1 - code) * unit)
        table[code] = tuple(mid * (1 + fine * offset) for offset in np.linspace(-0.5, 0.5, points))
    return table


# Overlap and step

def test_overlap_known_value():
    table = {0: (1.0, 1.5, 2.0), 1: (1.6, 2.0, 2.4)}
    # overlap 2.0 - 1.6 = 0.4 over a step of 0.5
    assert ring.band_overlap_pct(table) == pytest.approx(80.0)


def test_overlap_gap_is_negative():
    table = {0: (1.0, 1.2, 1.4), 1: (1.5, 1.7, 1.9)}
    assert ring.band_overlap_pct(table) == pytest.approx(-20.0)


def test_overlap_takes_the_least_pair_in_either_order():
    narrow_top = {0: (1.0, 1.5, 2.0), 1: (1.6, 2.0, 2.4), 2: (2.35, 2.5, 2.65)}
    narrow_bottom = {0: (1.0, 1.5, 1.6), 1: (1.55, 2.0, 2.4), 2: (2.2, 2.5, 2.8)}
    assert ring.band_overlap_pct(narrow_top) == pytest.approx(100 * (2.4 - 2.35) / 0.5)
    assert ring.band_overlap_pct(narrow_bottom) == pytest.approx(100 * (1.6 - 1.55) / 0.5)


def test_harmonic_bank_overlap_is_worst_at_the_top():
    table = harmonic_table()
    overlaps = ring.band_overlaps_pct(table)
    assert np.argmin(overlaps) == len(overlaps) - 1
    assert 30 < ring.band_overlap_pct(table) < 200


def test_swapped_band_order_fails():
    table = harmonic_table()
    table[3], table[4] = table[4], table[3]
    with pytest.raises(ring.RingError):
        ring.band_overlap_pct(table)


def test_falling_tuning_fails():
    table = {0: (2.0, 1.5, 1.0), 1: (2.4, 2.0, 1.6)}
    with pytest.raises(ring.RingError):
        ring.band_overlap_pct(table)


@pytest.mark.parametrize("table", [
    {},
    {0: (1.0, 1.5, 2.0), 2: (1.6, 2.0, 2.4)},
    {0: (1.0, 1.5), 1: (1.6, 2.0, 2.4)},
    {0: (1.0, float("nan"), 2.0), 1: (1.6, 2.0, 2.4)},
    {0: ("fast", 1.5, 2.0), 1: (1.6, 2.0, 2.4)},
])
def test_garbled_table_fails(table):
    with pytest.raises((ring.RingError, ValueError)):
        ring.band_overlap_pct(table)


def test_five_point_table_uses_its_ends_and_middle():
    table = {0: (1.0, 1.2, 1.5, 1.8, 2.0), 1: (1.6, 1.8, 2.0, 2.2, 2.4)}
    assert ring.band_overlap_pct(table) == pytest.approx(80.0)


@pytest.mark.parametrize("table", [
    {0: (1.0, 1.5, 1.8, 2.0), 1: (1.6, 1.8, 2.2, 2.4)},
    {0: (1.0, 1.5, 2.0), 1: (1.6, 1.8, 2.0, 2.2, 2.4)},
])
def test_even_or_mixed_point_counts_fail(table):
    with pytest.raises(ring.RingError):
        ring.band_overlap_pct(table)


# Bank span and fine range

def test_bank_span_known_value():
    table = {0: (1.0, 1.5, 2.0), 1: (2.0, 2.5, 3.0), 2: (3.5, 4.5, 5.5)}
    assert ring.bank_span(table) == pytest.approx(3.0)


def test_bank_span_of_harmonic_bank():
    assert ring.bank_span(harmonic_table(unit=0.08)) == pytest.approx(1 + 15 * 0.08)


def test_fine_range_uses_the_larger_neighbouring_step():
    # steps 1.0 and 2.0 around band 1, fine range 3.0
    table = {0: (0.5, 1.0, 1.5), 1: (0.5, 2.0, 3.5), 2: (3.0, 4.0, 5.0)}
    fine = ring.fine_range_steps(table)
    assert fine[1] == pytest.approx(1.5)
    assert fine[0] == pytest.approx(1.0)
    assert fine[2] == pytest.approx(1.0)
    # the same steps in the other order
    table = {0: (2.5, 3.0, 3.5), 1: (3.5, 5.0, 6.5), 2: (5.5, 6.0, 6.5)}
    assert ring.fine_range_steps(table)[1] == pytest.approx(1.5)


# Bands in use

def mid_table(mids):
    return {code: (mid * 0.9, mid, mid * 1.1) for code, mid in enumerate(mids)}


def test_bands_in_use_follow_the_search():
    table = mid_table([3.5e9, 3.9e9, 4.2e9, 4.6e9, 5.0e9, 5.4e9])
    # first band at or above 4.0 GHz is 2, so 1 can be kept too; 4 is the first at or above 4.8 GHz
    assert ring.bands_in_use(table, 4.0e9, 4.8e9) == [1, 2, 3, 4]


def test_bands_in_use_at_the_ends_of_the_bank():
    assert ring.bands_in_use(mid_table([4.1e9, 4.3e9, 4.5e9]), 4.0e9, 4.8e9) == [0, 1, 2]
    assert ring.bands_in_use(mid_table([3.0e9, 3.3e9, 3.6e9]), 4.0e9, 4.8e9) == [1, 2]


def test_bands_in_use_need_an_ordered_range():
    with pytest.raises(ring.RingError):
        ring.bands_in_use(mid_table([3.5e9, 4.5e9]), 4.8e9, 4.0e9)


# Kv

def test_kv_slopes_known_values():
    table = {0: (3.0e9, 3.3e9, 3.5e9), 1: (4.0e9, 4.6e9, 5.0e9)}
    slopes = ring.kv_slopes(table, (0.2, 0.35, 0.5))
    assert slopes[0] == pytest.approx([2.0e9, 0.2e9 / 0.15])
    assert slopes[1] == pytest.approx([4.0e9, 0.4e9 / 0.15])


def test_kv_range_takes_the_steepest_segment_of_the_listed_bands():
    vctrl = (0.2, 0.35, 0.5)
    table = {0: (3.0e9, 3.3e9, 3.5e9), 1: (4.0e9, 4.6e9, 5.0e9), 2: (5.0e9, 5.1e9, 5.9e9)}
    assert ring.kv_range(table, vctrl, [0, 1]) == pytest.approx((0.2e9 / 0.15, 4.0e9))
    assert ring.kv_range(table, vctrl, [1, 2]) == pytest.approx((0.1e9 / 0.15, 0.8e9 / 0.15))
    # band 2 left out: its steep top segment must not count
    assert ring.kv_range(table, vctrl, [0, 1])[1] == pytest.approx(4.0e9)


def test_kv_range_in_either_band_order():
    vctrl = (0.2, 0.35, 0.5)
    steep_first = {0: (4.0e9, 4.6e9, 4.8e9), 1: (4.5e9, 4.7e9, 4.9e9)}
    steep_last = {0: (4.0e9, 4.2e9, 4.4e9), 1: (4.3e9, 4.9e9, 5.1e9)}
    assert ring.kv_range(steep_first, vctrl, [0, 1])[1] == pytest.approx(4.0e9)
    assert ring.kv_range(steep_last, vctrl, [0, 1])[1] == pytest.approx(4.0e9)


def test_kv_needs_matching_rising_control_voltages():
    table = harmonic_table(points=3)
    with pytest.raises(ring.RingError):
        ring.kv_slopes(table, (0.2, 0.35, 0.5, 0.6))
    with pytest.raises(ring.RingError):
        ring.kv_slopes(table, (0.5, 0.35, 0.2))
    with pytest.raises(ring.RingError):
        ring.kv_range(table, (0.2, 0.35, 0.5), [16])


# Operating point

def test_operating_point_inverts_a_linear_band():
    table = {0: (4.0e9, 4.3e9, 4.6e9), 1: (4.5e9, 4.8e9, 5.1e9), 2: (5.0e9, 5.3e9, 5.6e9)}
    code, vctrl = ring.operating_point(table, VCTRL, 4.9e9)
    assert code == 1
    assert vctrl == pytest.approx(0.35 + 0.1e9 / 0.3e9 * 0.15)


def test_operating_point_inverts_a_quadratic_band_of_five_points():
    vctrl = np.linspace(0.2, 0.5, 5)
    curve = 4.0e9 + 4.0e9 * (vctrl - 0.2) - 3.0e9 * (vctrl - 0.2) ** 2
    table = {0: tuple(curve * 0.8), 1: tuple(curve), 2: tuple(curve * 1.25)}
    code, level = ring.operating_point(table, vctrl, 4.5e9)
    assert code == 1
    # 4 x - 3 x^2 = 0.5 with x = VCTRL - 0.2
    assert level == pytest.approx(0.2 + (4 - np.sqrt(16 - 6)) / 6)


def test_operating_point_out_of_reach_fails():
    with pytest.raises(ring.RingError):
        ring.operating_point(harmonic_table(top=3e9), np.linspace(0.2, 0.5, 5), 4.8e9)


# Quadrature

def quadrature_edges(period, gaps_deg, count=12, start=1e-9):
    offsets = np.concatenate([[0.0], np.cumsum(gaps_deg[:3])]) / 360.0 * period
    return [start + offset + period * np.arange(count) for offset in offsets]


def test_ideal_quadrature_has_no_error():
    period = 1 / 4.8e9
    assert ring.quadrature_error_deg(*quadrature_edges(period, [90, 90, 90, 90])) == pytest.approx(0.0, abs=1e-9)


def test_quadrature_error_known_value_and_sign():
    period = 1 / 4.8e9
    gaps = ring.quadrature_gaps_deg(*quadrature_edges(period, [92.0, 89.0, 88.5, 90.5]))
    assert gaps == pytest.approx([92.0, 89.0, 88.5, 90.5], abs=1e-6)
    assert ring.quadrature_error_deg(*quadrature_edges(period, [92.0, 89.0, 88.5, 90.5])) == pytest.approx(2.0)
    assert ring.quadrature_error_deg(*quadrature_edges(period, [88.0, 91.0, 91.5, 89.5])) == pytest.approx(2.0)


def test_quadrature_picks_the_largest_gap_error_in_either_order():
    period = 1 / 4.8e9
    first = ring.quadrature_error_deg(*quadrature_edges(period, [93.0, 88.0, 90.0, 89.0]))
    last = ring.quadrature_error_deg(*quadrature_edges(period, [89.0, 90.0, 88.0, 93.0]))
    assert first == pytest.approx(3.0)
    assert last == pytest.approx(3.0)


def test_swapped_outputs_show_a_large_error():
    period = 1 / 4.8e9
    ck0, ck90, ck180, ck270 = quadrature_edges(period, [90, 90, 90, 90])
    assert ring.quadrature_error_deg(ck0, ck270, ck180, ck90) == pytest.approx(180.0)


def test_too_few_edges_fail():
    period = 1 / 4.8e9
    ck0, ck90, ck180, ck270 = quadrature_edges(period, [90, 90, 90, 90])
    with pytest.raises(ring.RingError):
        ring.quadrature_error_deg(ck0[:2], ck90, ck180, ck270)


# Three sigma

def test_three_sigma_known_value():
    values = [1.0, 2.0, 3.0]
    assert ring.three_sigma(values) == pytest.approx(2.0 + 3.0 * 1.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")]])
def test_three_sigma_bad_input_fails(values):
    with pytest.raises(ring.RingError):
        ring.three_sigma(values)
