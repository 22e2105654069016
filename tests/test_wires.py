import pytest

from layout import wires
from layout.merge import NetlistError

MACRO = """.subckt top VDD VSUB A
X1 a1 b1 VSUB VSUB sky130_fd_pr__nfet_01v8 w=1 l=1
C0 A VSUB 5.0f
C1 A VDD 1f
C2 net_x VSUB 2f
C3 A VSUB 1e-15
.ends top
"""

LEAF = """.subckt leaf VDD VSUB P
C0 P VSUB 2f
C1 P VDD 1.0f
C2 inner VSUB 9f
.ends leaf
"""

SCHEMATIC = """.subckt top VDD VSUB A
xone VDD VSUB A leaf
xtwo VDD VSUB A leaf
.ends top
"""


def test_known_answer():
    _, macro = wires.capacitances(MACRO)
    leaves = {"leaf": wires.capacitances(LEAF)}
    result = wires.wiring(macro, leaves, wires.instances(SCHEMATIC, "top"))
    assert result[frozenset({"A", "VSUB"})] == pytest.approx(2e-15)
    assert result[frozenset({"A", "VDD"})] == pytest.approx(-1e-15)
    assert frozenset({"net_x", "VSUB"}) not in result


def test_missing_leaf_fails():
    _, macro = wires.capacitances(MACRO)
    with pytest.raises(NetlistError):
        wires.wiring(macro, {}, wires.instances(SCHEMATIC, "top"))


def test_port_count_mismatch_fails():
    _, macro = wires.capacitances(MACRO)
    leaves = {"leaf": wires.capacitances(LEAF.replace(" P\n", "\n", 1))}
    with pytest.raises(NetlistError):
        wires.wiring(macro, leaves, wires.instances(SCHEMATIC, "top"))


@pytest.mark.parametrize("text", ["", "C0 A B 1f\n", MACRO.replace("5.0f", "five"),
                                  MACRO.replace("C1 A VDD 1f", "C1 A 1f"), MACRO + LEAF])
def test_garbled_extraction_fails(text):
    with pytest.raises(NetlistError):
        wires.capacitances(text)


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        wires.instances(SCHEMATIC, "other")
