#!/usr/bin/env python3
"""Noise folding of the null amplifier, a signoff command run once for each corner.

A .noise run of the null amplifier's block gives its input noise spectrum, which becomes a seeded
sequence at the null amplifier's input in the real-number model. The model samples and auto-zeroes
it, and the input noise density of the whole loop is read from the model's error.

    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... SIGNOFF_VDD=... python3 scripts/fold.py
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.signal import welch

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import ModelError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NOISE_STEP = 50e-9
MODEL_STEP = 10e-9
SAMPLE = 200e-9
RUN = 50e-3
SETTLE = 5e-3
SEGMENT = 10e-3
BAND = (100.0, 1000.0)
SEED = 20261223


def noise_deck(header, circuit, folder):
    """The null amplifier as in the model bench's null run, OUT set where no crosses VREF, and
    the noise at no referred to OUT."""
    return model.null_setup("narcaz fold: null amplifier noise", header, circuit, folder, []) + [
        "alter vf_out dc = $fine", "alter @vf_out[acmag] = 1",
        f"noise v({model.NODES['vcm']}) vf_out dec 20 1 100meg",
        "setplot previous",
        "wrdata fold_noise.txt inoise_spectrum",
        ".endc", ".end", ""]


def spectrum(path):
    """(frequency, one-sided input noise density in V/rtHz) from the .noise run."""
    try:
        table = measure.read_table(path, ["frequency", "inoise_spectrum"])
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if np.any(table["inoise_spectrum"] <= 0) or np.any(np.diff(table["frequency"]) <= 0):
        raise ModelError(f"{path}: a density that is not positive or frequencies out of order")
    return table["frequency"], table["inoise_spectrum"]


def sequence(frequency, density, step, count, seed):
    """A real sequence of `count` values at `step` whose one-sided spectrum is `density`
    (V/rtHz, interpolated in log-log and held flat beyond its ends), with phases from a fixed
    seed and each bin at its expected amplitude."""
    bins = np.fft.rfftfreq(count, step)
    logs = np.interp(np.log(np.clip(bins[1:], frequency[0], frequency[-1])), np.log(frequency), np.log(density))
    power = np.exp(2 * logs)
    phase = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(power))
    spectrum = np.zeros(len(bins), complex)
    spectrum[1:] = np.sqrt(power * count / (2 * step)) * np.exp(1j * phase)
    return np.fft.irfft(spectrum, count)


def band_density(time, signal, start, segment, band):
    """Mean one-sided density (V/rtHz) of `signal` over `band` from Welch's estimate with Hann
    segments of `segment` seconds, after `start`."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    step = np.diff(time)
    if len(step) < 2 or np.max(np.abs(step - step[0])) > 1e-6 * step[0]:
        raise ModelError("the error is not sampled at a fixed step")
    keep = time >= start
    per_segment = int(round(segment / step[0]))
    if keep.sum() < 2 * per_segment:
        raise ModelError("too short a run for two segments")
    frequency, power = welch(signal[keep], fs=1 / step[0], nperseg=per_segment)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise ModelError("too few bins in the band")
    return float(np.sqrt(np.mean(power[inside])))


def write_sequence(path, values, step):
    with open(path, "w") as file:
        file.write(f"step {step:.6e}\n")
        np.savetxt(file, values, fmt="%.6e")


def main():
    try:
        folder, header, circuit, supply = model.environment()
        model.prepare(folder, 1)
        model.simulate(folder, "noise", noise_deck(header, circuit, folder))
        frequency, density = spectrum(folder / "fold_noise.txt")
        count = int(np.ceil(RUN / NOISE_STEP)) + 2
        write_sequence(folder / "null_noise.txt", sequence(frequency, density, NOISE_STEP, count, SEED), NOISE_STEP)

        # the model bench's block runs give the parameters at this corner
        model_folder = folder / "model"
        model_folder.mkdir(exist_ok=True)
        (model_folder / ".spiceinit").write_text((folder / ".spiceinit").read_text())
        model.prepare(model_folder, 1)
        logs = model.block_runs(model_folder, header, circuit, model.mos_devices(circuit))
        values = model.block_parameters(logs, model_folder)
        model.write_parameters(folder / "parameters.txt", values)
        table = model.run_model(folder, folder / "parameters.txt", supply, 1,
                                extra=[f"+null_noise={folder / 'null_noise.txt'}", f"+step_ns={MODEL_STEP * 1e9:g}"],
                                stop=RUN, sample=SAMPLE)
        result = measure.read_table(table, ["time", "error"])
        folded = band_density(result["time"], result["error"], SETTLE, SEGMENT, BAND)
        own = float(np.exp(np.interp(np.log(100.0), np.log(frequency), np.log(density))))
    except (ModelError, MeasureError, subprocess.SubprocessError) as error:
        print(f"fold: {error}", file=sys.stderr)
        return 1
    print(f"null_100hz_nv = {own * 1e9:.6g}")
    print(f"phase2_nv = {folded * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
