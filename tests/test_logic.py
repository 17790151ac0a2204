import math
import subprocess
from pathlib import Path

import pytest

import logic
import model
from logic import LogicError

CASES = Path(__file__).resolve().parent / "cases"
MODEL_TT = CASES / "model_tt.txt"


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


def test_offsets_of_the_committed_parameters(tmp_path):
    (tmp_path / "offsets.txt").write_text(logic.with_offsets(MODEL_TT.read_text(), logic.RAW_OFFSETS))
    values = model.read_parameters(tmp_path / "offsets.txt")
    assert values["vos_main"] == 2.25e-3
    assert values["vos_null"] == -2.25e-3
    assert values == {**model.read_parameters(MODEL_TT), "vos_main": 2.25e-3, "vos_null": -2.25e-3}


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


def test_cocotb_bench_without_model_parameters_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.cocotb_bench(tmp_path, tmp_path / "missing.txt")


# block runs

@pytest.fixture
def kit(monkeypatch, tmp_path):
    """A netlist of the three cells and a header that does not exist, as in a kit named nokit."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nokit" / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_devices.spice"))


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_block_runs_need_header_and_netlist(kit, monkeypatch, tmp_path, name):
    monkeypatch.delenv(name)
    with pytest.raises(LogicError, match=name):
        logic.block_parameters(tmp_path / "blocks")


def test_block_runs_refuse_a_netlist_without_the_cells(kit, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "wiring.spice"))
    with pytest.raises(LogicError, match="block runs"):
        logic.block_parameters(tmp_path / "blocks")


def test_failed_block_run_fails(kit, tmp_path):
    with pytest.raises(LogicError, match="main: ngspice exited"):
        logic.block_parameters(tmp_path / "blocks")
    assert "Could not find include file" in (tmp_path / "blocks" / "main.log").read_text()


def values_of(path):
    return model.read_parameters(path)


@pytest.mark.parametrize("damage", ["missing", "nan"])
def test_block_runs_without_a_parameter_fail(kit, monkeypatch, tmp_path, damage):
    values = values_of(MODEL_TT)
    if damage == "missing":
        del values["droop_vcm"]
    else:
        values["droop_vcm"] = math.nan
    monkeypatch.setattr(model, "block_runs", lambda *args: {})
    monkeypatch.setattr(model, "block_parameters", lambda logs, folder: values)
    with pytest.raises(LogicError, match="droop_vcm"):
        logic.block_parameters(tmp_path / "blocks")


def test_block_parameters_written_for_the_model(kit, monkeypatch, tmp_path):
    monkeypatch.setattr(model, "block_runs", lambda *args: {})
    monkeypatch.setattr(model, "block_parameters", lambda logs, folder: values_of(MODEL_TT))
    parameters = logic.block_parameters(tmp_path / "blocks")
    assert values_of(parameters) == values_of(MODEL_TT)
    assert (tmp_path / "blocks" / ".spiceinit").is_file()


def test_failed_block_run_prints_no_failures_and_exits_1(kit, tmp_path, capsys):
    assert logic.main(["--work", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "reset_unknowns = 0" in printed.out
    assert "failures" not in printed.out
    assert "block runs: main: ngspice exited with 1" in printed.err


# the phase interlock

def sequencer_from_fault(folder, fault):
    (folder / "rtl").mkdir(parents=True)
    (folder / "rtl" / "sequencer.sv").write_text(logic.SEQUENCER.read_text())
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(logic.ROOT / "tests" / "faults" / fault)],
                   check=True)
    return folder / "rtl" / "sequencer.sv"


@pytest.mark.parametrize("fault, failed", [(None, 0), ("phase_interlock.patch", 2)])
def test_register_states_fail_without_the_interlock(tmp_path, monkeypatch, fault, failed):
    # cocotb's runner exits on a failed case when it finds itself under pytest
    monkeypatch.delenv("PYTEST_CURRENT_TEST")
    sequencer = logic.SEQUENCER if fault is None else sequencer_from_fault(tmp_path / "copy", fault)
    runner, build = logic.cocotb_build(tmp_path, sequencer)
    # the model plays no part in these checks, so it takes long steps
    count = logic.cocotb_run(runner, build, tmp_path, "bench", MODEL_TT, ["phase_register_states"],
                             plusargs=["+step_ns=100"])
    assert count == failed
    log = (tmp_path / "bench.log").read_text()
    assert ("FAIL PH1 and PH2 never both high, nor one falling as the other rises" in log) == bool(failed)
    assert ("'period': 1, 'ph1_late': 1, 'ph2_late': 1" in log) == bool(failed)
    assert ("'period': 3, 'ph1_late': 1, 'ph2_late': 1" in log) == bool(failed)


def test_work_folder_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        logic.main([])
