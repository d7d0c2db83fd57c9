# ------------------------------------------------------------------
# lock.py   phase offset, cycle count and lock figures of a loop
# ------------------------------------------------------------------

import numpy as np

from atiwake.edges import WaveformError


class LockError(WaveformError):
    pass


def _edges(name, times, least=1):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < least:
        raise LockError(f"{name}: need at least {least} edges, got {times.size}")
    if not np.all(np.isfinite(times)):
        raise LockError(f"{name}: edge times that are not finite")
    if np.any(np.diff(times) <= 0):
        raise LockError(f"{name}: edge times do not rise")
    return times


# Offsets

def _later(name, times, after, least):
    times = _edges(name, times, 0)
    if after is not None:
        if not np.isfinite(after):
            raise LockError(f"{name}: the start time is not finite")
        times = times[times > after]
    return _edges(name, times, least)


def reference_offsets(reference, divided, after=None):
    """Time from each reference edge to the nearest divided edge (positive when divided is late).

    Every reference edge must have a divided edge within half a reference period.
    Reference edges at or before after are dropped first.
    """
    reference = _later("reference", reference, after, 2)
    divided = _edges("divided", divided)
    period = float(np.median(np.diff(reference)))
    index = np.searchsorted(divided, reference)
    before = divided[np.clip(index - 1, 0, divided.size - 1)] - reference
    after = divided[np.clip(index, 0, divided.size - 1)] - reference
    offsets = np.where(np.abs(after) < np.abs(before), after, before)
    lonely = np.abs(offsets) > period / 2
    if np.any(lonely):
        first = reference[np.argmax(lonely)]
        raise LockError(f"no divided edge within half a period of the reference edge at {first:.4g} s")
    return offsets


