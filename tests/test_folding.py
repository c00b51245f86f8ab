"""The TIA's noise folded at fs: known variances, in-band shares, records and refusals."""

import numpy as np
import pytest

from tacet import folding, sndr
from tacet.folding import NoiseSpectrum

PERIODS = (64, 65, 100, 333, 700, 1023)


def band_share(spectrum, period):
    fs = sndr.sample_rate(period)
    return spectrum.band_power(fs, *sndr.band_edges(fs)) / spectrum.total()


def flicker(corner=None):
    """1/f noise from 1 Hz to 100 MHz, with a white floor above the corner if one is given."""
    frequency = np.logspace(0, 8, 81)
    density = 1e-12 / frequency
    if corner is not None:
        density = density + 1e-12 / corner
    return NoiseSpectrum(frequency, density)


# White noise
@pytest.mark.parametrize("period", PERIODS)
def test_white_noise_folds_to_its_variance(period):
    white = NoiseSpectrum.white(4e-16)
    fs = sndr.sample_rate(period)
    assert white.total() == pytest.approx(4e-16 * (100e6 - 1), rel=1e-12)
    assert white.folded(fs).sum() == pytest.approx(white.total(), rel=1e-9)


@pytest.mark.parametrize("fs", [1e3, 31.25e3, 77777.7, 1e6, 90e6, 250e6])
def test_white_noise_folds_to_its_variance_at_any_rate(fs):
    white = NoiseSpectrum.white(1e-15, 10, 50e6)
    assert white.folded(fs).sum() == pytest.approx(1e-15 * (50e6 - 10), rel=1e-9)


@pytest.mark.parametrize("period", PERIODS)
def test_white_noise_folds_flat(period):
    # the fs/24 band holds 1/12 of the Nyquist band, give or take its edge bins
    assert band_share(NoiseSpectrum.white(1e-16), period) == pytest.approx(1 / 12, rel=2e-3)
    # The last image stops at 100 MHz, part of the way across, so the bins that it reaches get
    # up to one image's worth more.
    fs = sndr.sample_rate(period)
    inner = NoiseSpectrum.white(1e-16).folded(fs)[10:-1]
    assert inner.max() / inner.min() == pytest.approx(1, abs=fs / 100e6)


# Flicker noise
def test_flicker_share_in_band_rises_as_fs_falls():
    spectrum = flicker()
    shares = [band_share(spectrum, period) for period in (64, 128, 256, 512, 1023)]
    assert all(later > earlier for earlier, later in zip(shares, shares[1:]))


def test_flicker_share_in_band_follows_the_band_itself():
    # below fs/2 nothing folds, and 1/f puts ln(high/low) of power into each band
    spectrum = NoiseSpectrum(np.logspace(0, 3, 31), 1e-12 / np.logspace(0, 3, 31))
    fs = 1e4
    low, high = sndr.band_edges(fs)
    step = fs / sndr.SAMPLES
    expected = 1e-12 * np.log((high + step / 2) / (low - step / 2))
    assert spectrum.band_power(fs, low, high) == pytest.approx(expected, rel=2e-3)


def test_flicker_with_a_white_floor_sits_between():
    spectrum = flicker(corner=2e3)
    slow, fast = band_share(spectrum, 1023), band_share(spectrum, 64)
    assert slow > fast
    assert fast == pytest.approx(1 / 12, rel=0.05)


def test_power_law_segments_integrate_exactly():
    spectrum = NoiseSpectrum([1.0, 10.0, 100.0], [1.0, 0.1, 0.001])
    assert spectrum.cumulative(10.0) == pytest.approx(np.log(10), rel=1e-12)
    assert spectrum.total() == pytest.approx(np.log(10) + 0.1 * 10 * (1 - 0.1) / 1, rel=1e-12)
    assert spectrum.cumulative([0.5, 1000.0]).tolist() == pytest.approx([0.0, spectrum.total()])


def test_a_point_at_zero_density_joins_by_a_straight_line():
    spectrum = NoiseSpectrum([1.0, 3.0], [2.0, 0.0])
    assert spectrum.total() == pytest.approx(2.0)


# Records
@pytest.mark.parametrize("period", [64, 1023])
def test_record_carries_the_folded_variance(period):
    spectrum = flicker(corner=5e3)
    fs = sndr.sample_rate(period)
    records = [spectrum.record(fs, np.random.default_rng(seed)) for seed in range(8)]
    assert np.mean([record.var() for record in records]) == pytest.approx(spectrum.total(), rel=0.05)
    assert len(records[0]) == sndr.SAMPLES


def test_record_spectrum_follows_the_folded_one():
    spectrum = flicker(corner=5e3)
    fs = sndr.sample_rate(1023)
    _, power = sndr.spectrum(spectrum.record(fs, np.random.default_rng(3)), fs, windowed=False)
    measured = power * sndr.FULL_SCALE ** 2 / 2
    folded = spectrum.folded(fs)
    low, high = slice(1, 200), slice(4000, 8000)
    assert measured[low].sum() == pytest.approx(folded[low].sum(), rel=0.1)
    assert measured[high].sum() == pytest.approx(folded[high].sum(), rel=0.05)


def test_record_repeats_with_its_seed():
    spectrum = NoiseSpectrum.white(1e-16)
    first = spectrum.record(5e5, np.random.default_rng(4))
    assert np.array_equal(first, spectrum.record(5e5, np.random.default_rng(4)))
    assert not np.array_equal(first, spectrum.record(5e5, np.random.default_rng(5)))


# Files
def test_spectrum_file_reads_back(tmp_path):
    spectrum = flicker(corner=1e3)
    folding.write_spectrum(tmp_path / "tia_noise.txt", spectrum)
    again = folding.read_spectrum(tmp_path / "tia_noise.txt")
    assert again.total() == pytest.approx(spectrum.total(), rel=1e-8)


@pytest.mark.parametrize("text", ["", "frequency inoise_spectrum\n1 2\n10 3\n", "frequency onoise_spectrum\n1 2\n10\n",
                                  "frequency onoise_spectrum\n1 2\n10 x\n"])
def test_garbled_spectrum_file(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(ValueError):
        folding.read_spectrum(tmp_path / "bad.txt")


# Refusals
@pytest.mark.parametrize("frequency, density", [
    ([1.0], [1.0]), ([1.0, 2.0], [1.0]), ([2.0, 1.0], [1.0, 1.0]), ([0.0, 1.0], [1.0, 1.0]),
    ([1.0, 2.0], [1.0, -1.0]), ([1.0, np.nan], [1.0, 1.0]), ([1.0, 2.0], [np.inf, 1.0])])
def test_spectrum_refusals(frequency, density):
    with pytest.raises(ValueError):
        NoiseSpectrum(frequency, density)


@pytest.mark.parametrize("fs, samples", [(0.0, 1024), (-5e5, 1024), (5e5, 1023), (5e5, 2)])
def test_fold_refusals(fs, samples):
    with pytest.raises(ValueError):
        NoiseSpectrum.white(1e-16).folded(fs, samples)
