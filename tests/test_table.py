"""Residue estimate table: known entries, the committed file and garbled inputs."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from tacet import table
from tacet.table import TableError

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "rtl" / "estimate_table.svh"

# Hand-computed from a normal table at sigma = 0.4 LSB, for example
# k = 15: PhiInverse(15/18) = 0.9674, 16 * 0.4 * 0.9674 = 6.19, so E = 6, and
# k = 16: PhiInverse(16/18) = 1.2206, 16 * 0.4 * 1.2206 = 7.81, so E = 8.
TABLE_AT_0_4 = (-8, -8, -8, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 8, 8, 8)


# The same sigma with c = 5/8: k = 0, 1, 17 and 18 reach past 1/2, up to 16 * 0.625 = 10
TABLE_AT_0_4_WIDE = (-10, -10, -8, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 8, 10, 10)


# Known answers
def test_entries_at_planned_sigma():
    assert table.estimate_table(0.4, 0.5) == TABLE_AT_0_4


def test_entries_with_a_wider_range():
    # k = 1: 16 * 0.4 * PhiInverse(1/18) = 16 * 0.4 * -1.5932 = -10.2, clipped to -10, and k = 17 likewise
    assert table.estimate_table(0.4, 0.625) == TABLE_AT_0_4_WIDE
    assert table.estimate_table(0.4, 0.75)[:3] == (-12, -10, -8)


def test_fraction_of_lsb_before_rounding():
    estimates = table.estimate_lsb(0.4, 0.5)
    assert estimates[10] == pytest.approx(0.4 * 0.13971, abs=1e-4)
    assert estimates[12] == pytest.approx(0.4 * 0.43073, abs=1e-4)


def test_entries_at_other_sigmas():
    low = table.estimate_table(0.25, 0.5)
    assert (low[16], low[17]) == (5, 6)
    high = table.estimate_table(1.0, 0.5)
    assert (high[11], high[12], high[13]) == (5, 7, 8)


@pytest.mark.parametrize("clip", [0.5, 0.625, 0.75, 1.0])
def test_clip_at_both_ends(clip):
    end = round(16 * clip)
    for sigma in (0.01, 0.4, 3.0):
        entries = table.estimate_table(sigma, clip)
        assert entries[0] == -end and entries[-1] == end
        assert all(-end <= entry <= end for entry in entries)
    assert table.estimate_table(0.01, clip) == (-end,) + (0,) * 17 + (end,)
    assert table.estimate_table(3.0, clip)[1:4] == (-end,) * 3


@pytest.mark.parametrize("clip", [0.5, 0.625, 0.75, 1.0])
def test_noise_free_y_within_c_of_the_input(clip):
    # Without noise the 18 firings agree, so k is 0 or 18 and Y lies c below or above code + 1/2
    entries = table.estimate_table(0.36, clip)
    for vin in np.linspace(0.001, 1022.999, 4001):
        code = int(vin)
        ones = table.REPEATS if vin > code + 0.5 else 0
        y = table.result_y(code, entries[ones]) / table.STEPS_PER_LSB
        assert abs(y - vin) <= clip + 1e-9 or y == 0


def test_y_clamped_at_zero():
    entries = table.estimate_table(0.36239, 0.625)
    assert (entries[0], entries[1]) == (-10, -9)
    assert table.result_y(0, entries[0]) == 0
    assert table.result_y(0, entries[1]) == 0
    assert table.result_y(0, entries[9]) == 8
    assert table.result_y(1023, entries[18]) == 16 * 1023 + 8 + 10
    assert list(table.result_y(np.array([0, 0, 5]), np.array([-10, -8, -10]))) == [0, 0, 78]
    # the largest Y still fits 15 bits unsigned
    assert table.result_y(1023, table.estimate_table(0.36, 1.0)[18]) < 2 ** 15


@pytest.mark.parametrize("clip", [0.49, 0.0, -0.5, 1.01, 2.0, math.nan, "wide", None])
def test_range_outside_half_to_one_is_refused(clip):
    with pytest.raises(TableError):
        table.estimate_table(0.4, clip)


@pytest.mark.parametrize("clip", ["0.45", "1.25", "nan", "abc"])
def test_command_refuses_bad_range(tmp_path, clip, capsys):
    output = tmp_path / "table.svh"
    assert table.main(["--sigma", "0.4", "--clip", clip, "--source", "a test", "-o", str(output)]) != 0
    assert not output.exists()
    assert "range c" in capsys.readouterr().err


def test_symmetry_and_order():
    for sigma in (0.25, 0.4, 0.55, 1.0):
        entries = table.estimate_table(sigma, 0.625)
        assert len(entries) == table.REPEATS + 1
        assert entries[9] == 0
        assert all(entries[k] == -entries[table.REPEATS - k] for k in range(table.REPEATS + 1))
        assert all(a <= b for a, b in zip(entries, entries[1:]))


def test_rounding_is_symmetric():
    assert table.round_half_away(2.5) == 3
    assert table.round_half_away(-2.5) == -3
    assert table.round_half_away(-0.4) == 0


# Bad sigma
@pytest.mark.parametrize("sigma", [-0.4, 0, 0.0, math.nan, math.inf, "nan", "0.4 LSB", "", None])
def test_bad_sigma_is_refused(sigma):
    with pytest.raises(TableError):
        table.estimate_table(sigma, 0.5)


@pytest.mark.parametrize("sigma", ["-0.4", "0", "nan", "abc"])
def test_command_refuses_bad_sigma(tmp_path, sigma, capsys):
    output = tmp_path / "table.svh"
    assert table.main(["--sigma", sigma, "--clip", "0.5", "--source", "a test", "-o", str(output)]) != 0
    assert not output.exists()
    assert "sigma" in capsys.readouterr().err


# Committed file
def test_committed_table_reads_back():
    committed = table.read_table(COMMITTED)
    assert 0.25 <= committed.sigma_lsb <= 1.0
    assert "comparator_noise" in committed.source
    assert 0.5 <= committed.clip_lsb <= 0.75
    assert committed.entries == table.estimate_table(committed.sigma_lsb, committed.clip_lsb)
    end = round(16 * committed.clip_lsb)
    assert committed.estimate(0) == -end and committed.estimate(18) == end


def test_committed_table_is_generator_output():
    committed = table.read_table(COMMITTED)
    expected = table.render_svh(committed.sigma_lsb, committed.clip_lsb, committed.source, "rtl/estimate_table.svh")
    assert COMMITTED.read_text() == expected


def test_first_line_names_command_sigma_and_range():
    first = COMMITTED.read_text().splitlines()[0]
    committed = table.read_table(COMMITTED)
    assert first.startswith("// Generated by PYTHONPATH=model python3 -m tacet.table "
                            f"--sigma {committed.sigma_lsb!r} --clip {committed.clip_lsb!r} ")
    assert committed.source in first


def test_round_trip_through_command(tmp_path):
    output = tmp_path / "table.svh"
    source = "comparator_noise bench at tt; sigma_lsb = 0.37 'as printed'"
    assert table.main(["--sigma", "0.37", "--clip", "0.625", "--source", source, "-o", str(output)]) == 0
    written = table.read_table(output)
    assert (written.sigma_lsb, written.clip_lsb, written.source) == (0.37, 0.625, source)
    assert written.entries == table.estimate_table(0.37, 0.625)


# Garbled files
def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def entry_line(text, ones):
    return re.search(rf"^ *5'd{ones}: .*\n", text, re.MULTILINE)[0]


def garbled_versions():
    text = COMMITTED.read_text()
    sigma = re.search(r"--sigma \S+ ", text)[0]
    clip = re.search(r"--clip \S+ ", text)[0]
    entry = entry_line(text, 4)
    edited = re.sub(r"sd(\d+);", lambda match: f"sd{int(match[1]) + 1};", entry_line(text, 15))
    return {
        "empty": "",
        "not a table": "module something; endmodule\n",
        "no generator line": "\n".join(text.splitlines()[1:]),
        "entry edited": garble(text, entry_line(text, 15), edited),
        "entry missing": garble(text, entry, ""),
        "entry twice": garble(text, entry, entry * 2),
        "sigma edited": garble(text, sigma, "--sigma 0.5 "),
        "sigma negative": garble(text, sigma, "--sigma -0.4 "),
        "sigma text": garble(text, sigma, "--sigma abc "),
        "range edited": garble(text, clip, "--clip 0.75 "),
        "range out of bounds": garble(text, clip, "--clip 0.4 "),
        "range missing": garble(text, clip, ""),
        "entry width edited": garble(text, "ESTIMATE_BITS = 6", "ESTIMATE_BITS = 5"),
        "quote broken": garble(text, "--source '", "--source \""),
        "repeats edited": garble(text, "ESTIMATE_REPEATS = 18", "ESTIMATE_REPEATS = 16"),
    }


@pytest.mark.parametrize("case", sorted(garbled_versions()))
def test_garbled_table_fails(tmp_path, case):
    path = tmp_path / "estimate_table.svh"
    path.write_text(garbled_versions()[case])
    with pytest.raises(TableError):
        table.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        table.read_table(tmp_path / "absent.svh")
