# ------------------------------------------------------------------
# ring.py   band, tuning and quadrature figures of the ring
# ------------------------------------------------------------------

import numpy as np

from atiwake import edges


class RingError(ValueError):
    pass


# Tuning table

def check_table(table):
    """Return the bands of table in order as an array of tuning curves.

    table maps the band code to the frequencies at an odd number (at least
    three) of rising control voltages, the first at VCTRL = 0.20 V, the
    middle one at VDD / 2 and the last at VDD - 0.20 V. The codes must run
    from 0 without a gap, every band must have the same number of points,
    every frequency must be positive, and each band must tune upwards.
    """
    if not table:
        raise RingError("empty tuning table")
    codes = sorted(table)
    if codes != list(range(len(codes))):
        raise RingError(f"band codes {codes} do not run from 0 without a gap")
    rows = []
    for code in codes:
        row = np.asarray(table[code], dtype=float)
        if row.ndim != 1 or row.size < 3 or row.size % 2 == 0:
            raise RingError(f"band {code}: {table[code]!r} is not an odd number of points, at least three")
        if not np.all(np.isfinite(row)) or np.any(row <= 0):
            raise RingError(f"band {code}: frequencies {table[code]!r} are not all positive numbers")
        if np.any(np.diff(row) <= 0):
            raise RingError(f"band {code}: frequency does not rise with VCTRL")
        if rows and row.size != rows[0].size:
            raise RingError(f"band {code}: {row.size} points, not {rows[0].size}")
        rows.append(row)
    return np.array(rows)


def middle(rows):
    return rows[:, rows.shape[1] // 2]


def band_steps(table):
    """Band step k: f_k+1(mid) - f_k(mid), which must be positive."""
    rows = check_table(table)
    if len(rows) < 2:
        raise RingError("fewer than two bands")
    step = np.diff(middle(rows))
    if np.any(step <= 0):
        raise RingError("a higher band code is not faster at mid VCTRL")
    return step


def band_overlaps_pct(table):
    """Overlap of bands k and k+1 as a percentage of their step.

    The overlap is f_k(VCTRL high) - f_k+1(VCTRL low), and the step is
    f_k+1(mid) - f_k(mid). A gap between the bands gives a negative value.
    """
    rows = check_table(table)
    step = band_steps(table)
    overlap = rows[:-1, -1] - rows[1:, 0]
    return 100.0 * overlap / step


def band_overlap_pct(table):
    """Least overlap of adjacent bands, as a percentage of the step."""
    return float(np.min(band_overlaps_pct(table)))


def bank_span(table):
    """Mid frequency of the fastest band over that of the slowest."""
    band_steps(table)
    mids = middle(check_table(table))
    return float(mids[-1] / mids[0])


def fine_range_steps(table):
    """Fine range of each band in band steps.

    The fine range is f(VCTRL high) - f(VCTRL low), and the step is the
    larger of the mid-frequency steps to the neighbouring bands.
    """
    rows = check_table(table)
    step = band_steps(table)
    larger = np.maximum(np.concatenate([step[:1], step]), np.concatenate([step, step[-1:]]))
    return {code: float((rows[code, -1] - rows[code, 0]) / larger[code]) for code in range(len(rows))}


def bands_in_use(table, low=4.0e9, high=4.8e9):
    """Band codes that the band search can keep for targets low to high.

    The search finds the first band whose mid frequency is at or above the
    target (the fastest band when none is) and then keeps either that band
    or the one below it.
    """
    if not low <= high:
        raise RingError(f"output range {low!r} to {high!r} is not in order")
    rows = check_table(table)
    band_steps(table)
    mids = middle(rows)
    last = len(mids) - 1
    above = [min(int(np.searchsorted(mids, target)), last) for target in (low, high)]
    return list(range(max(above[0] - 1, 0), above[1] + 1))


def kv_slopes(table, vctrl):
    """Slope (Hz/V) of every segment of each band's tuning curve."""
    rows = check_table(table)
    vctrl = np.asarray(vctrl, dtype=float)
    if vctrl.shape != (rows.shape[1],) or np.any(np.diff(vctrl) <= 0):
        raise RingError(f"control voltages {vctrl!r} do not match the tuning points or do not rise")
    return {code: np.diff(rows[code]) / np.diff(vctrl) for code in range(len(rows))}


def kv_range(table, vctrl, bands):
    """Least and steepest segment slope (Hz/V) over the listed bands."""
    slopes = kv_slopes(table, vctrl)
    if not bands or any(band not in slopes for band in bands):
        raise RingError(f"bands {bands!r} are not in the tuning table")
    chosen = np.concatenate([slopes[band] for band in bands])
    return float(np.min(chosen)), float(np.max(chosen))


def operating_point(table, vctrl, target):
    """Band code and VCTRL that give target.

    The band whose mid frequency is nearest to target is taken among those
    that reach it. VCTRL comes from a quadratic through three neighbouring
    points that include the segment holding the target.
    """
    rows = check_table(table)
    vctrl = np.asarray(vctrl, dtype=float)
    if vctrl.shape != (rows.shape[1],) or np.any(np.diff(vctrl) <= 0):
        raise RingError(f"control voltages {vctrl!r} do not match the tuning points or do not rise")
    reach = np.nonzero((rows[:, 0] <= target) & (rows[:, -1] >= target))[0]
    if reach.size == 0:
        raise RingError(f"no band reaches {target / 1e9:.3f} GHz")
    code = int(reach[np.argmin(np.abs(middle(rows)[reach] - target))])
    row = rows[code]
    segment = min(int(np.searchsorted(row, target)), len(row) - 1) - 1
    segment = max(segment, 0)
    first = min(segment, len(row) - 3)
    fit = np.polyfit(vctrl[first:first + 3], row[first:first + 3], 2)
    fit[-1] -= target
    roots = np.roots(fit)
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= vctrl[segment] - 1e-9) & (roots <= vctrl[segment + 1] + 1e-9)]
    if roots.size == 0:
        raise RingError(f"band {code}: no control voltage gives the target")
    return code, float(roots[0])


# Quadrature

def quadrature_gaps_deg(ck0, ck90, ck180, ck270):
    """Phase gaps CK0 to CK90, CK90 to CK180, CK180 to CK270, CK270 to CK0.

    Each argument holds the rising-edge times of one output after start-up.
    The period is taken from CK0.
    """
    outputs = [np.asarray(ck0), np.asarray(ck90), np.asarray(ck180), np.asarray(ck270)]
    if any(len(times) < 3 for times in outputs):
        raise RingError("fewer than three rising edges on an output")
    period = float(np.mean(np.diff(outputs[0])))
    gaps = []
    for index in range(4):
        gaps.append(edges.phase_lag_deg(outputs[index], outputs[(index + 1) % 4], period))
    return np.array(gaps)


def quadrature_error_deg(ck0, ck90, ck180, ck270):
    """Largest deviation from 90 degrees of the four successive gaps."""
    gaps = quadrature_gaps_deg(ck0, ck90, ck180, ck270)
    return float(np.max(np.abs(gaps - 90.0)))


def three_sigma(values):
    """Mean plus three sample standard deviations."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise RingError("three sigma needs at least two finite values")
    return float(np.mean(values) + 3.0 * np.std(values, ddof=1))
