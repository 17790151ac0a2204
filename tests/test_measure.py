import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError


def probe_runs(gain, source, load):
    """v(x) and i(Vprobe) of both Tian runs for a driver E = -gain * v(y) behind `source`,
    loaded by `load`."""
    runs = []
    for voltage, current in ((1, 0), (0, 1)):
        matrix = np.array([[-1 / source, -gain / source, -1], [0, 1 / load, -1], [1, -1, 0]], complex)
        runs.append(np.linalg.solve(matrix, np.array([-current, 0, voltage], complex)))
    return runs


def test_tian_recovers_return_ratio():
    gain, source, load = 50 + 10j, 1e3 + 200j, 5e3 - 1e3j
    (vx1, _, iv1), (vx2, _, iv2) = probe_runs(gain, source, load)
    assert measure.tian(vx1, iv1, vx2, iv2) == pytest.approx(gain * load / (load + source), rel=1e-9)


def test_tian_sign_of_feedback():
    (vx1, _, iv1), (vx2, _, iv2) = probe_runs(-20.0, 100.0, 1e6)
    assert measure.tian(vx1, iv1, vx2, iv2).real == pytest.approx(-20 * 1e6 / (1e6 + 100), rel=1e-9)


FREQ = np.logspace(-1, 9, 2001)


def single_pole(gain=1e4, pole=100.0):
    return gain / (1 + 1j * FREQ / pole)


def test_crossover_single_pole():
    unity, margin = measure.crossover(FREQ, single_pole())
    assert unity == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)


def test_crossover_two_poles():
    second = 1.732e6
    gain = single_pole() / (1 + 1j * FREQ / second)
    unity, margin = measure.crossover(FREQ, gain)
    # |T| = 1 where f * sqrt(1 + (f/p2)^2) = 1e6
    expected = np.sqrt((-1 + np.sqrt(1 + 4 * (1e6 / second) ** 2)) / 2) * second
    assert unity == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(expected / second)), abs=0.5)


def test_crossover_rejects_positive_feedback():
    with pytest.raises(MeasureError):
        measure.crossover(FREQ, -single_pole())


def test_crossover_rejects_no_crossing_and_low_gain():
    with pytest.raises(MeasureError):
        measure.crossover(FREQ, single_pole(gain=1e12, pole=1e6))
    with pytest.raises(MeasureError):
        measure.crossover(FREQ, single_pole(gain=0.5))


def test_doublet():
    main = 3000 / (1 + 1j * FREQ / 1333.0) / (1 + 1j * FREQ / 20e6)
    null = 1e4 / (1 + 1j * FREQ / 15.0)
    gain = main * (1 + null)
    unity, _ = measure.crossover(FREQ, gain)
    assert measure.doublet(FREQ, gain, 1e3, unity / 3) == pytest.approx(150e3, rel=0.05)
    with pytest.raises(MeasureError):
        measure.doublet(FREQ, single_pole(), 1e3, 1e6)


TIME = np.linspace(0, 100e-6, 10001)


def test_crossing_edges():
    pulse = np.where((TIME > 20e-6) & (TIME < 60e-6), 1.0, 0.0)
    assert measure.crossing(TIME, pulse - 0.5, 0, "rise") == pytest.approx(20e-6, abs=2e-8)
    assert measure.crossing(TIME, pulse - 0.5, 0, "fall") == pytest.approx(60e-6, abs=2e-8)
    with pytest.raises(MeasureError):
        measure.crossing(TIME, pulse - 0.5, 0, "rise", after=30e-6)


