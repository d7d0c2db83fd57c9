# ------------------------------------------------------------------
# loopeq.py   open and closed loop of the charge-pump PLL
# ------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq


class LoopError(ValueError):
    pass


@dataclass
class Loop:
    """Pump current (A), oscillator gain (Hz/V), divider ratio, filter and sampling delay (s).

    The filter is R from VCTRL to VC1, C1 at VC1 and C2 at VCTRL. With c2 = 0
    and delay = 0 the loop is a plain type-II loop.
    """
    icp: float
    kv: float
    n: float
    r: float
    c1: float
    c2: float = 0.0
    delay: float = 0.0

    def __post_init__(self):
        for name in ("icp", "kv", "n", "r", "c1"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} = {value!r} must be a positive number")
        for name in ("c2", "delay"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise LoopError(f"{name} = {value!r} must be a number of zero or more")


def impedance(loop, s):
    """Filter impedance at VCTRL: (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    total = loop.c1 + loop.c2
    return (1 + s * loop.r * loop.c1) / (s * total * (1 + s * loop.r * loop.c1 * loop.c2 / total))


def open_loop(loop, frequency):
    """G(j 2 pi f) = (Icp / 2 pi) Z 2 pi Kv / (N s), with the sampling delay."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return (loop.icp / (2 * math.pi)) * impedance(loop, s) * (2 * math.pi * loop.kv) / (loop.n * s) \
        * np.exp(-s * loop.delay)


def closed_loop(loop, frequency):
    gain = open_loop(loop, frequency)
    return gain / (1 + gain)


# Figures

LOW, HIGH = 1e3, 1e10


def crossover(loop):
    """Frequency (Hz) at which |G| falls through 1."""
    def excess(log_frequency):
        return math.log(abs(open_loop(loop, 10 ** log_frequency)))

    grid = np.linspace(math.log10(LOW), math.log10(HIGH), 701)
    values = np.array([excess(point) for point in grid])
    falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if falls.size == 0:
        raise LoopError("|G| does not cross 1 between 1 kHz and 10 GHz")
    index = falls[0]
    return 10 ** brentq(excess, grid[index], grid[index + 1], xtol=1e-12)


def phase_margin(loop):
    """180 degrees plus the phase of G at the crossover."""
    frequency = crossover(loop)
    phase = math.degrees(np.angle(open_loop(loop, frequency)))
    # The delay can take the phase past -180, where angle wraps to +180
    margin = 180.0 + phase if phase <= 0 else phase - 180.0
    return margin


def bandwidth(loop):
    """Lowest frequency (Hz) at which |H| falls through 1/sqrt(2), its -3 dB point."""
    def excess(log_frequency):
        return abs(closed_loop(loop, 10 ** log_frequency)) - 1 / math.sqrt(2)

    grid = np.linspace(math.log10(LOW), math.log10(HIGH), 701)
    values = np.array([excess(point) for point in grid])
    if values[0] <= 0:
        raise LoopError("|H| is below -3 dB already at 1 kHz")
    falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if falls.size == 0:
        raise LoopError("|H| does not fall through -3 dB between 1 kHz and 10 GHz")
    index = falls[0]
    return 10 ** brentq(excess, grid[index], grid[index + 1], xtol=1e-12)


def peaking_db(loop):
    """Largest |H| in dB below the bandwidth."""
    top = bandwidth(loop)
    grid = np.logspace(math.log10(LOW), math.log10(top), 400)
    return float(20 * np.log10(np.max(np.abs(closed_loop(loop, grid)))))


# Step response

def step_error(loop, cycles, period=4e-9, steps=20, advance=0.0):
    """Phase error at each of cycles REF edges after a unit step of the REF phase, the step's own edge first.

    The loop runs in time steps of period / steps, the pump current fed
    from the error one delay earlier and taken as linear within each step.
    The delay must be a whole number of steps. With advance (s), edge n
    reads the error at n period + advance, the step's edge excepted.
    """
    if not (isinstance(cycles, int) and cycles >= 2 and isinstance(steps, int) and steps >= 2 and period > 0):
        raise LoopError(f"{cycles!r} cycles of {steps!r} steps of {period!r} s can't make a step response")
    h = period / steps
    lag, shift = loop.delay / h, advance / h
    for name, value in (("delay", lag), ("advance", shift)):
        if abs(value - round(value)) > 1e-6 or round(value) < 0:
            raise LoopError(f"a {name} of {value * h:.4g} s is not a whole number of {h:.4g} s steps")
    lag, shift = int(round(lag)), int(round(shift))

    # VCO phase from the pump current: K (1 + s a) / (Ct s^2 (1 + s b))
    total = loop.c1 + loop.c2
    gain = loop.icp * loop.kv / loop.n
    a = loop.r * loop.c1
    b = loop.r * loop.c1 * loop.c2 / total
    if b > 0:
        numerator, denominator = [gain * a / (total * b), gain / (total * b)], [1.0, 1.0 / b, 0.0, 0.0]
    else:
        numerator, denominator = [gain * a / total, gain / total], [1.0, 0.0, 0.0]
    order = len(denominator) - 1
    matrix = np.zeros((order, order))
    matrix[0, :] = -np.asarray(denominator[1:])
    matrix[1:, :-1] = np.eye(order - 1)
    inject = np.zeros(order)
    inject[0] = 1.0
    read = np.zeros(order)
    read[order - len(numerator):] = numerator

    # Exact steps for an input that is linear within each step
    augmented = np.zeros((order + 2, order + 2))
    augmented[:order, :order] = matrix
    augmented[:order, order] = inject
    augmented[order, order + 1] = 1.0
    exponential = expm(augmented * h)
    forward = exponential[:order, :order]
    held = exponential[:order, order]
    ramp = exponential[:order, order + 1] / h
    # Without a delay the input at the end of a step depends on the state there
    implicit = np.linalg.inv(np.eye(order) + np.outer(ramp, read)) if lag == 0 else None

    # The step's part of the input is constant within each step, the rest linear
    total_steps = (cycles - 1) * steps + shift
    state = np.zeros(order)
    output = np.zeros(total_steps + 1)
    for k in range(total_steps):
        now = output[k - lag] if k >= lag else 0.0
        driven = (1.0 if k >= lag else 0.0) - now
        if implicit is None:
            later = output[k + 1 - lag] if k + 1 >= lag else 0.0
            state = forward @ state + held * driven - ramp * (later - now)
        else:
            state = implicit @ (forward @ state + held * driven + ramp * now)
        output[k + 1] = read @ state
    error = 1.0 - output[shift::steps]
    error[0] = 1.0
    return error


# Sampled loop

def sampled_open_loop(loop, frequency, period=4e-9):
    """Open loop of the sampled pump: each edge's charge Icp e lands on C2 at the edge, the filter solved exactly.

    The delay of the loop is not used, because the pump's pulse starts at
    the edge that it measures.
    """
    if not loop.c2 > 0:
        raise LoopError("the sampled loop needs C2 to take the pump's charge")
    matrix = np.zeros((3, 3))
    matrix[:2, :2] = [[-1 / (loop.r * loop.c2), 1 / (loop.r * loop.c2)],
                      [1 / (loop.r * loop.c1), -1 / (loop.r * loop.c1)]]
    matrix[2, 0] = 1.0
    exponential = expm(matrix * period)
    scale = loop.kv * period / loop.n
    advance = np.zeros((3, 3))
    advance[:2, :2] = exponential[:2, :2]
    advance[2, :2] = exponential[2, :2] * scale
    advance[2, 2] = 1.0
    inject = np.zeros(3)
    inject[:2] = exponential[:2, 0] * loop.icp / loop.c2
    inject[2] = exponential[2, 0] * loop.icp / loop.c2 * scale
    values = []
    for point in np.atleast_1d(np.asarray(frequency, dtype=float)):
        z = np.exp(2j * math.pi * point * period)
        values.append(np.linalg.solve(z * np.eye(3) - advance, inject)[2])
    return np.array(values)


def sampled_bandwidth(loop, period=4e-9):
    """Lowest frequency (Hz) at which the sampled loop's |H| falls through 1/sqrt(2)."""
    def excess(log_frequency):
        gain = sampled_open_loop(loop, 10 ** log_frequency, period)[0]
        return abs(gain / (1 + gain)) - 1 / math.sqrt(2)

    grid = np.linspace(math.log10(LOW), math.log10(0.5 / period), 501)
    values = np.array([excess(point) for point in grid])
    if values[0] <= 0:
        raise LoopError("|H| of the sampled loop is below -3 dB already at 1 kHz")
    falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if falls.size == 0:
        raise LoopError("|H| of the sampled loop does not fall through -3 dB below half the REF frequency")
    index = falls[0]
    return 10 ** brentq(excess, grid[index], grid[index + 1], xtol=1e-12)
