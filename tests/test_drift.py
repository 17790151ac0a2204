import pytest

import drift
from drift import DriftError


def run(folder, name, model, transistors):
    path = folder / name
    path.mkdir(parents=True)
    (path / "command.log").write_text(f"model: k_main 0.1\noffset_uv = {model}\ntransistor_offset_uv = {transistors}\n")


def test_drift_known_answer_both_orders(tmp_path):
    run(tmp_path / "cold", "tt_sample_1", 1.0, 0.5)
    run(tmp_path / "cold", "tt_sample_2", -2.0, -1.5)
    run(tmp_path / "hot", "tt_temp_125.0_sample_1", 2.65, 1.325)
    run(tmp_path / "hot", "tt_temp_125.0_sample_2", -2.33, -1.5)
    found = drift.drifts({-40.0: drift.read_temperature(tmp_path / "cold"),
                          125.0: drift.read_temperature(tmp_path / "hot")})
    assert found["tt_sample_1"]["offset_uv"] == pytest.approx(10.0)
    assert found["tt_sample_1"]["transistor_offset_uv"] == pytest.approx(5.0)
    assert found["tt_sample_2"]["offset_uv"] == pytest.approx(-2.0)
    text = drift.table(found)
    assert "Largest drift: model 10.00 nV/C, transistors 5.00 nV/C." in text
    found = drift.drifts({125.0: drift.read_temperature(tmp_path / "hot"),
                          -40.0: drift.read_temperature(tmp_path / "cold")})
    assert found["tt_sample_1"]["offset_uv"] == pytest.approx(10.0)


def test_drift_refuses_missing_and_garbled(tmp_path):
    run(tmp_path / "cold", "tt", 1.0, 0.5)
    run(tmp_path / "hot", "tt_sample_1", 1.0, 0.5)
    with pytest.raises(DriftError, match="differ"):
        drift.drifts({-40.0: drift.read_temperature(tmp_path / "cold"), 125.0: drift.read_temperature(tmp_path / "hot")})
    with pytest.raises(DriftError, match="no run folder"):
        drift.read_temperature(tmp_path / "none")
    (tmp_path / "cold" / "tt" / "command.log").write_text("offset_uv = 1.x\ntransistor_offset_uv = 2\n")
    with pytest.raises(DriftError, match="given as"):
        drift.read_temperature(tmp_path / "cold")
    (tmp_path / "cold" / "tt" / "command.log").write_text("offset_uv = 1.0\n")
    with pytest.raises(DriftError, match="transistor_offset_uv"):
        drift.read_temperature(tmp_path / "cold")
    with pytest.raises(DriftError, match="two temperatures"):
        drift.drifts({-40.0: {}})
