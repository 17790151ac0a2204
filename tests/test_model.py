import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import model
from model import ModelError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


# devices and thresholds

def test_devices_in_netlist_order():
    devices = model.mos_devices(CASES / "model_devices.spice")
    assert devices == [
        "m.xdut.xanalog.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8",
        "m.xdut.xanalog.xcore.xmain.xm1.msky130_fd_pr__pfet_01v8_lvt",
        "m.xdut.xanalog.xcore.xnull.xsn.xn.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xanalog.xcore.xnull.xsn.xp.msky130_fd_pr__pfet_01v8_lvt",
        "m.xdut.xanalog.xcore.xnull.x7.msky130_fd_pr__nfet_01v8",
    ]


def test_devices_refuse_unknown_cell(tmp_path):
    text = (CASES / "model_devices.spice").read_text().replace("avss null_core_tgate", "avss null_core_switch")
    (tmp_path / "net.spice").write_text(text)
    with pytest.raises(ModelError, match="null_core_switch"):
        model.mos_devices(tmp_path / "net.spice")
    with pytest.raises(ModelError):
        model.mos_devices(tmp_path / "missing.spice")


def test_thresholds_parsed_and_refused():
    log = "Circuit: x\n@m.xdut.a.msky130_fd_pr__nfet_01v8[delvto] = -1.00594e-02\n" \
          "@m.xdut.b.msky130_fd_pr__nfet_01v8[delvto] = 3.5e-03\n"
    assert model.thresholds(log, "run") == {"m.xdut.a.msky130_fd_pr__nfet_01v8": -1.00594e-02,
                                            "m.xdut.b.msky130_fd_pr__nfet_01v8": 3.5e-03}
    with pytest.raises(ModelError, match="no threshold"):
        model.thresholds("Circuit: x\n", "run")
    with pytest.raises(ModelError, match="unparsed"):
        model.thresholds("@m.xdut.a.mx[delvto] = -1.0e-0x2\n", "run")


def test_threshold_differences_both_orders():
    devices = ["a", "b", "c"]
    one = {"a": 1e-3, "b": -2e-3, "c": 0.0}
    other = {"a": 1e-3, "b": -2.1e-3, "c": 0.0}
    assert model.threshold_differences(one, dict(one), devices) == []
    assert [line.split()[0] for line in model.threshold_differences(one, other, devices)] == ["b"]
    assert [line.split()[0] for line in model.threshold_differences(other, one, devices)] == ["b"]
    assert model.threshold_differences(one, {"a": 1e-3, "b": -2e-3}, devices) == ["c missing"]


# block measurements

def test_crossing_known_line():
    sweep = np.linspace(0.4, 0.6, 201)
    at, slope = model.crossing(sweep, -3000 * (sweep - 0.5123))
    assert at == pytest.approx(0.5123, abs=1e-9)
    assert slope == pytest.approx(3000, rel=1e-6)
    with pytest.raises(ModelError, match="2 times"):
        model.crossing(sweep, (sweep - 0.4512) * (sweep - 0.5533))
    with pytest.raises(ModelError, match="0 times"):
        model.crossing(sweep, sweep + 1)


def null_tables(tmp_path, vos, k, gain, source=0.9):
    columns = ["v-sweep", "offset_no", "out", "source", "pair"]
    out = np.arange(source - 2e-4, source + 2e-4, 1e-6)
    pair0 = 3e-7
    rows = [(o, np.clip(gain * ((source - o) + vos + k * pair0), -0.9, 0.9), o, source, pair0) for o in out]
    write(tmp_path / "out.txt", columns, rows)
    out1 = source + vos + 2e-4
    pairs = np.arange(-6e-3, 6e-3, 1e-5)
    rows = [(-p, np.clip(gain * ((source - out1) + vos + k * p), -0.9, 0.9), out1, source, p) for p in pairs]
    write(tmp_path / "aux.txt", columns, rows)


@pytest.mark.parametrize("vos", [-1.3e-4, 2.1e-5])
def test_null_parameters_known_amplifier(tmp_path, vos):
    null_tables(tmp_path, vos, 0.07, 3e4)
    found = model.null_parameters(tmp_path / "out.txt", tmp_path / "aux.txt")
    assert found["vos_null"] == pytest.approx(vos, abs=1e-8)
    assert found["k_null"] == pytest.approx(0.07, rel=1e-3)
    assert found["a_null"] == pytest.approx(3e4, rel=1e-3)


def test_null_parameters_refuse_garbled(tmp_path):
    null_tables(tmp_path, 1e-4, 0.07, 3e4)
    (tmp_path / "aux.txt").write_text((tmp_path / "aux.txt").read_text().replace("e-", "x-", 3))
    with pytest.raises(ModelError):
        model.null_parameters(tmp_path / "out.txt", tmp_path / "aux.txt")
    with pytest.raises(ModelError):
        model.null_parameters(tmp_path / "out.txt", tmp_path / "none.txt")


def test_main_parameters_known_answer():
    log = "\n".join(["shift_middle = 1.1e-04", "pair_middle = 1.0e-06", "shift_up = 2.1e-04",
                     "pair_up = 1.001e-03", "shift_down = 1.0e-05", "pair_down = -9.99e-04",
                     "f_main = 9.7e+06 at= 9.7e+06"])
    found = model.main_parameters(log)
    assert found["k_main"] == pytest.approx(0.1)
    assert found["vos_main"] == pytest.approx(1.1e-4 - 0.1e-6)
    assert found["f_main"] == pytest.approx(9.7e6)
    with pytest.raises(ModelError, match="f_main"):
        model.main_parameters(log.replace("f_main", "f_other"))
    with pytest.raises(ModelError, match="twice"):
        model.main_parameters(log + "\nshift_up = 2.0e-04")


