# ------------------------------------------------------------------
# loopeq.py   open and closed loop of the charge-pump PLL
# ------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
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
