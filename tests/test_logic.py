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


PARAMETERS = "# from a run at tt\nvos_main 4.7e-05\nk_main 1.02e-01\n\nvos_null -7.7e-06\n"


def test_offsets_replace_only_the_named_values():
    text = logic.with_offsets(PARAMETERS, {"vos_main": 2.25e-3, "vos_null": -2.25e-3})
    assert text.splitlines() == ["# from a run at tt", "vos_main 2.250000000e-03", "k_main 1.02e-01", "",
                                 "vos_null -2.250000000e-03"]


def test_offsets_of_the_committed_parameters():
    text = logic.with_offsets(logic.MODEL_PARAMETERS.read_text(), logic.RAW_OFFSETS)
    values = dict(line.split() for line in text.splitlines() if line and not line.startswith("#"))
    assert float(values["vos_main"]) == 2.25e-3
    assert float(values["vos_null"]) == -2.25e-3
    assert len(values) == 30


@pytest.mark.parametrize("text", [
    "k_main 0.1\nvos_null 1e-6\n",
    "vos_main 1e-6\nvos_main 2e-6\nvos_null 1e-6\n",
    "vos_main\nvos_null 1e-6\n",
    "vos_main 1e-6 V\nvos_null 1e-6\n",
    "vos_main abc\nvos_null 1e-6\n",
])
def test_offsets_missing_repeated_or_garbled_fail(text):
    with pytest.raises(LogicError):
        logic.with_offsets(text, logic.RAW_OFFSETS)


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
