# ------------------------------------------------------------------
# test_loop_start.py   start state and rest clamps of the loop decks
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

PUMP = {"xcp.bleedp": 0.51021, "xcp.vbp": 0.48874}


def clamp_current(line, voltages):
    """Current of one rest clamp, with the hold on, at the given net voltages."""
    expression = line.split(" i = ", 1)[1]
    expression = expression.replace("{vdd}", "0.735")
    expression = re.sub(r"v\(([^)]+)\)", lambda match: repr(voltages[match[1]]), expression)
    return eval(expression)


# Start from reset

def test_start_state_lines():
    assert loop.start_state(PUMP, ring=True) == [
        ".ic v(xtop.xcore.xpfd.up_n)={vdd} v(xtop.xcore.xpfd.dn_n)={vdd} v(xtop.xcore.xpfd.rst)=0",
        ".ic v(xtop.xcore.xbbpd.early_int)=0 v(xtop.xcore.xbbpd.early_int_n)={vdd}",
        ".ic v(higher)=0 v(xtop.xcore.xdac.higherb)={vdd}",
        ".ic v(xtop.xcore.xcp.bleedp)=0.51021",
        ".ic v(xtop.xcore.xcp.vbp)=0.48874",
    ]


def test_start_state_without_pump_preset():
    assert len(loop.start_state(None, ring=True)) == 3


def test_every_level_is_an_initial_condition():
    groups = loop.start_levels(PUMP, ring=True)
    text = " ".join(loop.start_state(PUMP, ring=True))
    for net, level in (pair for group in groups for pair in group):
        assert f"v({net})={level}" in text


# Rest clamps

def test_rest_hold_releases_before_the_lead_ends():
    lines = loop.rest_hold([("vctrl", "0.38074")], 20e-9)
    source = next(line for line in lines if line.startswith("vrest_hold"))
    assert source == f"vrest_hold rest_hold 0 pwl(0 1 {20e-9 - loop.HOLD_RAMP:.4e} 1 2.0000e-08 0)"


def test_rest_hold_one_clamp_a_net():
    levels = [(net, level) for group in loop.start_levels(PUMP, ring=True) for net, level in group]
    clamps = [line for line in loop.rest_hold(levels, 20e-9) if line.startswith("Brest_hold")]
    assert len(clamps) == len(levels) == 9
    assert len({line.split()[1] for line in clamps}) == 9


@pytest.mark.parametrize("voltage, current", [(0.39, 1e-4), (0.37, -1e-4)])
def test_rest_hold_pulls_towards_the_level(voltage, current):
    clamp = loop.rest_hold([("vctrl", "0.38")], 20e-9)[-1]
    assert clamp_current(clamp, {"rest_hold": 1.0, "vctrl": voltage}) == pytest.approx(current, rel=1e-9)
    assert clamp_current(clamp, {"rest_hold": 0.0, "vctrl": voltage}) == 0


def test_rest_hold_supply_level():
    clamp = loop.rest_hold([("xtop.xcore.xpfd.up_n", "{vdd}")], 20e-9)[-1]
    assert clamp_current(clamp, {"rest_hold": 1.0, "xtop.xcore.xpfd.up_n": 0.635}) == pytest.approx(-1e-3)


@pytest.mark.parametrize("lead", [0.0, loop.HOLD_RAMP, -1e-9])
def test_rest_hold_without_lead_fails(lead):
    with pytest.raises(loop.LoopError):
        loop.rest_hold([("vctrl", "0.38")], lead)
