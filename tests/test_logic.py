from pathlib import Path

import pytest

import logic
from logic import LogicError

CASES = Path(__file__).resolve().parent / "cases"


def test_figure_read_among_other_lines():
    text = "reset_samples = 10753\nreset_unknowns = 3\nfailures = 0 \n"
    assert logic.figure(text, "reset_unknowns") == 3
    assert logic.figure(text, "failures") == 0


@pytest.mark.parametrize("text", [
    "",
    "reset_samples = 10\n",
    "failures = 1\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures =\n",
])
def test_figure_missing_repeated_or_garbled_fails(text):
    with pytest.raises(LogicError):
        logic.figure(text, "failures")


def test_results_count_failures_and_errors():
    assert logic.results((CASES / "logic_results.xml").read_text()) == (3, 2)


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", "<testsuites></testsuites>"])
def test_results_garbled_or_empty_fail(text):
    with pytest.raises(LogicError):
        logic.results(text)


def test_reset_test_counts_no_unknowns(tmp_path):
    assert logic.reset_test(tmp_path) == 0
    assert "reset_unknowns = 0" in (tmp_path / "reset.log").read_text()


def test_reset_test_counts_a_register_that_pd_does_not_reset(tmp_path):
    source = (logic.ROOT / "rtl" / "sequencer.sv").read_text()
    unreset = source.replace("hold     <= 1'b1;", "")
    assert unreset != source
    (tmp_path / "sequencer.sv").write_text(unreset)
    with pytest.raises(LogicError):
        logic.reset_test(tmp_path, tmp_path / "sequencer.sv")
    assert logic.figure((tmp_path / "reset.log").read_text(), "reset_unknowns") > 0


def test_cocotb_bench_without_model_parameters_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "MODEL_PARAMETERS", tmp_path / "missing.txt")
    with pytest.raises(LogicError):
        logic.cocotb_bench(tmp_path)


def test_work_folder_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        logic.main([])
