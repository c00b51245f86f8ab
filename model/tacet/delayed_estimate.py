"""SNDR with the residue estimate applied N conversions late, against the logic's N = 0."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import conversion, sndr, table
from .table_range import CORNERS, SEEDS

DELAYS = (0, 4, 8, 24)


def delayed_sndr(estimate, sigma, sampled, delay, seeds=SEEDS, period=sndr.FASTEST_PERIOD):
    """Mean SNDR (dB) of the -1 dBFS pilot tone over seeds, on an ideal array at G = 1.

    Each seed converts N more samples than the record holds, because delayed_y drops the
    first N, which have no earlier estimate.
    """
    fs = sndr.sample_rate(period)
    ideal = conversion.Converter.ideal(estimate, comparator_noise=sigma, sampled_noise=sampled)
    transfer = conversion.linear_transfer(100e3, 0.0, 0.4, 10e-6)
    figures = []
    for seed in range(seeds):
        rng = np.random.default_rng(seed)
        phase = rng.uniform(0, 2 * np.pi)
        inputs = conversion.tone_inputs(transfer, 100e3, 0.0, 1.3, 0.4, phase, samples=sndr.SAMPLES + delay, fs=fs)
        result = ideal.convert(inputs, rng)
        output = conversion.delayed_y(result, estimate, delay) / table.STEPS_PER_LSB
        figures.append(sndr.sndr_db(output, fs, tone=sndr.tone_frequency(fs)))
    return float(np.mean(figures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tacet.delayed_estimate", description=__doc__)
    parser.add_argument("--table", default="rtl/estimate_table.svh", help="the committed table")
    arguments = parser.parse_args(argv)
    try:
        estimate = table.read_table(Path(arguments.table))
    except table.TableError as error:
        print(f"delayed estimate cannot run: {error}", file=sys.stderr)
        return 1

    print(f"Ideal array, committed table (sigma_tt {estimate.sigma_lsb:.4g} LSB, c = {estimate.clip_lsb:g} LSB), "
          f"-1 dBFS tone at P = {sndr.FASTEST_PERIOD}, mean of {SEEDS} seeds")
    print("corner   sigma  sampled  " + "  ".join(f"N = {delay:<4d}" for delay in DELAYS) + "  loss at N = "
          + ", ".join(str(delay) for delay in DELAYS[1:]))
    for corner, (sigma, sampled) in CORNERS.items():
        figures = [delayed_sndr(estimate, sigma, sampled, delay) for delay in DELAYS]
        losses = ", ".join(f"{figures[0] - value:.1f}" for value in figures[1:])
        print(f"{corner:<8} {sigma:.3f}  {sampled:.3f}    " + "  ".join(f"{value:8.2f}" for value in figures)
              + f"  {losses} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
