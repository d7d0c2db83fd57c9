# ------------------------------------------------------------------
# params.py   model parameter file, block decks and their fits
# ------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

REF_PERIOD   = 4e-9
VCTRL_MARGIN = 0.20
RING_POINTS  = 5
LOCK_SPAN    = 10e-3
LOCK_CLEAR   = 30e-3
DTC_CODES    = tuple(range(256))
KIT_BUF      = "BUFx2_ASAP7_75t_R"
KIT_INV      = "INVx1_ASAP7_75t_R"
KIT_TIEHI    = "TIEHIx1_ASAP7_75t_R"
KIT_TIELO    = "TIELOx1_ASAP7_75t_R"
SOURCE_OHMS  = 1000
PHASES       = ("p0", "p45", "p90", "p135", "p180", "p225", "p270", "p315")
OUTPUTS      = ("ck0", "ck90", "ck180", "ck270")

# Options of every block deck. The 10 pA current tolerance and the 1 Gohm
# shunt keep Newton off the gate leakage of the kit cells.
OPTIONS = ".option method=trap abstol=1e-11 vntol=1e-5 rshunt=1e9"

# Significant digits of a value in a wrdata file
WAVE_DIGITS = 9


class ParamsError(ValueError):
    pass


# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------

SCALARS = (
    "vdd", "mmd_delay_s", "bleed_step_a", "pfd_reset_s", "pump_lock_offset_s", "bbpd_offset_s",
    "dac_lsb_v", "dac_offset_v", "dac_source_ohm", "dac_hold_ohm", "dac_hold_offset_v", "cmp_offset_v",
    "drive_offset_v", "cmp_offset_sigma_v", "drive_offset_sigma_v", "preset_settle_s", "leak_vc1_v_per_s",
    "lpf_r_ohm", "lpf_c1_f", "lpf_c2_f", "bias_start_s", "ring_start_s", "ring_jitter_s", "ref_jitter_s",
)
TABLES = {"ring": 3, "dtc": 2, "cp_up": 3, "cp_dn": 3}

# Pump table codes: code 16 + c is code c with the low range on
PUMP_CODES = 32
PUMP_LOW   = 16

# Keys that must be positive; the offsets and the drift carry a sign
POSITIVE = {
    "vdd", "mmd_delay_s", "pfd_reset_s", "dac_lsb_v", "dac_source_ohm", "dac_hold_ohm", "cmp_offset_sigma_v",
    "drive_offset_sigma_v", "preset_settle_s", "lpf_r_ohm", "lpf_c1_f", "lpf_c2_f", "bias_start_s",
    "ring_start_s", "ring_jitter_s", "ref_jitter_s",
}


def check_params(params):
    """Raise ParamsError unless params holds every key of the file in range."""
    if not isinstance(params.get("corner"), str) or not re.fullmatch(r"\w+", params["corner"]):
        raise ParamsError("corner missing or not one word")
    missing = [key for key in (*SCALARS, *TABLES) if key not in params]
    if missing:
        raise ParamsError(f"keys missing: {', '.join(missing)}")
    for key in SCALARS:
        value = params[key]
        if not isinstance(value, float) or not math.isfinite(value):
            raise ParamsError(f"{key}: {value!r} is not a finite number")
        if key in POSITIVE and not value > 0:
            raise ParamsError(f"{key}: {value!r} is not positive")
    vdd = params["vdd"]
    low, high = VCTRL_MARGIN, vdd - VCTRL_MARGIN

    # Ring: every band, at least RING_POINTS levels over the control range
    ring = _table(params, "ring")
    for band in range(16):
        rows = ring[ring[:, 0] == band]
        if len(rows) < RING_POINTS:
            raise ParamsError(f"ring band {band}: {len(rows)} points, at least {RING_POINTS} needed")
        _covers(f"ring band {band}", rows[:, 1], low, high)
        order = np.argsort(rows[:, 1])
        if np.any(rows[:, 2] <= 0) or np.any(np.diff(rows[order, 2]) <= 0):
            raise ParamsError(f"ring band {band}: frequency does not rise with VCTRL")
    if set(np.unique(ring[:, 0])) != set(range(16)):
        raise ParamsError("ring bands other than 0 to 15")

    # DTC: every code once, in order
    dtc = _table(params, "dtc")
    if len(dtc) != len(DTC_CODES) or np.any(dtc[:, 0] != np.arange(len(DTC_CODES))):
        raise ParamsError(f"dtc rows must be codes 0 to {len(DTC_CODES) - 1} once each, in order")
    if np.any(dtc[:, 1] <= 0):
        raise ParamsError("dtc delay not positive")

    # Pump: every code of both ranges, up and down at the same points
    for key in ("cp_up", "cp_dn"):
        table = _table(params, key)
        if set(np.unique(table[:, 0])) != set(range(PUMP_CODES)):
            raise ParamsError(f"{key} codes other than 0 to {PUMP_CODES - 1}")
        for code in range(PUMP_CODES):
            rows = table[table[:, 0] == code]
            if len(rows) < RING_POINTS:
                raise ParamsError(f"{key} code {code}: {len(rows)} points, at least {RING_POINTS} needed")
            _covers(f"{key} code {code}", rows[:, 1], low, high)
            if np.any(rows[:, 2] <= 0):
                raise ParamsError(f"{key} code {code}: current not positive")
    up, down = _table(params, "cp_up"), _table(params, "cp_dn")
    if up.shape != down.shape or not np.allclose(up[:, :2], down[:, :2]):
        raise ParamsError("cp_up and cp_dn are not at the same codes and levels")
    return params


def _table(params, key):
    table = np.asarray(params[key], dtype=float)
    if table.ndim != 2 or table.shape[1] != TABLES[key] or not len(table):
        raise ParamsError(f"{key}: rows of {TABLES[key]} numbers expected")
    if not np.all(np.isfinite(table)):
        raise ParamsError(f"{key}: values that are not finite")
    return table


def _covers(name, levels, low, high):
    if levels.min() > low + 1e-6 or levels.max() < high - 1e-6:
        raise ParamsError(f"{name}: levels {levels.min():.3f} to {levels.max():.3f} V do not span "
                          f"{low:.3f} to {high:.3f} V")


def format_params(params, command, notes=()):
    """Text of the parameter file, its first line naming the command that wrote it."""
    check_params(params)
    lines = [f"# written by: {command}", *(f"# {note}" for note in notes), f"corner {params['corner']}"]
    for key in SCALARS:
        lines.append(f"{key} {params[key]:.6e}")
    for key, width in TABLES.items():
        for row in params[key]:
            numbers = [f"{int(row[0])}"] + [f"{value:.6e}" for value in row[1:]]
            lines.append(f"{key} {' '.join(numbers)}")
    return "\n".join(lines) + "\n"