def decay(times, at, area, tau):
    """A pulse of the given area that jumps at `at` and decays with `tau`."""
    return np.where(times > at, area / tau * np.exp(-np.clip(times - at, 0, None) / tau), 0.0)


EDGE_KICKS = {"kick_ph2_rise": 4.1e-12, "kick_ph2_fall": -3.8e-12, "share_ph2": 6.4e-9, "tau_ph2_rise": 5.5e-9,
              "charge_clear": 21e-15, "tau_clear": 22e-9}
RAW_OFFSET = 150e-6


def edge_table(path, steps, droops, kicks=EDGE_KICKS):
    """The edge run's nodes with the given steps as the switches open, each storage node drooping
    while it is held and flat while a switch drives it. OUT sits at the raw offset until 1 us after
    the first PH2 rise and at 1 uV after it, INP drains an exponential charge at the PH2 rises and
    swings both ways at the second PH2 fall, OUT follows with a tenth more area, and null_core
    draws its charge from OUT as CLEAR falls."""
    at = {edge: model.EDGE_TIMES[edge] + model.EDGE for edge in model.EDGE_TIMES}
    fine = [at[edge] + np.concatenate((np.arange(-30e-9, 400e-9, 0.1e-9), np.arange(0, 1e-9, 1e-12)))
            for edge in ("clear_fall", "ph2_rise_1", "ph2_rise_2", "ph2_fall_2")]
    times = np.union1d(np.arange(0, 60.001e-6, 5e-9), np.concatenate(fine))
    columns = ["time", "vcn", "vcnr", "vcm", "vcmr", "null_out", "vref", "out", "inp", "null_inn"]
    data = {name: np.full(times.shape, 1.0) for name in columns[1:]}
    data["vref"] = data["vref"] - VREF_BELOW
    settled = 1e-6
    data["out"] = np.where(times < at["ph2_rise_1"] + 1e-6, RAW_OFFSET, settled)
    data["inp"] = np.zeros(times.shape)
    for edge, across in (("ph2_rise_1", RAW_OFFSET), ("ph2_rise_2", settled)):
        data["inp"] += decay(times, at[edge], kicks["kick_ph2_rise"] + kicks["share_ph2"] * across, kicks["tau_ph2_rise"])
    fall = kicks["kick_ph2_fall"]
    data["inp"] += decay(times, at["ph2_fall_2"], 2 * fall, 2e-9) - decay(times, at["ph2_fall_2"] + 4e-9, fall, 2e-9)
    data["out"] += decay(times, at["ph2_rise_2"], 1.1 * (kicks["kick_ph2_rise"] + kicks["share_ph2"] * settled), 20e-9)
    data["out"] += decay(times, at["ph2_fall_2"], 1.1 * fall, 20e-9)
    data["null_inn"] = decay(times, at["clear_fall"], kicks["charge_clear"], kicks["tau_clear"])
    first = {"vcn": steps["step_vcn_ph1"] + steps["step_vcn_hold"],
             "vcnr": steps["step_vcnr_ph1"] + steps["step_vcnr_hold"]}
    events = {"vcn": [("ph1_fall_1", first["vcn"]), ("ph1_fall_2", steps["step_vcn_ph1"])],
              "vcnr": [("ph1_fall_1", first["vcnr"]), ("ph1_fall_2", steps["step_vcnr_ph1"])],
              "vcm": [("ph1_fall_1", steps["step_vcm_hold"]), ("ph2_fall_1", steps["step_vcm_ph2"]),
                      ("ph2_fall_2", steps["step_vcm_ph2"])],
              "vcmr": [("ph1_fall_1", steps["step_vcmr_hold"]), ("ph2_fall_1", steps["step_vcmr_ph2"]),
                       ("ph2_fall_2", steps["step_vcmr_ph2"])],
              "null_out": [("ph1_fall_2", steps["step_no_ph1"]), ("ph2_fall_2", steps["step_no_ph2"])]}
    held = {"vcn": [("ph1_fall_1", "ph1_rise_2"), ("ph1_fall_2", None)],
            "vcm": [("ph1_fall_1", "ph2_rise_1"), ("ph2_fall_1", "ph2_rise_2"), ("ph2_fall_2", None)]}
    held.update(vcnr=held["vcn"], vcmr=held["vcm"])
    for node, items in events.items():
        for edge, size in items:
            data[node] = data[node] + size * (times > at[edge])
    for node, spans in held.items():
        for begin, end in spans:
            stop = times[-1] if end is None else at[end]
            data[node] = data[node] + droops[f"droop_{node}"] * np.clip(np.minimum(times, stop) - at[begin], 0, None)
    write(path, columns, np.column_stack([times] + [data[name] for name in columns[1:]]))


EDGE_STEPS = {"step_vcn_ph1": -9e-5, "step_vcnr_ph1": -8e-5, "step_no_ph1": 1.2e-3, "step_vcm_ph2": 5e-5,
              "step_vcmr_ph2": 4e-5, "step_no_ph2": -8e-3, "step_vcm_hold": -1e-4, "step_vcmr_hold": -2e-4,
              "step_vcn_hold": -1.3e-4, "step_vcnr_hold": -1.25e-4}
EDGE_DROOPS = {"droop_vcn": -0.4, "droop_vcnr": -0.5, "droop_vcm": 2.0, "droop_vcmr": -0.25}
VREF_BELOW = 2.1e-3


