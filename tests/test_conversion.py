"""Behavioural conversion: TIA transfer, decisions, residue estimate, tone and refusals."""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from tacet import conversion, sndr, table
from tacet.conversion import Converter, OutOfRange, TiaTransfer
from tacet.folding import NoiseSpectrum
from tacet.table import TableError

CASES = Path(__file__).resolve().parent / "cases"
VREFP, VREFN = 1.3, 0.4
LSB = (VREFP - VREFN) / 1024
IDEAL = [2.0 ** bit for bit in range(10)]


def ramp(count=20000, seed=3):
    return np.random.default_rng(seed).uniform(0, 1024, count)


# TIA transfer
def test_transfer_through_measured_points():
    currents = np.array([0.0, 2e-6, 4e-6, 6e-6, 8e-6])
    voltages = np.array([0.40, 0.60, 0.79, 0.97, 1.12])
    transfer = TiaTransfer(currents, voltages)
    assert np.allclose(transfer(currents), voltages)

    # a monotone cubic stays between its neighbours
    between = transfer(np.linspace(2e-6, 4e-6, 50))
    assert np.all((between >= 0.60) & (between <= 0.79))
    assert np.all(np.diff(between) > 0)


def test_linear_transfer():
    transfer = conversion.linear_transfer(100e3, 2e-3, VREFN, 10e-6)
    assert transfer(4e-6) == pytest.approx(VREFN + 2e-3 + 0.4)
    assert transfer(0.0) == pytest.approx(VREFN + 2e-3)


@pytest.mark.parametrize("current", [-1e-9, 8.001e-6, math.nan])
def test_transfer_never_extrapolates(current):
    transfer = TiaTransfer([0, 2e-6, 4e-6, 8e-6], [0.4, 0.6, 0.8, 1.2])
    with pytest.raises(OutOfRange):
        transfer(np.array([1e-6, current]))


def test_transfer_refusals():
    with pytest.raises(ValueError, match="at least 4"):
        TiaTransfer([0, 1e-6, 2e-6], [0.4, 0.5, 0.6])
    with pytest.raises(ValueError, match="rise strictly"):
        TiaTransfer([0, 2e-6, 1e-6, 3e-6], [0.4, 0.5, 0.6, 0.7])
    with pytest.raises(ValueError, match="rise strictly"):
        TiaTransfer([0, 1e-6, 1e-6, 3e-6], [0.4, 0.5, 0.6, 0.7])
    with pytest.raises(ValueError, match="one length"):
        TiaTransfer([0, 1e-6, 2e-6, 3e-6], [0.4, 0.5, 0.6])
    with pytest.raises(ValueError, match="not finite"):
        TiaTransfer([0, 1e-6, 2e-6, 3e-6], [0.4, math.nan, 0.6, 0.7])


# Noise-free conversion
def test_noise_free_code_and_y(estimate):
    vin = ramp()
    result = Converter.ideal(estimate, gain=0.98).convert(vin)
    assert np.array_equal(result.code, np.floor(vin))
    assert np.all(np.abs(result.y_lsb - vin) <= estimate.clip_lsb)
    assert set(np.unique(result.count)) == {0, 18}


def test_single_conversions_by_hand(estimate):
    result = Converter.ideal(estimate).convert([100.3, 100.7, 0.2, 1023.9])
    assert result.code.tolist() == [100, 100, 0, 1023]
    assert result.count.tolist() == [0, 18, 0, 18]
    low, high = estimate.estimate(0), estimate.estimate(18)
    assert result.y.tolist() == [1608 + low, 1608 + high, 0, 16 * 1023 + 8 + high]
    assert result.residue == pytest.approx([-0.2, 0.2, -0.3, 0.4])


def test_larger_input_larger_code(estimate):
    vin = np.linspace(-5, 1030, 30001)
    result = Converter.ideal(estimate, gain=0.98).convert(vin)
    assert np.all(np.diff(result.code) >= 0)
    assert result.code[0] == 0 and result.code[-1] == 1023

    # Without noise Y steps back by 2c - 1 LSB where the code rises, and only there
    back = np.diff(result.y) < 0
    assert np.all(np.diff(result.y)[back] >= -16 * (2 * estimate.clip_lsb - 1))
    assert np.all(np.diff(result.code)[back] == 1)