def read_params(path):
    """Parse and check a parameter file."""
    params = {key: [] for key in TABLES}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"{path}: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key, values = words[0], words[1:]
        if key == "corner":
            if len(values) != 1:
                raise ParamsError(f"{path}:{number}: corner takes one word")
            params["corner"] = values[0]
            continue
        try:
            numbers = [float(value) for value in values]
        except ValueError as error:
            raise ParamsError(f"{path}:{number}: unparsed line {line!r}") from error
        if key in TABLES:
            if len(numbers) != TABLES[key]:
                raise ParamsError(f"{path}:{number}: {key} takes {TABLES[key]} numbers")
            params[key].append(numbers)
        elif key in SCALARS:
            if len(numbers) != 1 or key in params:
                raise ParamsError(f"{path}:{number}: {key} takes one number, once")
            params[key] = numbers[0]
        else:
            raise ParamsError(f"{path}:{number}: unknown key {key}")
    return check_params(params)


# ------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------

def _finite(*arrays, least=2):
    result = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 for array in result) or len({array.size for array in result}) != 1:
        raise ParamsError("arrays of one dimension and one length expected")
    if result[0].size < least:
        raise ParamsError(f"at least {least} points needed, got {result[0].size}")
    if not all(np.all(np.isfinite(array)) for array in result):
        raise ParamsError("values that are not finite")
    return result


def band_curve(ring, band):
    """Levels and frequencies of one band, in rising VCTRL."""
    ring = np.asarray(ring, dtype=float)
    rows = ring[ring[:, 0] == band]
    if len(rows) < 3:
        raise ParamsError(f"band {band}: fewer than three points")
    rows = rows[np.argsort(rows[:, 1])]
    return rows[:, 1], rows[:, 2]


def kv_at(ring, band, vctrl):
    """Oscillator gain (Hz/V) of band at vctrl.

    Within 2 LOCK_SPAN of a lock point, where the band holds a pair of lock
    points, it is the slope between them, which is also the slope of the
    model's table there. Elsewhere it is the slope of a quadratic through
    the band's points.
    """
    levels, frequencies = band_curve(ring, band)
    if not levels[0] - 1e-6 <= vctrl <= levels[-1] + 1e-6:
        raise ParamsError(f"VCTRL {vctrl:.4f} V is outside band {band}'s points")
    pair = nearest_pair(ring, band, vctrl)
    if pair is not None:
        return pair[1]
    fit = np.polyfit(levels, frequencies, 2)
    return float(np.polyval(np.polyder(fit), vctrl))


def lock_kv(ring, band, vctrl):
    """Slope of the lock pair of band within 2 LOCK_SPAN of vctrl, with its centre.

    Unlike kv_at there is no fit to fall back on, so a lock point that no
    lock run has covered fails.
    """
    pair = nearest_pair(ring, band, vctrl)
    if pair is None:
        raise ParamsError(f"band {band} holds no lock pair within {2 * LOCK_SPAN * 1e3:.0f} mV of "
                          f"VCTRL {vctrl:.4f} V")
    return pair[1], pair[0]


def nearest_pair(ring, band, vctrl):
    """Centre and slope of the lock pair of band within 2 LOCK_SPAN of vctrl, or None."""
    near = [pair for pair in lock_pairs(ring, band) if abs(vctrl - pair[0]) <= 2 * LOCK_SPAN]
    if not near:
        return None
    return min(near, key=lambda pair: abs(vctrl - pair[0]))


def lock_pairs(ring, band):
    """Centre and slope of every two neighbouring points 2 LOCK_SPAN apart in band.

    Two such gaps side by side would leave it open which two points are a
    pair, so they fail.
    """
    levels, frequencies = band_curve(ring, band)
    spacing = np.diff(levels)
    found = np.nonzero(np.abs(spacing - 2 * LOCK_SPAN) < 1e-5)[0]
    if np.any(np.diff(found) == 1):
        raise ParamsError(f"band {band} holds two gaps of {2 * LOCK_SPAN * 1e3:.0f} mV side by side")
    pairs = []
    for index in found:
        slope = (frequencies[index + 1] - frequencies[index]) / spacing[index]
        pairs.append((float((levels[index] + levels[index + 1]) / 2), float(slope)))
    return pairs


def lock_pair(ring, band):
    """Centre and slope of the one lock pair of band, or None."""
    pairs = lock_pairs(ring, band)
    if len(pairs) > 1:
        raise ParamsError(f"band {band} holds {len(pairs)} lock pairs")
    return pairs[0] if pairs else None


def lock_levels(vctrl, span=LOCK_SPAN):
    """Levels of the lock run: below, at and above the lock VCTRL."""
    return np.array([vctrl - span, vctrl, vctrl + span])


def lock_gain(levels, frequencies, target):
    """Kv between the outer two of three lock levels, and the VCTRL at which the middle one reaches target.

    The middle level must lie within LOCK_SPAN of the VCTRL found, so that
    the gain is measured at the lock point.
    """
    levels, frequencies = _finite(levels, frequencies, least=3)
    if levels.size != 3 or not (levels[0] < levels[1] < levels[2]):
        raise ParamsError("three rising lock levels expected")
    kv = float((frequencies[2] - frequencies[0]) / (levels[2] - levels[0]))
    if not kv > 0:
        raise ParamsError(f"frequency does not rise over the lock levels (Kv {kv / 1e9:.3f} GHz/V)")
    vctrl = float(levels[1] + (target - frequencies[1]) / kv)
    if abs(vctrl - levels[1]) > levels[2] - levels[1]:
        raise ParamsError(f"the lock run reaches {target / 1e9:.4f} GHz at {vctrl:.4f} V, outside its levels "
                          f"{levels[0]:.4f} to {levels[2]:.4f} V")
    return kv, vctrl


def with_lock_pair(ring, band, levels, frequencies, clear=LOCK_CLEAR):
    """Ring table with the outer lock points added to band, sorted by band and VCTRL.

    Inner points of the band within clear of the lock level give way to
    the pair, so that no short segment joins two runs. The band's end
    points stay, to keep the control range covered, unless the pair
    reaches past them. A pair already in the band must keep both points.
    """
    ring = np.asarray(ring, dtype=float)
    levels, frequencies = _finite(levels, frequencies, least=3)
    centre = levels[1]
    rows = ring[ring[:, 0] == band]
    before = lock_pairs(ring, band)
    low, high = rows[:, 1].min(), rows[:, 1].max()
    ends = [end for end, beyond in ((low, levels[0] <= low + 1e-6), (high, levels[2] >= high - 1e-6)) if not beyond]
    keep = [row for row in rows if row[1] in ends or abs(row[1] - centre) > clear]
    added = [(band, levels[0], frequencies[0]), (band, levels[2], frequencies[2])]
    table = np.vstack([ring[ring[:, 0] != band], np.array(keep), np.array(added)])
    order = np.lexsort((table[:, 1], table[:, 0]))
    table = table[order]
    after = [pair[0] for pair in lock_pairs(table, band)]
    for pair in before:
        if not any(abs(pair[0] - other) < 1e-6 for other in after):
            raise ParamsError(f"the lock pair at {centre:.4f} V in band {band} would break the one at {pair[0]:.4f} V")
    return table


