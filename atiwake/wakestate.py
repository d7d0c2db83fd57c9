# ------------------------------------------------------------------
# wakestate.py   wake start state file of the wake bench
# ------------------------------------------------------------------

import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

REF_PERIOD_PS = 4000.0

NUMBERS = ("vctrl_before_v", "vc1_before_v", "vctrl_error_mv", "vc1_error_mv", "first_offset_ps",
           "pump_start_offset_ps", "vco_period_ps")
KEYS = ("corner", *NUMBERS)
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


class WakeStateError(ValueError):
    pass


def state_path(corner, folder=ROOT / "model" / "params"):
    return Path(folder) / f"wake_{corner}.txt"


def read_wake_state(path, corner):
    """Keys of a wake state file as a dict, the corner as text and the rest as floats.

    The file must hold every key once, name the corner it is read for, and
    carry nothing else but comments and blank lines.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WakeStateError(f"wake state {path}: {error.strerror or error}") from error

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = LINE.match(stripped)
        if not match:
            raise WakeStateError(f"{path}:{number}: unparsed line {line!r}")
        key, raw = match.groups()
        if key not in KEYS:
            raise WakeStateError(f"{path}:{number}: unknown key {key}")
        if key in found:
            raise WakeStateError(f"{path}:{number}: {key} given twice")
        if key == "corner":
            found[key] = raw
            continue
        try:
            value = float(raw)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise WakeStateError(f"{path}:{number}: {key} = {raw} is not a finite number")
        found[key] = value

    missing = [key for key in KEYS if key not in found]
    if missing:
        raise WakeStateError(f"{path}: no {', '.join(missing)}")
    if found["corner"] != corner:
        raise WakeStateError(f"{path}: corner {found['corner']} where {corner} is wanted")
    if not found["vco_period_ps"] > 0:
        raise WakeStateError(f"{path}: vco_period_ps = {found['vco_period_ps']} is not positive")

    # Each offset is taken against the nearest REF edge
    for key in ("first_offset_ps", "pump_start_offset_ps"):
        if abs(found[key]) > REF_PERIOD_PS / 2:
            raise WakeStateError(f"{path}: {key} = {found[key]} is more than half a REF period")
    return found
