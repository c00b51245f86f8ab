"""Agreement bench: the channel deck it builds, and the difference it reports."""

from dataclasses import replace
from pathlib import Path

import pytest

from tacet import agree_bench
from tacet.conversion import Converter
from tacet.model_bench import BenchError, Sample

DECK = """TACET channel

* Include
.include ../spice/tacet.spice

* Parameters
.param vdd=1.8 vrefp=1.3 vrefn=0.4 vmid=0.85
.param i10={0.1*ifs} i50={0.5*ifs} i90={0.9*ifs}
.end
"""


def project(tmp_path, deck=DECK):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "benches" / "channel.sp").write_text(deck)
    (root / "spice" / "tacet.spice").write_text(".include ctrl.spice\n")
    (root / "spice" / "ctrl.spice").write_text('.model logic d_cosim sim_args=["$ROOT/build/rtl/image.vvp"]\n')
    folder = tmp_path / "run"
    folder.mkdir()
    sample = Sample(folder, tmp_path / "header.spice", tmp_path / "cells.spice", 1.62, 1.3, 0.4, 0.85, 0)
    return root, sample


def test_currents_are_ten_fifty_ninety_percent_of_eight_microamps():
    assert agree_bench.currents() == pytest.approx({10: 0.8e-6, 50: 4e-6, 90: 7.2e-6}, rel=1e-12)


def test_channel_deck_takes_this_runs_models_corner_and_currents(tmp_path):
    root, sample = project(tmp_path)
    text = agree_bench.channel_deck(root, sample)
    lines = text.splitlines()

    assert "../spice" not in text
    assert lines.index(f".include {sample.header}") < lines.index(f".include {sample.netlist}")
    assert f".include {sample.folder / 'spice' / 'tacet.spice'}" in lines

    # the corner's supply and our currents come after the deck's own, and the deck still ends
    assert lines[-1] == ".end"
    assert lines[-3] == ".param vdd=1.62 vrefp=1.3 vrefn=0.4 vmid=0.85"
    assert lines[-2] == ".param i10=8e-07 i50=4e-06 i90=7.2e-06"
    assert lines.index(".param vdd=1.8 vrefp=1.3 vrefn=0.4 vmid=0.85") < len(lines) - 3


def test_channel_deck_inlines_its_body(tmp_path):
    body = DECK.split("\n", 1)[1].replace(".end\n", "")
    root, sample = project(tmp_path, "TACET channel\n.param period=64\n.include channel_body.spice\n.end\n")
    (root / "benches" / "channel_body.spice").write_text(body)
    lines = agree_bench.channel_deck(root, sample).splitlines()

    assert lines[:2] == ["TACET channel", ".param period=64"]
    assert f".include {sample.folder / 'spice' / 'tacet.spice'}" in lines
    assert lines.index(".param vdd=1.8 vrefp=1.3 vrefn=0.4 vmid=0.85") < len(lines) - 3


def test_channel_deck_without_its_body_is_refused(tmp_path):
    root, sample = project(tmp_path, "TACET channel\n.include channel_body.spice\n.end\n")
    with pytest.raises(BenchError, match="channel_body.spice is missing"):
        agree_bench.channel_deck(root, sample)


def test_spice_levels_get_the_root_written_out(tmp_path):
    root, sample = project(tmp_path)
    agree_bench.channel_deck(root, sample)
    ctrl = (sample.folder / "spice" / "ctrl.spice").read_text()
    assert "$ROOT" not in ctrl
    assert f"{root}/build/rtl/image.vvp" in ctrl


@pytest.mark.parametrize("deck", [DECK.replace(".include ../spice/tacet.spice\n", ""),
                                  DECK.replace(".end\n", ""),
                                  DECK + ".include ../spice/tacet.spice\n"])
def test_channel_deck_without_one_include_and_one_end_fails(tmp_path, deck):
    root, sample = project(tmp_path, deck)
    with pytest.raises(BenchError):
        agree_bench.channel_deck(root, sample)


@pytest.mark.parametrize("differences, expected", [({10: 0.25, 50: -1.0, 90: 0.5}, (50, 1.0)),
                                                    ({10: 0.5, 50: 1.0, 90: -0.25}, (50, 1.0)),
                                                    ({10: -1.5, 50: 0.0, 90: 1.0}, (10, 1.5)),
                                                    ({10: 1.0, 50: 0.0, 90: -1.5}, (90, 1.5))])
def test_largest_difference_by_magnitude_in_both_orders(differences, expected):
    assert agree_bench.largest_difference(differences) == expected


# The model's conversions with the trip point at each code
STEP = 1e-3


def trip_search(offsets, calls):
    """A stand-in search: the offset in LSB at each code, given as the trip point in mV at G = 1."""
    def search(codes):
        codes = sorted(codes)
        calls.append(codes)
        return {code: {"trip_mv": offsets(code), "pedestal_mv": 0.0} for code in codes}
    return search


def test_codes_settle_with_the_trip_point_at_each_code(estimate):
    sar = Converter.ideal(estimate)
    calls = []
    results, trips = agree_bench.settled_conversions(sar, [96.2, 462.7, 829.1], trip_search(lambda code: 0.1, calls),
                                                     1.0, STEP)
    assert calls == [[511], [96, 462, 829]]
    assert list(results.code) == [96, 462, 829]
    assert set(trips) == {511, 96, 462, 829}
    plain = replace(sar, offset=0.1).convert([96.2, 462.7, 829.1])
    assert list(results.y) == list(plain.y)


def test_each_conversion_takes_its_own_codes_trip_point(estimate):
    # at 511 the residue of 100.3 lies below the repeat threshold, at code 100 above it
    sar = Converter.ideal(estimate)
    offsets = {511: 0.0, 100: 0.4, 700: -0.4}
    results, _ = agree_bench.settled_conversions(sar, [100.3, 700.7], trip_search(offsets.get, []), 1.0, STEP)
    assert list(results.code) == [100, 700]
    assert list(results.count) == [18, 0]
    assert results.residue == pytest.approx([0.2, -0.2], abs=1e-9)


def test_a_code_moved_by_its_own_trip_point_is_searched_again(estimate):
    sar = Converter.ideal(estimate)
    offsets = {511: 0.0, 300: 0.3, 301: 0.3}
    calls = []
    results, _ = agree_bench.settled_conversions(sar, [300.8], trip_search(offsets.get, calls), 1.0, STEP)
    assert calls == [[511], [300], [301]]
    assert list(results.code) == [301]


def test_codes_that_never_settle_fail(estimate):
    sar = Converter.ideal(estimate)
    offsets = {511: 0.0, 300: 0.3, 301: -0.3}
    with pytest.raises(BenchError):
        agree_bench.settled_conversions(sar, [300.8], trip_search(offsets.get, []), 1.0, STEP)


@pytest.mark.parametrize("counts, residues, expected", [([0, 18, 9], [-0.3, 0.2, 0.01], 0),
                                                         ([13, 18, 0], [0.2, 0.3, -0.26], 1),
                                                         ([0, 10, 13], [-0.3, -0.26, 0.06], 2),
                                                         ([1, 17, 0], [-0.051, 0.051, 0.5], 2)])
def test_split_counts_only_where_the_residue_is_clear_of_the_threshold(counts, residues, expected):
    assert agree_bench.split_counts(counts, residues) == expected


def test_split_counts_need_a_residue_for_every_count():
    with pytest.raises(ValueError):
        agree_bench.split_counts([0, 18], [0.1])
