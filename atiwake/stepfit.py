# ------------------------------------------------------------------
# stepfit.py   loop bandwidth from a phase step record
# ------------------------------------------------------------------

import dataclasses
import math

import numpy as np
from scipy.optimize import minimize_scalar

from atiwake import loopeq

REF_PERIOD = 4e-9
LEAST      = 64
LOWEST     = 0.25
HIGHEST    = 4.0
GRID       = 57
MISFIT     = 0.05


class StepFitError(ValueError):
    pass


def check_record(record, step, fraction_period, least=LEAST):
    """The record as a float array, with the step and the fraction period checked."""
    try:
        values = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise StepFitError(f"step record holds values that are not numbers ({error})") from error
    if values.ndim != 1 or values.size < least:
        raise StepFitError(f"step record of shape {values.shape}, at least {least} samples in one row needed")
    if not np.all(np.isfinite(values)):
        raise StepFitError("step record holds a sample that is not finite")
    if not (isinstance(step, (int, float)) and math.isfinite(step) and step > 0):
        raise StepFitError(f"step {step!r} is not a positive size")
    if isinstance(fraction_period, bool) or not isinstance(fraction_period, int) or fraction_period < 1:
        raise StepFitError(f"fraction period {fraction_period!r} is not a whole number of cycles")
    if values.size < 8 * fraction_period:
        raise StepFitError(f"{values.size} samples hold fewer than eight fraction periods of {fraction_period}")
    return values


def scaled(loop, factor):
    """The loop with its gain Icp Kv / N scaled by factor."""
    return dataclasses.replace(loop, icp=loop.icp * factor)


def misfit(record, loop, step, fraction_period, period=REF_PERIOD):
    """Rms difference (s) of the record from the loop's response, and the pattern taken out.

    The record's steady error repeats with the fraction period (DTC
    quantisation and the pump's lock offset), so its mean at each place in
    the period is taken out first. The step size is known.

    The pump delivers each edge's charge at that edge, where the equations
    spread it over the REF period about the edge. The equations' loop
    therefore starts half a period ahead of the step's edge, and edge n of
    the record is read at n + 1/2 periods.
    """
    response = step * loopeq.step_error(loop, record.size, period, advance=period / 2)
    rest = record - response
    places = np.arange(record.size) % fraction_period
    pattern = np.array([rest[places == place].mean() for place in range(fraction_period)])
    residual = rest - pattern[places]
    return float(np.sqrt(np.mean(residual ** 2))), pattern


def fit(record, loop, step, fraction_period=1, period=REF_PERIOD, limit=MISFIT):
    """Gain factor on the loop equations that fits a phase step record, and the bandwidth that it gives.

    record holds the phase error (s) at each REF edge from the step's own
    edge on, step is the step's size (s), and loop the equations of the
    same lock point. The factor is searched from LOWEST to HIGHEST, and a
    best fit at either end, or a misfit above limit times the step, fails.
    """
    record = check_record(record, step, fraction_period)

    def cost(logarithm):
        return misfit(record, scaled(loop, math.exp(logarithm)), step, fraction_period, period)[0]

    grid = np.linspace(math.log(LOWEST), math.log(HIGHEST), GRID)
    costs = [cost(point) for point in grid]
    best = int(np.argmin(costs))
    if best in (0, GRID - 1):
        raise StepFitError(f"the best gain factor lies at the end of {LOWEST} to {HIGHEST}")
    found = minimize_scalar(cost, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                            options={"xatol": 1e-6})
    factor = math.exp(found.x)
    error, pattern = misfit(record, scaled(loop, factor), step, fraction_period, period)
    if not error <= limit * step:
        raise StepFitError(f"the record leaves the loop equations by {error * 1e12:.3f} ps rms at the best factor "
                           f"{factor:.3f}, more than {limit * 100:.0f}% of the {step * 1e12:.2f} ps step")
    return {
        "factor": factor,
        "bandwidth_hz": loopeq.bandwidth(scaled(loop, factor)),
        "misfit_s": error,
        "unscaled_misfit_s": misfit(record, loop, step, fraction_period, period)[0],
        "pattern_s": pattern,
    }


def worst_error(pairs):
    """Of (row, fitted) bandwidth pairs, the index and the signed error (%) of the fit furthest from its row."""
    pairs = list(pairs)
    if not pairs:
        raise StepFitError("no bandwidths to compare")
    errors = []
    for row, fitted in pairs:
        if not (math.isfinite(row) and math.isfinite(fitted) and row > 0 and fitted > 0):
            raise StepFitError(f"bandwidths {row!r} and {fitted!r} are not both positive numbers")
        errors.append((fitted / row - 1) * 100)
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return worst, errors[worst]
