import numpy as np
import pytest

import gmid


@pytest.fixture
def table(tmp_path, monkeypatch):
    """A made-up device whose gm/ID falls from 20 to 5 as ID/W rises from 1e-7 to 1e-5 A/um."""
    monkeypatch.setattr(gmid, "OUT", tmp_path)
    rows = []
    for length in (1.0, 2.0):
        for k, gm_id in enumerate(np.linspace(25, 5, 21)):
            rising = gm_id if k else 20.0
            rows.append([length, 0.3 + 0.02 * k, 1e-7 * 1.25 ** k, rising, 1e-7 * 1.25 ** k / 5,
                         100 * length, 1e9 / length, 0.4, 1000.0])
    np.savetxt(tmp_path / "nfet_01v8_tt.csv", np.array(rows), delimiter=",", header=",".join(gmid.COLUMNS),
               comments="")
    return tmp_path


def test_lookup_interpolates(table):
    point = gmid.lookup("nfet_01v8", 2.0, 15.0)
    assert point["vgs"] == pytest.approx(0.3 + 0.02 * 10, abs=1e-9)
    assert point["gm_gds"] == pytest.approx(200.0)
    assert point["ft_hz"] == pytest.approx(5e8)


def test_lookup_rejects_bad_requests(table):
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", 3.0, 15.0)
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", 1.0, 40.0)
    with pytest.raises(FileNotFoundError):
        gmid.lookup("nfet_01v8", 1.0, 15.0, corner="ss")


def test_lookup_rejects_empty_table(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "OUT", tmp_path)
    (tmp_path / "nfet_01v8_tt.csv").write_text(",".join(gmid.COLUMNS) + "\n")
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", 1.0, 15.0)
