"""Behavioural conversion of the channel, from photocurrent to Y, and the pilot tone's SNDR."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import control, sndr
from .table import REPEATS, STEPS_PER_LSB, EstimateTable, result_y

BITS = control.BITS
LEVELS = 2 ** BITS
FEWEST_POINTS = 4

# Stream of the TIA's noise record beside the conversion's own
TIA_STREAM = 1


class OutOfRange(ValueError):
    """A photocurrent outside the range where the TIA's transfer was measured."""


# TIA

class TiaTransfer:
    """The TIA's measured DC transfer, photocurrent (A) to OUT (V).

    Between the measured points it follows a monotone cubic. It never extrapolates,
    because a tone that runs past the measured range would otherwise convert a
    transfer that nobody simulated.
    """

    def __init__(self, currents, voltages):
        currents = np.asarray(currents, dtype=float)
        voltages = np.asarray(voltages, dtype=float)
        if currents.ndim != 1 or currents.shape != voltages.shape:
            raise ValueError(f"currents {currents.shape} and voltages {voltages.shape} must be rows of one length")
        if len(currents) < FEWEST_POINTS:
            raise ValueError(f"at least {FEWEST_POINTS} points of the transfer expected, got {len(currents)}")
        if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(voltages))):
            raise ValueError("the transfer holds a point that is not finite")
        if not np.all(np.diff(currents) > 0):
            raise ValueError("the transfer's currents must rise strictly")
        self.currents = currents
        self.voltages = voltages
        self.curve = PchipInterpolator(currents, voltages, extrapolate=False)

    @property
    def lowest(self):
        return self.currents[0]

    @property
    def highest(self):
        return self.currents[-1]

    def __call__(self, current):
        current = np.asarray(current, dtype=float)
        outside = ~((current >= self.lowest) & (current <= self.highest))
        if np.any(outside):
            first = current[outside].flat[0]
            raise OutOfRange(f"{np.count_nonzero(outside)} photocurrents (first {first:.6g} A) lie outside "
                             f"the measured transfer, {self.lowest:.6g} to {self.highest:.6g} A")
        return self.curve(current)


def linear_transfer(transimpedance, tia_offset, vrefn, highest, lowest=0.0, points=16):
    """An ideal TIA's transfer, OUT = VREFN + offset + current * transimpedance."""
    currents = np.linspace(lowest, highest, points)
    return TiaTransfer(currents, vrefn + tia_offset + currents * transimpedance)


# SAR

@dataclass(frozen=True, eq=False)
class Conversions:
    """Results of a row of conversions. y is Y as the logic gives it, in 1/16 LSB."""
    code: np.ndarray
    count: np.ndarray
    y: np.ndarray
    residue: np.ndarray

    @property
    def y_lsb(self):
        return self.y / STEPS_PER_LSB


@dataclass(frozen=True, eq=False)
class Converter:
    """The SAR at one corner and mismatch draw, in LSB of the span at its input.

    weights[bit] and half_step are the plates' steps on TOP, so they carry the array's gain.
    A positive offset raises every code.
    """
    weights: tuple
    half_step: float
    gain: float
    offset: float
    comparator_noise: float
    sampled_noise: float
    table: EstimateTable

    def __post_init__(self):
        weights = tuple(float(weight) for weight in self.weights)
        if len(weights) != BITS:
            raise ValueError(f"{BITS} weights expected, got {len(weights)}")
        object.__setattr__(self, "weights", weights)
        figures = {"weights": weights, "half_step": (self.half_step,), "gain": (self.gain,),
                   "offset": (self.offset,), "comparator_noise": (self.comparator_noise,),
                   "sampled_noise": (self.sampled_noise,)}
        for name, values in figures.items():
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{name} must be finite, got {values}")
        if min(weights) <= 0 or self.half_step <= 0 or self.gain <= 0:
            raise ValueError("every weight, the half step and the gain must be above zero")
        if self.comparator_noise < 0 or self.sampled_noise < 0:
            raise ValueError("a noise sigma cannot be below zero")
        if not isinstance(self.table, EstimateTable) or len(self.table.entries) != REPEATS + 1:
            raise ValueError(f"an estimate table of {REPEATS + 1} entries expected, got {self.table!r}")

    @classmethod
    def ideal(cls, table, gain=1.0, offset=0.0, comparator_noise=0.0, sampled_noise=0.0):
        weights = tuple(gain * 2.0 ** bit for bit in range(BITS))
        return cls(weights, gain / 2, gain, offset, comparator_noise, sampled_noise, table)

    def quiet(self):
        """The same converter with every noise source at zero, as the transistors convert in transient."""
        return replace(self, comparator_noise=0.0, sampled_noise=0.0)

    def convert(self, inputs, rng=None):
        """Convert each input (LSB above VREFN) with the control logic's decisions.

        CMP = 1 keeps a bit when the input, with its noise, is above the DAC level.
        """
        vin = np.asarray(inputs, dtype=float)
        if vin.ndim != 1:
            raise ValueError(f"inputs must be one row, got shape {vin.shape}")
        if not np.all(np.isfinite(vin)):
            raise ValueError(f"{np.count_nonzero(~np.isfinite(vin))} inputs are not finite")
        if rng is None and (self.comparator_noise > 0 or self.sampled_noise > 0):
            raise ValueError("a converter with noise needs a random generator")

        def noise(sigma):
            if sigma == 0:
                return np.zeros(len(vin))
            return sigma * rng.standard_normal(len(vin))

        held = vin + self.offset + noise(self.sampled_noise)

        # Bit trials, MSB first
        weights = np.array(self.weights)
        kept = np.zeros(len(vin))
        code = np.zeros(len(vin), dtype=np.int64)
        for bit in range(BITS - 1, -1, -1):
            level = (kept + weights[bit]) / self.gain
            keep = held + noise(self.comparator_noise) > level
            kept += np.where(keep, weights[bit], 0.0)
            code |= keep.astype(np.int64) << bit

        # Repeat firings with BT at VMID
        residue = held - (kept + self.half_step) / self.gain
        count = np.zeros(len(vin), dtype=np.int64)
        for _ in range(REPEATS):
            count += residue + noise(self.comparator_noise) > 0

        entries = np.array(self.table.entries, dtype=np.int64)
        y = result_y(code, entries[count])
        return Conversions(code, count, y, residue)


