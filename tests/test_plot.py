import subprocess
from pathlib import Path

import numpy as np
import pytest

import plot
from plot import PlotError

ROOT = Path(__file__).resolve().parent.parent
HEADER = "time clk pd clear ph1 hold ph2 ready\n"


def wake_sequence(folder, pd_fall_ns=2000, stop_ns=75000):
    program = folder / "wake_sequence.vvp"
    table = folder / "wake_sequence.txt"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "benches/wake_sequence_tb.sv"),
                    str(ROOT / "rtl/sequencer.sv")], check=True)
    subprocess.run(["vvp", "-n", str(program), f"+pd_fall_ns={pd_fall_ns}", f"+stop_ns={stop_ns}", f"+table={table}"],
                   check=True, capture_output=True)
    return table


def first(time, signal, level):
    return time[np.nonzero(signal == level)[0][0]]


def test_wake_sequence_known_edges(tmp_path):
    time, levels = plot.read_timing(wake_sequence(tmp_path))
    pd_fall = first(time, levels["pd"], 0)
    assert pd_fall == pytest.approx(2e-6, abs=1e-9)
    assert first(time, levels["ph1"], 1) == pytest.approx(first(time, levels["clear"], 0), abs=1e-9)
    ph1_rise = first(time, levels["ph1"], 1)
    ph1_fall = time[np.nonzero((time > ph1_rise) & (levels["ph1"] == 0))[0][0]]
    assert first(time, levels["hold"], 0) == pytest.approx(ph1_fall, abs=1e-9)
    assert ph1_fall - ph1_rise == pytest.approx(7.5e-6, abs=1e-9)
    assert first(time, levels["ready"], 1) - pd_fall == pytest.approx(59e-6, abs=1e-9)
    assert not np.any(levels["ph1"] & levels["ph2"])
    assert np.all(levels["hold"][time < pd_fall] == 1) and np.all(levels["clear"][time < pd_fall] == 1)


@pytest.mark.parametrize("pd_fall_ns, wake_us", [(5990, 55.01), (6010, 59.99)])
def test_ready_on_twelfth_clock_edge(tmp_path, pd_fall_ns, wake_us):
    time, levels = plot.read_timing(wake_sequence(tmp_path, pd_fall_ns))
    assert first(time, levels["ready"], 1) - first(time, levels["pd"], 0) == pytest.approx(wake_us * 1e-6, abs=1e-9)


def test_timing_plot_is_small(tmp_path):
    output = tmp_path / "timing.png"
    assert plot.main(["timing", str(wake_sequence(tmp_path)), str(output)]) == 0
    assert 0 < output.stat().st_size < 100_000


@pytest.mark.parametrize("text", [
    HEADER + "0 0 1 1 0 1 0 0\n1e-6 1 1 1 0 x 0 0\n",
    HEADER + "0 0 1 1 0 1 0 0\n1e-6 1 1 1 0 1 0\n",
    HEADER + "0 0 1 1 0 1 0 0\n1e-6x 1 1 1 0 1 0 0\n",
    HEADER + "1e-6 0 1 1 0 1 0 0\n0 1 1 1 0 1 0 0\n",
    "time clk pd clear ph1 hold ready\n0 0 1 1 0 1 0\n1e-6 1 1 1 0 1 0\n",
    HEADER,
])
def test_garbled_timing_fails(tmp_path, text):
    (tmp_path / "table.txt").write_text(text)
    with pytest.raises(PlotError):
        plot.read_timing(tmp_path / "table.txt")


def write_noise(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},nV/rtHz,schematic\n" for r, w, v in rows))


def test_noise_plot(tmp_path):
    rows = [(row, corner, value) for row, value in (("noise_phase1", 61.4), ("noise_phase2", 387.0),
                                                     ("noise_fold_phase2", 25.0)) for corner in ("tt", "ss")]
    write_noise(tmp_path / "values.csv", rows)
    assert plot.main(["noise", str(tmp_path / "values.csv"), str(tmp_path / "noise.png")]) == 0
    assert 0 < (tmp_path / "noise.png").stat().st_size < 100_000
    write_noise(tmp_path / "short.csv", rows[:-1])
    assert plot.main(["noise", str(tmp_path / "short.csv"), str(tmp_path / "short.png")]) == 1
    assert not (tmp_path / "short.png").exists()


@pytest.mark.parametrize("kind, inputs", [("track", ["absent"]), ("loop", ["absent", "absent"]), ("wake", ["absent"]),
                                          ("timing", ["absent.txt"]), ("noise", ["absent.csv"])])
def test_missing_input_fails(tmp_path, kind, inputs):
    output = tmp_path / "out.png"
    assert plot.main([kind] + [str(tmp_path / name) for name in inputs] + [str(output)]) == 1
    assert not output.exists()


def test_wake_plot(tmp_path):
    time = np.linspace(0, 150e-6, 3001)
    supply = np.full_like(time, 1.62)
    pd = np.where(time < 2e-6, 1.62, 0.0)
    ready = np.where(time < 61e-6, 0.0, 1.62)
    error = np.where(time < 31e-6, -0.7e-3, 2e-6)
    folder = tmp_path / "ss_sample_1"
    folder.mkdir()
    np.savetxt(folder / "wake.txt", np.column_stack([time, error, ready, pd, supply]),
               header="time error ready pd supply", comments="")
    assert plot.main(["wake", str(folder), str(tmp_path / "wake.png")]) == 0
    assert 0 < (tmp_path / "wake.png").stat().st_size < 100_000
