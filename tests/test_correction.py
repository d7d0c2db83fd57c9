# ------------------------------------------------------------------
# test_correction.py   tests of the filter charge and its sign
# ------------------------------------------------------------------

import numpy as np
import pytest

from atiwake.lock import LockError, correction_figures, drift, filter_charges

T_REF  = 4e-9
C1     = 2e-12
C2     = 200e-15
CHARGE = 4e-15
PULSE  = 40e-12
SHARE  = 0.5


def ramp(time, start, width):
    return np.clip((time - start) / width, 0.0, 1.0)


def staircase(charge=CHARGE, late=40e-12, cycles=10, step=1e-12):
    """Filter nodes of a pump that puts charge on C2 at each REF edge, half of which then moves into C1."""
    reference = 2e-9 + np.arange(cycles + 1) * T_REF
    time = np.arange(0.0, reference[-1] + 1e-9, step)
    vctrl = np.full(time.size, 0.3)
    vc1 = np.full(time.size, 0.3)
    for edge in reference[:-1]:
        vctrl += charge / C2 * (ramp(time, edge, PULSE) - SHARE * ramp(time, edge + PULSE, 2e-9))
        vc1 += SHARE * charge / C1 * ramp(time, edge + PULSE, 2e-9)
    return time, vc1, vctrl, reference, reference + late


# Filter charge

def test_charge_known_answer_when_ref_leads():
    late = 40e-12 - 2e-12 * np.arange(11)
    time, vc1, vctrl, reference, divided = staircase(late=late)
    found = filter_charges(time, vc1, vctrl, C1, C2, reference, divided)
    assert found["charge"].size == 10
    assert np.allclose(found["charge"], CHARGE, rtol=0.01, atol=0)
    assert np.allclose(found["offset"], late[:-1], rtol=1e-6, atol=0)
    assert correction_figures(found["charge"], found["offset"])["all_right"] == 1


def test_charge_known_answer_when_ddiv_leads():
    time, vc1, vctrl, reference, divided = staircase(-CHARGE, late=-40e-12)
    found = filter_charges(time, vc1, vctrl, C1, C2, reference, divided)
    assert np.allclose(found["charge"], -CHARGE, rtol=0.01, atol=0)
    assert correction_figures(found["charge"], found["offset"])["all_right"] == 1


def test_swapped_pump_reads_wrong():
    time, vc1, vctrl, reference, divided = staircase(-CHARGE)
    found = filter_charges(time, vc1, vctrl, C1, C2, reference, divided)
    figures = correction_figures(found["charge"], found["offset"])
    assert figures["all_right"] == 0 and figures["right"] == 0
    assert figures["wrong_first"] == 0


def test_swapped_capacitors_give_another_charge():
    time, vc1, vctrl, reference, divided = staircase()
    found = filter_charges(time, vc1, vctrl, C2, C1, reference, divided)
    assert not np.allclose(found["charge"], CHARGE, rtol=0.5, atol=0)


@pytest.mark.parametrize("change", ["empty", "nan", "short", "early", "backwards", "one edge", "c1"])
def test_charge_garbled_input_fails(change):
    time, vc1, vctrl, reference, divided = staircase()
    c1 = C1
    if change == "empty":
        time, vc1, vctrl = [], [], []
    elif change == "nan":
        vc1[500] = np.nan
    elif change == "short":
        vctrl = vctrl[:-1]
    elif change == "early":
        reference = np.concatenate([[0.5e-9], reference])
        divided = np.concatenate([[0.5e-9], divided])
    elif change == "backwards":
        time[100], time[101] = time[101], time[100]
    elif change == "one edge":
        reference = reference[:1]
    elif change == "c1":
        c1 = 0.0
    with pytest.raises(LockError):
        filter_charges(time, vc1, vctrl, c1, C2, reference, divided)


# Sign figures

def test_first_wrong_cycle_in_either_order():
    offsets = np.full(5, 40e-12)
    early = correction_figures([1, -1, 1, -1, 1], offsets)
    late = correction_figures([1, 1, 1, -1, -1], offsets)
    assert early["wrong_first"] == 1 and early["right"] == 3
    assert late["wrong_first"] == 3 and late["right"] == 3
    assert early["all_right"] == 0 and late["all_right"] == 0


def test_deadband_cycles_are_not_judged():
    figures = correction_figures([-1, 1, 0], [0.5e-12, 30e-12, -0.2e-12])
    assert figures["judged"] == 1 and figures["unjudged"] == 2
    assert figures["all_right"] == 1 and figures["wrong_first"] is None


def test_zero_charge_is_wrong_and_nothing_judged_fails_the_check():
    assert correction_figures([0.0], [30e-12])["wrong_first"] == 0
    assert correction_figures([1.0, -1.0], [0.0, 0.5e-12])["all_right"] == 0


@pytest.mark.parametrize("charges, offsets", [([], []), ([1.0, np.nan], [1e-11, 1e-11]), ([1.0], [1e-11, 1e-11])])
def test_sign_garbled_input_fails(charges, offsets):
    with pytest.raises(LockError):
        correction_figures(charges, offsets)


# Drift

def test_drift_known_answer_and_sign():
    time = np.linspace(0.0, 10e-9, 101)
    value = 0.3 + 1e-3 * time / 1e-9
    assert drift(time, value, 1e-9, 3.5e-9) == pytest.approx(2.5e-3, rel=1e-9)
    assert drift(time, -value, 1e-9, 3.5e-9) == pytest.approx(-2.5e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 3e-9), (1e-9, 11e-9), (3e-9, 3e-9), (3e-9, 1e-9)])
def test_drift_window_outside_or_reversed_fails(start, stop):
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(LockError):
        drift(time, np.zeros(101), start, stop)


def test_drift_garbled_input_fails():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(LockError):
        drift(time, np.zeros(100), 1e-9, 3e-9)
    with pytest.raises(LockError):
        drift(time, np.full(101, np.nan), 1e-9, 3e-9)
