"""SNDR measurement: window, scale, known records and refused records."""

import math

import numpy as np
import pytest

from tacet import sndr

TIME = np.arange(sndr.SAMPLES) / sndr.SAMPLE_RATE
TONE = sndr.tone_frequency()
AMPLITUDE = sndr.FULL_SCALE * 10 ** (-1 / 20)

# Ideal quantization of a -1 dBFS tone over an OSR of 12
IDEAL_10_BIT_DB = 6.02 * 10 + 1.76 - 1 + 10 * math.log10(12)


def sine(frequency, amplitude=AMPLITUDE, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * TIME + phase)


# Constants
def test_tone_and_band():
    assert TONE == 131.25e3
    assert sndr.tone_frequency(1e6) == 262.5e3
    low, high = sndr.band_edges()
    assert low == pytest.approx(114.583e3, abs=1)
    assert high == pytest.approx(135.417e3, abs=1)
    assert high - low == pytest.approx(sndr.SAMPLE_RATE / 24)


@pytest.mark.parametrize("period", [64, 65, 96, 100, 512, 1023])
def test_tone_and_band_follow_the_period(period):
    fs = 32e6 / period
    assert sndr.sample_rate(period) == pytest.approx(fs, rel=1e-15)
    assert sndr.tone_frequency(sndr.sample_rate(period)) == pytest.approx(fs / 4 + fs / 80, rel=1e-14)
    low, high = sndr.band_edges(sndr.sample_rate(period))
    assert (low + high) / 2 == pytest.approx(fs / 4, rel=1e-14)
    assert high - low == pytest.approx(fs / 24, rel=1e-12)


def test_the_specification_rate_is_exact():
    assert sndr.sample_rate(64) == 500e3 == sndr.SAMPLE_RATE
    assert sndr.tone_frequency(sndr.sample_rate(64)) == 131.25e3


def test_tone_at_the_slowest_rate_measures_in_its_own_band():
    fs = sndr.sample_rate(1023)
    tone = sndr.tone_frequency(fs)
    time = np.arange(sndr.SAMPLES) / fs
    record = AMPLITUDE * np.sin(2 * np.pi * tone * time) + np.random.default_rng(4).normal(0, 1.0, sndr.SAMPLES)
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / (1.0 / 12))
    assert sndr.sndr_db(record, fs, tone=tone) == pytest.approx(expected, abs=0.3)
    assert sndr.sndr_db(record, fs) == pytest.approx(expected, abs=0.3)
    with pytest.raises(ValueError, match="outside the band"):
        sndr.sndr_db(record, tone=tone)


# Window
def test_window_values():
    taper = sndr.window(1024)
    assert taper[0] == pytest.approx(0.35875 - 0.48829 + 0.14128 - 0.01168, abs=1e-12)
    assert taper[512] == pytest.approx(1.0, abs=1e-12)
    assert taper.mean() == pytest.approx(0.35875, abs=1e-12)
    assert np.allclose(taper[1:], taper[:0:-1])


# Scale
def test_full_scale_sine_reads_zero_dbfs():
    for frequency in (TONE, 4096 * sndr.SAMPLE_RATE / sndr.SAMPLES):
        frequency_axis, power = sndr.spectrum(sine(frequency, sndr.FULL_SCALE))
        peak = np.argmax(power)
        assert frequency_axis[peak] == pytest.approx(frequency, abs=sndr.SAMPLE_RATE / sndr.SAMPLES)
        lobe = power[peak - sndr.LOBE_BINS:peak + sndr.LOBE_BINS + 1].sum()
        assert 10 * math.log10(lobe) == pytest.approx(0.0, abs=0.01)


def test_half_scale_sine_reads_minus_6_dbfs():
    _, power = sndr.spectrum(sine(TONE, sndr.FULL_SCALE / 2) + 300)
    peak = np.argmax(power)
    assert power[peak - 4:peak + 5].sum() == pytest.approx(0.25, rel=1e-3)


def test_white_noise_power_sums_to_its_variance():
    noise = np.random.default_rng(5).normal(0, 3.0, sndr.SAMPLES)
    _, plain = sndr.spectrum(noise, windowed=False)
    _, tapered = sndr.spectrum(noise)
    assert plain.sum() * sndr.FULL_SCALE ** 2 / 2 == pytest.approx(noise.var(), rel=1e-9)
    assert tapered.sum() * sndr.FULL_SCALE ** 2 / 2 == pytest.approx(9.0, rel=0.03)


