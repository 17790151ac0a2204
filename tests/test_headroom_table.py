import headroom_table
import pytest


def test_least_margin_both_orders(tmp_path):
    lines = ["phase 1 input 0.71 xnull.xtail1 vds 0.13 vdsat 0.06 margin_mv 70 id_ua 0.5",
             "phase 2 input 0.91 xnull.xtail1 vds 0.33 vdsat 0.06 margin_mv 270 id_ua 0.5",
             "phase 1 input 0.81 xbias.xm3 vds 0.4 vdsat 0.05 margin_mv 350 id_ua 2.1",
             "phase 1 input 0.81 vbpc 0.6 vbnc 1.0 vref 0.9"]
    for order in (lines, lines[::-1]):
        (tmp_path / "run.log").write_text("\n".join(order) + "\n")
        worst = headroom_table.least_margins(tmp_path / "run.log")
        assert worst["xnull.xtail1"][:3] == (70.0, 1, 0.71)
        assert worst["xbias.xm3"][0] == 350.0


def test_bad_log_fails(tmp_path):
    assert headroom_table.main([str(tmp_path / "absent.log")]) == 1
    (tmp_path / "empty.log").write_text("nothing here\n")
    assert headroom_table.main([str(tmp_path / "empty.log")]) == 1
    (tmp_path / "garbled.log").write_text("phase 1 input 0.71 xnull.xtail1 vds 0.1x vdsat 0.06 margin_mv 7 id_ua 0.5\n")
    assert headroom_table.main([str(tmp_path / "garbled.log")]) == 1
    with pytest.raises(headroom_table.TableError):
        headroom_table.least_margins(tmp_path / "garbled.log")