@pytest.mark.parametrize("offset", [-3.0, 2.5])
def test_offset_moves_every_code_its_own_way(estimate, offset):
    vin = np.random.default_rng(4).uniform(10, 1000, 5000)
    result = Converter.ideal(estimate, offset=offset).convert(vin)
    assert np.array_equal(result.code, np.floor(vin + offset))


def test_heavy_msb_is_cleared(estimate):
    weights = IDEAL[:9] + [514.0]
    converter = Converter(weights, 0.5, 1.0, 0.0, 0.0, 0.0, estimate)
    result = converter.convert([513.2, 514.2])
    assert result.code.tolist() == [511, 512]
    assert result.residue == pytest.approx([513.2 - 511.5, 514.2 - 514.5])


def test_heavy_lsb_is_cleared(estimate):
    weights = [1.5] + IDEAL[1:]
    converter = Converter(weights, 0.5, 1.0, 0.0, 0.0, 0.0, estimate)
    result = converter.convert([1.2, 1.6])
    assert result.code.tolist() == [0, 1]
    assert result.residue == pytest.approx([0.7, -0.4])


def test_half_step_sets_the_repeat_threshold(estimate):
    converter = Converter(IDEAL, 0.3, 1.0, 0.0, 0.0, 0.0, estimate)
    result = converter.convert([100.4, 100.2])
    assert result.count.tolist() == [18, 0]
    assert result.residue == pytest.approx([0.1, -0.1])


def test_levels_divide_by_the_gain(estimate):
    # weights of a gain-1 array in a converter that says G = 0.98 put every level at D / 0.98
    converter = Converter(IDEAL, 0.5, 0.98, 0.0, 0.0, 0.0, estimate)
    vin = np.array([100.3, 600.3, 1000.7])
    assert converter.convert(vin).code.tolist() == np.floor(vin * 0.98).astype(int).tolist()


def test_estimate_from_the_table(estimate):
    converter = Converter.ideal(estimate)
    result = converter.convert([100.5001, 100.4999])
    entries = np.array(estimate.entries)
    assert (result.y - 16 * result.code - 8).tolist() == entries[result.count].tolist()


# Noise
def test_comparator_noise_sets_the_count(estimate):
    sigma = 0.36
    converter = Converter.ideal(estimate, gain=0.98, comparator_noise=sigma)
    result = converter.convert(ramp(40000), np.random.default_rng(7))
    near = (result.residue > 0.15) & (result.residue < 0.25)
    expected = 18 * norm.cdf(result.residue[near] / sigma).mean()
    assert result.count[near].mean() == pytest.approx(expected, abs=0.2)
    assert expected > 12


def test_sampled_noise_adds_to_quantization(estimate):
    sigma = 0.5
    converter = Converter.ideal(estimate, sampled_noise=sigma)
    vin = ramp(40000)
    error = converter.convert(vin, np.random.default_rng(8)).y_lsb - vin
    assert abs(error.mean()) < 0.01

    # a noise-free estimate of +-c leaves an error between c - 1/2 and c in size, 1/12 at c = 1/2
    clip = estimate.clip_lsb
    quantization = (clip ** 3 - (clip - 0.5) ** 3) / 1.5
    assert error.var() == pytest.approx(sigma ** 2 + quantization, rel=0.05)


def test_noise_needs_a_generator(estimate):
    noisy = Converter.ideal(estimate, comparator_noise=0.36, sampled_noise=0.15)
    with pytest.raises(ValueError, match="random generator"):
        noisy.convert([100.0])
    assert noisy.quiet().convert([100.7]).y.tolist() == [1608 + estimate.estimate(18)]


# Tone
def test_tone_centred_at_full_scale_less_1_db():
    transfer = conversion.linear_transfer(100e3, 2e-3, VREFN, 10e-6)
    inputs = conversion.tone_inputs(transfer, 100e3, 2e-3, VREFP, VREFN, phase=0.0)
    assert len(inputs) == sndr.SAMPLES
    assert (inputs.max() + inputs.min()) / 2 == pytest.approx(512, abs=0.01)
    assert (inputs.max() - inputs.min()) / 2 == pytest.approx(512 * 10 ** (-1 / 20), abs=0.01)


