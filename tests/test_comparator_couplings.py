"""Couplings of the extracted comparator's mirrored nets to TAIL."""

import pytest

from conftest import ROOT
from tacet import comparator_couplings
from tacet.cdac_bench import NetlistError

CASE = ROOT / "tests" / "cases" / "comparator_couplings.spice"


def test_couplings_known_answer():
    couplings = comparator_couplings.read_couplings(CASE.read_text())
    assert couplings.to_tail == pytest.approx({"xp": 2.5e-15, "xn": 2e-15, "inp": 0.6e-15, "inn": 0.8e-15})
    assert couplings.totals["xp"] == pytest.approx(4.05e-15)
    assert couplings.totals["xn"] == pytest.approx(2.3e-15)
    assert couplings.totals["inn"] == pytest.approx(2.55e-15)
    assert couplings.totals["tail"] == pytest.approx(8.9e-15)
    assert couplings.mismatch(("xp", "xn")) == pytest.approx(0.5e-15)
    assert couplings.mismatch(("inp", "inn")) == pytest.approx(-0.2e-15)


def test_couplings_command_prints_the_mirror_pairs(capsys):
    assert comparator_couplings.main([str(CASE)]) == 0
    table = capsys.readouterr().out
    assert "| XP | 2.500 | 4.050 |" in table
    assert "| TAIL | | 8.900 |" in table
    assert "XP less XN to TAIL: +0.500 fF" in table
    assert "INP less INN to TAIL: -0.200 fF" in table


@pytest.mark.parametrize("old, new, message", [
    (".subckt comparator", ".subckt latch", "no subcircuit comparator"),
    ("INP INN CLK", "IN_P INN CLK", "no port INP"),
    ("Cw2 INP tail 0.6f", "Cw2 INP tail 0,6f", "0,6f"),
])
def test_netlist_that_is_not_the_comparator_fails(old, new, message):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(NetlistError, match=message):
        comparator_couplings.read_couplings(text.replace(old, new))


def test_netlist_without_wiring_fails(capsys, tmp_path):
    lines = CASE.read_text().splitlines()
    bare = tmp_path / "comparator.spice"
    bare.write_text("\n".join(line for line in lines if not line.startswith(("Cw", "+"))))
    assert comparator_couplings.main([str(bare)]) == 2
    assert "no wiring capacitance on XP" in capsys.readouterr().err
