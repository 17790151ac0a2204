import pytest

import netlist
from netlist import NetlistError


def test_values():
    assert netlist.value("1.5f") == pytest.approx(1.5e-15)
    assert netlist.value("2e-15") == pytest.approx(2e-15)
    assert netlist.value("3meg") == pytest.approx(3e6)
    assert netlist.value("-4.5U") == pytest.approx(-4.5e-6)
    assert netlist.value(".5") == pytest.approx(0.5)
    for garbled in ("2..5f", "x", "1e", "5fF"):
        with pytest.raises(NetlistError):
            netlist.value(garbled)


def test_subcircuits(tmp_path):
    (tmp_path / "cells.spice").write_text("* title\nR0 a b 1k\n.subckt one a b\nC0 a b 2f $ note\n"
                                          "X0 a b\n+ c model w=1\n.ends\n.subckt two\n.ends\n")
    cells = netlist.subcircuits(tmp_path / "cells.spice")
    assert cells["one"] == (["a", "b"], [["C0", "a", "b", "2f"], ["X0", "a", "b", "c", "model", "w=1"]])
    assert cells["two"] == ([], [])
    assert cells[None] == ([], [["R0", "a", "b", "1k"]])
    with pytest.raises(NetlistError):
        netlist.subcircuits(tmp_path / "absent.spice")
