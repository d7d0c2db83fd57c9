# ------------------------------------------------------------------
# area.py   pre-layout area estimate from the netlists
# ------------------------------------------------------------------
# Each transistor takes (nfin + 2) fin pitches by (L / 21 nm, rounded up,
# + 1) gate pitches, each capacitor its value at 2 fF/um2 and each resistor
# its squares at 500 ohm/sq, 0.2 um wide, with as much again for spacing.

import math
import re
from pathlib import Path

from atiwake.params import ParamsError, spice_number, value_of

ROOT = Path(__file__).resolve().parents[1]

FIN_PITCH     = 27e-9
GATE_PITCH    = 54e-9
GATE_LENGTH   = 21e-9
CAP_DENSITY   = 2e-15 / 1e-12
SHEET_OHMS    = 500.0
RESISTOR_WIDE = 0.2e-6
SPACING       = 2.0

# Blocks of the analog top, each once, where the top netlist is not there
BLOCKS = ("ring", "outbuf", "mmd", "dtc", "pfd", "cp", "bias", "lpf", "bbpd", "dac")


class AreaError(ParamsError):
    pass


def transistor_um2(fins, length):
    if fins < 1 or length <= 0:
        raise AreaError(f"transistor of {fins} fins and length {length} has no size")
    gates = math.ceil(round(max(length, GATE_LENGTH) / GATE_LENGTH, 6)) + 1
    return (fins + 2) * FIN_PITCH * gates * GATE_PITCH * 1e12


def capacitor_um2(farads):
    return farads / CAP_DENSITY * 1e12


def resistor_um2(ohms):
    squares = ohms / SHEET_OHMS
    return squares * RESISTOR_WIDE ** 2 * SPACING * 1e12


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

def subcircuits(text):
    """Parameters and body lines of every subcircuit, continuation lines joined, by lower-case name."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, name = {}, None
    for line in joined:
        words = line.split("$")[0].split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            found[name] = {"defaults": _settings(words[2:]), "lines": []}
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name]["lines"].append(words)
    return found


def _settings(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def _number(text, values):
    """A number, or a brace expression of the subcircuit's parameters such as {NP} or {2*NN}."""
    text = text.strip()
    if not text.startswith("{"):
        return spice_number(text)
    expression = text.strip("{}").lower()
    for key in sorted(values, key=len, reverse=True):
        expression = re.sub(rf"\b{key}\b", f"({values[key]})", expression)
    if not re.fullmatch(r"[\d.e+\-*/() ]+", expression):
        raise AreaError(f"unparsed expression {text!r}")
    return float(eval(expression, {"__builtins__": {}}))


def _value(text, factors):
    try:
        return value_of(text, factors)
    except ParamsError as error:
        raise AreaError(str(error)) from error


def block_area(name, cells, factors, values=None, memo=None):
    """Area (um2) of one subcircuit and everything under it, with its parameter values."""
    memo = {} if memo is None else memo
    if name not in cells:
        raise AreaError(f"no subcircuit {name} in the netlists")
    values = {**cells[name]["defaults"], **(values or {})}
    key = (name, tuple(sorted(values.items())))
    if key in memo:
        return memo[key]
    total = 0.0
    for words in cells[name]["lines"]:
        kind = words[0][0].lower()
        if kind in "mn" and len(words) >= 6:
            settings = _settings(words[6:])
            fins = int(round(_number(settings.get("nfin", "1"), values)))
            length = _number(settings["l"], values) if "l" in settings else GATE_LENGTH
            total += transistor_um2(fins, length)
        elif kind == "c":
            # Wire loads and the extracted coupling of kit cells are not devices
            if "cwire" in words[3] or words[0].lower().startswith(("cc_", "cw_")):
                continue
            total += capacitor_um2(_value(words[3], factors))
        elif kind == "r":
            total += resistor_um2(_value(words[3], factors))
        elif kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise AreaError(f"instance {words[0]} in {name} names no subcircuit")
            settings = {key: str(_number(value, values)) for key, value in _settings(words[1:]).items()}
            total += block_area(plain[-1].lower(), cells, factors, settings, memo)
        elif kind in "vie":
            continue
        else:
            raise AreaError(f"unknown element {words[0]} in {name}")
    memo[key] = total
    return total


def estimate(netlist_text, factors, root=ROOT):
    """Area of the analog top, or of its blocks each once, with the area of each block."""
    text = netlist_text
    for extra in ("mmd.sp", "atiwakeclock.sp"):
        path = Path(root) / "spice" / extra
        if path.exists():
            text += "\n" + path.read_text()
    cells = subcircuits(text)
    memo = {}
    parts = {block: block_area(block, cells, factors, memo=memo) for block in BLOCKS}
    if "atiwakeclock" in cells:
        total = block_area("atiwakeclock", cells, factors, memo=memo)
        source = "the analog top atiwakeclock"
    else:
        total = sum(parts.values())
        source = "the blocks, each once"
    if not total > 0:
        raise AreaError("no device found")
    return {"total_um2": total, "parts": parts, "source": source}

