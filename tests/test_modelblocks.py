"""DAC error synthesis and passive section fit of the model's block runs"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import modelblocks  # noqa: E402
from spicerun import BenchError  # noqa: E402

FS = 1 / modelblocks.PERIOD
CLOCKS = 65536


def spectrum_of(function):
    frequency = np.logspace(0, 6, 121)
    return frequency, function(frequency)


def band_power(density_squared_integral, clocks=CLOCKS):
    """Power of bins 3 to the band edge for a density given as a function of frequency."""
    band = int(math.floor(modelblocks.BAND_HZ * clocks / FS + 1e-9))
    bins = np.arange(3, band + 1) * FS / clocks
    return float(np.sum(density_squared_integral(bins)) * FS / clocks)


def test_white_density_gives_its_variance_and_band_power():
    level = 2e-7
    frequency, density = spectrum_of(lambda f: np.full(f.size, level))
    powers, variances = [], []
    for seed in range(4):
        errors = modelblocks.synthesise_errors(frequency, density, CLOCKS, seed)
        variances.append(np.var(errors))
        powers.append(modelblocks.in_band_rms(errors) ** 2)
    assert np.mean(variances) == pytest.approx(level ** 2 * FS / 2, rel=0.02)
    assert np.mean(powers) == pytest.approx(band_power(lambda f: np.full(f.size, level ** 2)), rel=0.1)


def test_steep_density_keeps_its_shape():
    frequency, density = spectrum_of(lambda f: 1e-4 / f)
    errors = modelblocks.synthesise_errors(frequency, density, CLOCKS, 7)
    spectrum = np.abs(np.fft.rfft(errors)) ** 2
    low = spectrum[64:128].sum()
    high = spectrum[512:1024].sum()
    # 1/f^2 in power: each octave holds half the power of the one below
    assert low / high == pytest.approx(8.0, rel=0.25)


def test_steering_by_a_bitstream_moves_power_near_fs_over_two_into_the_band():
    clocks = 4096
    band = int(math.floor(modelblocks.BAND_HZ * clocks / FS + 1e-9))
    tone = np.cos(2 * np.pi * (clocks // 2 - 10) * np.arange(clocks) / clocks)
    alternating = np.where(np.arange(clocks) % 2 == 0, 1.0, -1.0)
    assert modelblocks.in_band_rms(tone) == pytest.approx(0.0, abs=1e-9)
    assert 10 <= band
    assert modelblocks.in_band_rms(tone, alternating) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("frequency, density, message", [
    (np.array([1.0, 10.0, 5.0] + list(np.logspace(2, 6, 20))), np.ones(23), "rising"),
    (np.logspace(0, 6, 30), -np.ones(30), "negative"),
    (np.logspace(0, 6, 30), np.array([np.nan] + [1.0] * 29), "NaN"),
    (np.logspace(2, 6, 30), np.ones(30), "must reach"),
    (np.logspace(0, 5, 30), np.ones(30), "must reach"),
])
def test_bad_spectra_fail(frequency, density, message):
    with pytest.raises(BenchError, match=message):
        modelblocks.synthesise_errors(frequency, density, 1024, 1)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        modelblocks.read_spectrum(tmp_path / "dac_spectrum.txt")


def loaded(series, branch, cp, r_res):
    """Pole, zero and low-frequency gain of the section loaded by the resonator pair."""
    parallel = series * r_res / (series + r_res)
    return (1 / (2 * math.pi * (parallel + branch) * cp), 1 / (2 * math.pi * branch * cp),
            r_res / (series + r_res))


def test_passive_network_recovers_the_section():
    series, branch, cp, r_res = 2.6e6, 40e3, 36e-12, 4.0e6
    pole, zero, gain = loaded(series, branch, cp, r_res)
    found_series, tau_pole, tau_zero = modelblocks.passive_network(pole, zero, gain, r_res)
    assert found_series == pytest.approx(series, rel=1e-9)
    assert tau_pole == pytest.approx((series + branch) * cp, rel=1e-9)
    assert tau_zero == pytest.approx(branch * cp, rel=1e-9)


@pytest.mark.parametrize("pole, zero, gain", [(100e3, 2e3, 0.6), (2e3, 100e3, 1.2), (2e3, 100e3, 0.0)])
def test_passive_network_rejects(pole, zero, gain):
    with pytest.raises(BenchError, match="loaded lag section"):
        modelblocks.passive_network(pole, zero, gain, 4e6)
