# ------------------------------------------------------------------
# ring.py   band, tuning and quadrature figures of the ring
# ------------------------------------------------------------------

import numpy as np

from atiwake import edges


class RingError(ValueError):
    pass


# Tuning table

def check_table(table):
    """Return the bands of table in order, each with a (low, mid, high) triple.

    table maps the band code to the frequencies at VCTRL = 0.20 V,
    VCTRL = VDD / 2 and VCTRL = VDD - 0.20 V. The codes must run from 0
    without a gap, every frequency must be positive, and each band must
    tune upwards with VCTRL.
    """
    if not table:
        raise RingError("empty tuning table")
    codes = sorted(table)
    if codes != list(range(len(codes))):
        raise RingError(f"band codes {codes} do not run from 0 without a gap")
    rows = []
    for code in codes:
        row = np.asarray(table[code], dtype=float)
        if row.shape != (3,) or not np.all(np.isfinite(row)) or np.any(row <= 0):
            raise RingError(f"band {code}: frequencies {table[code]!r} are not three positive numbers")
        if not (row[0] < row[1] < row[2]):
            raise RingError(f"band {code}: frequency does not rise with VCTRL")
        rows.append(row)
    return np.array(rows)


def band_steps(table):
    """Band step k: f_k+1(mid) - f_k(mid), which must be positive."""
    rows = check_table(table)
    if len(rows) < 2:
        raise RingError("fewer than two bands")
    step = np.diff(rows[:, 1])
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
    overlap = rows[:-1, 2] - rows[1:, 0]
    return 100.0 * overlap / step


def band_overlap_pct(table):
    """Least overlap of adjacent bands, as a percentage of the step."""
    return float(np.min(band_overlaps_pct(table)))


def kv_range(table, span, low=4.0e9, high=4.8e9):
    """Least and largest Kv (Hz/V) of the bands whose range meets low to high.

    Kv of a band is its frequency change from VCTRL low to VCTRL high
    divided by span, the control range in volts.
    """
    if not span > 0:
        raise RingError(f"control span {span!r} is not positive")
    rows = check_table(table)
    used = (rows[:, 2] >= low) & (rows[:, 0] <= high)
    if not np.any(used):
        raise RingError("no band reaches the output range")
    kv = (rows[used, 2] - rows[used, 0]) / span
    return float(np.min(kv)), float(np.max(kv))


def operating_point(table, vctrl, target):
    """Band code and VCTRL that give target, by quadratic interpolation.

    vctrl holds the three control voltages of the table. The band whose
    mid frequency is nearest to target is taken among those that reach it.
    """
    rows = check_table(table)
    vctrl = np.asarray(vctrl, dtype=float)
    if vctrl.shape != (3,) or not (vctrl[0] < vctrl[1] < vctrl[2]):
        raise RingError(f"control voltages {vctrl!r} are not three rising values")
    reach = np.nonzero((rows[:, 0] <= target) & (rows[:, 2] >= target))[0]
    if reach.size == 0:
        raise RingError(f"no band reaches {target / 1e9:.3f} GHz")
    code = int(reach[np.argmin(np.abs(rows[reach, 1] - target))])
    fit = np.polyfit(vctrl, rows[code], 2)
    fit[-1] -= target
    roots = np.roots(fit)
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= vctrl[0] - 1e-9) & (roots <= vctrl[2] + 1e-9)]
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
