"""The choice of PERIOD for a pilot tone at a given frequency."""

import math

from . import sndr

# The tone at fs/4 + delta puts its third harmonic at fs/4 - 3*delta. That harmonic's lobe must
# stay below the band and the tone's own lobe inside it, each with one bin to spare.
SPARE_BINS = sndr.LOBE_BINS + 1


def pilot_range(period):
    """Lowest and highest pilot frequency (Hz) that a PERIOD serves."""
    fs = sndr.sample_rate(period)
    step = fs / sndr.SAMPLES
    return fs / 4 + fs / 144 + SPARE_BINS * step / 3, fs / 4 + fs / 48 - SPARE_BINS * step


def serves(period, pilot):
    low, high = pilot_range(period)
    return low <= pilot <= high


def usable_periods(pilot):
    """Every P from 64 to 1023 that serves a pilot at this frequency (Hz), fastest first."""
    if not pilot > 0:
        raise ValueError(f"a pilot frequency must be above zero, got {pilot}")

    # Both edges scale with fs, so P's range follows from the edges at any one P
    low, high = (edge / sndr.sample_rate(sndr.FASTEST_PERIOD) for edge in pilot_range(sndr.FASTEST_PERIOD))
    first = max(sndr.FASTEST_PERIOD, math.floor(sndr.CLOCK * low / pilot) - 1)
    last = min(sndr.SLOWEST_PERIOD, math.ceil(sndr.CLOCK * high / pilot) + 1)
    return [period for period in range(first, last + 1) if serves(period, pilot)]


def harmonic_alias(period, pilot, order):
    """Where a harmonic of the pilot lands after sampling, 0 to fs/2 (Hz)."""
    fs = sndr.sample_rate(period)
    alias = (order * pilot) % fs
    return min(alias, fs - alias)
