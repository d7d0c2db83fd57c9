# ------------------------------------------------------------------
# wake.py   wake figures and the wake start state file
# ------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from atiwake.edges import crossings

# Sequencer states as STATE gives them
S_LOCKED  = 6
S_STANDBY = 7
S_WAKE    = 8

STATE_KEYS = ("vctrl_before_v", "vc1_before_v", "vctrl_error_mv", "vc1_error_mv", "first_offset_ps",
              "pump_start_offset_ps", "vco_period_ps")

# Agreement of a run with the committed state file
MATCH_MV = 0.05
MATCH_PS = 1.0


class WakeError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Oscillator fit
# ------------------------------------------------------------------

def oscillator_fit(levels, frequencies, centre, slope):
    """Quadratic of frequency against VCTRL, highest power first, through centre with slope.

    The curvature comes from a quadratic through every point of the band,
    and the line from the band's lock pair, so the fit keeps the model's
    own frequency and gain at its lock point.
    """
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.size < 3 or levels.size != frequencies.size or not np.all(np.isfinite(frequencies)):
        raise WakeError("a band needs three or more finite ring points")
    curvature = np.polyfit(levels, frequencies, 2)[0]
    v0, f0 = centre
    return np.array([curvature, slope - 2 * curvature * v0, f0 - slope * v0 + curvature * v0 * v0])


def lock_vctrl(fit, target, low, high):
    """VCTRL inside [low, high] at which the fit gives target."""
    shifted = np.array(fit, dtype=float)
    shifted[-1] -= target
    roots = [root.real for root in np.roots(shifted)
             if abs(root.imag) < 1e-12 and low - 1e-9 <= root.real <= high + 1e-9]
    if not roots:
        raise WakeError(f"no VCTRL in {low:.3f} to {high:.3f} V gives {target / 1e9:.4f} GHz")
    return float(min(roots, key=lambda root: abs(root - (low + high) / 2)))


# ------------------------------------------------------------------
# Loop start
# ------------------------------------------------------------------

def edge_errors(first_errors, start, pump, filter_rc, gain, edges):
    """DDIV time errors of a linear charge-pump loop, one a REF cycle.

    first_errors are the errors that the divider's own start gives the
    first edges, the last of them holding after that. start is the offset
    of (VC1, VCTRL) from the lock level at the first edge. pump is
    (current, REF period), filter_rc is (R, C1, C2) and gain is Kv over the
    VCO frequency in 1/V. A positive error is a late DDIV, which pumps up,
    and a higher VCTRL makes the following edges earlier.
    """
    current, period = pump
    r, c1, c2 = filter_rc
    if not (current > 0 and period > 0 and r > 0 and c1 > 0 and c2 > 0 and gain > 0):
        raise WakeError("the loop needs a positive pump current, period, filter and gain")
    if len(first_errors) == 0 or edges < len(first_errors):
        raise WakeError("the loop needs its first errors and at least as many edges")

    # Each pump pulse is short beside R C2, so its charge lands on C2 at
    # once, and the two capacitors then share it through R
    tau = r * c1 * c2 / (c1 + c2)
    decay = math.exp(-period / tau)
    share = c1 / (c1 + c2)
    vc1, vctrl = (float(value) for value in start)
    drift = 0.0
    errors = np.empty(edges)
    for edge in range(edges):
        error = first_errors[min(edge, len(first_errors) - 1)] + drift
        errors[edge] = error
        vctrl += current * error / c2
        mean = (c1 * vc1 + c2 * vctrl) / (c1 + c2)
        difference = vctrl - vc1
        drift -= gain * (mean * period + share * difference * tau * (1 - decay))
        difference *= decay
        vctrl = mean + share * difference
        vc1 = mean - (1 - share) * difference
    return errors


def start_levels(first_errors, pump, filter_rc, gain, drive, edges=48, settled=6):
    """VC1 offset and preset code step that settle the loop fastest.

    Before the MMD's release the preset drive holds VCTRL at the level of
    the preset code for drive = (time, LSB, codes, base), where base is the
    level of the unstepped code from the lock level, and pulls VC1 towards
    it through R. Both offsets are chosen together, since a late start alone
    would leave the slow tail of R C1 that one offset cannot cancel. They
    minimise the squared DDIV errors from edge `settled` on. Returns the
    VC1 offset at the run's start and the code step.
    """
    duration, lsb, codes, base = drive
    r, c1, _ = filter_rc
    if not (duration >= 0 and lsb > 0 and codes >= 0):
        raise WakeError("the preset drive needs a time, a positive LSB and a code range")
    pull = 1 - math.exp(-duration / (r * c1))

    def cost(offset, step):
        vctrl = base + step * lsb
        vc1 = offset + (vctrl - offset) * pull
        errors = edge_errors(first_errors, (vc1, vctrl), pump, filter_rc, gain, edges)
        return float(np.sum(errors[settled:] ** 2))

    def best_offset(step):
        low, high = -SEARCH_SPAN, SEARCH_SPAN
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(60):
            left = high - ratio * (high - low)
            right = low + ratio * (high - low)
            if cost(left, step) < cost(right, step):
                high = right
            else:
                low = left
        return (low + high) / 2

    choices = [(best_offset(step), step) for step in range(-codes, codes + 1)]
    offset, step = min(choices, key=lambda choice: cost(*choice))
    if abs(offset) > SEARCH_SPAN * 0.99:
        raise WakeError(f"no VC1 offset within {SEARCH_SPAN * 1e3:.0f} mV settles the loop")
    return offset, step


