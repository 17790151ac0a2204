from pathlib import Path

import pytest

import headroom
from headroom import HeadroomError

CASES = Path(__file__).parent / "cases"


def test_locate_by_connections():
    schematic = headroom.subcircuits(CASES / "headroom_schematic.spice")
    extracted = headroom.subcircuits(CASES / "headroom_extracted.spice")
    assert headroom.locate(schematic, extracted, "cell", "xtail") == ("x4", "sky130_fd_pr__nfet_01v8")
    assert headroom.locate(schematic, extracted, "cell", "xtop") == ("x1", "sky130_fd_pr__pfet_01v8")
    assert headroom.locate(schematic, extracted, "cell", "xbottom") == ("x0", "sky130_fd_pr__pfet_01v8")
    assert headroom.locate(schematic, extracted, "cell", "xin") == ("x3", "sky130_fd_pr__nfet_01v8_lvt")
    assert headroom.locate(schematic, schematic, "cell", "xin") == ("xin", "sky130_fd_pr__nfet_01v8_lvt")


def test_locate_refuses(tmp_path):
    schematic = headroom.subcircuits(CASES / "headroom_schematic.spice")
    extracted = headroom.subcircuits(CASES / "headroom_extracted.spice")
    with pytest.raises(HeadroomError):
        headroom.locate(schematic, extracted, "cell", "xabsent")
    with pytest.raises(HeadroomError):
        headroom.locate(schematic, extracted, "other", "xtail")
    (tmp_path / "open.spice").write_text(".subckt cell avdd avss tail fold inp vb vbp\n"
                                         "X4 avss vb fold avss sky130_fd_pr__nfet_01v8 w=2 l=2\n.ends\n")
    with pytest.raises(HeadroomError):
        headroom.locate(schematic, headroom.subcircuits(tmp_path / "open.spice"), "cell", "xtail")
    (tmp_path / "moved.spice").write_text(".subckt cell avdd avss tail fold inp vb vbp\n"
                                          "xtail tail vbp avss avss sky130_fd_pr__nfet_01v8 w=2 l=2\n.ends\n")
    with pytest.raises(HeadroomError):
        headroom.locate(schematic, headroom.subcircuits(tmp_path / "moved.spice"), "cell", "xtail")
    with pytest.raises(HeadroomError):
        headroom.subcircuits(tmp_path / "absent.spice")


def test_command_without_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert headroom.main() == 1
