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


def test_schematic_sizes():
    results, width, height = draw(ROOT / "spice" / "null_core.spice")
    row = results["mirror_row"]
    assert row["xmsp"].y0 == row["xmcp"].y0 == row["xmcn"].y0
    assert len(results["fold_rows"]) == 1


def test_resized_floorplan():
    _, width_today, height_today = draw(ROOT / "spice" / "null_core.spice")
    results, width, height = draw(CASES / "null_core_resized.spice")
    row = results["mirror_row"]
    block_aux, block_main = results["blocks"]

    # long sinks below the mirror row, the fold islands in three rows
    assert row["xmsp"].y1 < row["xmcp"].y0 and row["xmsn"].y0 == row["xmsp"].y0
    assert len(results["fold_rows"]) == 3
    assert all(row_a[0].y1 < row_b[0].y0 for row_a, row_b in zip(results["fold_rows"], results["fold_rows"][1:]))

    # the wide pair pushes the aux risers right, and the cell grows both ways
    assert block_main["x1"] + 1.4 < block_aux["exits"]["da"]
    assert width > width_today + 50 and height > height_today + 30


def resized(tmp_path, old, new):
    text = (CASES / "null_core_resized.spice").read_text()
    assert old in text
    path = tmp_path / "null_core.spice"
    path.write_text(text.replace(old, new))
    return path


def test_fold_island_too_wide(tmp_path):
    path = resized(tmp_path, "xfoldp1 fold_p vbp fold_p1 avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2",
                   "xfoldp1 fold_p vbp fold_p1 avdd sky130_fd_pr__pfet_01v8 w=8 l=40 nf=2")
    with pytest.raises(layout.LayoutError, match="fold island"):
        draw(path)


def test_finger_under_minimum(tmp_path):
    path = resized(tmp_path, "xinp fold_p np tail avss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=16",
                   "xinp fold_p np tail avss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=16")
    with pytest.raises(layout.LayoutError, match="under the 0.42 um minimum"):
        draw(path)
