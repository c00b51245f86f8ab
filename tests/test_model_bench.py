"""Model bench: the SAR model it builds from the block figures, and the record it leaves."""

import pytest

from conftest import ROOT
from tacet import model_bench, plots
from tacet.datasheet import SheetError
from tacet.folding import NoiseSpectrum
from tacet.model_bench import Sample

LSB = 0.9 / 1024


def figures(**changes):
    values = {f"w{bit}_lsb": 0.98 * 2 ** bit for bit in range(10)}
    values.update({"half_step_lsb": 0.49, "dac_gain": 0.98, "trip_mv": 2.0, "pedestal_mv": -0.2,
                   "noise_lsb": 0.36, "tia_noise_uv": 120.0, "ktc_uv": 35.0, "transimpedance_kohm": 100.0,
                   "tia_offset_mv": 1.0})
    values.update(changes)
    return values


def sample(tmp_path):
    return Sample(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 1.3, 0.4, 0.85, 3)


def test_sar_model_known_answer(tmp_path):
    sar = model_bench.sar_model(ROOT, figures(), sample(tmp_path))
    assert sar.weights[9] == pytest.approx(0.98 * 512)
    assert sar.half_step == 0.49
    assert sar.offset == pytest.approx(2.2e-3 / 0.98 / LSB, rel=1e-9)
    assert sar.comparator_noise == pytest.approx(0.36 / 0.98, rel=1e-12)
    assert sar.sampled_noise == pytest.approx(35.0e-6 / LSB, rel=1e-9)


@pytest.mark.parametrize("trip, pedestal, sign", [(2.0, -0.2, 1), (-2.0, 0.2, -1), (0.5, 1.5, -1)])
def test_sar_offset_follows_trip_less_pedestal(tmp_path, trip, pedestal, sign):
    sar = model_bench.sar_model(ROOT, figures(trip_mv=trip, pedestal_mv=pedestal), sample(tmp_path))
    assert sar.offset * sign > 0


def test_sndr_record_reads_back_and_refuses_a_short_or_garbled_one(tmp_path):
    found = model_bench.sndr_figures(ROOT, figures(), linear(), white(), sample(tmp_path))
    record = plots.read_record(tmp_path / model_bench.RECORD)
    assert len(record) == 2 ** 14
    assert 66 < found["sndr_db"] < 80

    lines = (tmp_path / model_bench.RECORD).read_text().splitlines()
    assert "500000 Hz (P = 64)" in lines[0]
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SheetError):
        plots.read_record(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:-1] + ["5l2.25"]) + "\n")
    with pytest.raises(SheetError):
        plots.read_record(tmp_path / "garbled.txt")
    with pytest.raises(SheetError):
        plots.read_record(tmp_path / "missing.txt")


def test_sndr_at_each_period_of_the_sweep(tmp_path):
    found = model_bench.sndr_figures(ROOT, figures(), linear(), white(), sample(tmp_path))
    sweep = plots.read_sweep(tmp_path / model_bench.SWEEP)
    assert [row.period for row in sweep] == list(model_bench.PERIOD_SWEEP)
    assert sweep[0].sndr_db == pytest.approx(found["sndr_db"], abs=1e-4)
    assert sweep[-1].sndr_db == pytest.approx(found["sndr_slow_db"], abs=1e-4)
    assert sweep[-1].pilot_hz == pytest.approx(32e6 / 1023 * 21 / 80, rel=1e-5)

    # white TIA noise of 120 uV puts 1/12 of its power in the band at every rate
    for row in sweep:
        assert row.tia_band_uv == pytest.approx(120 / 12 ** 0.5, rel=2e-3)
    assert found["sampled_noise_lsb"] == pytest.approx((120.0 ** 2 + 35.0 ** 2) ** 0.5 * 1e-6 / LSB, rel=1e-6)
    assert abs(found["sndr_db"] - found["sndr_slow_db"]) < 1


def linear():
    from tacet import conversion
    return conversion.linear_transfer(100e3, 1e-3, 0.4, highest=9e-6, points=40)


def white():
    return NoiseSpectrum.white(120e-6 ** 2 / (100e6 - 1))


def test_trip_codes_are_read_sorted_once_each():
    assert model_bench.codes_argument("512,0,511,0") == [0, 511, 512]


@pytest.mark.parametrize("text", ["", "5l1", "0,1024", "-1,3"])
def test_trip_codes_outside_the_range_or_garbled_fail(text):
    import argparse
    with pytest.raises(argparse.ArgumentTypeError):
        model_bench.codes_argument(text)