def lock_point(ring, target):
    """Band and VCTRL that give target: of the bands that reach it, the one nearest mid-range."""
    candidates = lock_candidates(ring, target)
    if not candidates:
        raise ParamsError(f"no band reaches {target / 1e9:.4f} GHz")
    return candidates[0]


def lock_candidates(ring, target):
    """Bands that reach target, with their VCTRL: the nearest mid-range first, then the nearest on its other side.

    The logic's band search can end in either of the two, so both get a
    lock run.
    """
    roots = band_roots(ring, target)
    if not roots:
        return []
    ring = np.asarray(ring, dtype=float)
    middle = float(np.mean(band_curve(ring, roots[0][0])[0][[0, -1]]))
    ordered = sorted(roots, key=lambda root: abs(root[1] - middle))
    first = ordered[0]
    other = [root for root in ordered[1:] if (root[1] - middle) * (first[1] - middle) <= 0]
    return [first] + other[:1]


def band_roots(ring, target):
    """Band and VCTRL of every band that reaches target, from a quadratic through its points."""
    ring = np.asarray(ring, dtype=float)
    found = []
    for band in sorted(set(ring[:, 0].astype(int))):
        levels, frequencies = band_curve(ring, band)
        if not frequencies[0] <= target <= frequencies[-1]:
            continue
        vctrl = float(np.interp(target, frequencies, levels))
        fit = np.polyfit(levels, frequencies - target, 2)
        roots = [root.real for root in np.roots(fit)
                 if abs(root.imag) < 1e-9 and levels[0] - 1e-6 <= root.real <= levels[-1] + 1e-6]
        if roots:
            vctrl = min(roots, key=lambda root: abs(root - vctrl))
        found.append((band, float(vctrl)))
    return found


def pump_means(up, down, vctrl):
    """Mean of the up and down pump currents of every table code at vctrl."""
    means = []
    for code in range(PUMP_CODES):
        currents = []
        for table in (up, down):
            table = np.asarray(table, dtype=float)
            rows = table[table[:, 0] == code]
            if len(rows) < 2:
                raise ParamsError(f"pump code {code}: fewer than two points")
            rows = rows[np.argsort(rows[:, 1])]
            if not rows[0, 1] - 1e-6 <= vctrl <= rows[-1, 1] + 1e-6:
                raise ParamsError(f"VCTRL {vctrl:.4f} V is outside pump code {code}'s points")
            current = float(np.interp(vctrl, rows[:, 1], rows[:, 2]))
            if not (math.isfinite(current) and current > 0):
                raise ParamsError(f"pump code {code}: current not positive at {vctrl:.4f} V")
            currents.append(current)
        means.append(sum(currents) / 2)
    return np.array(means)


def pump_choice(up, down, vctrl, wanted):
    """Table code whose mean current at vctrl is nearest wanted, by ratio.

    The high range is kept wherever it comes within half a code step of
    wanted, and the low range is taken only below that.
    """
    if not (isinstance(wanted, (int, float)) and math.isfinite(wanted) and wanted > 0):
        raise ParamsError(f"wanted pump current {wanted!r} is not positive")
    means = pump_means(up, down, vctrl)
    error = np.abs(np.log(means / wanted))
    high, low = error[:PUMP_LOW], error[PUMP_LOW:]
    half_step = math.log(means[PUMP_LOW - 1] / means[0]) / (PUMP_LOW - 1) / 2
    if high.min() <= half_step or high.min() <= low.min():
        return int(np.argmin(high)), means
    return PUMP_LOW + int(np.argmin(low)), means


def linear_root(x, y):
    """Root and slope of the least-squares line through (x, y)."""
    x, y = _finite(x, y, least=3)
    slope, intercept = np.polyfit(x, y, 1)
    if slope == 0:
        raise ParamsError("flat line has no root")
    return float(-intercept / slope), float(slope)


def flip_point(levels, decisions):
    """Level at which a swept decision changes, the mean of the last level before and the first after.

    levels runs in one direction, and decisions (0 or 1) must change exactly once.
    """
    levels, decisions = _finite(levels, decisions)
    if not set(np.unique(decisions)) <= {0.0, 1.0}:
        raise ParamsError("decisions other than 0 and 1")
    step = np.diff(levels)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise ParamsError("levels do not run in one direction")
    changes = np.nonzero(np.diff(decisions))[0]
    if changes.size != 1:
        raise ParamsError(f"the decision changes {changes.size} times, once expected")
    index = changes[0]
    return float((levels[index] + levels[index + 1]) / 2)


def threshold(levels_up, decisions_up, levels_down, decisions_down):
    """Threshold and hysteresis from a rising and a falling sweep."""
    rising = flip_point(levels_up, decisions_up)
    falling = flip_point(levels_down, decisions_down)
    return (rising + falling) / 2, rising - falling


def line_fit(x, y):
    """Slope and intercept of the least-squares line, and its largest residual."""
    x, y = _finite(x, y, least=3)
    slope, intercept = np.polyfit(x, y, 1)
    residual = float(np.max(np.abs(y - (slope * x + intercept))))
    return float(slope), float(intercept), residual


def dtc_linearity(codes, delays):
    """LSB of a least-squares line through delay against code, and INL and DNL against it in LSB.

    codes must run up by one. The DNL of code k is the step from code k - 1.
    Each worst is taken by size and keeps its sign.
    """
    codes, delays = _finite(codes, delays, least=3)
    if np.any(np.diff(codes) != 1):
        raise ParamsError("dtc codes must run up by one")
    lsb, offset = np.polyfit(codes, delays, 1)
    if not lsb > 0:
        raise ParamsError(f"dtc delay falls with code (lsb {lsb * 1e12:.4f} ps)")
    inl = (delays - (offset + lsb * codes)) / lsb
    dnl = np.diff(delays) / lsb - 1
    worst_inl = int(np.argmax(np.abs(inl)))
    worst_dnl = int(np.argmax(np.abs(dnl)))
    return {"lsb": float(lsb), "offset": float(offset), "inl": inl, "dnl": dnl,
            "inl_max": float(inl[worst_inl]), "inl_code": int(codes[worst_inl]),
            "dnl_max": float(dnl[worst_dnl]), "dnl_code": int(codes[worst_dnl + 1])}


