# ------------------------------------------------------------------
# agreement.py   model against a loop run, cycle by cycle
# ------------------------------------------------------------------

import math
import numbers
from pathlib import Path

import numpy as np

from atiwake import modelsim

PHASE_STEP   = 40e-12
REF_PERIOD   = 4e-9
LEAST        = 5
SEED         = 1
FIRST_CYCLES = 4

# Start state: name, type, lowest, highest
STATE = {
    "vctrl":         (float, 0.0, 1.0),
    "vc1":           (float, 0.0, 1.0),
    "band":          (int, 0, 15),
    "pump_code":     (int, 0, 31),
    "trim":          (int, 0, 127),
    "dtc_gain":      (int, 1, 65535),
    "start":         (float, -REF_PERIOD / 2, REF_PERIOD / 2),
    "ring_error_hz": (float, -1e9, 1e9),
    "ring_vctrl":    (float, 0.0, 1.0),
}


class AgreementError(modelsim.ModelError):
    pass


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def check_state(state):
    """Every start value present, of its kind and in its range, and nothing else."""
    if not isinstance(state, dict):
        raise AgreementError(f"the start state must be a dict, not {type(state).__name__}")
    missing = sorted(set(STATE) - set(state))
    unknown = sorted(set(state) - set(STATE))
    if missing or unknown:
        raise AgreementError(f"start state: missing {missing}, unknown {unknown}")
    checked = {}
    for name, (kind, lowest, highest) in STATE.items():
        value = state[name]
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise AgreementError(f"start state: {name} = {value!r} is not a number")
        if kind is int and value != int(value):
            raise AgreementError(f"start state: {name} = {value!r} is not a whole code")
        if not (math.isfinite(value) and lowest <= value <= highest):
            raise AgreementError(f"start state: {name} = {value!r} is outside {lowest} to {highest}")
        checked[name] = kind(value)
    return checked


def check_offsets(offsets):
    """REF to DDIV offsets (s), one a REF cycle, as a float array."""
    try:
        values = np.asarray(offsets, dtype=float)
    except (TypeError, ValueError) as error:
        raise AgreementError(f"offsets that are not numbers: {error}") from error
    if values.ndim != 1 or values.size < LEAST:
        raise AgreementError(f"need at least {LEAST} offsets in one row, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise AgreementError("offsets that are not finite")
    if np.any(np.abs(values) >= REF_PERIOD / 2):
        raise AgreementError("an offset of half a REF period or more, which is no phase error")
    return values


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def worst_difference(model, run, step=PHASE_STEP):
    """Largest difference of two offset records as a percentage of the step, and its cycle."""
    model = np.asarray(model, dtype=float)
    run = np.asarray(run, dtype=float)
    if model.shape != run.shape or model.ndim != 1 or model.size == 0:
        raise AgreementError(f"the model gave {model.size} cycles against the run's {run.size}")
    difference = np.abs(model - run)
    if not np.all(np.isfinite(difference)):
        raise AgreementError("offsets that are not finite")
    worst = int(np.argmax(difference))
    return float(difference[worst] / step * 100), worst


def cycle_frequencies(offsets, n, period=REF_PERIOD):
    """VCO frequency less N F_REF (Hz) over each REF cycle, from the change of the REF to DDIV offset.

    A DDIV edge that comes d earlier each cycle means a DIV period of
    period - d, so the VCO runs at N / (period - d).
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise AgreementError("at least two finite offsets in one row are needed for a frequency")
    if isinstance(n, bool) or not isinstance(n, numbers.Real) or not n > 1:
        raise AgreementError(f"division ratio {n!r} is not a number above 1")
    n = float(n)
    return n / (period + np.diff(offsets)) - n / period


def first_cycles(model, run, n, count=FIRST_CYCLES):
    """Largest phase and VCO frequency differences, model less run, over the first count closed cycles.

    The phase is compared at the first count + 1 samples and the frequency
    over the count cycles between them. Each worst keeps its sign.
    """
    model = np.asarray(model, dtype=float)
    run = np.asarray(run, dtype=float)
    if model.shape != run.shape or model.ndim != 1 or model.size < count + 1:
        raise AgreementError(f"{count + 1} samples of each record needed, got {model.size} and {run.size}")
    phase = model[:count + 1] - run[:count + 1]
    model_hz = cycle_frequencies(model[:count + 1], n)
    run_hz = cycle_frequencies(run[:count + 1], n)
    frequency = model_hz - run_hz
    phase_cycle = int(np.argmax(np.abs(phase)))
    frequency_cycle = int(np.argmax(np.abs(frequency)))
    return {
        "phase_error_s": float(phase[phase_cycle]),
        "phase_cycle": phase_cycle,
        "frequency_error_hz": float(frequency[frequency_cycle]),
        "frequency_cycle": frequency_cycle,
        "model_hz": model_hz,
        "run_hz": run_hz,
    }


def compare(params_path, state, offsets, workdir, name, n=18.4):
    """Model's step scenario from a run's start state, against that run's offsets.

    state holds the filter voltages, codes and DTC gain of the run's first
    closed REF cycle, its start phase error (s) and the ring's frequency error
    (Hz at the VCO) measured at ring_vctrl. offsets are the run's REF to DDIV
    offsets (s, DDIV late positive), one a REF cycle from the first closed
    edge. The model runs noiseless in workdir/name for as many cycles.
    """
    state = check_state(state)
    offsets = check_offsets(offsets)
    if not name or not str(name).isidentifier():
        raise AgreementError(f"the name {name!r} can't name a work folder")
    folder = Path(workdir) / str(name)

    # Model run
    try:
        figures = modelsim.run(
            params_path, "step", folder, seed=SEED, n=n, jitter=0,
            vctrl=f"{state['vctrl']:.6f}", vc1=f"{state['vc1']:.6f}", band=state["band"],
            pump_code=state["pump_code"], trim=state["trim"], dtc_gain=state["dtc_gain"],
            start_ps=f"{state['start'] * 1e12:.4f}", cycles=offsets.size,
            ring_error_hz=f"{state['ring_error_hz']:.1f}", ring_vctrl=f"{state['ring_vctrl']:.6f}")
    except modelsim.ModelError as error:
        raise AgreementError(f"{name}: the model's step run failed: {error}") from error

    model = np.atleast_1d(np.asarray(figures["step_error_ps"], dtype=float)) * 1e-12
    if model.size != offsets.size or figures["step_cycles"] != offsets.size:
        raise AgreementError(f"{name}: the model printed {model.size} cycles against the run's {offsets.size}")
    error_pct, worst = worst_difference(model, offsets)
    return {
        "error_pct": error_pct,
        "worst_cycle": worst,
        "model_offsets": model,
        "start_hz": figures["step_start_hz"],
        "first": first_cycles(model, offsets, n),
    }
