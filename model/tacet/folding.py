"""The TIA's output noise as the sampler sees it: its spectrum folded at fs, and seeded records of it."""

import math
from pathlib import Path

import numpy as np

from . import sndr
from .blocks import TIA_NOISE_BAND

# Images of the spectrum that are folded bin by bin. Beyond them the spectrum is smooth over
# one fs, so each image is folded on a coarse grid and spread over the bins between its points.
FINE_IMAGES = 8
COARSE_POINTS = 64


class NoiseSpectrum:
    """One-sided noise density (V^2/Hz) at rising frequencies (Hz), a power law between points.

    Nothing is taken below the first point or above the last, as .noise integrates it.
    """

    def __init__(self, frequency, density):
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
        if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
            raise ValueError(f"frequencies {frequency.shape} and densities {density.shape} must be rows "
                             "of one length, two points or more")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
            raise ValueError("the spectrum holds a point that is not finite")
        if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
            raise ValueError("the spectrum's frequencies must be above zero and rise strictly")
        if np.any(density < 0):
            raise ValueError("a noise density cannot be below zero")
        self.frequency = frequency
        self.density = density

        # Power law where both ends carry noise, a straight line where one is at zero
        with np.errstate(divide="ignore", invalid="ignore"):
            self.exponent = np.log(density[1:] / density[:-1]) / np.log(frequency[1:] / frequency[:-1])
        self.straight = (density[1:] <= 0) | (density[:-1] <= 0)
        self.exponent[self.straight] = 0.0
        whole = self.segment(np.arange(len(frequency) - 1), frequency[1:])
        self.running = np.concatenate(([0.0], np.cumsum(whole)))

    @classmethod
    def white(cls, density, lowest=TIA_NOISE_BAND[0], highest=TIA_NOISE_BAND[1]):
        return cls([lowest, highest], [density, density])

    @classmethod
    def from_root_density(cls, frequency, root_density):
        """From .noise's onoise_spectrum, in V/rtHz."""
        return cls(frequency, np.square(root_density))

    @property
    def lowest(self):
        return self.frequency[0]

    @property
    def highest(self):
        return self.frequency[-1]

    def segment(self, index, frequency):
        """Power (V^2) from the start of each segment to a frequency inside it."""
        start = self.frequency[index]
        level = self.density[index]
        ratio = np.log(frequency / start)
        power = self.exponent[index] + 1
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            law = np.where(np.abs(power * ratio) < 1e-12, ratio, np.expm1(power * ratio) / power)
        curved = level * start * law

        width = self.frequency[index + 1] - start
        slope = (self.density[index + 1] - level) / width
        offset = frequency - start
        straight = level * offset + slope * offset ** 2 / 2
        return np.where(self.straight[index], straight, curved)

    def cumulative(self, frequency):
        """Power (V^2) from the lowest point up to each frequency."""
        frequency = np.clip(np.asarray(frequency, dtype=float), self.lowest, self.highest)
        index = np.clip(np.searchsorted(self.frequency, frequency, side="right") - 1, 0, len(self.frequency) - 2)
        return self.running[index] + self.segment(index, frequency)

    def total(self):
        return float(self.running[-1])

    def folded(self, fs, samples=sndr.SAMPLES):
        """Power (V^2) in each bin, 0 to samples/2, of a record taken at fs.

        Image k covers k*fs - fs/2 to k*fs + fs/2, and its two halves fold onto 0 to fs/2.
        """
        if not fs > 0 or samples < 4 or samples % 2:
            raise ValueError(f"fs must be above zero and the samples even, got {fs} and {samples}")
        step = fs / samples
        half = samples // 2
        edges = np.concatenate(([0.0], (np.arange(half) + 0.5) * step, [fs / 2]))
        images = math.ceil(self.highest / fs + 0.5)

        power = np.diff(self.cumulative(edges))
        for image in range(1, min(images, FINE_IMAGES)):
            centre = image * fs
            power += np.diff(self.cumulative(centre + edges)) - np.diff(self.cumulative(centre - edges))

        if images > FINE_IMAGES:
            grid = np.linspace(0, fs / 2, COARSE_POINTS + 1)
            centres = fs * np.arange(FINE_IMAGES, images)[:, None]
            above = self.cumulative(centres + grid)
            below = self.cumulative(centres - grid)
            running = (above - above[:, :1]).sum(axis=0) + (below[:, :1] - below).sum(axis=0)
            power += np.diff(np.interp(edges, grid, running))
        return power

    def band_power(self, fs, low, high, samples=sndr.SAMPLES):
        """Folded power (V^2) in the record's bins from low to high (Hz)."""
        frequency = np.fft.rfftfreq(samples, 1 / fs)
        inside = (frequency >= low) & (frequency <= high)
        return float(self.folded(fs, samples)[inside].sum())

    def record(self, fs, rng, samples=sndr.SAMPLES):
        """A record (V) whose spectrum is this one folded at fs, one draw of rng's Gaussians.

        Each bin gets a complex Gaussian of its folded power, so the record repeats after
        samples, as the periodic window expects.
        """
        power = self.folded(fs, samples)
        real = rng.standard_normal(len(power))
        imaginary = rng.standard_normal(len(power))
        transform = samples * np.sqrt(power / 4) * (real + 1j * imaginary)

        # DC and Nyquist bins are real and have no mirror image
        for end in (0, -1):
            transform[end] = samples * math.sqrt(power[end]) * real[end]
        return np.fft.irfft(transform, samples)


def write_spectrum(path, spectrum):
    np.savetxt(path, np.column_stack([spectrum.frequency, np.sqrt(spectrum.density)]), fmt="%.10e",
               header="frequency onoise_spectrum", comments=" ")


def read_spectrum(path):
    """A spectrum from an ngspice wrdata file of frequency and onoise_spectrum (V/rtHz)."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise ValueError(f"{path}: the header must be 'frequency onoise_spectrum'")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ValueError(f"{path}: a line is not two numbers") from None
    if rows.ndim != 2 or rows.shape[1] != 2:
        raise ValueError(f"{path}: a line is not two numbers")
    return NoiseSpectrum.from_root_density(rows[:, 0], rows[:, 1])