def test_average_known_signal():
    signal = 3e-6 + 1e-3 * np.sin(2 * np.pi * TIME / 20e-6)
    assert measure.average(TIME, signal, 10e-6, 50e-6) == pytest.approx(3e-6, abs=1e-8)
    assert measure.average(TIME, TIME, 0, 100e-6) == pytest.approx(50e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.average(TIME, signal, 90e-6, 110e-6)


def test_largest_error_both_orders():
    first = np.where(TIME < 50e-6, 2e-4, -5e-4)
    second = np.where(TIME < 50e-6, -5e-4, 2e-4)
    assert measure.largest_error(TIME, first, 0, 100e-6) == pytest.approx(5e-4)
    assert measure.largest_error(TIME, second, 0, 100e-6) == pytest.approx(5e-4)


def test_wake_time():
    time = np.linspace(0, 200e-6, 20001)
    error = np.where(time < 100e-6, 500e-6, 20e-6)
    wake, averages = measure.wake_time(time, error, 60e-6, 2e-6, 100e-6, 6)
    assert wake == pytest.approx(100e-6 - 2e-6, abs=1e-8)
    assert averages[0] == pytest.approx(500e-6)
    settled = np.full_like(time, -30e-6)
    assert measure.wake_time(time, settled, 60e-6, 2e-6, 100e-6, 6)[0] == pytest.approx(58e-6, abs=1e-8)
    with pytest.raises(MeasureError):
        measure.wake_time(time, np.where(time < 100e-6, 20e-6, 500e-6), 60e-6, 2e-6, 100e-6, 6)


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_offset_command(tmp_path, capsys):
    time = np.linspace(0, 120e-6, 12001)
    ready = np.where(time > 60e-6, 1.8, 0.0)
    error = np.where(time > 60e-6, 12e-6, 3e-3)
    write(tmp_path / "offset.txt", ["time", "error", "ready", "supply"],
          np.column_stack([time, error, ready, np.full_like(time, 1.8)]))
    assert measure.main(["offset", str(tmp_path / "offset.txt")]) == 0
    out = capsys.readouterr().out
    assert "offset_uv = 12" in out
    assert "ready_us = 60" in out


def test_commands_fail_on_bad_input(tmp_path):
    assert measure.main(["offset", str(tmp_path / "absent.txt")]) == 1
    (tmp_path / "garbled.txt").write_text("time error ready supply\n0 1 2 x\n1 1 2 3\n")
    assert measure.main(["offset", str(tmp_path / "garbled.txt")]) == 1
    (tmp_path / "columns.txt").write_text("time error\n0 1\n1 1\n")
    assert measure.main(["offset", str(tmp_path / "columns.txt")]) == 1
    time = np.linspace(0, 50e-6, 101)
    write(tmp_path / "short.txt", ["time", "error", "ready", "supply"],
          np.column_stack([time, time * 0, np.where(time > 40e-6, 1.8, 0), time * 0 + 1.8]))
    assert measure.main(["offset", str(tmp_path / "short.txt")]) == 1


def test_current_command(tmp_path, capsys):
    time = np.linspace(0, 40e-6, 401)
    write(tmp_path / "current.txt", ["time", "current"], np.column_stack([time, np.full_like(time, -180e-6)]))
    assert measure.main(["current", str(tmp_path / "current.txt"), "--name", "iavdd_ua", "--scale", "1e6",
                         "--start", "0", "--stop", "40e-6"]) == 0
    assert "iavdd_ua = 180" in capsys.readouterr().out


def test_tian_deck_known_loop(tmp_path, capsys):
    """benches/tian.inc, which the loop benches run, on a two-pole loop whose answer is known in closed form."""
    import shutil
    import subprocess
    from pathlib import Path

    deck = Path(__file__).parent / "cases" / "tian_loop.sp"
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    assert measure.main(["loop", str(tmp_path / "loop_main.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["ugf_mhz"]) == pytest.approx(0.1442, rel=0.01)
    assert float(figures["pm_deg"]) == pytest.approx(85.3, abs=0.5)
    assert float(figures["dc_gain_db"]) == pytest.approx(80.0, abs=0.2)


def test_current_over_frames_from_ready(tmp_path, capsys):
    time = np.linspace(0, 120e-6, 12001)
    ready = np.where(time > 50e-6, 1.62, 0.0)
    current = np.where(time > 50e-6, -200e-6, -20e-6)
    write(tmp_path / "supply.txt", ["time", "current", "ready", "supply"],
          np.column_stack([time, current, ready, np.full_like(time, 1.62)]))
    assert measure.main(["current", str(tmp_path / "supply.txt"), "--name", "iavdd_ua", "--scale", "1e6",
                         "--frames", "2"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(200, rel=1e-3)
    assert measure.main(["current", str(tmp_path / "supply.txt"), "--name", "iavdd_ua", "--scale", "1e6",
                         "--frames", "4"]) == 1


def test_steps_known_answer_both_orders():
    time = np.linspace(0, 40e-6, 40001)
    signal = np.where(time > 10e-6, 30e-6, 0.0) + np.where(time > 30e-6, -50e-6, 0.0)
    change = measure.steps(time, signal, [10e-6, 30e-6], 50e-9, 1e-6)
    assert change == pytest.approx([30e-6, -50e-6], abs=1e-9)
    assert measure.largest(change) == pytest.approx(-50e-6)
    assert measure.largest(change[::-1]) == pytest.approx(-50e-6)
    assert measure.largest([-20e-6, 40e-6]) == pytest.approx(40e-6)
    with pytest.raises(MeasureError):
        measure.steps(time, signal, [], 50e-9, 1e-6)
    with pytest.raises(MeasureError):
        measure.steps(time, signal, [39.5e-6], 50e-9, 1e-6)


def test_edges_finds_every_fall_in_window():
    time = np.linspace(0, 100e-6, 100001)
    clock = np.where((time % 20e-6) < 10e-6, 1.0, 0.0)
    assert measure.edges(time, clock - 0.5, 0, "fall", 15e-6, 75e-6) == pytest.approx([30e-6, 50e-6, 70e-6], abs=2e-9)
    assert measure.edges(time, clock - 0.5, 0, "rise", 15e-6, 75e-6) == pytest.approx([20e-6, 40e-6, 60e-6], abs=2e-9)


def test_steps_command(tmp_path, capsys):
    time = np.linspace(0, 120e-6, 120001)
    supply = np.full_like(time, 1.8)
    ready = np.where(time > 60e-6, 1.8, 0.0)
    position = (time % 20e-6) / 2.5e-6
    ph1 = np.where(position < 3, 1.8, 0.0)
    ph2 = np.where((position >= 4) & (position < 7), 1.8, 0.0)
    # vcn - vcnr jumps by +25 uV at each PH1 fall; vcm - vcmr by -40 uV, then -15 uV
    falls_1 = [67.5e-6, 87.5e-6]
    falls_2 = [77.5e-6, 97.5e-6]
    vcn = 1.0 + sum(np.where(time > at, 25e-6, 0.0) for at in falls_1)
    vcm = 1.0 + np.where(time > falls_2[0], -40e-6, 0.0) + np.where(time > falls_2[1], -15e-6, 0.0)
    base = np.full_like(time, 1.0)
    write(tmp_path / "steps.txt", ["time", "ready", "supply", "ph1", "ph2", "vcn", "vcnr", "vcm", "vcmr"],
          np.column_stack([time, ready, supply, ph1, ph2, vcn, base, vcm, base]))
    assert measure.main(["steps", str(tmp_path / "steps.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["step_null_uv"]) == pytest.approx(25, abs=0.1)
    assert float(figures["step_main_uv"]) == pytest.approx(-40, abs=0.1)
    write(tmp_path / "short.txt", ["time", "ready", "supply", "ph1", "ph2", "vcn", "vcnr", "vcm"],
          np.column_stack([time, ready, supply, ph1, ph2, vcn, base, vcm]))
    assert measure.main(["steps", str(tmp_path / "short.txt")]) == 1
    assert measure.main(["steps", str(tmp_path / "absent.txt")]) == 1


def test_wiring_known_netlist(tmp_path, capsys):
    from pathlib import Path

    netlist = Path(__file__).parent / "cases" / "wiring.spice"
    totals = measure.wiring(netlist, "null_core", ["no", "twin_n", "avdd"])
    assert totals["no"] == pytest.approx(3.0e-15)
    assert totals["twin_n"] == pytest.approx(1.75e-15)
    assert totals["avdd"] == pytest.approx(7e-15)
    assert measure.main(["wiring", str(netlist), "--cell", "null_core", "--nets", "no", "twin_n"]) == 0
    assert "wiring_no_ff = 3" in capsys.readouterr().out
    assert measure.main(["wiring", str(netlist), "--cell", "null_core", "--nets", "twin_m"]) == 1
    assert measure.main(["wiring", str(netlist), "--cell", "absent", "--nets", "no"]) == 1
    assert measure.main(["wiring", str(tmp_path / "absent.spice"), "--cell", "null_core", "--nets", "no"]) == 1
    (tmp_path / "garbled.spice").write_text(".subckt null_core no\nC0 no avss 2..5f\n.ends\n")
    assert measure.main(["wiring", str(tmp_path / "garbled.spice"), "--cell", "null_core", "--nets", "no"]) == 1


def test_coupling_of_a_group(tmp_path, capsys):
    netlist = Path(__file__).parent / "cases" / "wiring.spice"
    totals = measure.coupling(netlist, "null_core", ["no", "twin_n"], ["avss", "avdd"])
    assert totals["avss"] == pytest.approx(3.75e-15)
    assert totals["avdd"] == 0.0
    assert measure.coupling(netlist, "null_core", ["no"], ["twin_n"])["twin_n"] == pytest.approx(0.5e-15)
    assert measure.main(["coupling", str(netlist), "--cell", "null_core", "--nets", "twin_n", "--to", "no"]) == 0
    assert capsys.readouterr().out == "coupling_no_ff = 0.5\n"
    assert measure.main(["coupling", str(netlist), "--cell", "null_core", "--nets", "no", "--to", "ph1"]) == 1
    assert measure.main(["coupling", str(netlist), "--cell", "other", "--nets", "twin_n", "--to", "no"]) == 1
def test_wiring_of_storage_nodes(tmp_path, capsys):
    netlist = Path(__file__).parent / "cases" / "wiring_storage.spice"
    totals = measure.wiring(netlist, "null_core", ["vcn+naux", "vcnr", "vcn"])
    assert totals["vcn+naux"] == pytest.approx(143.76e-15)
    assert totals["vcnr"] == pytest.approx(133.96e-15)
    assert totals["vcn"] == pytest.approx(105.6e-15)
    command = ["wiring", str(netlist), "--cell", "null_core", "--nets", "vcnr", "--storage", "vcn+naux", "vcnr",
               "--to", "ph1", "ph2", "clear", "hold"]
    assert measure.main(command) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = {"wiring_vcn_ff": 143.76, "wiring_vcnr_ff": 133.96,
                "vcn_ph1_ff": 0.25, "vcn_ph2_ff": 0.0, "vcn_clear_ff": 0.11, "vcn_hold_ff": 0.4,
                "vcnr_ph1_ff": 0.21, "vcnr_ph2_ff": 0.3, "vcnr_clear_ff": 0.0, "vcnr_hold_ff": 0.45}
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert float(figures[name]) == pytest.approx(value, abs=1e-9)

    # a missing net, a pin that is not there, pins without storage nodes, two nodes under one name
    for wrong in (["--storage", "vcn+nauxx", "--to", "ph1"], ["--storage", "vcnr", "--to", "ph1", "pd"],
                  ["--to", "ph1"], ["--storage", "vcnr+naux"]):
        assert measure.main(command[:6] + wrong) == 1


CLEAN_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 221
figure a_null_db 86.7708
figure pm_deg -12.5
Note: Simulation executed from .control section
"""


def test_log_command_prints_logged_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    assert measure.main(["log", str(tmp_path / "run.log"), "a_null_db", "pm_deg"]) == 0
    assert capsys.readouterr().out == "a_null_db = 86.7708\npm_deg = -12.5\n"
    assert measure.main(["log", str(tmp_path / "run.log")]) == 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", [
    "",
    CLEAN_LOG.replace("Note: Dynamic gmin stepping completed", "Note: Transient op started\nNote: Transient op finished successfully"),
    CLEAN_LOG.replace("No. of Data Rows : 221", "AC operating point failed -"),
    CLEAN_LOG + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n",
    CLEAN_LOG + "Error: no such vector fixture_vcm\n",
    CLEAN_LOG.replace("figure a_null_db 86.7708", "figure a_null_db"),
    CLEAN_LOG.replace("figure a_null_db 86.7708", "figure a_null_db 8x.77"),
    CLEAN_LOG.replace("figure a_null_db 86.7708", "figure a_null_db nan"),
    CLEAN_LOG + "figure a_null_db 10.4\n",
    b"\x00\x81\xfe garbled \xff",
])
def test_log_command_refuses(tmp_path, capsys, text):
    if isinstance(text, bytes):
        (tmp_path / "run.log").write_bytes(text)
    else:
        (tmp_path / "run.log").write_text(text)
    assert measure.main(["log", str(tmp_path / "run.log"), "a_null_db"]) == 1
    assert capsys.readouterr().out == ""


def test_log_command_refuses_missing_log(tmp_path, capsys):
    assert measure.main(["log", str(tmp_path / "absent.log"), "a_null_db"]) == 1
    assert capsys.readouterr().out == ""


def run_case(tmp_path, name):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    deck = Path(__file__).parent / "cases" / name
    (tmp_path / ".spiceinit").write_text("\n".join(measure.spice_init()) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    (tmp_path / "run.log").write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout + done.stderr


def test_failed_operating_point_is_refused(tmp_path, capsys):
    """The ngspice start-up lines of benches/spice.toml and the log check, as the benches use them,
    on a deck whose operating point gmin and source stepping cannot find."""
    returncode, text = run_case(tmp_path, "op_refused.sp")
    assert "source stepping failed" in text
    assert "Transient op started" not in text
    assert returncode != 0
    assert measure.main(["log", str(tmp_path / "run.log"), "gain"]) == 1
    assert capsys.readouterr().out == ""


def test_found_operating_point_passes(tmp_path, capsys):
    returncode, _ = run_case(tmp_path, "op_found.sp")
    assert returncode == 0
    assert measure.main(["log", str(tmp_path / "run.log"), "gain"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(0.5, rel=1e-3)


def _input_case(tmp_path, spikes):
    """A bridge current of -2 nA with charge spikes once a frame, READY rising at 60 us."""
    time = np.linspace(0, 110e-6, 110001)
    current = np.full_like(time, -2e-9)
    for at, value in spikes:
        current[(time >= at) & (time < at + 0.1e-6)] = value
    write(tmp_path / "input.txt", ["time", "current", "ready", "supply"],
          np.column_stack([time, current, np.where(time > 60e-6, 1.8, 0.0), np.full_like(time, 1.8)]))
    return tmp_path / "input.txt"


def test_input_current_mean_and_peak_both_orders(tmp_path, capsys):
    path = _input_case(tmp_path, [(70e-6, -3e-6), (90e-6, 5e-6)])
    assert measure.main(["current", str(path), "--name", "input_na", "--scale", "1e9", "--frames", "2"]) == 0
    mean = float(capsys.readouterr().out.split(" = ")[1])
    assert mean == pytest.approx(2 + (3e-6 - 5e-6) * 0.1e-6 / 40e-6 * 1e9, rel=0.02)
    assert measure.main(["current", str(path), "--name", "input_peak_ua", "--scale", "1e6", "--frames", "2",
                         "--peak"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(-5, rel=1e-6)
    path = _input_case(tmp_path, [(70e-6, 5e-6), (90e-6, -3e-6)])
    assert measure.main(["current", str(path), "--name", "input_peak_ua", "--scale", "1e6", "--frames", "2",
                         "--peak"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(-5, rel=1e-6)


def test_input_current_peak_outside_frames_ignored(tmp_path, capsys):
    path = _input_case(tmp_path, [(30e-6, 9e-6), (80e-6, 1e-6)])
    assert measure.main(["current", str(path), "--name", "input_peak_ua", "--scale", "1e6", "--frames", "2",
                         "--peak"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(-1, rel=1e-6)


def test_input_current_missing_column_fails(tmp_path):
    time = np.linspace(0, 110e-6, 1101)
    write(tmp_path / "input.txt", ["time", "ready", "supply"],
          np.column_stack([time, np.where(time > 60e-6, 1.8, 0.0), np.full_like(time, 1.8)]))
    assert measure.main(["current", str(tmp_path / "input.txt"), "--name", "input_na", "--scale", "1e9",
                         "--frames", "2", "--peak"]) == 1
