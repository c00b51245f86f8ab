"""The table's range c from the residue's distribution."""

import numpy as np
import pytest

from tacet import table_range


def test_agreement_bound():
    # a flip moves Y by 2c, and 2c + 0.25 must stay within 1.5 LSB
    assert table_range.agreement_bound() == pytest.approx(0.625)
    assert table_range.agreement_bound(1.5, 0.0) == pytest.approx(0.75)


@pytest.mark.parametrize("end, bound, clip", [
    (0.42, 0.625, 0.5), (0.58, 0.625, 0.5625), (0.7532, 0.625, 0.625), (0.7532, 1.0, 0.75), (0.9, 0.7, 0.6875)])
def test_choose_clip(end, bound, clip):
    assert table_range.choose_clip(end, bound) == clip


def test_end_estimate_reads_only_agreeing_firings():
    residue = np.array([-0.7, 0.9, 0.1, -0.3, 0.8])
    count = np.array([0, 18, 9, 3, 18])
    assert table_range.end_estimate(residue, count) == pytest.approx(0.8)


def test_noise_free_residue_stays_within_half():
    residue, count = table_range.residues(1e-9, 0.0, count=20000)
    assert np.all(np.abs(residue) <= 0.5 + 1e-6)
    assert table_range.end_estimate(residue, count) == pytest.approx(0.25, abs=0.01)


def test_noisy_trials_spread_the_residue():
    quiet, _ = table_range.residues(0.2, 0.1, count=50000)
    noisy, _ = table_range.residues(0.45, 0.1, count=50000)
    assert np.mean(np.abs(noisy) > 0.5) > np.mean(np.abs(quiet) > 0.5) > 0.05