def test_tone_past_the_measured_transfer():
    # at 87.9 kOhm the tone peaks near 9.68 uA
    short = conversion.linear_transfer(87.9e3, 0.0, VREFN, 9.5e-6)
    with pytest.raises(OutOfRange):
        conversion.tone_inputs(short, 87.9e3, 0.0, VREFP, VREFN, phase=0.0)
    enough = conversion.linear_transfer(87.9e3, 0.0, VREFN, 9.8e-6)
    inputs = conversion.tone_inputs(enough, 87.9e3, 0.0, VREFP, VREFN, phase=0.0)
    assert inputs.max() == pytest.approx(512 * (1 + 10 ** (-1 / 20)), abs=0.01)


def test_model_sndr_with_known_sampled_noise(estimate):
    sigma = 2.0
    converter = Converter.ideal(estimate, gain=0.98, offset=1.5, sampled_noise=sigma)
    transfer = conversion.linear_transfer(100e3, 2e-3, VREFN, 10e-6)
    result, output = conversion.model_sndr(converter, transfer, 100e3, 2e-3, VREFP, VREFN, seed=1)
    amplitude = 512 * 10 ** (-1 / 20)
    expected = 10 * math.log10(amplitude ** 2 / 2 / ((sigma ** 2 + 1 / 12) / 12))
    assert result == pytest.approx(expected, abs=0.4)
    assert len(output) == sndr.SAMPLES


def test_model_sndr_repeats_with_its_seed(estimate):
    converter = Converter.ideal(estimate, gain=0.98, comparator_noise=0.36, sampled_noise=0.15)
    transfer = conversion.linear_transfer(100e3, 0.0, VREFN, 10e-6)
    first = conversion.model_sndr(converter, transfer, 100e3, 0.0, VREFP, VREFN, seed=9)
    again = conversion.model_sndr(converter, transfer, 100e3, 0.0, VREFP, VREFN, seed=9)
    other = conversion.model_sndr(converter, transfer, 100e3, 0.0, VREFP, VREFN, seed=10)
    assert first[0] == again[0] and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[1], other[1])


def test_model_sndr_at_p64_is_the_one_before_the_rate_was_programmable(estimate):
    # SNDR and Y of this converter and seed from the model before PERIOD was added
    converter = Converter.ideal(estimate, gain=0.98, offset=1.5, comparator_noise=0.36, sampled_noise=0.15)
    transfer = conversion.linear_transfer(100e3, 2e-3, VREFN, 10e-6)
    result, output = conversion.model_sndr(converter, transfer, 100e3, 2e-3, VREFP, VREFN, seed=5, period=64)
    assert result == 74.27035493888495
    assert output[:5].tolist() == [83.6875, 701.125, 913.4375, 262.9375, 153.0625]


@pytest.mark.parametrize("period", [64, 100, 1023])
def test_model_sndr_tone_follows_the_period(estimate, period):
    converter = Converter.ideal(estimate, comparator_noise=0.36, sampled_noise=0.15)
    transfer = conversion.linear_transfer(100e3, 0.0, VREFN, 10e-6)
    result, output = conversion.model_sndr(converter, transfer, 100e3, 0.0, VREFP, VREFN, seed=2, period=period)
    fs = sndr.sample_rate(period)
    frequency, power = sndr.spectrum(output, fs)
    assert frequency[np.argmax(power)] == pytest.approx(fs * 21 / 80, abs=fs / sndr.SAMPLES)
    assert result == pytest.approx(sndr.sndr_db(output, fs), abs=1e-9)
    assert 70 < result < 80


@pytest.mark.parametrize("period", [64, 1023])
def test_white_tia_record_acts_as_white_sampled_noise(estimate, period):
    # 2 LSB rms either way, from the TIA's record or from the converter's own draw
    sigma = 2.0
    white = NoiseSpectrum.white((sigma * LSB) ** 2 / (100e6 - 1))
    transfer = conversion.linear_transfer(100e3, 2e-3, VREFN, 10e-6)
    drawn = Converter.ideal(estimate, gain=0.98, sampled_noise=sigma)
    recorded = Converter.ideal(estimate, gain=0.98)
    expected = 10 * math.log10((512 * 10 ** (-1 / 20)) ** 2 / 2 / ((sigma ** 2 + 1 / 12) / 12))
    for converter, spectrum in ((drawn, None), (recorded, white)):
        results = [conversion.model_sndr(converter, transfer, 100e3, 2e-3, VREFP, VREFN, seed=seed, period=period,
                                         tia_noise=spectrum)[0] for seed in range(3)]
        assert np.mean(results) == pytest.approx(expected, abs=0.4)


