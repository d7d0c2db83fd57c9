# ------------------------------------------------------------------
# test_loopeq.py   loop equations against loops of known answer
# ------------------------------------------------------------------

import math

import pytest

from atiwake import loopeq

ICP, KV, N, R, C1 = 20e-6, 2e9, 18.4, 10e3, 24e-12


def type_two(**changes):
    values = dict(icp=ICP, kv=KV, n=N, r=R, c1=C1)
    values.update(changes)
    return loopeq.Loop(**values)


def closed_form(icp=ICP, kv=KV, n=N, r=R, c1=C1):
    """Crossover, phase margin and -3 dB point of G = K (1 + s tau) / s^2."""
    gain = icp * kv / (n * c1)
    tau = r * c1
    crossing = math.sqrt((gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    natural = math.sqrt(gain)
    damping = tau * natural / 2
    width = 1 + 2 * damping ** 2
    corner = natural * math.sqrt(width + math.sqrt(width ** 2 + 1))
    return crossing / (2 * math.pi), math.degrees(math.atan(crossing * tau)), corner / (2 * math.pi)


# Plain type-II loop

def test_crossover_known():
    assert loopeq.crossover(type_two()) == pytest.approx(closed_form()[0], rel=1e-5)


def test_phase_margin_known():
    assert loopeq.phase_margin(type_two()) == pytest.approx(closed_form()[1], abs=1e-3)


def test_bandwidth_known():
    assert loopeq.bandwidth(type_two()) == pytest.approx(closed_form()[2], rel=1e-5)


def test_bandwidth_follows_the_pump_current():
    low, high = type_two(icp=10e-6), type_two(icp=40e-6)
    assert loopeq.bandwidth(low) == pytest.approx(closed_form(icp=10e-6)[2], rel=1e-5)
    assert loopeq.bandwidth(high) == pytest.approx(closed_form(icp=40e-6)[2], rel=1e-5)
    assert loopeq.bandwidth(high) > 2 * loopeq.bandwidth(low)


# Sampling delay and the second capacitor

def test_delay_takes_its_phase_at_the_crossover():
    delay = 2e-9
    crossing = closed_form()[0]
    lost = math.degrees(2 * math.pi * crossing * delay)
    assert loopeq.crossover(type_two(delay=delay)) == pytest.approx(crossing, rel=1e-5)
    assert loopeq.phase_margin(type_two(delay=delay)) == pytest.approx(closed_form()[1] - lost, abs=1e-3)


def test_second_capacitor_pole():
    c2 = 1.2e-12
    loop = type_two(c2=c2)
    crossing = loopeq.crossover(loop)
    omega = 2 * math.pi * crossing
    pole = R * C1 * c2 / (C1 + c2)
    magnitude = ICP * KV / N / (C1 + c2) * math.hypot(1, omega * R * C1) / (omega ** 2 * math.hypot(1, omega * pole))
    assert magnitude == pytest.approx(1.0, rel=1e-6)
    expected = math.degrees(math.atan(omega * R * C1) - math.atan(omega * pole))
    assert loopeq.phase_margin(loop) == pytest.approx(expected, abs=1e-3)
    assert loopeq.phase_margin(loop) < closed_form()[1]


def test_plan_loop_is_near_its_budget():
    # Icp Kv of 38 uA GHz/V at N = 18.4 with the plan's filter gives about 5 MHz
    loop = loopeq.Loop(icp=19e-6, kv=2e9, n=18.4, r=10e3, c1=24e-12, c2=1.2e-12, delay=2e-9)
    assert 4.0e6 < loopeq.bandwidth(loop) < 6.5e6
    assert 55 < loopeq.phase_margin(loop) < 75


# Garbled input

@pytest.mark.parametrize("name, value", [("icp", -1e-6), ("kv", 0.0), ("n", float("nan")), ("c1", "24p"),
                                         ("delay", -1e-9)])
def test_garbled_loop_fails(name, value):
    with pytest.raises(loopeq.LoopError):
        type_two(**{name: value})


def test_loop_without_crossover_fails():
    with pytest.raises(loopeq.LoopError):
        loopeq.crossover(type_two(icp=1e-18))
