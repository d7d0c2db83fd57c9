# ------------------------------------------------------------------
# test_cosim_ports.py   reading of the d_cosim port-order decks
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cosim_ports as ports  # noqa: E402
from atiwake.cosim import CosimError  # noqa: E402

PORTS = {"first": 4, "second": 3}


def walking(cycles, ports_widths):
    rows = []
    for cycle in range(cycles):
        row = []
        for width in ports_widths.values():
            bits = [0] * width
            bits[width - 1 - cycle % width] = 1
            row += bits
        rows.append(row)
    return np.array(rows)


def test_walking_one_in_order_has_no_miss():
    assert ports.walk_misses(walking(12, PORTS), PORTS) == 0


def test_swapped_or_reversed_bits_are_missed():
    bits = walking(12, PORTS)
    swapped = bits.copy()
    swapped[:, [4, 5]] = swapped[:, [5, 4]]
    assert ports.walk_misses(swapped, PORTS) == 16
    reversed_first = bits.copy()
    reversed_first[:, 0:4] = reversed_first[:, 3::-1]
    assert ports.walk_misses(reversed_first, PORTS) == 24
    # Ports in the other order
    other = np.hstack([bits[:, 4:], bits[:, :4]])
    assert ports.walk_misses(other, PORTS) > 0


def test_wake_figures_read_the_release_and_states():
    nodes = ports.LOOP_LINES + ports.DAC_LINES
    rows = np.zeros((4, len(nodes)), dtype=int)
    rows[:, nodes.index("mmd_rst")] = [1, 1, 0, 0]
    rows[1:, nodes.index("s2")] = 1
    for name in ("v9", "v4", "v0", "b3", "b0", "cp_low", "c2", "c1"):
        rows[2, nodes.index(name)] = 1
    release, states, zero = ports.wake_figures(rows, nodes)
    assert release == {"cycle": 2, "vcode": 529, "band": 9, "icp": 22}
    assert states == [0, 4]
    assert zero == 0


def test_missing_column_or_short_waves_fail():
    waves = {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.array([0.0, 0.7, 0.7])}
    assert ports.sample(waves, ["a"], np.array([0.5e-9, 1.5e-9])).tolist() == [[0], [1]]
    with pytest.raises(CosimError):
        ports.sample(waves, ["b"], np.array([0.5e-9]))
    with pytest.raises(CosimError):
        ports.sample(waves, ["a"], np.array([3e-9]))
