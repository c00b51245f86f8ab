"""The estimate table's range c, from the residue's distribution with noisy bit trials."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import conversion, sndr, table

AGREEMENT_LIMIT = 1.5
AGREEMENT_MARGIN = 0.25
CLIP_CHOICES = (0.5, 0.625, 0.75)
INPUTS = 1_000_000
SEEDS = 6

# The model bench's measured noise at each locked corner on the nominal draw (comparator at the
# input, and the TIA's with kT/C), from the CI run of signoff run signoff/tacet.toml
CORNERS = {"ss_cold": (0.289, 0.119), "tt": (0.366, 0.146), "ff_hot": (0.446, 0.172)}


def agreement_bound(limit=AGREEMENT_LIMIT, margin=AGREEMENT_MARGIN):
    """The largest c for which a noise-free flip at the repeat threshold, 2c, keeps the margin."""
    return (limit - margin) / 2


def residues(sigma, sampled, seed=1, count=INPUTS):
    """Residues (LSB) and counts of ones of an ideal array with noisy trials, over the whole span."""
    rng = np.random.default_rng(seed)
    ideal = conversion.Converter.ideal(table.EstimateTable(sigma, 0.5, "residue range", table.estimate_table(sigma, 0.5)),
                                       comparator_noise=sigma, sampled_noise=sampled)
    result = ideal.convert(rng.uniform(16, 1008, count), rng)
    return result.residue, result.count


def end_estimate(residue, count):
    """Mean |residue| of the conversions whose firings all agree (k = 0 or 18).

    This is what E(0) and E(18) would hold with no clip, the mean residue behind each end.
    """
    ends = (count == 0) | (count == table.REPEATS)
    return float(np.mean(np.abs(residue[ends])))


def choose_clip(end, bound):
    """c on the table's 1/16 LSB grid: the ends' mean residue, within 1/2 to 3/4 and the agreement bound."""
    highest = min(CLIP_CHOICES[-1], bound)
    return math.floor(table.STEPS_PER_LSB * min(max(end, 0.5), highest)) / table.STEPS_PER_LSB


def tone_sndr(sigma_tt, sigma, sampled, clip, seeds=SEEDS):
    """Mean SNDR (dB) of the -1 dBFS pilot tone on an ideal array at G = 1, over seeds, with the
    typical table applied to a corner's comparator noise."""
    estimate = table.EstimateTable(sigma_tt, clip, "residue range", table.estimate_table(sigma_tt, clip))
    ideal = conversion.Converter.ideal(estimate, comparator_noise=sigma, sampled_noise=sampled)
    transfer = conversion.linear_transfer(100e3, 0.0, 0.4, 10e-6)
    figures = [conversion.model_sndr(ideal, transfer, 100e3, 0.0, 1.3, 0.4, seed)[0] for seed in range(seeds)]
    return float(np.mean(figures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tacet.table_range", description=__doc__)
    parser.add_argument("--table", default="rtl/estimate_table.svh", help="the committed table, for sigma_tt")
    parser.add_argument("--sampled", type=float, default=CORNERS["tt"][1],
                        help="sampled noise at tt (TIA and kT/C), LSB rms")
    arguments = parser.parse_args(argv)
    try:
        committed = table.read_table(Path(arguments.table))
    except table.TableError as error:
        print(f"residue range cannot run: {error}", file=sys.stderr)
        return 1

    sigma = committed.sigma_lsb
    residue, count = residues(sigma, arguments.sampled)
    share = {clip: float(np.mean(np.abs(residue) > clip)) for clip in CLIP_CHOICES}
    end = end_estimate(residue, count)
    bound = agreement_bound()
    print(f"sigma_tt = {sigma:.5g} LSB, sampled noise {arguments.sampled:.4g} LSB, {INPUTS} conversions")
    for clip, value in share.items():
        print(f"share of |residue| above {clip} LSB = {value:.4f}")
    print(f"mean |residue| at k = 0 or 18 = {end:.4f} LSB")
    print(f"agreement bound on c = {bound:.4f} LSB")
    print(f"c = {choose_clip(end, bound):g} LSB")

    print(f"SNDR of an ideal array, mean of {SEEDS} seeds (dB)")
    print("corner   sigma  " + "  ".join(f"c = {clip:<5g}" for clip in CLIP_CHOICES))
    for corner, (corner_sigma, sampled) in CORNERS.items():
        figures = "  ".join(f"{tone_sndr(sigma, corner_sigma, sampled, clip):9.2f}" for clip in CLIP_CHOICES)
        print(f"{corner:<8} {corner_sigma:.3f}  {figures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
