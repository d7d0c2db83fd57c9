# ------------------------------------------------------------------
# edges.py   waveform reading and edge timing
# ------------------------------------------------------------------

import numpy as np


class WaveformError(ValueError):
    pass


# Reading

def read_wrdata(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error}") from error
    if len(header) < 2 or not rows:
        raise WaveformError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {len(header)} names but rows of other widths")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


# Edges

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if edge == "rise":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((value[:-1] >= 0) & (value[1:] < 0))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, skip=2):
    """Mean frequency over the rising edges after the first skip."""
    edges = crossings(time, value, level)[skip:]
    if len(edges) < 2:
        raise WaveformError("fewer than two rising edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def wrap_phase_deg(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def phase_lag_deg(reference, other, period):
    """Mean phase by which the edges of other follow the edges of reference."""
    reference = np.asarray(reference)
    other = np.asarray(other)
    if len(reference) < 2 or len(other) < 1:
        raise WaveformError("too few edges for a phase")
    index = np.searchsorted(reference, other) - 1
    keep = index >= 0
    delay = other[keep] - reference[index[keep]]
    if delay.size == 0:
        raise WaveformError("no edge of other follows an edge of reference")
    return float(np.mean(delay) / period * 360.0)
