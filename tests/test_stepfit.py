# ------------------------------------------------------------------
# test_stepfit.py   step response and its bandwidth fit
# ------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import signal
from scipy.interpolate import pade
from scipy.linalg import expm

from atiwake import loopeq, stepfit

PERIOD = 4e-9
STEP   = 5e-12


def design_loop(**changes):
    values = {"icp": 11.8e-6, "kv": 3.6e9, "n": 18.0, "r": 10e3, "c1": 24e-12, "c2": 1.2e-12, "delay": 2e-9}
    values.update(changes)
    return loopeq.Loop(**values)


def sampled_record(loop, cycles=256, step=STEP):
    """Phase error of a loop whose pump delivers each edge's charge at the edge, the filter solved exactly."""
    total = loop.c1 + loop.c2
    matrix = np.zeros((3, 3))
    matrix[:2, :2] = [[-1 / (loop.r * loop.c2), 1 / (loop.r * loop.c2)],
                      [1 / (loop.r * loop.c1), -1 / (loop.r * loop.c1)]]
    matrix[2, 0] = 1.0
    advance = expm(matrix * PERIOD)
    state, error, record = np.zeros(3), step, []
    for _ in range(cycles):
        record.append(error)
        state[0] += loop.icp * error / loop.c2
        state[2] = 0.0
        state = advance @ state
        error -= loop.kv * state[2] * PERIOD / loop.n
    assert total > 0
    return np.array(record)


# Step response of the equations

def closed_error(loop, top=(1.0,), bottom=(1.0,)):
    """Error transfer 1 / (1 + G) as an lti, the delay given as a rational top / bottom."""
    total = loop.c1 + loop.c2
    gain = loop.icp * loop.kv / loop.n
    a = loop.r * loop.c1
    b = a * loop.c2 / total
    forward = np.polymul([gain * a, gain], top)
    below = np.polymul([total * b, total, 0, 0], bottom)
    return signal.lti(below, np.polyadd(below, forward))


@pytest.mark.filterwarnings("ignore::scipy.linalg.LinAlgWarning")
def test_step_response_matches_a_pade_delay():
    loop = design_loop()
    coefficients = [(-loop.delay) ** k / math.factorial(k) for k in range(14)]
    top, bottom = pade(coefficients, 6)
    times = np.arange(128) * PERIOD
    _, expected = signal.step(closed_error(loop, top.coeffs, bottom.coeffs), T=times)
    assert np.max(np.abs(loopeq.step_error(loop, 128) - expected)) < 1e-5


def test_step_response_without_delay_matches_the_rational_loop():
    loop = design_loop(delay=0.0)
    _, expected = signal.step(closed_error(loop), T=np.arange(128) * PERIOD)
    assert np.max(np.abs(loopeq.step_error(loop, 128) - expected)) < 1e-5


def test_step_response_advance_reads_later_edges():
    loop = design_loop()
    fine = loopeq.step_error(loop, 64 * 20 + 1, PERIOD / 20, steps=20)
    shifted = loopeq.step_error(loop, 64, PERIOD, steps=400, advance=PERIOD / 2)
    assert shifted[0] == 1.0
    assert np.allclose(shifted[1:], fine[30::20][:63], atol=1e-9)


def test_step_response_settles_and_rejects_a_broken_delay():
    error = loopeq.step_error(design_loop(), 512)
    assert error[0] == 1.0 and abs(error[-1]) < 1e-3
    with pytest.raises(loopeq.LoopError):
        loopeq.step_error(design_loop(delay=2.1e-9), 64)
    with pytest.raises(loopeq.LoopError):
        loopeq.step_error(design_loop(), 1)
    with pytest.raises(loopeq.LoopError):
        loopeq.step_error(design_loop(), 64, advance=0.3e-9)


# Fit

def test_fit_returns_the_bandwidth_of_a_sampled_loop():
    for changes in ({}, {"icp": 6e-6, "kv": 3.0e9, "n": 16.25}, {"r": 8.5e3, "c1": 20.4e-12, "c2": 1.02e-12}):
        loop = design_loop(**changes)
        found = stepfit.fit(sampled_record(loop), loop, STEP)
        assert found["factor"] == pytest.approx(1.0, abs=0.005)
        assert found["bandwidth_hz"] == pytest.approx(loopeq.bandwidth(loop), rel=0.005)


