import pytest

import montecarlo
from montecarlo import MonteCarloError


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},uV,extracted\n" for r, w, v in rows))


def test_summary_known_answer_both_orders():
    result = montecarlo.summary([1.0, 3.0, -5.0, 5.0 - 1e-9])
    assert result["mean"] == pytest.approx(1.0, abs=1e-6)
    assert result["sigma"] == pytest.approx((((0) ** 2 + 2 ** 2 + 6 ** 2 + 4 ** 2) / 3) ** 0.5, rel=1e-6)
    assert result["worst"] == pytest.approx(-5.0)
    assert montecarlo.summary([-2.0, 4.0])["worst"] == pytest.approx(4.0)
    assert montecarlo.summary([4.0, -2.0])["worst"] == pytest.approx(4.0)
    with pytest.raises(MonteCarloError):
        montecarlo.summary([1.0])


def test_read_values_groups_corners(tmp_path):
    write_values(tmp_path / "values.csv", [("offset", "tt vdd=1.62 sample 1", 2.0), ("offset", "ss vdd=1.62 sample 1", -3.0),
                                          ("offset", "tt vdd=1.62 sample 2", 4.0), ("wake", "ss sample 1", 59.0)])
    assert montecarlo.read_values(tmp_path / "values.csv", "offset") == {"tt": [2.0, 4.0], "ss": [-3.0]}


def test_bad_input_fails(tmp_path, capsys):
    assert montecarlo.main([str(tmp_path / "absent.csv")]) == 1
    write_values(tmp_path / "garbled.csv", [("offset", "tt vdd=1.62 sample 1", "2.x")])
    assert montecarlo.main([str(tmp_path / "garbled.csv")]) == 1
    write_values(tmp_path / "other.csv", [("wake", "ss sample 1", 59.0)])
    assert montecarlo.main([str(tmp_path / "other.csv")]) == 1
    write_values(tmp_path / "nominal.csv", [("offset", "tt vdd=1.62", 1.0)])
    assert montecarlo.main([str(tmp_path / "nominal.csv")]) == 1
    (tmp_path / "header.csv").write_text("a,b\n1,2\n")
    assert montecarlo.main([str(tmp_path / "header.csv")]) == 1