def settle_time(time, value, final, tolerance, start):
    """Time from start after which value stays within tolerance of final."""
    time, value = _finite(time, value)
    keep = time >= start
    if not np.any(keep):
        raise ParamsError("no samples after the start")
    time, value = time[keep], value[keep]
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        raise ParamsError(f"still {abs(value[-1] - final) * 1e3:.2f} mV off at the end of the run")
    return float(time[outside[-1] + 1] - start)


def standby_drift(time, value, span):
    """Rate of change of VC1 over a standby run of length span from its operating point, and its resolution.

    The rate is the change from the first point to the last over span. The
    resolution is the spread of the run about the straight line between
    those points, and never finer than the last digit that wrdata writes.
    Both are in V/s.
    """
    time, value = _finite(time, value, least=3)
    if time[0] != 0.0:
        raise ParamsError(f"the standby run starts at {time[0]:.3g} s, not at its operating point")
    if np.any(np.diff(time) <= 0):
        raise ParamsError("the standby run's times do not rise")
    if not math.isclose(time[-1], span, rel_tol=1e-6):
        raise ParamsError(f"the standby run ends at {time[-1]:.4g} s, not at {span:.4g} s")
    largest = np.max(np.abs(value))
    if not largest > 0:
        raise ParamsError("VC1 reads 0 V through the standby run")
    change = value[-1] - value[0]
    spread = np.ptp(value - (value[0] + change * time / span))
    digit = 10.0 ** (math.floor(math.log10(largest)) - WAVE_DIGITS + 1)
    return float(change / span), float(max(spread, digit) / span)


def hold_fit(levels, currents, level):
    """Source resistance, standby level and leak of the VC1 hold from VC1 forced at two or more levels.

    currents flow into VC1 from the force. The standby level is where that
    current is zero, and the leak is the current that the hold supplies
    there against the DAC's own level at the code.
    """
    levels, currents = _finite(levels, currents)
    if np.ptp(levels) <= 0:
        raise ParamsError("the forced levels of VC1 do not differ")
    slope, intercept = np.polyfit(levels, currents, 1)
    if not slope > 0:
        raise ParamsError(f"the current into VC1 does not rise with VC1 ({slope:.3g} A/V)")
    ohm = 1.0 / slope
    standby = -intercept / slope
    return float(ohm), float(standby), float((level - standby) / ohm)


def charges(time, current, centres, before, after):
    """Charge of current over before to after about each centre, by the trapezoid rule."""
    time, current = _finite(time, current)
    result = []
    for centre in centres:
        start, stop = centre - before, centre + after
        if start < time[0] or stop > time[-1]:
            raise ParamsError(f"charge window at {centre:.4g} s runs outside the waveform")
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        values = np.interp(grid, time, current)
        result.append(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))))
    return np.array(result)


def overlap(time, first, second, level, start, stop):
    """Time within start to stop during which both first and second are above level."""
    time, first, second = _finite(time, first, second)
    keep = (time >= start) & (time <= stop)
    both = (first[keep] > level) & (second[keep] > level)
    if not np.any(both):
        raise ParamsError("the two signals are never high together")
    grid = time[keep]
    widths = np.diff(grid)
    return float(np.sum(widths[both[:-1] & both[1:]]))


def period_jitter(integrated, bandwidth, frequency):
    """Rms jitter a period of a free-running oscillator from its integrated jitter outside the loop.

    White frequency noise, L(f) = c f0^2 / f^2, integrates above the loop
    bandwidth fc to c / (2 pi^2 fc), and its period jitter is sqrt(c / f0).
    """
    if not (integrated > 0 and bandwidth > 0 and frequency > 0):
        raise ParamsError("jitter, bandwidth and frequency must be positive")
    c = 2 * math.pi ** 2 * bandwidth * integrated ** 2
    return math.sqrt(c / frequency)


def value_of(expression, factors):
    """Value of a netlist value such as 10k, {24p*cfactor} or {1.2p * cfactor}."""
    text = expression.strip().strip("{}").replace(" ", "")
    parts = text.split("*")
    total = 1.0
    for part in parts:
        if part in factors:
            total *= factors[part]
        else:
            total *= spice_number(part)
    return total


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not found:
        raise ParamsError(f"unparsed value {text!r}")
    return float(found[1]) * SUFFIX.get(found[2] or "", 1.0)


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