def test_tia_record_repeats_with_its_seed():
    white = NoiseSpectrum.white(1e-16)
    first = conversion.tia_record(white, 5e5, seed=3)
    assert np.array_equal(first, conversion.tia_record(white, 5e5, seed=3))
    assert not np.array_equal(first, conversion.tia_record(white, 5e5, seed=4))


def test_flicker_lowers_the_sndr_at_the_slowest_rate(estimate):
    # 1/f noise to 100 MHz that outweighs the quantization; its folded in-band power grows by
    # about 1.3 dB from P = 64 to P = 1023, and the SNDR falls with it
    frequency = np.logspace(0, 8, 81)
    flicker = NoiseSpectrum(frequency, 2 * LSB ** 2 / frequency)
    converter = Converter.ideal(estimate)
    transfer = conversion.linear_transfer(100e3, 0.0, VREFN, 10e-6)
    figures, band = {}, {}
    for period in (64, 1023):
        fs = sndr.sample_rate(period)
        figures[period] = np.mean([conversion.model_sndr(converter, transfer, 100e3, 0.0, VREFP, VREFN, seed=seed,
                                                         period=period, tia_noise=flicker)[0] for seed in range(3)])
        band[period] = flicker.band_power(fs, *sndr.band_edges(fs))
    rise = 10 * math.log10(band[1023] / band[64])
    assert rise > 1
    assert figures[64] - figures[1023] == pytest.approx(rise, abs=0.4)


# Delayed estimate
def test_delayed_estimate_at_zero_is_y(estimate):
    result = Converter.ideal(estimate, comparator_noise=0.36, sampled_noise=0.15).convert(
        ramp(5000), np.random.default_rng(6))
    delayed = conversion.delayed_y(result, estimate, 0)
    assert np.array_equal(delayed, result.y)
    low = Converter.ideal(estimate, comparator_noise=0.36).convert(np.full(200, 0.1), np.random.default_rng(1))
    assert np.array_equal(conversion.delayed_y(low, estimate, 0), low.y)
    assert low.y.min() == 0


@pytest.mark.parametrize("delay", [1, 4, 24])
def test_delayed_estimate_averages_with_the_one_n_conversions_earlier(estimate, delay):
    result = Converter.ideal(estimate, comparator_noise=0.36).convert(ramp(300), np.random.default_rng(2))
    entries = np.array(estimate.entries)[result.count]
    delayed = conversion.delayed_y(result, estimate, delay)
    assert len(delayed) == 300 - delay
    for index in (0, 17, 299 - delay):
        now = index + delay
        expected = max(0.0, 16 * result.code[now] + 8 + (entries[now] + entries[index]) / 2)
        assert delayed[index] == expected


