import hashlib
import shutil
import subprocess
from pathlib import Path

import pytest

import datasheet
from datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASE = Path("tests/cases/datasheet")
CONFIG = str(CASE / "narcaz.toml")
ROWS = [datasheet.Row(*row) for row in [
    ("offset", "Input offset"), ("pm_phase1", "Phase margin, phase 1"), ("pd_current", "Power-down current"),
    ("logic_bench", "Logic bench failures"), ("noise_phase2", "Noise, phase 2"), ("ripple", "Ripple")]]


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def case_copy(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def table(run=CASE):
    return datasheet.block(str(run), CONFIG, commit="abc1234", rows=ROWS).split("\n")


def test_known_table():
    lines = table()
    assert "| Input offset | tt, ss; vdd 1.62 and 1.98 V; 2 samples (8 runs) | -3.25 |  | 4.75 | -60 to 60 | uV | transistors | met |" in lines
    assert "| Phase margin, phase 1 | every corner (3 runs) | 63.6 | 70.2 | 84.4 | ≥ 55 | deg | transistors | met |" in lines
    assert "| Power-down current | ss | 612 |  | 612 | ≤ 500 | nA | transistors | failed |" in lines
    assert "| Logic bench failures |  |  |  |  | ≤ 0 |  | transistors | pending |" in lines
    assert "| Noise, phase 2 | every corner (3 runs) | 372 | 387 | 410 | ≤ 60 (stretch) | nV/rtHz | transistors | missed (stretch) |" in lines
    assert "| Ripple |  |  |  |  | ≤ 100 (stretch) | uVpp | model | not measured (stretch) |" in lines
    assert "Other rows of the run that are not met: model_agreement (error)." in lines
    assert "| ss_rlow | ss | 1.62 V | -40 C | low |" in lines
    text = " ".join(" ".join(lines).split())
    assert "started on commit abc1234" in text and "verdict FAIL" in text
    assert "null_core extracted from its layout" in text and "bias and main_amp as schematics" in text
    assert lines[0] == datasheet.BEGIN and lines[-1] == datasheet.END


def test_condition_and_count_against_another_rows_limit():
    rows = [datasheet.Row("pd_current", "Power-down current", "settled"),
            datasheet.Row("logic_bench", "Logic bench failures", "held"),
            datasheet.Row("model_transistor_ripple", "Ripple on transistors", against="ripple")]
    lines = datasheet.block(str(CASE), CONFIG, commit="abc1234", rows=rows).split("\n")
    assert "| Power-down current | settled; ss | 612 |  | 612 | ≤ 500 | nA | transistors | failed |" in lines
    assert "| Logic bench failures | held |  |  |  | ≤ 0 |  | transistors | pending |" in lines
    assert ("| Ripple on transistors | every corner (3 runs) | 62.5 | 142 | 240 | none (stretch) | uVpp | transistors "
            "| measured (stretch); misses 100 uVpp in 2 of 3 runs |") in lines


def test_count_against_another_rows_limit():
    row = datasheet.Row("model_transistor_ripple", "Ripple", "", "ripple")
    specs = {"ripple": {"max": 100, "unit": "uVpp"}, "noise_phase2": {"max": 60, "unit": "nV/rtHz"},
             "model_transistor_ripple": {"unit": "uVpp"}}
    assert datasheet.against_limit(row, [50, 99.9], "uVpp", specs) == "within 100 uVpp in every run"
    assert datasheet.against_limit(row, [100.1, 50], "uVpp", specs) == "misses 100 uVpp in 1 of 2 runs"
    assert datasheet.against_limit(row, [50, 100.1], "uVpp", specs) == "misses 100 uVpp in 1 of 2 runs"
    for against in ("model_transistor_ripple", "absent", "noise_phase2"):
        with pytest.raises(DatasheetError):
            datasheet.against_limit(datasheet.Row("model_transistor_ripple", "Ripple", "", against),
                                    [50], "uVpp", specs)


def test_error_row_in_table():
    lines = datasheet.block(str(CASE), CONFIG, commit="abc1234", rows=ROWS + [datasheet.Row("model_agreement", "Model")]).split("\n")
    assert "| Model |  |  |  |  | -20 to 20 | uV | model | error |" in lines
    assert "Every other binding row of the run is met." in lines


def test_min_and_max_in_both_orders(tmp_path):
    run = case_copy(tmp_path)
    values = run / "spec" / "values.csv"
    lines = values.read_text().split("\n")
    header, body = lines[0], [line for line in lines[1:] if line]
    values.write_text("\n".join([header] + body[::-1]) + "\n")
    header = "| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Status |"
    reversed_lines, lines = table(run), table()
    assert reversed_lines[reversed_lines.index(header):] == lines[lines.index(header):]


def test_number_format():
    assert [datasheet.number(v) for v in (409.841, 0.0830479, -2.94264, 2.86755, 1234.5, 0)] == \
        ["410", "0.0830", "-2.94", "2.87", "1234", "0"]


def test_conditions():
    assert datasheet.conditions(["ss temp=125"], ["tt", "ss"]) == "ss; temp 125 C"
    assert datasheet.conditions(["ss sample 1", "ss sample 2"], ["tt", "ss"]) == "ss; 2 samples (2 runs)"
    with pytest.raises(DatasheetError):
        datasheet.conditions(["tt vdd 1.62"], ["tt"])


@pytest.mark.parametrize("damage", [
    lambda run: (run / "report.json").unlink(),
    lambda run: (run / "report.json").write_text("{\"checks\": {}}"),
    lambda run: (run / "report.json").write_text("{not json"),
    lambda run: (run / "spec" / "values.csv").unlink(),
    lambda run: (run / "spec" / "values.csv").write_text(
        (run / "spec" / "values.csv").read_text().replace("70.24", "70.2x")),
    lambda run: (run / "spec" / "values.csv").write_text(
        (run / "spec" / "values.csv").read_text().replace("70.24", "nan")),
    lambda run: (run / "spec" / "values.csv").write_text("row,where\noffset,tt\n"),
    lambda run: (run / "spec" / "values.csv").write_text(
        "\n".join(line for line in (run / "spec" / "values.csv").read_text().split("\n") if "pm_phase1" not in line)),
    lambda run: (run / "report.json").write_text((run / "report.json").read_text().replace("\"pm_phase1\"", "\"other\"")),
])
def test_broken_input_fails(tmp_path, damage):
    run = case_copy(tmp_path)
    damage(run)
    with pytest.raises(DatasheetError):
        table(run)


def test_command_fails_without_report_or_rows(tmp_path, capsys):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# narcaz\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n")
    assert datasheet.main([str(tmp_path / "absent"), str(document), "--config", CONFIG]) == 1
    # the typed-in run lacks most rows of the datasheet
    assert datasheet.main([str(CASE), str(document), "--config", CONFIG]) == 1
    assert "is not in the" in capsys.readouterr().err
    assert "old" in document.read_text()


def test_insert_between_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# narcaz\n\nbefore\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nafter\n")
    datasheet.insert(document, f"{datasheet.BEGIN}\nnew\n{datasheet.END}")
    assert document.read_text() == f"# narcaz\n\nbefore\n\n{datasheet.BEGIN}\nnew\n{datasheet.END}\n\nafter\n"
    for text in ("no markers\n", f"{datasheet.END}\n{datasheet.BEGIN}\n", f"{datasheet.BEGIN}\n{datasheet.BEGIN}\n{datasheet.END}\n"):
        document.write_text(text)
        with pytest.raises(DatasheetError):
            datasheet.insert(document, "new")


def _commit(repository, message):
    for words in (["add", "."], ["-c", "user.name=test", "-c", "user.email=test@invalid", "commit", "-qm", message]):
        subprocess.run(["git", "-C", str(repository), *words], check=True)
    return subprocess.run(["git", "-C", str(repository), "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()


def test_run_commit_is_the_recorded_one(tmp_path):
    repository = tmp_path / "repository"
    (repository / "spice").mkdir(parents=True)
    (repository / "spice" / "bias.spice").write_text(".subckt bias\n.ends\n")
    subprocess.run(["git", "-C", str(repository), "init", "-q"], check=True)
    first = _commit(repository, "one")
    (repository / "README.md").write_text("narcaz\n")
    second = _commit(repository, "two")
    assert first != second
    run = tmp_path / "build" / "narcaz"
    datasheet.record(str(run) + ".commit", repository)
    commit, changed = datasheet.recorded(run)
    assert (commit, changed) == (second, [])
    digest = hashlib.sha256((repository / "spice" / "bias.spice").read_bytes()).hexdigest()
    report = {"inputs": {"benches/../spice/bias.spice": digest, "build/gds/null_core.gds": "0" * 64}}
    assert datasheet.run_commit(report, commit, changed, repository) == second
    with pytest.raises(DatasheetError):
        datasheet.run_commit({"inputs": {"spice/bias.spice": "0" * 64}}, commit, changed, repository)
    with pytest.raises(DatasheetError):
        datasheet.run_commit({"inputs": {"build/gds/null_core.gds": "0" * 64}}, commit, changed, repository)


def test_run_commit_names_a_dirty_tree(tmp_path):
    repository = tmp_path / "repository"
    (repository / "spice").mkdir(parents=True)
    (repository / "spice" / "bias.spice").write_text(".subckt bias\n.ends\n")
    subprocess.run(["git", "-C", str(repository), "init", "-q"], check=True)
    head = _commit(repository, "one")
    (repository / "spice" / "bias.spice").write_text(".subckt bias\n* changed\n.ends\n")
    run = tmp_path / "narcaz"
    datasheet.record(str(run) + ".commit", repository)
    text = datasheet.run_commit({"inputs": {}}, *datasheet.recorded(run), repository)
    assert text == f"{head} with uncommitted changes to spice/bias.spice"


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.recorded(tmp_path / "narcaz")
    (tmp_path / "narcaz.commit").write_text("{not json\n")
    with pytest.raises(DatasheetError):
        datasheet.recorded(tmp_path / "narcaz")
    (tmp_path / "narcaz.commit").write_text('{"changed": []}\n')
    with pytest.raises(DatasheetError):
        datasheet.recorded(tmp_path / "narcaz")
