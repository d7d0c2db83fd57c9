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

def reference_offsets(reference, divided):
    """Time from each reference edge to the nearest divided edge (positive when divided is late).

    Every reference edge must have a divided edge within half a reference period.
    """
    reference = _edges("reference", reference, 2)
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

def lock_figures(reference, divided, div, vco, ratio, cycles=32, tolerance=10e-12):
    """Lock figures over the last cycles reference edges.

    reference and divided are the PFD inputs (REF and DDIV), div the divider
    output before the DTC, vco the VCO edges and ratio the wanted N + K/M.
    Times are in seconds, and settle is counted from the first reference edge.
    """
    reference = _edges("reference", reference, cycles + 1)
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


# Open-loop probe

def residues(count, frac_k, frac_m):
    """Accumulator residue, in VCO periods, that the DTC adds at each DIV edge from reset."""
    if frac_m < 1 or not 0 <= frac_k < frac_m:
        raise LockError(f"fraction {frac_k}/{frac_m} is out of range")
    return np.array([(index * frac_k % frac_m) / frac_m for index in range(count)])


def probe_fit(div, divided, ratio, frac_k, frac_m, least=5):
    """Frequency and DTC slope of an open-loop run from its DIV and DDIV edges.

    DIV edge k comes the residue early, at first + period * (k - residue / ratio),
    which gives the period, and the DTC delay against the residue gives the
    DTC slope. dtc_ratio is that slope over one VCO period (1 when the DTC
    gain is right), and first is where DDIV edge 0 would be with that gain.
    """
    div = _edges("div", div)
    divided = _edges("divided", divided)
    count = min(div.size, divided.size)
    if count < least:
        raise LockError(f"need {least} DIV and DDIV edges, got {div.size} and {divided.size}")
    div, divided = div[:count], divided[:count]
    delay = divided - div
    fraction = residues(count, frac_k, frac_m)
    period, start = np.polyfit(np.arange(count) - fraction / ratio, div, 1)
    if np.any(delay < 0) or np.any(delay > period / 2):
        raise LockError("DDIV edges do not follow their DIV edges")
    slope, offset = np.polyfit(fraction, delay, 1)
    line = start + period * np.arange(count)
    return {
        "period": float(period),
        "first": float(start + offset),
        "dtc_ratio": float(slope / (period / ratio)),
        "residual": float(np.max(np.abs(div + offset + slope * fraction - (line + offset)))),
    }