def subckt_ports(netlist_text, name):
    """Ports of subcircuit name, continuation lines joined."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word.upper() for word in words[2:] if "=" not in word]
    raise ParamsError(f"no subcircuit {name} in the netlist")


def subckt_body(netlist_text, name):
    """Device lines of subcircuit name."""
    inside, body = False, []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return body
        if inside and not words[0].startswith("*"):
            body.append(line)
    raise ParamsError(f"no subcircuit {name} in the netlist")


def filter_values(netlist_text, factors):
    """R, C1 and C2 of the loop filter: R between VCTRL and VC1, C1 at VC1, C2 at VCTRL."""
    ports = subckt_ports(netlist_text, "lpf")
    if ports[:2] != ["VCTRL", "VC1"]:
        raise ParamsError(f"lpf ports {ports} do not start with VCTRL VC1")
    found = {}
    for line in subckt_body(netlist_text, "lpf"):
        words = line.split()
        kind = words[0][0].lower()
        nodes = {words[1].upper(), words[2].upper()}
        value = value_of(words[3], factors)
        if kind == "r" and nodes == {"VCTRL", "VC1"}:
            found["lpf_r_ohm"] = found.get("lpf_r_ohm", 0.0) + value
        elif kind == "c" and "VC1" in nodes and "VCTRL" not in nodes:
            found["lpf_c1_f"] = found.get("lpf_c1_f", 0.0) + value
        elif kind == "c" and "VCTRL" in nodes and "VC1" not in nodes:
            found["lpf_c2_f"] = found.get("lpf_c2_f", 0.0) + value
    if set(found) != {"lpf_r_ohm", "lpf_c1_f", "lpf_c2_f"}:
        raise ParamsError(f"loop filter not read as R, C1 and C2: {found}")
    return found


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

class Deck:
    """Lines of one deck, with a wire load on each net between blocks."""

    def __init__(self, setup, title, divider=False):
        self.lines = [f"* {title}", f".include {setup['header']}", f".include {setup['netlist']}"]
        if divider:
            self.lines.append(f".include {ROOT / 'spice' / 'mmd.sp'}")
        self.lines += [f".include {ROOT / 'spice' / 'mismatch.inc'}", OPTIONS, "", "vdd vdd 0 {vdd}"]
        self.wires = []
        self.ties = set()
        self.alias = {}

    def add(self, *lines):
        self.lines.extend(lines)

    def wire(self, *nets):
        self.wires.extend(nets)

    def tie(self, level):
        """Net of a kit tie cell, one cell for each level."""
        net = "tie_high" if level else "tie_low"
        if net not in self.ties:
            self.add(f"X{net} 0 vdd {net} {KIT_TIEHI if level else KIT_TIELO}")
            self.ties.add(net)
            self.wire(net)
        return net

    def buffer(self, source, net):
        self.add(f"X{net}_buffer 0 vdd {source} {net} {KIT_BUF}")
        self.wire(net)

    def static(self, net, level):
        """A static control straight from a kit tie cell, as the loop decks tie them."""
        self.alias[net] = self.tie(level)

    def drive(self, net, expression, ohms=SOURCE_OHMS):
        """A bench clock from a source through a resistor, which keeps kit cells out of fast decks."""
        self.add(f"v{net} {net}_source 0 {expression}", f"R{net} {net}_source {net} {{{ohms:g}*rfactor}}")
        self.wire(net)

    def source(self, net, expression):
        """A bench control from a source through a kit buffer."""
        self.add(f"v{net} {net}_source 0 {expression}")
        self.buffer(f"{net}_source", net)
        self.wire(f"{net}_source")

    def text(self, control):
        body = [self._rename(line) for line in self.lines]
        body += ["", "* wire loads of the nets between blocks"]
        body += [f"Cw_{net} {net} 0 {{cwire}}" for net in dict.fromkeys(self.wires)]
        body += ["", ".control", *control, "echo params_run_complete", ".endc", ".end"]
        return "\n".join(body) + "\n"

    def _rename(self, line):
        if not line[:1] in "Xx" or not self.alias:
            return line
        return " ".join(self.alias.get(word, word) for word in line.split())


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def wrdata(name, *vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name} {' '.join(vectors)}"]


def ring_levels(vdd, count=RING_POINTS):
    return np.linspace(VCTRL_MARGIN, vdd - VCTRL_MARGIN, count)


RING_ENABLE = 0.1e-9
MMD_RELEASE = 0.3e-9
RING_START  = 1.0e-9
RING_SETTLE = 0.3e-9
FLOOR_HZ    = 1.6e9
FLOOR_SLOPE = 0.1


def ring_schedule(levels, band, periods=1.3, settle=RING_SETTLE):
    """Start of each level and the window over which its frequency is measured.

    Each window holds periods periods of a frequency floor below the slowest
    corner. With the default 1.3 at least one of the four outputs, a quarter
    period apart, shows two rising edges in it.
    """
    measure = periods / (FLOOR_HZ * (1 + FLOOR_SLOPE * band))
    starts, windows = [0.0], [(RING_START, RING_START + measure)]
    for _ in levels[1:]:
        start = windows[-1][1]
        starts.append(start)
        windows.append((start + settle, start + settle + measure))
    return starts, windows


def ring_deck(setup, band, levels, periods=1.3, settle=RING_SETTLE, step=2e-12):
    """Ring and buffers at one band, VCTRL stepped through levels from a stiff source.

    Two kit inverters on DIVIN stand in for the input gate of the MMD.
    """
    deck = Deck(setup, f"ring tuning, band {band}")
    starts, windows = ring_schedule(levels, band, periods, settle)
    points = [f"0 {levels[0]:.5f}"]
    for index in range(1, len(levels)):
        points.append(f"{starts[index]:.5e} {levels[index - 1]:.5f} {starts[index] + 10e-12:.5e} {levels[index]:.5f}")
    deck.add(f"vctrl vctrl 0 pwl({' '.join(points)})")
    deck.source("en", f"pwl(0 0 {RING_ENABLE:.4e} 0 {RING_ENABLE + 20e-12:.4e} {{vdd}})")
    for bit, level in enumerate(bits(band, 4)):
        deck.static(f"b{bit}", level)
    deck.add(
        "Xring vdd 0 vctrl en b0 b1 b2 b3 " + " ".join(PHASES) + " ring",
        "Xoutbuf vdd 0 en " + " ".join(PHASES) + " " + " ".join(OUTPUTS) + " divin outbuf",
        *(f"Cload_{net} {net} 0 {{30f*cfactor}}" for net in OUTPUTS),
        f"Xdivin_load1 0 vdd divin divin_load1 {KIT_INV}",
        f"Xdivin_load2 0 vdd divin divin_load2 {KIT_INV}",
        "* Under uic the supply would start at 0 V and lift every node",
        "* tied to it through a capacitor at the first step.",
        ".ic v(vdd)={vdd}",
        # The run goes on past the last window, because one run at ss_0v665_125c
        # stopped with "timestep too small" on its very last step.
        f".tran 1p {windows[-1][1] + 30e-12:.5e} 0 {step * 1e12:g}p uic",
    )
    deck.wire("vctrl", "divin", "divin_load1", "divin_load2", *PHASES, *OUTPUTS)
    probes = ["v(en)", *(f"v({net})" for net in OUTPUTS)]
    return deck.text(["run", *wrdata("waves.txt", *probes)])


def divider_deck(setup, frequency, nint=18, ramp=20e-12):
    """MMD at N = nint, DIVIN at frequency through the output resistance of the buffer chain."""
    deck = Deck(setup, "mmd delay", divider=True)
    period = 1 / frequency
    stop = MMD_RELEASE + (nint + 3) * period
    deck.drive("divin", f"pulse(0 {{vdd}} 0 {ramp:.3e} {ramp:.3e} {period / 2 - ramp:.5e} {period:.5e})")
    deck.source("mmd_rst", f"pwl(0 {{vdd}} {MMD_RELEASE:.4e} {{vdd}} {MMD_RELEASE + 20e-12:.4e} 0)")
    for bit, level in enumerate(bits(nint - 16, 4)):
        deck.static(f"mp{bit}", level)
    deck.add(
        "Xmmd vdd 0 divin mp0 mp1 mp2 mp3 mmd_rst div mmd",
        # DIV drives the DTC and the clock of the logic
        f"Xdiv_dtc 0 vdd div div_dtc {KIT_INV}",
        f"Xdiv_logic 0 vdd div div_logic {KIT_INV}",
        ".ic v(vdd)={vdd}",
        f".tran 1p {stop:.5e} 0 2p uic",
    )
    deck.wire("div", "div_dtc", "div_logic")
    return deck.text(["run", *wrdata("waves.txt", "v(divin)", "v(div)")])


DTC_EDGE   = 0.1e-9
DTC_STOP   = 0.8e-9
DTC_MARGIN = 40e-12


def dtc_deck(setup, codes, ramp=20e-12):
    """One DTC with its DIV buffer, code drivers and PFD and BBPD loads, run from the operating point at each code.

    Decks of many DTCs spent most of their time in the operating point, so
    each code gets its own run in one deck instead. A run stops DTC_MARGIN
    after the DIV edge plus the delay of the code before, and is repeated
    to DTC_STOP when DDIV has not risen by then. Each run prints the summed
    error of its code lines at the start, which checks the operating point.
    """
    deck = Deck(setup, "dtc delay against code")
    deck.add(".param code=0", f"vdiv div_source 0 pwl(0 0 {DTC_EDGE:.4e} 0 {DTC_EDGE + ramp:.4e} {{vdd}})")
    deck.buffer("div_source", "div")
    for bit in range(8):
        deck.source(f"d{bit}", f"dc {{vdd*(floor(code/{1 << bit}) - 2*floor(code/{2 << bit}))}}")
    enable = deck.tie(1)
    deck.add(
        "Xdtc vdd 0 div " + " ".join(f"d{bit}" for bit in range(8)) + f" {enable} ddiv dtc",
        f"Xpfd_load 0 vdd ddiv pfd_load {KIT_INV}",
        f"Xbbpd_load 0 vdd ddiv bbpd_load {KIT_INV}",
        "* Idle nodes held only by leakage need a start for the operating point",
        ".nodeset v(xdtc.start)={vdd} v(xdtc.sharp)={vdd} v(xdtc.ramp)=0 v(xdtc.gated)=0 v(ddiv)=0",
        "* Gmin stepping left code lines up to 265 mV off their levels (D7 at 1.0 V",
        "* at code 145 at ff_0v735_m40c, 26 ps slow), so the operating point goes",
        "* to source stepping instead, with the code lines started at their levels.",
        ".option gminsteps=0",
        ".nodeset " + " ".join(f"v(d{bit})={{vdd*(floor(code/{1 << bit}) - 2*floor(code/{2 << bit}))}}"
                               for bit in range(8)),
    )
    deck.wire("div_source", "ddiv", "pfd_load", "bbpd_load")
    control = [f"let stop = {DTC_STOP:.4e}"]
    for code in codes:
        control += [
            f"alterparam code={code}", "reset", "tran 1p $&stop 0 2p",
            "let half = v(vdd)[0]/2",
            "if vecmax(v(ddiv)) < half", f"tran 1p {DTC_STOP:.4e} 0 2p", "let half = v(vdd)[0]/2", "end",
            "let line_error = " + " + ".join(f"abs(v(d{bit})[0] - {level}*v(vdd)[0])"
                                             for bit, level in enumerate(bits(code, 8))),
            f"echo lines_{code} = $&line_error",
            "let delay = -1",
            "meas tran delay trig v(div) val=$&half rise=1 targ v(ddiv) val=$&half rise=1",
            f"echo dtc_{code} = $&delay",
            f"let stop = delay + {DTC_EDGE + DTC_MARGIN:.4e}",
        ]
    return deck.text(control)


def pump_deck(setup, vdd, points=RING_POINTS):
    """DC sweeps of VCTRL for every pump code of both ranges: idle, UP alone and DN alone, then the bleed ends.

    code runs from 0 to 31, and its bit 4 drives LOW.
    """
    deck = Deck(setup, "pump currents against VCTRL")
    deck.add(".param code=0 trim=64 upon=0 dnon=0")
    for bit in range(4):
        deck.source(f"c{bit}", f"dc {{vdd*(floor(code/{1 << bit}) - 2*floor(code/{2 << bit}))}}")
    deck.source("low", "dc {vdd*(floor(code/16) - 2*floor(code/32))}")
    for bit in range(7):
        deck.source(f"t{bit}", f"dc {{vdd*(floor(trim/{1 << bit}) - 2*floor(trim/{2 << bit}))}}")
    deck.source("up", "dc {vdd*upon}")
    deck.source("dn", "dc {vdd*dnon}")
    deck.add(f"vupb_source upb_source 0 dc {{vdd*(1 - upon)}}", f"vdnb_source dnb_source 0 dc {{vdd*(1 - dnon)}}")
    deck.buffer("upb_source", "upb")
    deck.buffer("dnb_source", "dnb")
    enable = deck.tie(1)
    deck.add(
        f"Xbias vdd 0 {enable} iref bias",
        "Xcp vdd 0 up upb dn dnb iref c0 c1 c2 c3 low " + " ".join(f"t{bit}" for bit in range(7)) + f" {enable} {enable} vctrl cp",
        "* A stiff source holds VCTRL so that the pump current reads from it",
        "vctl vctrl 0 dc {vdd/2}",
    )
    deck.wire("iref", "vctrl", "upb_source", "dnb_source")
    low, high = VCTRL_MARGIN, vdd - VCTRL_MARGIN
    step = (high - low) / (points - 1)
    sweep = f"dc vctl {low:.5f} {high + step / 10:.5f} {step:.6f}"
    control = []
    for code in range(PUMP_CODES):
        for mode, up, down in (("idle", 0, 0), ("up", 1, 0), ("dn", 0, 1)):
            control += [f"alterparam code={code}", f"alterparam upon={up}", f"alterparam dnon={down}", "reset",
                        sweep, *wrdata(f"cp_{code}_{mode}.txt", "i(vctl)")]
    for trim in (0, 64, 127):
        control += ["alterparam code=7", "alterparam upon=0", "alterparam dnon=0", f"alterparam trim={trim}",
                    "reset", sweep, *wrdata(f"bleed_{trim}.txt", "i(vctl)")]
    return deck.text(control)


LOCK_STEP = 2e-12


def lock_schedule(pump_skews, bbpd_skews, start=1e-9):
    """REF edge times and the skews of DDIV behind them: a settling cycle, the pump's, then the BBPD's."""
    skews = [0.0, *pump_skews, *bbpd_skews]
    edges = [start + REF_PERIOD * index for index in range(len(skews))]
    return np.array(edges), np.array(skews)


def lock_deck(setup, pump_code, vctrl, edges, skews, period=REF_PERIOD, ramp=20e-12, step=LOCK_STEP):
    """PFD, pump and BBPD on one REF and DDIV, with DDIV skewed behind REF by each cycle's skew.

    A stiff source holds VCTRL, so the pump's charge a cycle reads from its
    current. pump_code is a table code, 16 and above in the low range.
    """
    deck = Deck(setup, "pump lock point and BBPD threshold")
    high = period / 2 - ramp
    deck.drive("ref", f"pulse(0 {{vdd}} {edges[0]:.6e} {ramp:.3e} {ramp:.3e} {high:.6e} {period:.6e})")
    points = ["0 0"]
    for edge, skew in zip(edges, skews):
        rise = edge + skew
        points.append(f"{rise:.7e} 0 {rise + ramp:.7e} {{vdd}} {rise + ramp + high:.7e} {{vdd}} "
                      f"{rise + 2 * ramp + high:.7e} 0")
    deck.drive("ddiv", f"pwl({' '.join(points)})")
    enable = deck.tie(1)
    if not 0 <= pump_code < PUMP_CODES:
        raise ParamsError(f"pump code {pump_code} is outside 0 to {PUMP_CODES - 1}")
    for bit, level in enumerate(bits(pump_code, 4)):
        deck.static(f"c{bit}", level)
    deck.static("low", pump_code // PUMP_LOW)
    for bit, level in enumerate(bits(64, 7)):
        deck.static(f"t{bit}", level)
    deck.add(
        f"Xbias vdd 0 {enable} iref bias",
        "Xpfd vdd 0 ref ddiv up upb dn dnb pfd",
        "Xcp vdd 0 up upb dn dnb iref c0 c1 c2 c3 low " + " ".join(f"t{bit}" for bit in range(7)) + f" {enable} {enable} vctrl cp",
        "Xbbpd vdd 0 ref ddiv early bbpd",
        f"Xearly_load 0 vdd early early_load {KIT_INV}",
        f"vctl vctrl 0 dc {vctrl:.5f}",
        "* The reset loop of the PFD has a DC solution other than rest",
        ".nodeset v(xpfd.up_n)={vdd} v(xpfd.dn_n)={vdd} v(xpfd.rst)=0",
        f".tran 1p {edges[-1] + period * 0.9:.6e} 0 {step:.3e}",
    )
    deck.wire("iref", "vctrl", "up", "upb", "dn", "dnb", "early", "early_load")
    return deck.text(["run", *wrdata("waves.txt", "v(ref)", "v(ddiv)", "v(up)", "v(dn)", "v(early)", "i(vctl)")])


# ------------------------------------------------------------------
# DAC decks
# ------------------------------------------------------------------

DAC_MODES = ("en", "preset", "strong", "hold", "zero")


def dac_ports(netlist_text):
    """Code width and the mode pins that the DAC has."""
    ports = subckt_ports(netlist_text, "dac")
    width = len([port for port in ports if re.fullmatch(r"V\d+", port)])
    if width < 8 or ports[2:2 + width] != [f"V{bit}" for bit in range(width)]:
        raise ParamsError(f"dac ports {ports} do not start with VDD VSS V0 upwards")
    for needed in ("HOLD", "PRESET", "EN", "CLK", "VCTRL", "VC1", "HIGHER"):
        if needed not in ports:
            raise ParamsError(f"dac has no {needed} port")
    return {"ports": ports, "width": width, "strong": "STRONG" in ports, "zero": "ZERO" in ports}


def dac_deck(setup, layout, title, clock=None, force=None, pump=False, fixed=None):
    """DAC with the loop filter.

    Without fixed, the code and modes come from sources through kit buffers
    and are parameters for alterparam. fixed holds the code and modes of a
    transient, tied by kit tie cells, because the static kit buffers stall
    the step at every clock edge. clock is the CLK source, driven through
    the source resistor, or None to tie it low. force drives VCTRL through
    100 ohm from a source. pump adds the bias and the pump, both off, on VCTRL.
    """
    deck = Deck(setup, title)
    width = layout["width"]
    deck.add(".param code=0 en_on=1 preset_on=0 strong_on=0 hold_on=0 zero_on=0 iload=0",
             "vdac vdd_dac 0 {vdd}")
    if fixed is None:
        for bit in range(width):
            deck.source(f"v{bit}", f"dc {{vdd*(floor(code/{1 << bit}) - 2*floor(code/{2 << bit}))}}")
        for mode in DAC_MODES:
            deck.source(mode, f"dc {{vdd*{mode}_on}}")
    else:
        for bit, level in enumerate(bits(fixed["code"], width)):
            deck.static(f"v{bit}", level)
        for mode in DAC_MODES:
            deck.static(mode, fixed.get(mode, 0))
    if clock is None:
        deck.static("clk", 0)
    else:
        deck.drive("clk", clock)
    nets = {"VDD": "vdd_dac", "VSS": "0", "HOLD": "hold", "PRESET": "preset", "STRONG": "strong", "ZERO": "zero",
            "EN": "en", "CLK": "clk", "VCTRL": "vctrl", "VC1": "vc1", "HIGHER": "higher",
            **{f"V{bit}": f"v{bit}" for bit in range(width)}}
    deck.add("Xdac " + " ".join(nets[port] for port in layout["ports"]) + " dac",
             "Xlpf vctrl vc1 0 lpf",
             # HIGHER drives the D pin of the logic flop that samples it
             f"Xhigher_load 0 vdd higher higher_load {KIT_INV}",
             "iprobe 0 vctrl dc {iload}")
    if force is not None:
        deck.add(f"vforce force 0 {force}", "Rforce force vctrl {100*rfactor}")
    if pump:
        off = deck.tie(0)
        for bit, level in enumerate(bits(7, 4)):
            deck.static(f"c{bit}", level)
        deck.static("low", 0)
        for bit, level in enumerate(bits(64, 7)):
            deck.static(f"t{bit}", level)
        deck.static("up", 0)
        deck.static("dn", 0)
        deck.static("upb", 1)
        deck.static("dnb", 1)
        deck.add(f"Xbias vdd 0 {off} iref bias",
                 "Xcp vdd 0 up upb dn dnb iref c0 c1 c2 c3 low " + " ".join(f"t{bit}" for bit in range(7))
                 + f" {off} {off} vctrl cp")
        deck.wire("iref")
    deck.add(".nodeset v(higher)=0")
    deck.wire("vctrl", "vc1", "higher", "higher_load")
    return deck


def dac_static_control(layout, codes, middle, strong_codes):
    """Operating points: levels through the plain preset, source resistance, levels through the strong drive."""
    control = []

    def point(name, **settings):
        control.extend(f"alterparam {key}={value}" for key, value in settings.items())
        control.extend(["reset", "op", "let level = v(vctrl)", f"echo {name} = $&level"])

    for code in codes:
        point(f"plain_{code}", code=code, preset_on=1, strong_on=0, iload=0)
    for index, current in enumerate((1e-6, -1e-6)):
        point(f"probe_{index}", code=middle, preset_on=1, strong_on=0, iload=f"{current:g}")
    if layout["strong"]:
        for code in strong_codes:
            point(f"strong_{code}", code=code, preset_on=1, strong_on=1, iload=0)
    return control


HOLD_FORCE_OHMS = 100
HOLD_FORCE_TIME = 100e-9


def hold_deck(setup, layout, code, points, stop, step):
    """Standby hold at one code, EN and HOLD high, the pump off on VCTRL.

    VC1 is forced through HOLD_FORCE_OHMS at each of points in turn, and
    each run prints VC1 and the current into it at HOLD_FORCE_TIME. A last
    run with the force let go goes to stop from the standby operating
    point, at steps of at most step, and writes VC1.
    """
    deck = dac_deck(setup, layout, "dac standby hold", pump=True, fixed={"code": code, "hold": 1, "en": 1})
    deck.add(".param rforce1=1e15 vforce1=0",
             "vforce1 force1 0 dc {vforce1}",
             "rforce1 force1 vc1 {rforce1}")
    control = []
    for index, point in enumerate(points):
        control += [f"alterparam rforce1={HOLD_FORCE_OHMS}", f"alterparam vforce1={point:.6f}", "reset",
                    f"tran 1n {HOLD_FORCE_TIME:.4e} 0 1n",
                    f"meas tran point_v find v(vc1) at={HOLD_FORCE_TIME:.4e}",
                    f"meas tran point_i find i(vforce1) at={HOLD_FORCE_TIME:.4e}",
                    "let point_i = -point_i",
                    f"echo hold_v_{index} = $&point_v", f"echo hold_i_{index} = $&point_i"]
    control += ["alterparam rforce1=1e15", "reset", f"tran 1n {stop:.4e} 0 {step:.3e}",
                *wrdata("waves.txt", "v(vc1)")]
    return deck.text(control)


def staircase(levels, edges, lead):
    """PWL text that holds each level from lead before its clock edge."""
    points = [f"0 {levels[0]:.6f}"]
    for level, previous, edge in zip(levels[1:], levels[:-1], edges[1:]):
        change = edge - lead
        points.append(f"{change:.6e} {previous:.6f} {change + 10e-12:.6e} {level:.6f}")
    return "pwl(" + " ".join(points) + ")"


# ------------------------------------------------------------------
# Bias start
# ------------------------------------------------------------------

BIAS_ENABLE = 2e-9
BIAS_STOP   = 300e-9


def bias_deck(setup, vctrl, pump_code=7):
    """Bias and pump from standby, EN rising at BIAS_ENABLE, the reference current read on its way."""
    deck = Deck(setup, "bias start")
    # EN is written in 1 ps points for 200 ps, which holds the step short
    # while the bias and pump turn on. Without them the run stopped at the
    # edge at ff_0v735_m40c with any step above 1 ps.
    points = [f"0 0 {BIAS_ENABLE:.4e} 0"]
    for index in range(1, 201):
        level = min(1.0, index / 20)
        points.append(f"{BIAS_ENABLE + index * 1e-12:.4e} {{vdd*{level:.3f}}}")
    deck.drive("en", f"pwl({' '.join(points)})")
    for bit, level in enumerate(bits(pump_code, 4)):
        deck.static(f"c{bit}", level)
    deck.static("low", pump_code // PUMP_LOW)
    for bit, level in enumerate(bits(64, 7)):
        deck.static(f"t{bit}", level)
    deck.static("up", 0)
    deck.static("dn", 0)
    deck.static("upb", 1)
    deck.static("dnb", 1)
    deck.add(
        "Xbias vdd 0 en iref_bias bias",
        "viref iref_bias iref dc 0",
        "Xcp vdd 0 up upb dn dnb iref c0 c1 c2 c3 low " + " ".join(f"t{bit}" for bit in range(7)) + " en en vctrl cp",
        f"vctl vctrl 0 dc {vctrl:.5f}",
        f".tran 10p {BIAS_STOP:.4e} 0 100p",
    )
    deck.wire("iref", "iref_bias", "vctrl")
    return deck.text(["run", *wrdata("waves.txt", "v(en)", "i(viref)")])


# ------------------------------------------------------------------
# Mismatch of the DAC pairs
# ------------------------------------------------------------------

def device_lines(netlist_text, name):
    """Transistors of subcircuit name as (name, drain, gate, source, fins, length, mismatch)."""
    devices = []
    for line in subckt_body(netlist_text, name):
        words = line.split("$")[0].split(";")[0].split()
        if not words or words[0][0].lower() != "n" or len(words) < 6:
            continue
        settings = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        fins = int(float(settings.get("nfin", "1")))
        length = spice_number(settings.get("l", "21n"))
        devices.append((words[0], words[1].upper(), words[2].upper(), words[3].upper(), fins, length,
                        "delvtrand" in line.lower()))
    return devices


def device_sigma(fins, length, avt=25e-3):
    """Threshold sigma of one device by the project's rule: avt / sqrt(fins * L / 21 nm)."""
    return avt / math.sqrt(fins * length / 21e-9)