def test_edge_parameters_known_answer(tmp_path):
    edge_table(tmp_path / "edges.txt", EDGE_STEPS, EDGE_DROOPS)
    found = model.edge_parameters(tmp_path / "edges.txt")
    for name, value in EDGE_KICKS.items():
        assert found[name] == pytest.approx(value, rel=5e-3), name
    # INP swings both ways at the PH2 fall, so that its delay is negative, and is taken as none
    assert found["tau_ph2_fall"] == 0
    for name, value in {**EDGE_STEPS, **EDGE_DROOPS}.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name
    # vcmr enters its first phase 2 with the HOLD step and 2.5 us of droop, and stays there
    held = model.EDGE_TIMES["ph2_rise_1"] - model.EDGE_TIMES["ph1_fall_1"]
    assert found["level_vcnr"] == pytest.approx(VREF_BELOW, rel=1e-6)
    assert found["level_vcmr"] == pytest.approx(
        VREF_BELOW + EDGE_STEPS["step_vcmr_hold"] + EDGE_DROOPS["droop_vcmr"] * held, rel=1e-6)


def test_edge_parameters_take_the_droop_out_of_each_step(tmp_path):
    # ten times the droop moves the storage nodes by 20 uV in the microsecond after each edge
    droops = {name: 10 * value for name, value in EDGE_DROOPS.items()}
    edge_table(tmp_path / "edges.txt", EDGE_STEPS, droops)
    found = model.edge_parameters(tmp_path / "edges.txt")
    for name in ("step_vcm_ph2", "step_vcmr_ph2", "step_vcn_ph1", "step_vcnr_hold"):
        assert found[name] == pytest.approx(EDGE_STEPS[name], rel=1e-6), name


def test_edge_parameters_refuse_short_run(tmp_path):
    times = np.arange(0, 30e-6, 5e-9)
    write(tmp_path / "edges.txt", ["time", "vcn", "vcnr", "vcm", "vcmr", "null_out", "vref"],
          np.column_stack([times] + [np.ones(times.shape)] * 6))
    with pytest.raises(ModelError):
        model.edge_parameters(tmp_path / "edges.txt")


def test_excursion_known_answer_both_signs():
    times = np.union1d(np.arange(0, 2e-6, 1e-9), 1e-6 + np.arange(0, 1e-9, 1e-12))
    for area, tau in ((3e-12, 8e-9), (-2e-12, 30e-9)):
        signal = 5e-4 + decay(times, 1e-6, area, tau)
        found, delay = model.excursion(times, signal, 1e-6, 20e-9, 500e-9)
        assert found == pytest.approx(area, rel=2e-3)
        assert delay == pytest.approx(tau, rel=5e-3)
    with pytest.raises(model.MeasureError, match="outside"):
        model.excursion(times, signal, 1.9e-6, 20e-9, 500e-9)
    with pytest.raises(model.MeasureError, match="no excursion"):
        model.excursion(times, np.full(times.shape, 1e-3), 1e-6, 20e-9, 500e-9)


def test_kick_parameters_refuse_equal_levels_and_missing_columns(tmp_path):
    edge_table(tmp_path / "edges.txt", EDGE_STEPS, EDGE_DROOPS)
    columns = ["time", "vcn", "vcnr", "vcm", "vcmr", "null_out", "vref", "out", "inp", "null_inn"]
    table = model.measure.read_table(tmp_path / "edges.txt", columns)
    with pytest.raises(ModelError, match="same before both"):
        model.kick_parameters({**table, "out": np.full(table["time"].shape, 1e-6)}, "edges.txt")
    text = (tmp_path / "edges.txt").read_text().split("\n")
    (tmp_path / "short.txt").write_text("\n".join([text[0].replace(" null_inn", " current")] + text[1:]))
    with pytest.raises(ModelError, match="null_inn"):
        model.edge_parameters(tmp_path / "short.txt")


def response_table(path, charge_gain, tau, base=2e-4, stop=None):
    """OUT of the response run: a level, then the test charge's answer from its centre on."""
    centre = model.RESPONSE_AT + model.RESPONSE_RAMP + model.RESPONSE_FLAT / 2
    stop = model.RESPONSE_AT + model.RESPONSE_SPAN + 100e-9 if stop is None else stop
    times = np.arange(0, stop, 0.2e-9)
    out = base + model.TEST_CHARGE * charge_gain * np.where(times > centre, np.exp(-np.clip(times - centre, 0, None) / tau), 0)
    write(path, ["time", "out"], np.column_stack([times, out]))


def test_response_parameters_known_answer(tmp_path):
    response_table(tmp_path / "response.txt", 4e10, 25e-9)
    found = model.response_parameters(tmp_path / "response.txt")
    assert found["response_step"] == model.RESPONSE_STEP
    response = np.array(found[model.RESPONSE])
    assert len(response) == round(model.RESPONSE_SPAN / model.RESPONSE_STEP) + 1
    steps = np.arange(1, len(response)) * model.RESPONSE_STEP
    assert response[1:] == pytest.approx(4e10 * np.exp(-steps / 25e-9), rel=1e-3, abs=1e3)
    response_table(tmp_path / "short.txt", 4e10, 25e-9, stop=model.RESPONSE_AT + 200e-9)
    with pytest.raises(ModelError, match="ends"):
        model.response_parameters(tmp_path / "short.txt")
    with pytest.raises(ModelError, match="no such file"):
        model.response_parameters(tmp_path / "none.txt")