SEARCH_SPAN = 5e-3


def start_phase(frequency, ring_on, crossing):
    """First whole count and start phase so that the phase reaches that count at the crossing time.

    The phase rests until ring_on and then runs at frequency.
    """
    if not crossing > ring_on or not frequency > 0:
        raise WakeError("the first crossing must follow the ring's start")
    cycles = frequency * (crossing - ring_on)
    first = math.ceil(cycles)
    return first, first - cycles


# ------------------------------------------------------------------
# Sequence from STATE and CP_EN
# ------------------------------------------------------------------

def state_codes(time, bits, vdd):
    """STATE as an integer trace from its four bit waveforms, most significant first."""
    if len(bits) != 4:
        raise WakeError("STATE needs four bits")
    code = np.zeros(len(time), dtype=int)
    for bit in bits:
        code = code * 2 + (np.asarray(bit) > vdd / 2)
    return code


def entries(time, code, state):
    """Times at which code enters state."""
    inside = code == state
    index = np.nonzero(inside[1:] & ~inside[:-1])[0] + 1
    return np.asarray(time)[index]


def sequence(time, code, cp_en, vdd):
    """Times of the locked, standby and wake entries and of CP_EN rising at the wake.

    Every one must be there, in that order, or the run did not go through the wake.
    """
    locked = entries(time, code, S_LOCKED)
    if locked.size == 0:
        raise WakeError("the logic never went locked")
    standby = entries(time, code, S_STANDBY)
    standby = standby[standby > locked[0]]
    if standby.size == 0:
        raise WakeError("the logic went locked but never into standby")
    wake = entries(time, code, S_WAKE)
    wake = wake[wake > standby[0]]
    if wake.size == 0:
        raise WakeError("the logic never woke from standby")
    rises = crossings(time, cp_en, vdd / 2)
    rises = rises[rises > wake[0]]
    if rises.size == 0:
        raise WakeError("CP_EN did not rise after the wake")
    return {"locked": float(locked[0]), "standby": float(standby[0]), "wake": float(wake[0]),
            "pump": float(rises[0])}


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def cycle_mean(time, value, start, stop):
    """Mean of value over [start, stop] by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise WakeError(f"no samples over {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def before_standby(time, value, reference, standby):
    """Mean of value over the last whole REF cycle before the standby entry."""
    reference = np.asarray(reference)
    earlier = reference[reference <= standby]
    if earlier.size < 2:
        raise WakeError("fewer than two REF edges before standby")
    return cycle_mean(time, value, earlier[-2], earlier[-1])


def pump_edge(reference, pump):
    """REF edge on which CP_EN rose: the last one before its rise."""
    reference = np.asarray(reference)
    earlier = reference[reference <= pump]
    if earlier.size == 0 or pump - earlier[-1] > 0.5 * np.median(np.diff(reference)):
        raise WakeError("no REF edge within half a cycle before CP_EN rose")
    return float(earlier[-1])


def nearest_offset(reference, edge):
    """t(edge) - t(REF) against the REF edge nearest to it."""
    reference = np.asarray(reference)
    if reference.size == 0:
        raise WakeError("no REF edges")
    nearest = reference[np.argmin(np.abs(reference - edge))]
    if abs(edge - nearest) > 0.5 * np.median(np.diff(reference)) + 1e-15:
        raise WakeError("the DDIV edge lies outside the REF edges")
    return float(edge - nearest)


def first_after(edges, after):
    edges = np.asarray(edges)
    later = edges[edges > after]
    if later.size == 0:
        raise WakeError(f"no edge after {after:.4g} s")
    return float(later[0])


def wake_figures(data, reference, ddiv, release, points, vdd, period):
    """Errors of VCTRL and VC1 at the pump's start, and the first offsets of DDIV after the wake.

    release is the MMD's release at the wake, points the sequence times,
    period the VCO period at the level before standby.
    """
    time = data["time"]
    for name in ("v(vctrl)", "v(vc1)"):
        if name not in data:
            raise WakeError(f"no {name} in the waveforms")
    standby, pump = points["standby"], points["pump"]
    if not standby < release < pump:
        raise WakeError("the MMD release does not lie between the standby and the pump start")
    vctrl_before = before_standby(time, data["v(vctrl)"], reference, standby)
    vc1_before = before_standby(time, data["v(vc1)"], reference, standby)
    start = pump_edge(reference, pump)
    vctrl_at = float(np.interp(start, time, data["v(vctrl)"]))
    vc1_at = float(np.interp(start, time, data["v(vc1)"]))
    first = nearest_offset(reference, first_after(ddiv, release))
    pump_start = nearest_offset(reference, first_after(ddiv, pump))
    if not period > 0:
        raise WakeError("the VCO period must be positive")
    return {
        "vctrl_before_v": vctrl_before,
        "vc1_before_v": vc1_before,
        "vctrl_error_mv": (vctrl_at - vctrl_before) * 1e3,
        "vc1_error_mv": (vc1_at - vc1_before) * 1e3,
        "first_offset_ps": first * 1e12,
        "pump_start_offset_ps": pump_start * 1e12,
        "vco_period_ps": period * 1e12,
        "first_offset_periods": first / period,
        "pump_start_offset_periods": pump_start / period,
        "pump_edge_s": start,
    }


def pump_run(reference, ddiv, pump, span):
    """DDIV against REF over span after the pump's start: the largest offset with its sign, and the mean.

    Every REF period of the span must hold a DDIV edge, so a run that ends
    early or loses edges fails.
    """
    reference = np.asarray(reference)
    ddiv = np.asarray(ddiv)
    if reference.size < 2 or not span > 0:
        raise WakeError("the pump's run needs REF edges and a positive span")
    period = float(np.median(np.diff(reference)))
    inside = ddiv[(ddiv > pump) & (ddiv <= pump + span)]
    if inside.size < round(span / period) or inside.size == 0 or inside[-1] < pump + span - period:
        raise WakeError(f"{inside.size} DDIV edges in the {span * 1e9:.0f} ns after the pump's start")
    offsets = np.array([nearest_offset(reference, edge) for edge in inside])
    largest = offsets[np.argmax(np.abs(offsets))]
    return {"pump_run_max_ps": float(largest) * 1e12, "pump_run_mean_ps": float(np.mean(offsets)) * 1e12,
            "pump_run_edges": int(inside.size)}


def release_after(time, mmd_rst, after, vdd):
    """Fall of MMD_RST after a time."""
    falls = crossings(time, mmd_rst, vdd / 2, "fall")
    falls = falls[falls > after]
    if falls.size == 0:
        raise WakeError("the MMD was not released after the wake")
    return float(falls[0])


# ------------------------------------------------------------------
# State file
# ------------------------------------------------------------------

def format_state(corner, figures):
    lines = [f"# wake_{corner}.txt   wake start state at {corner}",
             "# Generated by make wake-state (benches/wake.py, schematic); do not edit.",
             f"{'corner':<20} = {corner}"]
    formats = {"vctrl_before_v": "{:.4f}", "vc1_before_v": "{:.4f}", "vctrl_error_mv": "{:.3f}",
               "vc1_error_mv": "{:.3f}", "first_offset_ps": "{:.1f}", "pump_start_offset_ps": "{:.1f}",
               "vco_period_ps": "{:.1f}"}
    for key in STATE_KEYS:
        if key not in figures or not np.isfinite(figures[key]):
            raise WakeError(f"no finite {key} for the state file")
        lines.append(f"{key:<20} = {formats[key].format(figures[key])}")
    return "\n".join(lines) + "\n"


def read_state(path, corner):
    """Keys of a state file, which must hold every key once and name corner."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WakeError(f"{path}: {error}") from error
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] in found:
            raise WakeError(f"{path}:{number}: unparsed or repeated line {line!r}")
        found[match[1]] = match[2]
    if found.pop("corner", None) != corner:
        raise WakeError(f"{path}: no corner line for {corner}")
    state = {}
    for key in STATE_KEYS:
        if key not in found:
            raise WakeError(f"{path}: no {key}")
        try:
            state[key] = float(found.pop(key))
        except ValueError as error:
            raise WakeError(f"{path}: {key} is not a number") from error
    if found:
        raise WakeError(f"{path}: unknown keys {sorted(found)}")
    return state


def state_matches(run, committed):
    """1 when every key of the run is within the file's resolution of the committed one."""
    for key in STATE_KEYS:
        if key.endswith("_v"):
            limit = MATCH_MV * 1e-3
        elif key.endswith("_mv"):
            limit = MATCH_MV
        else:
            limit = MATCH_PS
        if not abs(run[key] - committed[key]) <= limit:
            return 0, key
    return 1, None