def test_fit_finds_a_known_factor_under_a_pattern():
    loop = design_loop()
    pattern = np.array([0.3, -0.2, 0.1, 0.0, 0.05]) * 1e-12 - 2e-12
    record = STEP * loopeq.step_error(stepfit.scaled(loop, 1.3), 256, advance=PERIOD / 2) + np.resize(pattern, 256)
    found = stepfit.fit(record, loop, STEP, fraction_period=5)
    assert found["factor"] == pytest.approx(1.3, rel=1e-4)
    assert found["bandwidth_hz"] == pytest.approx(loopeq.bandwidth(stepfit.scaled(loop, 1.3)), rel=1e-4)
    assert found["pattern_s"] == pytest.approx(pattern, abs=1e-16)
    assert found["misfit_s"] < 1e-16 < found["unscaled_misfit_s"]


def test_fit_catches_a_loop_gain_twice_the_equations():
    loop = design_loop()
    found = stepfit.fit(sampled_record(stepfit.scaled(loop, 2.0)), loop, STEP)
    assert found["factor"] == pytest.approx(2.0, rel=0.01)
    _, error = stepfit.worst_error([(loopeq.bandwidth(loop), found["bandwidth_hz"])])
    assert error > 50
    halved = stepfit.fit(sampled_record(stepfit.scaled(loop, 0.5)), loop, STEP)
    assert halved["factor"] == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("case", ["short", "noise", "flipped", "nan", "rows", "text", "step", "period", "double"])
def test_a_garbled_or_short_record_fails(case):
    loop = design_loop()
    record, step, period = sampled_record(loop), STEP, 1
    if case == "short":
        record = record[:40]
    elif case == "noise":
        record = np.random.default_rng(1).normal(0, STEP, record.size)
    elif case == "flipped":
        record = -record
    elif case == "nan":
        record[100] = np.nan
    elif case == "rows":
        record = record.reshape(2, -1)
    elif case == "text":
        record = ["5.0", "x"] + list(record[2:])
    elif case == "step":
        step = -STEP
    elif case == "period":
        period = 40
    else:
        step = STEP / 2
    with pytest.raises(stepfit.StepFitError):
        stepfit.fit(record, loop, step, period)


def test_worst_error_in_both_orders():
    pairs = [(5.0e6, 5.1e6), (6.0e6, 5.64e6), (4.0e6, 4.2e6)]
    assert stepfit.worst_error(pairs) == (1, pytest.approx(-6.0))
    assert stepfit.worst_error(pairs[::-1]) == (1, pytest.approx(-6.0))
    assert stepfit.worst_error([pairs[2], pairs[0]]) == (0, pytest.approx(5.0))
    assert stepfit.worst_error([pairs[0], pairs[2]]) == (1, pytest.approx(5.0))
    with pytest.raises(stepfit.StepFitError):
        stepfit.worst_error([])
    with pytest.raises(stepfit.StepFitError):
        stepfit.worst_error([(5e6, float("nan"))])


# Sampled loop

def test_sampled_bandwidth_meets_the_continuous_one_at_a_fast_reference():
    loop = design_loop()
    undelayed = loopeq.bandwidth(design_loop(delay=0.0))
    assert loopeq.sampled_bandwidth(loop, period=0.05e-9) == pytest.approx(undelayed, rel=2e-3)
    # At 250 MHz the sampled loop reads below the equations with their delay
    sampled = loopeq.sampled_bandwidth(loop)
    assert sampled < loopeq.bandwidth(loop) and sampled == pytest.approx(undelayed, rel=0.02)
    assert loopeq.sampled_bandwidth(design_loop(icp=23.6e-6)) > 1.5 * sampled
    with pytest.raises(loopeq.LoopError):
        loopeq.sampled_bandwidth(design_loop(c2=0.0))


def test_sampled_open_loop_gives_the_sampled_record():
    loop = design_loop()
    record = sampled_record(loop, cycles=4096, step=1.0)
    frequencies = np.fft.rfftfreq(4096, PERIOD)[1:200]
    gain = loopeq.sampled_open_loop(loop, frequencies)
    # The error after a unit step is 1 / (1 + G) times the step's own spectrum
    z = np.exp(2j * np.pi * frequencies * PERIOD)
    expected = 1 / (1 + gain) / (1 - 1 / z)
    found = np.array([np.sum(record * z ** -np.arange(4096)) for z in z])
    assert np.max(np.abs(found - expected) / np.abs(expected)) < 1e-3
