import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("null_core_layout", ROOT / "layout" / "null_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def draw(path):
    subcircuits = layout.read_subcircuits(path)
    canvas = layout.Canvas(layout.flatten(subcircuits, layout.TOP))
    results = layout.build(canvas)
    canvas.check_complete()
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    labels = {label.text for label in canvas.cell.labels}
    assert set(subcircuits[layout.TOP]["ports"]) <= labels
    return results, x1 - x0, y1 - y0


def centre(mos):
    return (mos.x0 + mos.x1) / 2


def test_schematic_sizes():
    results, width, height = draw(ROOT / "spice" / "null_core.spice")
    block_aux, block_main = results["blocks"]

    # three substrate taps inside the main pair's ring, symmetric about its centroid
    taps = block_main["taps"]
    assert len(taps) == 3
    assert abs(taps[0] + taps[2] + layout.RING - 2 * block_main["centre"]) < 0.02

    # the reference sits at the centre of the fold row's upper row, and each row is symmetric
    upper, lower = results["fold"]["rows"]
    assert upper[len(upper) // 2].gate_nets == ["vbpf"] and len(upper[len(upper) // 2].gates) == 1
    for row in (upper, lower):
        names = [mos.regions[1] for mos in row]
        assert names == names[::-1]
        assert abs(centre(row[0]) + centre(row[-1]) - 2 * centre(row[len(row) // 2])) < 0.02

    # the aux pair ends under the main pair's right edge, and the cell keeps its width
    assert abs(block_aux["x1"] - block_main["x1"]) < 0.01
    assert width < 200.0


def test_resized_floorplan():
    _, width_today, height_today = draw(ROOT / "spice" / "null_core.spice")
    results, width, height = draw(CASES / "null_core_resized.spice")
    block_aux, block_main = results["blocks"]

    # the short pair needs no taps inside its ring, and the long aux pair sticks out on the right,
    # with the riser channel beside it
    assert block_main["taps"] == []
    assert block_aux["x1"] > block_main["x1"] + 50
    assert block_aux["exits"]["ga"] > block_aux["x1"] > block_main["exits"]["gb"]

    # two-finger cascode units, and a lower cell with the smaller capacitors
    lower, upper = results["cascodes"]["xcasn"]
    assert len(lower.gates) == len(upper.gates) == 2
    assert width > width_today + 50 and height < height_today - 30


def resized(tmp_path, old, new):
    text = (CASES / "null_core_resized.spice").read_text()
    assert old in text
    path = tmp_path / "null_core.spice"
    path.write_text(text.replace(old, new))
    return path


def test_fold_row_too_narrow(tmp_path):
    path = resized(tmp_path, "xfoldp fold_p vbpf deg_p avdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=8",
                   "xfoldp fold_p vbpf deg_p avdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=8")
    path.write_text(path.read_text().replace("xfoldn fold_n vbpf deg_n avdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8",
                                             "xfoldn fold_n vbpf deg_n avdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2")
                    .replace("xfoldref vbpf vbpf deg_r avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8",
                             "xfoldref vbpf vbpf deg_r avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2"))
    with pytest.raises(layout.LayoutError, match="fold row does not reach"):
        draw(path)


def test_cascode_units_too_tall(tmp_path):
    path = resized(tmp_path, "xcasn no vbpc fold_n avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 nf=4",
                   "xcasn no vbpc fold_n avdd sky130_fd_pr__pfet_01v8_lvt w=64 l=6 nf=4")
    with pytest.raises(layout.LayoutError, match="cascode units are taller"):
        draw(path)


def test_finger_under_minimum(tmp_path):
    path = resized(tmp_path, "xinp fold_p np tail avss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=16",
                   "xinp fold_p np tail avss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=16")
    with pytest.raises(layout.LayoutError, match="under the 0.42 um minimum"):
        draw(path)