def settle_time(times, offsets, tolerance):
    """First time from which every offset stays within tolerance, or None if the last one does not."""
    times = np.asarray(times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if times.shape != offsets.shape or times.size == 0:
        raise LockError("times and offsets must be non-empty and of one length")
    outside = np.nonzero(np.abs(offsets) > tolerance)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return None
    return float(times[outside[-1] + 1])


# Cycle count

def cycle_count(vco, start, stop):
    """VCO edges after start up to and including stop."""
    vco = _edges("vco", vco)
    if not stop > start:
        raise LockError("the count window must end after it starts")
    return int(np.searchsorted(vco, stop, side="right") - np.searchsorted(vco, start, side="right"))


# Figures

def lock_figures(reference, divided, div, vco, ratio, cycles=32, tolerance=10e-12, after=None):
    """Lock figures over the last cycles reference edges.

    reference and divided are the PFD inputs (REF and DDIV), div the divider
    output before the DTC, vco the VCO edges and ratio the wanted N + K/M.
    Times are in seconds, and settle is counted from the first reference edge.
    Reference edges at or before after are dropped, because a buffer in the
    deck can cross its threshold a few ps from the start, before the source's
    first edge.
    """
    reference = _later("reference", reference, after, cycles + 1)
    div = _edges("div", div, 2)
    if not ratio > 0:
        raise LockError("the ratio must be positive")
    offsets = reference_offsets(reference, divided)
    window = offsets[-cycles:]
    period = float(np.median(np.diff(reference)))

    start, stop = reference[-cycles] - period / 2, reference[-1] + period / 2
    inside = div[(div >= start) & (div <= stop)]
    if inside.size < 2:
        raise LockError("fewer than two DIV edges in the window")
    count = cycle_count(vco, inside[0], inside[-1])
    expected = (inside.size - 1) * ratio

    mean = float(np.mean(window))
    settled = settle_time(reference, offsets, tolerance)
    locked = abs(mean) <= tolerance and abs(count - expected) <= 1
    return {
        "locked": int(locked),
        "mean_offset": mean,
        "offset_pp": float(np.max(window) - np.min(window)),
        "settle": None if settled is None else settled - reference[0],
        "count": count,
        "expected_count": expected,
        "first_offset": float(offsets[0]),
    }


# Filter charge

def _waveform(time, *values):
    arrays = [np.asarray(array, dtype=float) for array in (time, *values)]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise LockError("waveform arrays must be one-dimensional and of one length")
    if arrays[0].size < 2:
        raise LockError(f"need at least 2 waveform points, got {arrays[0].size}")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise LockError("waveform values that are not finite")
    if np.any(np.diff(arrays[0]) <= 0):
        raise LockError("waveform time does not rise")
    return arrays


def _inside(time, points, what):
    points = np.asarray(points, dtype=float)
    if not np.all(np.isfinite(points)):
        raise LockError(f"{what} not finite")
    outside = (points < time[0]) | (points > time[-1])
    if np.any(outside):
        raise LockError(
            f"{what} at {points[np.argmax(outside)]:.4g} s is outside the waveform "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return points


def filter_charges(time, vc1, vctrl, c1, c2, reference, divided):
    """Charge put on the loop filter over each reference cycle, with that cycle's REF to DDIV offset.

    A cycle runs from a quarter of the median reference period before one
    reference edge to the same point before the next, so both samples lie
    clear of the pump pulses. The charge is c1 times the change of vc1 plus
    c2 times the change of vctrl, in coulombs, and the offset is the one
    reference_offsets gives for the edge that opens the cycle.
    """
    time, vc1, vctrl = _waveform(time, vc1, vctrl)
    for name, value in (("c1", c1), ("c2", c2)):
        if not (np.isfinite(value) and value > 0):
            raise LockError(f"{name} must be positive, not {value}")
    offsets = reference_offsets(reference, divided)
    reference = np.asarray(reference, dtype=float)

    guard = 0.25 * float(np.median(np.diff(reference)))
    samples = _inside(time, reference - guard, "the sample before a reference edge")
    stored = c1 * np.interp(samples, time, vc1) + c2 * np.interp(samples, time, vctrl)
    return {"charge": np.diff(stored), "offset": offsets[:-1]}


def correction_figures(charges, offsets, deadband=1e-12):
    """Count of cycles whose filter charge has the sign that reduces the phase error.

    A positive offset (DDIV late) calls for positive charge and a negative one
    for negative charge. Cycles whose offset is within the deadband are not
    judged and are counted apart.
    """
    charges = np.asarray(charges, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if charges.ndim != 1 or charges.shape != offsets.shape or charges.size == 0:
        raise LockError("charges and offsets must be non-empty and of one length")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(offsets))):
        raise LockError("charges or offsets that are not finite")
    if not (np.isfinite(deadband) and deadband >= 0):
        raise LockError(f"the deadband must be zero or more, not {deadband}")

    judged = np.abs(offsets) > deadband
    right = judged & (((offsets > 0) & (charges > 0)) | ((offsets < 0) & (charges < 0)))
    wrong = np.nonzero(judged & ~right)[0]
    count, good = int(np.sum(judged)), int(np.sum(right))
    return {
        "right": good,
        "judged": count,
        "unjudged": int(charges.size - count),
        "wrong_first": int(wrong[0]) if wrong.size else None,
        "all_right": int(count >= 1 and good == count),
    }


def drift(time, value, start, stop):
    """Change of value from start to stop, by linear interpolation."""
    time, value = _waveform(time, value)
    start, stop = _inside(time, [start, stop], "the drift window")
    if not stop > start:
        raise LockError("the drift window must end after it starts")
    return float(np.interp(stop, time, value) - np.interp(start, time, value))


# Open-loop probe

def residues(count, frac_k, frac_m):
    """Accumulator residue, in VCO periods, that the DTC adds at each DIV edge from reset."""
    if frac_m < 1 or not 0 <= frac_k < frac_m:
        raise LockError(f"fraction {frac_k}/{frac_m} is out of range")
    return np.array([(index * frac_k % frac_m) / frac_m for index in range(count)])


def probe_fit(div, divided, ratio, frac_k, frac_m, least=5, skip=0):
    """Frequency and DTC slope of an open-loop run from its DIV and DDIV edges.

    DIV edge k comes the residue early, at first + period * (k - residue / ratio),
    which gives the period, and the DTC delay against the residue gives the
    DTC slope. dtc_ratio is that slope over one VCO period (1 when the DTC
    gain is right), and first is where DDIV edge 0 would be with that gain.
    The first skip edge pairs are left out of the fit but keep their place
    in the residue sequence.
    """
    div = _edges("div", div)
    divided = _edges("divided", divided)
    count = min(div.size, divided.size)
    if skip < 0 or count - skip < least:
        raise LockError(f"need {least} DIV and DDIV edges after {skip}, got {div.size} and {divided.size}")
    index = np.arange(skip, count)
    div, divided = div[skip:count], divided[skip:count]
    delay = divided - div
    fraction = residues(count, frac_k, frac_m)[skip:]
    period, start = np.polyfit(index - fraction / ratio, div, 1)
    if np.any(delay < 0) or np.any(delay > period / 2):
        raise LockError("DDIV edges do not follow their DIV edges")
    slope, offset = np.polyfit(fraction, delay, 1)
    line = start + period * index
    return {
        "period": float(period),
        "first": float(start + offset),
        "dtc_ratio": float(slope / (period / ratio)),
        "residual": float(np.max(np.abs(div + offset + slope * fraction - (line + offset)))),
    }


# Bleed trim

def bleed_trim(codes, currents, offsets, charges, period, measured_code, target=0.0, top=127):
    """Bleed code that moves the pump's lock point to target.

    currents is the idle pump's current into VCTRL at each code, charges the
    net filter charge of one period at each REF to DDIV offset, measured at
    measured_code. The lock point is where the charge line crosses zero, and
    every code step adds its current times period to each cycle.
    """
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    for name, first, second in (("codes and currents", codes, currents), ("offsets and charges", offsets, charges)):
        if first.ndim != 1 or first.shape != second.shape or first.size < 2:
            raise LockError(f"{name} must be of one length, two or more")
        if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
            raise LockError(f"{name} that are not finite")
        if np.ptp(first) == 0:
            raise LockError(f"{name}: every point at one place")
    if not (np.isfinite(period) and period > 0):
        raise LockError(f"the period must be positive, not {period}")

    step = float(np.polyfit(codes, currents, 1)[0])
    if not step > 0:
        raise LockError(f"the bleed current does not rise with its code ({step:.3g} A a step)")
    slope, intercept = (float(value) for value in np.polyfit(offsets, charges, 1))
    if not slope > 0:
        raise LockError(f"the pump's charge does not rise with DDIV late ({slope:.3g} C/s)")

    shift = (slope * target + intercept) / (step * period)
    return {
        "trim": int(min(top, max(0, round(measured_code - shift)))),
        "step": step,
        "slope": slope,
        "lock": -intercept / slope,
    }