def test_delayed_estimate_shapes_the_residue(estimate):
    # With N = 4 the residue is shaped by (1 - z^-4)/2, which has a notch at fs/4
    converter = Converter.ideal(estimate, comparator_noise=0.36)
    vin = 512 + 300 * np.sin(2 * np.pi * 0.2371 * np.arange(sndr.SAMPLES + 4))
    result = converter.convert(vin, np.random.default_rng(3))
    error = conversion.delayed_y(result, estimate, 4) / 16 - vin[4:]
    _, power = sndr.spectrum(error, windowed=False)
    quarter = sndr.SAMPLES // 4
    assert power[quarter - 50:quarter + 50].mean() < power[quarter // 2 - 50:quarter // 2 + 50].mean()


@pytest.mark.parametrize("delay", [-1, 2.5, True, 10])
def test_delayed_estimate_refusals(estimate, delay):
    result = Converter.ideal(estimate).convert(ramp(10))
    with pytest.raises(ValueError):
        conversion.delayed_y(result, estimate, delay)


# Agreement
def test_quiet_conversions_of_three_photocurrents(estimate):
    # 0.8 uA at 100 kOhm is 91.02 LSB, close above code 91
    noisy = Converter.ideal(estimate, comparator_noise=0.36, sampled_noise=0.15)
    transfer = conversion.linear_transfer(100e3, 0.0, VREFN, 8e-6)
    result = conversion.quiet_conversions(noisy, transfer, [0.8e-6, 4.0e-6, 7.2e-6], VREFP, VREFN)
    assert result.code.tolist() == [91, 455, 819]
    assert result.y_lsb.tolist() == [code + 0.5 - estimate.clip_lsb for code in (91, 455, 819)]
    assert result.residue == pytest.approx([0.08 / LSB - 91.5, 0.4 / LSB - 455.5, 0.72 / LSB - 819.5])


# Refusals
@pytest.mark.parametrize("count", [9, 11])
def test_wrong_weight_count(estimate, count):
    with pytest.raises(ValueError, match="10 weights"):
        Converter([1.0] * count, 0.5, 1.0, 0.0, 0.0, 0.0, estimate)


@pytest.mark.parametrize("change", [
    {"weights": IDEAL[:9] + [math.nan]}, {"half_step": 0.0}, {"gain": -0.98},
    {"offset": math.inf}, {"comparator_noise": -0.1}, {"sampled_noise": math.nan}, {"table": (0,) * 19}])
def test_converter_refusals(estimate, change):
    figures = {"weights": IDEAL, "half_step": 0.5, "gain": 1.0, "offset": 0.0,
               "comparator_noise": 0.0, "sampled_noise": 0.0, "table": estimate}
    with pytest.raises(ValueError):
        Converter(**{**figures, **change})


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_inputs_not_finite(estimate, bad):
    with pytest.raises(ValueError, match="not finite"):
        Converter.ideal(estimate).convert([100.0, bad])


def test_inputs_not_a_row(estimate):
    with pytest.raises(ValueError, match="one row"):
        Converter.ideal(estimate).convert(np.zeros((2, 2)))


@pytest.mark.parametrize("name", ["conversion_table_edited.svh", "conversion_table_cut.svh", "no_such_table.svh"])
def test_garbled_table(name):
    with pytest.raises(TableError):
        table.read_table(CASES / name)


def test_tone_refusals():
    transfer = conversion.linear_transfer(100e3, 0.0, VREFN, 10e-6)
    with pytest.raises(ValueError, match="transimpedance"):
        conversion.tone_inputs(transfer, 0.0, 0.0, VREFP, VREFN, phase=0.0)
    with pytest.raises(ValueError, match="VREFP"):
        conversion.tone_inputs(transfer, 100e3, 0.0, VREFN, VREFP, phase=0.0)


# The TIA sweep's end

def test_tone_peak_current_known_answer():
    # half span plus the -1 dBFS amplitude, 0.45 * (1 + 0.891251) V, over 100 kOhm
    assert conversion.tone_peak_current(100e3, 0.0, 1.3, 0.4) == pytest.approx(8.5106e-6, rel=1e-4)


def test_tone_peak_current_falls_with_a_positive_offset_and_a_larger_transimpedance():
    base = conversion.tone_peak_current(100e3, 0.0, 1.3, 0.4)
    assert conversion.tone_peak_current(100e3, 2e-3, 1.3, 0.4) == pytest.approx(base - 2e-8, rel=1e-9)
    assert conversion.tone_peak_current(200e3, 0.0, 1.3, 0.4) == pytest.approx(base / 2, rel=1e-12)


def test_tone_peak_current_is_the_highest_current_that_tone_inputs_asks_for():
    asked = []

    def transfer(current):
        asked.append(np.max(current))
        return 0.4 + np.asarray(current) * 89e3

    conversion.tone_inputs(transfer, 89e3, 0.6e-3, 1.3, 0.4, phase=0.3)
    # the samples come within 1e-4 of the crest and never pass it
    peak = conversion.tone_peak_current(89e3, 0.6e-3, 1.3, 0.4)
    assert peak * (1 - 1e-4) < asked[0] <= peak


def test_tone_peak_current_refuses_a_transimpedance_at_zero():
    with pytest.raises(ValueError):
        conversion.tone_peak_current(0.0, 0.0, 1.3, 0.4)