def test_percent_with_floor_and_sign():
    assert model.percent(10.2e-3, 10e-3) == pytest.approx(2.0)
    assert model.percent(-10.2e-3, -10e-3) == pytest.approx(-2.0)
    assert model.percent(0.3e-3, 0.1e-3) == pytest.approx(20.0)


def test_write_parameters_refuses_missing_and_nan(tmp_path):
    values = {name: 1.0 for name in model.PARAMETERS}
    values[model.RESPONSE] = [3.0, 2.0, 1.0]
    model.write_parameters(tmp_path / "p.txt", values)
    lines = (tmp_path / "p.txt").read_text().split("\n")
    assert len(lines) == len(model.PARAMETERS) + 3 + 1
    assert lines[-4:-1] == [f"{model.RESPONSE} {value:.9e}" for value in (3.0, 2.0, 1.0)]
    with pytest.raises(ModelError, match="droop_vcmr"):
        model.write_parameters(tmp_path / "p.txt", {k: v for k, v in values.items() if k != "droop_vcmr"})
    with pytest.raises(ModelError, match="c_m"):
        model.write_parameters(tmp_path / "p.txt", {**values, "c_m": float("nan")})
    with pytest.raises(ModelError, match=model.RESPONSE):
        model.write_parameters(tmp_path / "p.txt", {**values, model.RESPONSE: [1.0, float("nan")]})
    with pytest.raises(ModelError, match=model.RESPONSE):
        model.write_parameters(tmp_path / "p.txt", {**values, model.RESPONSE: [1.0]})


# the model against known circuits

def parameters(**changes):
    values = {name: 0.0 for name in model.PARAMETERS}
    values.update(vos_main=1e-3, k_main=0.1, f_main=5e6, vos_null=-5e-4, k_null=0.07, a_null=1e6, gm_null=6e-5,
                  no_low=-0.8, no_high=0.6, c_no=35e-15, c_n=3.3e-12, c_m=5.8e-12, tau_vcnr=0.5e-6,
                  tau_vcmr=0.8e-6, response_step=2e-9)
    values[model.RESPONSE] = [0.0, 0.0]
    values.update(changes)
    return values


def run(tmp_path, name, values, slow=1):
    folder = tmp_path / name
    folder.mkdir()
    model.write_parameters(folder / "parameters.txt", values)
    table = model.run_model(folder, folder / "parameters.txt", 1.8, slow)
    result = model.measure.read_table(table, ["time", "error", "ready", "supply", "vcn", "vcnr", "vcm", "vcmr"])
    offset, _ = model.measure.settled_offset(result, model.measure.FRAME * slow)
    return offset, result


def test_model_nulls_both_offsets(tmp_path):
    offset, table = run(tmp_path, "ideal", parameters())
    assert abs(offset) < 0.2e-6
    assert (table["vcm"] - table["vcmr"])[-1] == pytest.approx(-1e-3 / 0.1, rel=1e-3)
    assert (table["vcn"] - table["vcnr"])[-1] == pytest.approx(-5e-4 / 0.07, rel=1e-3)


def test_model_finite_null_gain_leaves_residual(tmp_path):
    # (vcn - vcm) / a_null at the input, with vcm - vcmr = -10 mV and vcn - vcnr = -7.14 mV
    offset, _ = run(tmp_path, "gain", parameters(a_null=1e3))
    assert offset == pytest.approx((-5e-4 / 0.07 + 10e-3) / 1e3, rel=0.1)


def test_model_droop_scales_and_keeps_sign(tmp_path):
    base, _ = run(tmp_path, "base", parameters())
    once, _ = run(tmp_path, "once", parameters(droop_vcm=2.0))
    twice, _ = run(tmp_path, "twice", parameters(droop_vcm=4.0))
    falling, _ = run(tmp_path, "falling", parameters(droop_vcm=-2.0))
    # vcm held for 12.5 us of a 20 us frame and corrected in phase 2: a few microvolts
    assert 0.5e-6 < once - base < 5e-6
    assert (twice - base) / (once - base) == pytest.approx(2.0, rel=0.05)
    assert (falling - base) == pytest.approx(-(once - base), rel=0.05)


def test_model_refuses_garbled_parameters(tmp_path):
    folder = tmp_path / "garbled"
    folder.mkdir()
    model.write_parameters(folder / "parameters.txt", parameters())
    text = (folder / "parameters.txt").read_text()
    (folder / "parameters.txt").write_text(text.replace("k_main", "k_main x", 1))
    with pytest.raises(ModelError):
        model.run_model(folder, folder / "parameters.txt", 1.8, 1)
    (folder / "parameters.txt").write_text("\n".join(text.split("\n")[1:]))
    with pytest.raises(ModelError):
        model.run_model(folder, folder / "parameters.txt", 1.8, 1)