def test_dbfs_for_a_plot():
    record = sine(TONE) + np.random.default_rng(2).normal(0, 1, sndr.SAMPLES)
    frequency, power = sndr.spectrum(record)
    same_frequency, level = sndr.dbfs_spectrum(record)
    assert np.array_equal(frequency, same_frequency)
    assert np.allclose(level, 10 * np.log10(power))
    assert -6 < level.max() < -1


# Known records
def test_ideal_10_bit_quantizer():
    # Tones away from 21/80 of fs, whose error would repeat every 80 samples
    frequencies = (127003.14, 122333.3, 131257.1, 133111.7)
    results = [sndr.sndr_db(np.round(sine(frequency, phase=0.3) + 512), tone=frequency) for frequency in frequencies]
    assert np.mean(results) == pytest.approx(IDEAL_10_BIT_DB, abs=0.4)
    assert all(abs(result - IDEAL_10_BIT_DB) < 1.0 for result in results)


@pytest.mark.parametrize("sigma", [1.0, 4.0])
def test_white_noise_of_known_sigma(sigma):
    record = sine(TONE) + np.random.default_rng(11).normal(0, sigma, sndr.SAMPLES)
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / (sigma ** 2 / 12))
    assert sndr.sndr_db(record) == pytest.approx(expected, abs=0.3)


def test_third_harmonic_in_band_counts_as_distortion():
    # At fs/4 + 2.5 kHz the third harmonic folds to fs/4 - 7.5 kHz, inside the band
    tone = sndr.SAMPLE_RATE / 4 + 2.5e3
    record = sine(tone) + sine(3 * tone, AMPLITUDE / 1000)
    assert sndr.sndr_db(record) == pytest.approx(60.0, abs=0.1)


def test_third_harmonic_of_the_pilot_tone_falls_outside():
    # At fs/4 + 6.25 kHz it folds to 106.25 kHz and the second to 237.5 kHz
    record = sine(TONE) + sine(3 * TONE, AMPLITUDE / 100) + sine(2 * TONE, AMPLITUDE / 100)
    assert sndr.sndr_db(record) > 85


def test_largest_bin_is_the_tone_in_either_order():
    other = 120e3
    assert sndr.sndr_db(sine(TONE) + sine(other, AMPLITUDE / 10)) == pytest.approx(20.0, abs=0.1)
    assert sndr.sndr_db(sine(TONE, AMPLITUDE / 10) + sine(other)) == pytest.approx(20.0, abs=0.1)
    assert sndr.sndr_db(sine(TONE, AMPLITUDE / 10) + sine(other), tone=TONE) == pytest.approx(-20.0, abs=0.1)


def test_window_removes_the_leakage():
    # 2^14 samples hold 4300.8 periods, so without the window the skirt fills the band
    record = sine(TONE)
    assert sndr.sndr_db(record, windowed=False) < 20
    assert sndr.sndr_db(record) > 85


# Refused records
def test_wrong_length():
    with pytest.raises(ValueError, match="16384 samples"):
        sndr.sndr_db(sine(TONE)[:-1])
    with pytest.raises(ValueError, match="one row"):
        sndr.sndr_db(sine(TONE).reshape(128, 128))


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_not_finite(bad):
    record = sine(TONE)
    record[100] = bad
    with pytest.raises(ValueError, match="not finite"):
        sndr.sndr_db(record)
    with pytest.raises(ValueError, match="not finite"):
        sndr.spectrum(record)


@pytest.mark.parametrize("tone", [100e3, 140e3, 114.6e3, math.nan])
def test_tone_outside_the_band(tone):
    with pytest.raises(ValueError, match="outside the band"):
        sndr.sndr_db(sine(TONE), tone=tone)


def test_largest_bin_near_the_edge():
    with pytest.raises(ValueError, match="outside the band"):
        sndr.sndr_db(sine(114.7e3))


def test_band_with_no_noise_bins():
    # 216 samples leave nine bins in the band, all of them in the lobe
    record = np.sin(2 * np.pi * 54 / 216 * np.arange(216))
    with pytest.raises(ValueError, match="no bins"):
        sndr.sndr_db(record, samples=216)


def test_record_without_a_tone():
    with pytest.raises(ValueError, match="no tone"):
        sndr.sndr_db(np.full(sndr.SAMPLES, 512.0))
