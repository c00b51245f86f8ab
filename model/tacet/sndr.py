"""SNDR of a converter record in the fs/24 band around fs/4."""

import math

import numpy as np

from . import control

SAMPLES = 2 ** 14

# Conversion rate: P cycles of the 32 MHz clock, from 64 (the specification's 500 kS/s) to 1023
CLOCK = control.CLOCK_HZ
FASTEST_PERIOD = control.CYCLES
SLOWEST_PERIOD = control.LONGEST

# The pilot tone sits at fs/4 + fs/80
TONE_NUMERATOR = 21
TONE_DENOMINATOR = 80

# Band edges as fractions of fs, fs/24 wide and centred on fs/4
BAND_LOW = 1 / 4 - 1 / 48
BAND_HIGH = 1 / 4 + 1 / 48

# Blackman-Harris main lobe, bins either side of the tone's bin
LOBE_BINS = 4
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)

# Amplitude of a full-scale sine in LSB
FULL_SCALE = 512


def sample_rate(period=FASTEST_PERIOD):
    """fs (Hz) at PERIOD; a PERIOD below 64 runs at 64, as the logic does."""
    if isinstance(period, bool) or int(period) != period:
        raise ValueError(f"PERIOD must be an integer, got {period!r}")
    return CLOCK / control.cycles_for(int(period))


SAMPLE_RATE = sample_rate()


def tone_frequency(fs=SAMPLE_RATE):
    return fs * TONE_NUMERATOR / TONE_DENOMINATOR


def band_edges(fs=SAMPLE_RATE):
    return BAND_LOW * fs, BAND_HIGH * fs


def window(count):
    """The periodic 4-term Blackman-Harris window, which repeats exactly every count samples."""
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** term * weight * np.cos(term * phase) for term, weight in enumerate(BLACKMAN_HARRIS))


def spectrum(output, fs=SAMPLE_RATE, windowed=True):
    """Frequency (Hz) and power of each bin as a share of a full-scale sine's power.

    The scale holds the power of a sine, summed over its main lobe, and of white noise,
    summed over all bins, whatever the window. output is in LSB.
    """
    record = check_finite(output)
    count = len(record)
    taper = window(count) if windowed else np.ones(count)
    transform = np.fft.rfft((record - record.mean()) * taper)
    power = 2 * np.abs(transform) ** 2 / (count * np.sum(taper ** 2))

    # DC and Nyquist bins have no mirror image
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2
    return np.fft.rfftfreq(count, 1 / fs), power / (FULL_SCALE ** 2 / 2)


def dbfs_spectrum(output, fs=SAMPLE_RATE, windowed=True):
    """Frequency (Hz) and dBFS of each bin, for a plot."""
    frequency, power = spectrum(output, fs, windowed)
    with np.errstate(divide="ignore"):
        return frequency, 10 * np.log10(power)


def sndr_db(output, fs=SAMPLE_RATE, tone=None, samples=SAMPLES, windowed=True):
    """SNDR in the band, with the tone at tone (Hz) or, if None, at the largest bin in the band."""
    record = check_finite(output)
    if len(record) != samples:
        raise ValueError(f"a record of {samples} samples expected, got {len(record)}")

    frequency, power = spectrum(record, fs, windowed)
    low, high = band_edges(fs)
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(power[inside] > 0):
        raise ValueError("the record holds no tone in the band")
    step = fs / samples
    if tone is None:
        peak = np.flatnonzero(inside)[np.argmax(power[inside])]
    else:
        if not math.isfinite(tone) or not low <= tone <= high:
            raise ValueError(f"tone at {tone} Hz lies outside the band {low:.6g} to {high:.6g} Hz")
        peak = int(round(tone / step))

    # The whole lobe must be in the band, or part of the tone would be lost at the edge
    lobe = np.abs(np.arange(len(power)) - peak) <= LOBE_BINS
    if not np.all(inside[lobe]):
        raise ValueError(f"the tone's main lobe at {frequency[peak]:.6g} Hz reaches outside the band "
                         f"{low:.6g} to {high:.6g} Hz")
    noise_bins = inside & ~lobe
    if not np.any(noise_bins):
        raise ValueError(f"the band {low:.6g} to {high:.6g} Hz holds no bins besides the tone's lobe")

    signal = power[lobe].sum()
    noise = power[noise_bins].sum()
    if noise == 0:
        return math.inf
    return 10 * math.log10(signal / noise)


def check_finite(output):
    record = np.asarray(output, dtype=float)
    if record.ndim != 1 or len(record) < 2:
        raise ValueError(f"a record must be one row of samples, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise ValueError(f"the record holds {np.count_nonzero(~np.isfinite(record))} samples that are not finite")
    return record
