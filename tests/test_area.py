# ------------------------------------------------------------------
# test_area.py   area estimate against netlists of known answer
# ------------------------------------------------------------------

import pytest

from atiwake import area

NETLIST = """.subckt unit VDD VSS A Y NP=1
Np Y A VDD VDD pmos_rvt nfin={NP} l=21n
Nn Y A VSS VSS nmos_rvt nfin=2 l=42n
Cw_Y Y VSS {cwire}
.ends unit

.subckt top VDD VSS A Y
X1 VDD VSS A B unit NP=2
X2 VDD VSS B Y unit
C1 B VSS {2p*cfactor}
R1 A B {10k*rfactor}
.ends top
"""


def test_transistor_known():
    # 2 fins at 21 nm: 4 fin pitches by 2 gate pitches; 42 nm takes 3 gate pitches
    assert area.transistor_um2(2, 21e-9) == pytest.approx(4 * 27e-3 * 2 * 54e-3)
    assert area.transistor_um2(2, 42e-9) == pytest.approx(4 * 27e-3 * 3 * 54e-3)


def test_hierarchy_with_parameters_known():
    cells = area.subcircuits(NETLIST)
    devices = (area.transistor_um2(2, 21e-9) + area.transistor_um2(1, 21e-9)
               + 2 * area.transistor_um2(2, 42e-9))
    passives = 2e-12 * 1.15 / 2e-15 + (10e3 * 0.85 / 500) * 0.2 ** 2 * 2
    found = area.block_area("top", cells, {"rfactor": 0.85, "cfactor": 1.15})
    assert found == pytest.approx(devices + passives)


def test_capacitor_dominates_as_expected():
    # 24 pF at 2 fF/um2
    assert area.capacitor_um2(24e-12) == pytest.approx(12000.0)


def test_unknown_subcircuit_fails():
    cells = area.subcircuits(NETLIST.replace("B Y unit", "B Y missing"))
    with pytest.raises(area.AreaError, match="missing"):
        area.block_area("top", cells, {"rfactor": 1.0, "cfactor": 1.0})


def test_garbled_value_fails():
    cells = area.subcircuits(NETLIST.replace("{2p*cfactor}", "{2p*widgets}"))
    with pytest.raises(area.AreaError):
        area.block_area("top", cells, {"rfactor": 1.0, "cfactor": 1.0})
