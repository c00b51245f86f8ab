"""The rule for PERIOD: usable P for a pilot frequency, and the harmonics it keeps out of the band."""

import numpy as np
import pytest

from tacet import pilot, sndr

ALL_PERIODS = range(sndr.FASTEST_PERIOD, sndr.SLOWEST_PERIOD + 1)


def bin_width(period):
    return sndr.sample_rate(period) / sndr.SAMPLES


def third_harmonic_reaches_band(period, pilot_hz):
    """Whether the third harmonic's main lobe touches the band, from where it folds."""
    low, high = sndr.band_edges(sndr.sample_rate(period))
    alias = pilot.harmonic_alias(period, pilot_hz, 3)
    lobe = sndr.LOBE_BINS * bin_width(period)
    return alias + lobe >= low and alias - lobe <= high


def test_three_periods_or_more_from_8_5_to_128_khz():
    for pilot_hz in np.append(np.arange(8.5e3, 128e3, 25.0), 128e3):
        assert len(pilot.usable_periods(pilot_hz)) >= 3, pilot_hz


def test_periods_at_128_khz():
    assert pilot.usable_periods(128e3) == [65, 66, 67]


def test_periods_at_8_5_khz_reach_the_slowest_rate():
    periods = pilot.usable_periods(8.5e3)
    assert periods[-1] == 1018 and periods[0] == 968


def test_the_specification_tone_is_served_at_64():
    assert pilot.serves(64, 131.25e3)
    assert 64 in pilot.usable_periods(131.25e3)


def test_served_periods_keep_the_third_harmonic_out_of_the_band():
    for period in ALL_PERIODS[::7]:
        low, high = pilot.pilot_range(period)
        for pilot_hz in np.linspace(low, high, 9):
            assert pilot.serves(period, pilot_hz)
            assert not third_harmonic_reaches_band(period, pilot_hz), (period, pilot_hz)


def test_a_period_whose_third_harmonic_reaches_the_band_is_refused():
    for period in ALL_PERIODS[::7]:
        fs = sndr.sample_rate(period)
        for offset in np.linspace(-fs / 48, fs / 48, 41):
            pilot_hz = fs / 4 + offset
            if third_harmonic_reaches_band(period, pilot_hz):
                assert not pilot.serves(period, pilot_hz), (period, pilot_hz)


def test_harmonic_on_the_band_edge_is_refused():
    # fs/4 + fs/144 at P = 100 puts the third harmonic on the band's lower edge
    fs = sndr.sample_rate(100)
    edge = fs / 4 + fs / 144
    assert edge == pytest.approx(82.222e3, abs=1)
    assert third_harmonic_reaches_band(100, edge)
    assert not pilot.serves(100, edge)
    assert 100 not in pilot.usable_periods(edge)


def test_tone_lobe_stays_in_the_band():
    for period in ALL_PERIODS[::7]:
        _, high = sndr.band_edges(sndr.sample_rate(period))
        assert pilot.pilot_range(period)[1] + (sndr.LOBE_BINS + 1) * bin_width(period) == pytest.approx(high)


def test_second_harmonic_folds_far_from_the_band():
    for period in ALL_PERIODS[::7]:
        low, high = pilot.pilot_range(period)
        fs = sndr.sample_rate(period)
        for pilot_hz in (low, high):
            assert pilot.harmonic_alias(period, pilot_hz, 2) > sndr.band_edges(fs)[1] + fs / 8


def test_period_below_64_runs_at_64():
    assert pilot.pilot_range(10) == pilot.pilot_range(64)
    assert sndr.sample_rate(0) == 500e3


@pytest.mark.parametrize("period", [-1, 1024, 64.5, True, "64"])
def test_period_outside_its_register(period):
    with pytest.raises((ValueError, TypeError)):
        sndr.sample_rate(period)


def test_pilot_outside_every_range_gets_no_period():
    assert pilot.usable_periods(200e3) == []
    assert pilot.usable_periods(5e3) == []


def test_quick_search_agrees_with_every_period():
    for pilot_hz in (8.2e3, 8.5e3, 12345.6, 64e3, 82.222e3, 128e3, 131.25e3, 135e3):
        every = [period for period in ALL_PERIODS if pilot.serves(period, pilot_hz)]
        assert pilot.usable_periods(pilot_hz) == every


def sndr_with_third_harmonic(period, pilot_hz):
    """SNDR of a -1 dBFS tone with a third harmonic at -60 dBc and white noise near 90 dB below it."""
    fs = sndr.sample_rate(period)
    time = np.arange(sndr.SAMPLES) / fs
    amplitude = sndr.FULL_SCALE * 10 ** (-1 / 20)
    record = amplitude * (np.sin(2 * np.pi * pilot_hz * time) + 1e-3 * np.sin(6 * np.pi * pilot_hz * time))
    record += np.random.default_rng(7).normal(0, 0.02, sndr.SAMPLES)
    tone = round(pilot_hz / (fs / sndr.SAMPLES)) * fs / sndr.SAMPLES
    return sndr.sndr_db(record, fs, tone)


def test_third_harmonic_counts_in_band_below_the_rule_and_not_at_it():
    period = 100
    fs = sndr.sample_rate(period)
    lowest = pilot.pilot_range(period)[0]
    clear = sndr_with_third_harmonic(period, lowest)
    on_edge = sndr_with_third_harmonic(period, fs / 4 + fs / 144)

    # at delta = fs/144 half the harmonic's lobe falls in the band, and -60 dBc then sets the SNDR
    assert clear > 75
    assert on_edge < 66
