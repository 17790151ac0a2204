import numpy as np
import pytest
from scipy.signal import welch

import fold
import model
from model import ModelError


def density_of(values, step, low, high):
    frequency, power = welch(values, fs=1 / step, nperseg=len(values) // 16)
    inside = (frequency >= low) & (frequency <= high)
    return np.sqrt(np.mean(power[inside]))


def test_sequence_white_known_density():
    values = fold.sequence(np.array([1.0, 1e8]), np.array([100e-9, 100e-9]), 50e-9, 1 << 18, 1)
    # variance of a white density over 0 to half the sample rate
    assert np.var(values) == pytest.approx((100e-9) ** 2 / (2 * 50e-9), rel=0.01)
    assert density_of(values, 50e-9, 1e5, 1e6) == pytest.approx(100e-9, rel=0.1)


def test_sequence_follows_flicker_slope_and_seed():
    frequency = np.logspace(0, 8, 81)
    density = 1e-6 / np.sqrt(frequency)
    values = fold.sequence(frequency, density, 50e-9, 1 << 20, 7)
    low, high = density_of(values, 50e-9, 1e3, 2e3), density_of(values, 50e-9, 1e5, 2e5)
    assert low / high == pytest.approx(10.0, rel=0.2)
    assert np.array_equal(values, fold.sequence(frequency, density, 50e-9, 1 << 20, 7))
    assert not np.array_equal(values, fold.sequence(frequency, density, 50e-9, 1 << 20, 8))


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_band_density_known_white_noise_beside_a_tone(scale):
    step = 200e-9
    time = np.arange(0, 0.05, step)
    noise = np.random.default_rng(3).normal(0, 1, len(time)) * scale * 50e-9 / np.sqrt(2 * step)
    tone = 20e-6 * np.sin(2 * np.pi * 50e3 * time)
    found = fold.band_density(time, noise + tone, 5e-3, 10e-3, (100.0, 1000.0))
    assert found == pytest.approx(scale * 50e-9, rel=0.15)


def test_band_density_refuses_short_or_uneven_runs():
    time = np.arange(0, 0.01, 200e-9)
    with pytest.raises(ModelError, match="two segments"):
        fold.band_density(time, np.zeros(len(time)), 5e-3, 10e-3, (100.0, 1000.0))
    uneven = np.concatenate((time[:10], time[10:] + 50e-9))
    with pytest.raises(ModelError, match="fixed step"):
        fold.band_density(uneven, np.zeros(len(uneven)), 0, 1e-3, (100.0, 1000.0))


def test_spectrum_refuses_garbled_and_missing(tmp_path):
    (tmp_path / "good.txt").write_text("frequency inoise_spectrum\n1 1e-6\n10 3e-7\n")
    frequency, density = fold.spectrum(tmp_path / "good.txt")
    assert list(frequency) == [1.0, 10.0] and density[1] == pytest.approx(3e-7)
    (tmp_path / "bad.txt").write_text("frequency inoise_spectrum\n1 1e-6\n10 -3e-7\n")
    with pytest.raises(ModelError):
        fold.spectrum(tmp_path / "bad.txt")
    with pytest.raises(ModelError):
        fold.spectrum(tmp_path / "none.txt")


def test_model_reads_noise_and_refuses_garbled(tmp_path):
    values = {name: 0.0 for name in model.PARAMETERS}
    values.update(vos_main=1e-3, k_main=0.1, f_main=5e6, vos_null=-5e-4, k_null=0.07, a_null=1e6, gm_null=6e-5,
                  no_low=-0.8, no_high=0.6, c_no=35e-15, c_n=3.3e-12, c_m=5.8e-12, tau_vcnr=0.5e-6, tau_vcmr=0.8e-6,
                  response_step=2e-9)
    values[model.RESPONSE] = [0.0, 0.0]
    model.write_parameters(tmp_path / "parameters.txt", values)
    quiet = fold.sequence(np.array([1.0, 1e8]), np.array([1e-12, 1e-12]), 50e-9, 4000, 1)
    loud = quiet * 1e5
    results = {}
    for name, sequence in (("quiet", quiet), ("loud", loud)):
        folder = tmp_path / name
        folder.mkdir()
        fold.write_sequence(folder / "noise.txt", sequence, 50e-9)
        table = model.run_model(folder, tmp_path / "parameters.txt", 1.8, 1, extra=[f"+null_noise={folder / 'noise.txt'}"],
                                stop=150e-6)
        found = model.measure.read_table(table, ["time", "error"])
        results[name] = found["error"][found["time"] > 100e-6]
    assert np.std(results["loud"]) > 10 * np.std(results["quiet"])

    folder = tmp_path / "garbled"
    folder.mkdir()
    (folder / "noise.txt").write_text("step 5e-8\n1e-9\nx\n")
    with pytest.raises(ModelError):
        model.run_model(folder, tmp_path / "parameters.txt", 1.8, 1, extra=[f"+null_noise={folder / 'noise.txt'}"])
    (folder / "noise.txt").write_text("step 5e-8\n1e-9\n2e-9\n")
    with pytest.raises(ModelError, match="ends"):
        model.run_model(folder, tmp_path / "parameters.txt", 1.8, 1, extra=[f"+null_noise={folder / 'noise.txt'}"])