# Pilot tone

def tone_peak_current(transimpedance, tia_offset, vrefp, vrefn, dbfs=-1.0):
    """Highest photocurrent (A) of the tone that tone_inputs sets, for the TIA sweep to reach past."""
    if not transimpedance > 0:
        raise ValueError(f"transimpedance must be above zero, got {transimpedance}")
    span = vrefp - vrefn
    return (span / 2 * (1 + 10 ** (dbfs / 20)) - tia_offset) / transimpedance


def tone_inputs(transfer, transimpedance, tia_offset, vrefp, vrefn, phase, dbfs=-1.0,
                samples=sndr.SAMPLES, fs=sndr.SAMPLE_RATE):
    """The converter's inputs (LSB above VREFN) for a tone set at dbfs of the span.

    The photocurrent is set from the measured transimpedance (ohm) and TIA offset (V, OUT at
    zero current minus VREFN), so the tone sits centred in the span at any corner.
    """
    if not transimpedance > 0:
        raise ValueError(f"transimpedance must be above zero, got {transimpedance}")
    if not vrefp > vrefn:
        raise ValueError(f"VREFP ({vrefp}) must lie above VREFN ({vrefn})")
    span = vrefp - vrefn
    time = np.arange(samples) / fs
    amplitude = 10 ** (dbfs / 20) * span / 2
    target = vrefn + span / 2 + amplitude * np.sin(2 * np.pi * sndr.tone_frequency(fs) * time + phase)
    current = (target - vrefn - tia_offset) / transimpedance
    return (transfer(current) - vrefn) / (span / LEVELS)


def model_sndr(converter, transfer, transimpedance, tia_offset, vrefp, vrefn, seed, period=sndr.FASTEST_PERIOD,
               tia_noise=None):
    """SNDR (dB) of the pilot tone at PERIOD and the record of Y (LSB), from one seed.

    The tone is 21/80 of fs, so without noise the quantization error repeats every 80
    samples and lands on a few bins, and the SNDR then moves with the phase by several dB.
    The converter's own noise dithers it away.

    tia_noise, the TIA's output spectrum (V^2/Hz), is folded at fs and added at the
    converter's input as a record of its own, drawn from a generator seeded from seed.
    """
    fs = sndr.sample_rate(period)
    rng = np.random.default_rng(seed)
    phase = rng.uniform(0, 2 * np.pi)
    inputs = tone_inputs(transfer, transimpedance, tia_offset, vrefp, vrefn, phase, fs=fs)
    if tia_noise is not None:
        inputs = inputs + tia_record(tia_noise, fs, seed) / ((vrefp - vrefn) / LEVELS)
    output = converter.convert(inputs, rng).y_lsb
    return sndr.sndr_db(output, fs, tone=sndr.tone_frequency(fs)), output


def tia_record(spectrum, fs, seed, samples=sndr.SAMPLES):
    """The TIA's sampled output noise (V) at fs, seeded from the conversion's seed."""
    return spectrum.record(fs, np.random.default_rng([seed, TIA_STREAM]), samples)


# Delayed estimate

def delayed_y(conversions, table, delay):
    """Y (1/16 LSB) with the estimate applied through (1 + z^-N)/2, N conversions late.

    This is eq. 5 of "8fJ/Step Bandpass ADC With Digitally Assisted NTF Re-Configuration"
    (Section II.A). Only the estimate is delayed, not the code: each result takes the mean of
    its own estimate and the one N conversions earlier, which shapes the residue by
    (1 - z^-N)/2. The first N conversions have no earlier estimate, so the row comes back N
    shorter. At N = 0 this is Y as the logic forms it. Results may fall on half steps.
    """
    if isinstance(delay, bool) or int(delay) != delay or delay < 0:
        raise ValueError(f"the delay must be a whole number of conversions, got {delay!r}")
    delay = int(delay)
    if delay >= len(conversions.code):
        raise ValueError(f"a delay of {delay} leaves nothing of {len(conversions.code)} conversions")
    estimate = np.array(table.entries, dtype=np.int64)[conversions.count]
    code = np.asarray(conversions.code, dtype=np.int64)[delay:]
    twice = 2 * (STEPS_PER_LSB * code + STEPS_PER_LSB // 2) + estimate[delay:] + estimate[:len(estimate) - delay]
    return np.maximum(twice, 0) / 2


# Agreement with the transistor channel

def quiet_inputs(transfer, currents, vrefp, vrefn):
    """The converter's inputs (LSB above VREFN) for photocurrents (A) through the TIA's transfer."""
    return (transfer(np.atleast_1d(currents)) - vrefn) / ((vrefp - vrefn) / LEVELS)


def quiet_conversions(converter, transfer, currents, vrefp, vrefn):
    """Photocurrents (A) through the transfer and the converter with every noise source at zero."""
    return converter.quiet().convert(quiet_inputs(transfer, currents, vrefp, vrefn))