def pair_sigmas(netlist_text, has_drive, name="dac", output="OUT", feedback=("VCTRL", "FB")):
    """Designed input-referred offset sigma of the comparator pair and of the drive pair.

    A pair is two matched devices with mismatch on one source node, one of
    them gated by the DAC output. The drive's pair senses VCTRL on its other
    gate, directly or through its feedback select (FB). Without a drive, a
    pair on VCTRL is the comparator's. The matched devices that load the
    pair's drains are counted at the pair's weight, an upper bound while
    they run at a gm/Id no higher.
    """
    devices = [device for device in device_lines(netlist_text, name) if device[6]]
    pairs = []
    for first in devices:
        for second in devices:
            if first[0] < second[0] and first[3] == second[3] and first[4:6] == second[4:6] \
                    and output in (first[2], second[2]):
                pairs.append((first, second))
    sigmas = {}
    for first, second in pairs:
        other = second[2] if first[2] == output else first[2]
        kind = "drive" if other in feedback and has_drive else "comparator"
        drains = {first[1], second[1]}
        loads = [device for device in devices if device not in (first, second) and device[1] in drains]
        total = 2 * device_sigma(*first[4:6]) ** 2
        if len(loads) == 2 and loads[0][4:6] == loads[1][4:6]:
            total += 2 * device_sigma(*loads[0][4:6]) ** 2
        if kind in sigmas:
            raise ParamsError(f"more than one {kind} pair in {name}")
        sigmas[kind] = math.sqrt(total)
    return sigmas