def test_compare_known_tables(tmp_path):
    time = np.arange(0, 110e-6, 10e-9)
    ready = np.where(time > 61e-6, 1.8, 0.0)
    square = np.where((time // 1e-6) % 2 == 0, 2e-6, -2e-6)
    columns = ["time", "error", "ready", "supply", "ph1", "ph2", "vcn", "vcnr", "vcm", "vcmr"]
    ones = np.ones(time.shape)
    write(tmp_path / "model.txt", columns,
          np.column_stack([time, 5e-6 + square, ready, 1.8 * ones, 0 * ones, 0 * ones,
                           -7.07e-3 * ones, 0 * ones, 10.1e-3 * ones, 0 * ones]))
    write(tmp_path / "offset.txt", ["time", "error", "ready", "supply"],
          np.column_stack([time, 2e-6 + square / 4, ready, 1.8 * ones]))
    write(tmp_path / "steps.txt", ["time", "ready", "supply", "ph1", "ph2", "vcn", "vcnr", "vcm", "vcmr"],
          np.column_stack([time, ready, 1.8 * ones, 0 * ones, 0 * ones, -7e-3 * ones, 0 * ones,
                           0.6 + 10e-3 * ones, 0.6 * ones]))
    found = model.compare(tmp_path / "model.txt", tmp_path / "offset.txt", tmp_path / "steps.txt", 1)
    assert found["offset_error_uv"] == pytest.approx(3.0, abs=0.05)
    assert found["offset_uv"] == pytest.approx(5.0, abs=0.05)
    assert found["ripple_uvpp"] == pytest.approx(4.0, rel=1e-6)
    assert found["transistor_ripple_uvpp"] == pytest.approx(1.0, rel=1e-6)
    assert found["vcn_error_pct"] == pytest.approx(-1.0, rel=1e-3)
    assert found["vcm_error_pct"] == pytest.approx(1.0, rel=1e-3)


# mismatch draws shared between runs (R17)

def header(path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    lines = [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {kit}/continuous/{name}.spice")
    lines += [f".include {kit}/corners/tt.spice", f".include {kit}/corners/tt/specialized_cells.spice",
              f".include {kit}/rescap/res_typical__cap_typical.spice",
              f".include {kit}/rescap/res_typical__cap_typical__lin.spice",
              ".option seed=3", ".temp 27", ".param vdd=1.8"]
    path.write_text("\n".join(lines) + "\n")


def thresholds_of(folder, name, lines):
    """Loads a deck and prints the thresholds only, with no analysis."""
    control = lines.index(".control")
    deck = lines[:control + 1] + [line for line in lines[control + 1:] if line.startswith("print @")] \
        + [".endc", ".end", ""]
    (folder / f"{name}.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    # with no analysis, ngspice ends in batch mode with 'no simulations run' and exit code 1
    assert done.returncode == 0 or "no simulations run" in done.stdout + done.stderr, done.stdout[-2000:] + done.stderr[-2000:]
    assert "Error: unknown" not in done.stdout
    return model.thresholds(done.stdout, name)


def test_kit_device_ahead_of_the_ip_changes_the_draws(tmp_path):
    assert shutil.which("ngspice") and shutil.which("iverilog"), "ngspice and iverilog are needed for this test"
    header(tmp_path / "header.spice")
    circuit = tmp_path / "cells.spice"
    circuit.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in model.CELLS))
    devices = model.mos_devices(circuit)
    model.prepare(tmp_path, 1)
    model.spice_start(tmp_path)
    main = model.main_deck(tmp_path / "header.spice", circuit, tmp_path, devices)
    edges = model.edge_deck(tmp_path / "header.spice", circuit, tmp_path, devices)
    ahead = list(main)
    at = next(k for k, line in enumerate(ahead) if line.endswith("stimulus.inc"))
    ahead.insert(at, (CASES / "kit_device_ahead.spice").read_text().strip())
    reference = thresholds_of(tmp_path, "main", main)
    assert model.threshold_differences(reference, thresholds_of(tmp_path, "edges", edges), devices) == []
    differ = model.threshold_differences(reference, thresholds_of(tmp_path, "ahead", ahead), devices)
    assert len(differ) > len(devices) / 2


# the first frames after CLEAR falls

def test_lowpass_known_answers():
    bandwidth = 4e6
    tau = 1 / (2 * np.pi * bandwidth)
    # uneven samples, a repeated point, and a rise from 0 to 1 over the first nanosecond
    ramp_end = 1e-9
    time = np.concatenate(([-50e-9, 0.0, 0.0, ramp_end], np.sort(np.random.default_rng(1).uniform(1.1e-9, 400e-9, 300))))
    signal = np.where(time >= ramp_end, 1.0, 0.0)
    out = model.lowpass(time, signal, bandwidth)
    later = time >= ramp_end
    expected = 1 - tau / ramp_end * (np.exp(-(time[later] - ramp_end) / tau) - np.exp(-time[later] / tau))
    assert np.max(np.abs(out[later] - expected)) < 1e-9
    assert not np.allclose(model.lowpass(time, signal, bandwidth / 2)[later], expected, atol=1e-3)

    # a ramp trails by its slope times tau, and a constant passes unchanged
    time = np.linspace(0, 2e-6, 401)
    assert model.lowpass(time, 3e3 * time, bandwidth)[-1] == pytest.approx(3e3 * (2e-6 - tau), rel=1e-9)
    assert np.allclose(model.lowpass(time, np.full(time.shape, 0.25), bandwidth), 0.25)


def test_lowpass_refuses_bad_input():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(model.MeasureError):
        model.lowpass(time, time, 0)
    with pytest.raises(model.MeasureError):
        model.lowpass(time[::-1], time, 1e6)


FRAME = model.measure.FRAME


def startup_table(path, start=21e-6, means=(300e-6, -40e-6), null_steps=(3e-6, -5e-6),
                  main_steps=(7e-6, 2e-6), spike=0.0, stop=100e-6, supply=1.8):
    """A table as the model bench writes it: CLEAR falls at `start`, with PH1 rising there, the
    error flat at one level in each of the first two frames, and given steps on each storage pair
    as its phase ends. Steps of another size as each phase rises catch a swapped edge, and an
    optional spike of 2 ns at the first PH2 rise tests the low-pass."""
    time = np.union1d(np.arange(0, stop, 10e-9), start + np.array([10e-6, 10.001e-6, 10.002e-6, 10.003e-6]))
    level = lambda high: np.where(high, supply, 0.0)
    frame_time = (time - start) % FRAME
    running = time >= start
    ph1 = level(running & (frame_time < 7.5e-6))
    ph2 = level(running & (frame_time >= 10e-6) & (frame_time < 17.5e-6))
    clear = level(time < start)
    error = np.where(time < start + FRAME, means[0], np.where(time < start + 2 * FRAME, means[1], 0.0))
    error = error + spike * ((time > start + 10e-6) & (time < start + 10.002e-6))
    null = np.zeros(time.shape)
    main = np.zeros(time.shape)
    for k in range(2):
        null += 50e-6 * (time > start + k * FRAME) + null_steps[k] * (time > start + k * FRAME + 7.5e-6)
        main += -30e-6 * (time > start + k * FRAME + 10e-6) + main_steps[k] * (time > start + k * FRAME + 17.5e-6)
    ones = np.ones(time.shape)
    write(path, model.STARTUP_COLUMNS, np.column_stack(
        [time, error, supply * ones, ph1, ph2, clear, 0.6 + null, 0.6 * ones, 0.6 + main, 0.6 * ones]))
    return path


def test_first_frames_known_answer(tmp_path):
    table = model.measure.read_table(startup_table(tmp_path / "a.txt"), model.STARTUP_COLUMNS)
    found = model.first_frames(table, FRAME, 1e7)
    assert found["means"] == pytest.approx([300e-6, -40e-6], rel=1e-3)
    assert found["null"] == pytest.approx([3e-6, -5e-6], rel=1e-6)
    assert found["main"] == pytest.approx([7e-6, 2e-6], rel=1e-6)
    assert found["ripple"] == pytest.approx(340e-6, rel=1e-3)


def test_first_frames_ripple_through_the_low_pass(tmp_path):
    # a triangle of 1 mV and 2 ns through 10 MHz (tau 16 ns) leaves about its area over tau, 63 uV,
    # on top of the 300 uV
    table = model.measure.read_table(startup_table(tmp_path / "a.txt", spike=1e-3), model.STARTUP_COLUMNS)
    tau = 1 / (2 * np.pi * 1e7)
    raised = model.first_frames(table, FRAME, 1e7)["ripple"] - 340e-6
    assert raised == pytest.approx(1e-9 * 1e-3 / tau, rel=0.1)
    assert model.first_frames(table, FRAME, 2e7)["ripple"] - 340e-6 == pytest.approx(2 * raised, rel=0.1)


def test_first_frames_refuse(tmp_path):
    path = startup_table(tmp_path / "a.txt")
    table = model.measure.read_table(path, model.STARTUP_COLUMNS)
    with pytest.raises(model.MeasureError, match="CLEAR"):
        model.first_frames(model.measure.read_table(startup_table(tmp_path / "b.txt", stop=55e-6),
                                                    model.STARTUP_COLUMNS), FRAME, 1e7)
    with pytest.raises(model.MeasureError, match="PH1 falls 1 times"):
        model.first_frames({**table, "ph1": np.where(table["time"] > 40e-6, 0.0, table["ph1"])}, FRAME, 1e7)
    with pytest.raises(model.MeasureError):
        model.first_frames({**table, "clear": np.zeros(table["time"].shape)}, FRAME, 1e7)
    text = path.read_text().split("\n")
    (tmp_path / "c.txt").write_text("\n".join([text[0].replace(" clear", "")] + text[1:]))
    with pytest.raises(model.MeasureError, match="clear"):
        model.compare_first_frames(tmp_path / "c.txt", path, 1, 1e7)
    (tmp_path / "d.txt").write_text("\n".join(text[:500] + [text[500].replace("e", "x", 1)] + text[501:]))
    with pytest.raises(model.MeasureError, match="unparsed"):
        model.compare_first_frames(path, tmp_path / "d.txt", 1, 1e7)
    with pytest.raises(model.MeasureError, match="no such file"):
        model.compare_first_frames(path, tmp_path / "none.txt", 1, 1e7)


def test_share_of_the_band():
    assert model.share(330e-6, 300e-6) == pytest.approx(1.0)
    assert model.share(-330e-6, -300e-6) == pytest.approx(-1.0)
    assert model.share(150e-6, 100e-6) == pytest.approx(2.5)
    assert model.share(-10e-6, 0.0) == pytest.approx(-0.5)


def test_compare_first_frames_known_answers_both_orders(tmp_path):
    transistors = startup_table(tmp_path / "t.txt")
    modelled = startup_table(tmp_path / "m.txt", means=(360e-6, -30e-6), null_steps=(3.5e-6, -7e-6),
                             main_steps=(8.5e-6, 2.2e-6))
    found = model.compare_first_frames(modelled, transistors, 1, 1e7)
    assert found["frame1_uv"] == pytest.approx(360, rel=1e-3)
    assert found["transistor_frame1_uv"] == pytest.approx(300, rel=1e-3)
    assert found["frame1_error_share"] == pytest.approx(2.0, rel=1e-2)
    assert found["frame2_error_share"] == pytest.approx(0.5, rel=1e-2)
    assert found["step_null_error_uv"] == pytest.approx(-2.0, rel=1e-4)
    assert found["step_main_error_uv"] == pytest.approx(1.5, rel=1e-4)
    assert found["startup_ripple_uvpp"] == pytest.approx(390, rel=1e-3)
    assert found["startup_ripple_error_share"] == pytest.approx(50 / 34, rel=1e-2)

    swapped = model.compare_first_frames(transistors, modelled, 1, 1e7)
    assert swapped["frame1_error_share"] == pytest.approx(-60 / 36, rel=1e-2)
    assert swapped["step_null_error_uv"] == pytest.approx(2.0, rel=1e-4)
    assert swapped["step_main_error_uv"] == pytest.approx(-1.5, rel=1e-4)


def test_model_steps_the_null_pair_where_hold_falls(tmp_path):
    values = parameters(step_vcn_ph1=-9e-5, step_vcnr_ph1=-8e-5, step_vcn_hold=-1.3e-4, step_vcnr_hold=-1.2e-4,
                        step_vcm_ph2=5e-5, step_vcmr_ph2=4e-5)
    folder = tmp_path / "hold"
    folder.mkdir()
    model.write_parameters(folder / "parameters.txt", values)
    table = model.measure.read_table(model.run_model(folder, folder / "parameters.txt", 1.8, 1),
                                     model.STARTUP_COLUMNS)
    found = model.first_frames(table, FRAME, 5e6)
    folder = tmp_path / "plain"
    folder.mkdir()
    model.write_parameters(folder / "parameters.txt", {**values, "step_vcn_hold": 0.0, "step_vcnr_hold": 0.0})
    plain = model.first_frames(model.measure.read_table(model.run_model(folder, folder / "parameters.txt", 1.8, 1),
                                                        model.STARTUP_COLUMNS), FRAME, 5e6)
    assert found["null"][0] - plain["null"][0] == pytest.approx(-10e-6, rel=1e-3)
    assert found["null"][1] == pytest.approx(plain["null"][1], abs=1e-8)
    assert found["main"] == pytest.approx(plain["main"], abs=1e-8)
    # the loops of these parameters have settled by the second frame
    assert found["null"][1] == pytest.approx(-10e-6, abs=0.1e-6)
    assert found["main"][1] == pytest.approx(10e-6, abs=0.1e-6)


def test_model_holds_no_within_its_limits(tmp_path):
    # with CLEAR high and PH1 low, no runs into a limit; PH1 then shares that level with vcn
    for name, values, limit in (("low", parameters(), -0.8), ("high", parameters(vos_null=5e-4), 0.6),
                                ("narrow", parameters(vos_null=5e-4, no_high=0.3), 0.3)):
        folder = tmp_path / name
        folder.mkdir()
        model.write_parameters(folder / "parameters.txt", values)
        table = model.measure.read_table(model.run_model(folder, folder / "parameters.txt", 1.8, 1),
                                         model.STARTUP_COLUMNS)
        start = model.measure.crossing(table["time"], table["clear"] - 0.9, 0, "fall")
        shared = np.interp(start + 10e-9, table["time"], table["vcn"])
        assert shared == pytest.approx(limit * 35e-15 / (3.3e-12 + 35e-15), rel=0.05), name


def test_model_refuses_limits_that_miss_vref(tmp_path):
    folder = tmp_path / "limits"
    folder.mkdir()
    model.write_parameters(folder / "parameters.txt", parameters(no_low=0.1))
    with pytest.raises(ModelError, match="limits"):
        model.run_model(folder, folder / "parameters.txt", 1.8, 1)


def model_table(tmp_path, name, values):
    folder = tmp_path / name
    folder.mkdir()
    model.write_parameters(folder / "parameters.txt", values)
    return model.measure.read_table(model.run_model(folder, folder / "parameters.txt", 1.8, 1), model.STARTUP_COLUMNS)


def ph2_edges(table, edge):
    half = table["supply"][0] / 2
    start = model.measure.crossing(table["time"], table["clear"] - half, 0, "fall")
    return start, model.measure.edges(table["time"], table["ph2"] - half, 0, edge, start, start + 2 * FRAME)


def test_model_kicks_out_at_ph2_edges(tmp_path):
    # the loops of these parameters have settled by the second frame, where OUT sits at the source
    tau_lag = 1 / (2 * np.pi * 5e6)
    plain = model_table(tmp_path, "plain", parameters())
    kicked = model_table(tmp_path, "kicked", parameters(kick_ph2_rise=4e-12, kick_ph2_fall=-3e-12, tau_ph2_rise=6e-9))
    difference = kicked["error"] - plain["error"]
    time = plain["time"]
    _, rises = ph2_edges(plain, "rise")
    _, falls = ph2_edges(plain, "fall")
    for at, area, tau in ((rises[1], 4e-12, 6e-9), (falls[1], -3e-12, 1e-9)):
        inside = (time >= at - 10e-9) & (time <= at + 600e-9)
        assert np.trapezoid(difference[inside], time[inside]) == pytest.approx(area, rel=0.03)
        # a decay through a first-order lag peaks at its area over the lag, times this share
        peak = area / tau_lag * (tau_lag / tau) ** (-tau / (tau_lag - tau))
        extreme = difference[inside].max() if area > 0 else difference[inside].min()
        assert extreme == pytest.approx(peak, rel=0.05)


def test_model_shares_np_at_the_first_ph2_rise(tmp_path):
    # the first PH2 rise finds OUT at the main amplifier's raw offset of 1 mV
    plain = model_table(tmp_path, "plain", parameters())
    shared = model_table(tmp_path, "shared", parameters(share_ph2=6e-9, tau_ph2_rise=6e-9))
    time, difference = plain["time"], shared["error"] - plain["error"]
    _, rises = ph2_edges(plain, "rise")
    inside = (time >= rises[0] - 10e-9) & (time <= rises[0] + 600e-9)
    assert np.trapezoid(difference[inside], time[inside]) == pytest.approx(6e-9 * 1e-3, rel=0.05)
    later = (time >= rises[1] - 10e-9) & (time <= rises[1] + 600e-9)
    assert abs(np.trapezoid(difference[later], time[later])) < 0.01 * 6e-12


def test_model_clear_kick_known_answer(tmp_path):
    # null_core takes 20 fC from OUT with 40 ns, and OUT answers a unit charge with 1/(25 pF),
    # decaying with 30 ns
    step, capacitance, tau_response, charge = 1e-9, 25e-12, 30e-9, 20e-15
    response = list(np.exp(-np.arange(400) * step / tau_response) / capacitance)
    plain = model_table(tmp_path, "plain", parameters(response_step=step, **{model.RESPONSE: response}))
    for name, tau in (("slow", 40e-9), ("instant", 0.0)):
        kicked = model_table(tmp_path, name, parameters(response_step=step, charge_clear=charge, tau_clear=tau,
                                                        **{model.RESPONSE: response}))
        start, _ = ph2_edges(plain, "rise")
        for after in (20e-9, 50e-9, 100e-9):
            found = np.interp(start + after, plain["time"], kicked["error"] - plain["error"])
            if tau:
                expected = -charge / capacitance * tau_response / (tau - tau_response) * (
                    np.exp(-after / tau) - np.exp(-after / tau_response))
            else:
                expected = -charge / capacitance * np.exp(-after / tau_response)
            assert found == pytest.approx(expected, rel=0.04), (name, after)


def test_model_refuses_negative_kick_time_constant(tmp_path):
    folder = tmp_path / "negative"
    folder.mkdir()
    model.write_parameters(folder / "parameters.txt", parameters(tau_clear=-1e-9))
    with pytest.raises(ModelError, match="negative time constant"):
        model.run_model(folder, folder / "parameters.txt", 1.8, 1)


# the model alone again on a finished run

def test_read_parameters_round_trip_and_refusals(tmp_path):
    values = parameters(step_vcm_ph2=5.25e-5, droop_vcn=-0.44, **{model.RESPONSE: [4e10, -1e10, 2e9]})
    model.write_parameters(tmp_path / "p.txt", values)
    text = (tmp_path / "p.txt").read_text()
    (tmp_path / "p.txt").write_text("# generated for a test\n" + text)
    found = model.read_parameters(tmp_path / "p.txt")
    assert found[model.RESPONSE] == pytest.approx([4e10, -1e10, 2e9])
    assert {k: v for k, v in found.items() if k != model.RESPONSE} == \
        pytest.approx({k: v for k, v in values.items() if k != model.RESPONSE})
    one = "\n".join(line for line in text.split("\n") if not line.startswith(model.RESPONSE)) + f"{model.RESPONSE} 1\n"
    for name, garbled in (("short", "\n".join(text.split("\n")[1:])), ("word", text.replace("5.25", "5.x5", 1)),
                          ("twice", text + "k_main 0.1\n"), ("unknown", text + "k_other 0.1\n"),
                          ("one", one), ("response", text.replace("-1.0", "-x.0", 1))):
        (tmp_path / f"{name}.txt").write_text(garbled)
        with pytest.raises(ModelError):
            model.read_parameters(tmp_path / f"{name}.txt")
    with pytest.raises(ModelError, match="no such file"):
        model.read_parameters(tmp_path / "none.txt")


def test_changed_scales_matching_parameters():
    values = parameters(step_vcm_ph2=5e-5, step_vcmr_ph2=4e-5, step_no_ph2=-8e-3, **{model.RESPONSE: [2.0, -1.0]})
    found = model.changed(values, {"gm_null": 2, "step_vcm*_ph2": 0, model.RESPONSE: 3})
    assert found["gm_null"] == pytest.approx(1.2e-4)
    assert found["step_vcm_ph2"] == 0 and found["step_vcmr_ph2"] == 0
    assert found["step_no_ph2"] == -8e-3
    assert found[model.RESPONSE] == [6.0, -3.0]
    assert values["gm_null"] == 6e-5 and values[model.RESPONSE] == [2.0, -1.0]
    with pytest.raises(ModelError, match="matches"):
        model.changed(values, {"gm_main": 2})


def test_model_twins_approach_their_levels(tmp_path):
    # vcmr leaves HOLD at 0 and nears 2 mV in its first phase 2 with a time constant of 1 us
    folder = tmp_path / "twins"
    folder.mkdir()
    for name, tau in (("slow", 1e-6), ("fast", 0.5e-6)):
        model.write_parameters(folder / "parameters.txt", parameters(level_vcnr=1e-3, level_vcmr=2e-3, tau_vcmr=tau))
        table = model.measure.read_table(model.run_model(folder, folder / "parameters.txt", 1.8, 1),
                                         model.STARTUP_COLUMNS)
        start = model.measure.crossing(table["time"], table["clear"] - 0.9, 0, "fall")
        rise = start + 10e-6
        twin = np.interp(rise + 1e-6, table["time"], table["vcmr"])
        assert twin == pytest.approx(2e-3 * (1 - np.exp(-1e-6 / tau)), rel=0.01), name
        assert np.interp(start + 17.4e-6, table["time"], table["vcmr"]) == pytest.approx(2e-3, rel=1e-3)
        assert np.interp(start + 7.4e-6, table["time"], table["vcnr"]) == pytest.approx(1e-3, rel=1e-3)
