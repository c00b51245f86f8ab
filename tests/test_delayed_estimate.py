"""The delayed estimate's SNDR against the logic's own, on an ideal array."""

import numpy as np
import pytest

from tacet import conversion, delayed_estimate


def test_no_delay_is_the_model_sndr(estimate):
    ideal = conversion.Converter.ideal(estimate, comparator_noise=0.366, sampled_noise=0.146)
    transfer = conversion.linear_transfer(100e3, 0.0, 0.4, 10e-6)
    plain = np.mean([conversion.model_sndr(ideal, transfer, 100e3, 0.0, 1.3, 0.4, seed)[0] for seed in range(2)])
    assert delayed_estimate.delayed_sndr(estimate, 0.366, 0.146, 0, seeds=2) == pytest.approx(plain, abs=1e-12)


def test_longer_delays_lose_more(estimate):
    figures = [delayed_estimate.delayed_sndr(estimate, 0.366, 0.146, delay, seeds=2) for delay in (0, 4, 24)]
    assert figures[0] > figures[1] > figures[2]
    assert figures[0] - figures[2] > 2


def test_command_prints_every_corner_and_delay(capsys):
    assert delayed_estimate.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line.split() for line in lines if line.split() and line.split()[0] in ("ss_cold", "tt", "ff_hot")]
    assert len(rows) == 3
    assert all(len(row) == 3 + 4 + 4 for row in rows)


def test_command_refuses_a_missing_table(tmp_path, capsys):
    assert delayed_estimate.main(["--table", str(tmp_path / "none.svh")]) == 1
