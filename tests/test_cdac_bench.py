"""CDAC bench: its deck, its figures from known steps, and the couplings of an extracted array."""

import pytest

from conftest import ROOT
from tacet import blocks, cdac_bench
from tacet.cdac_bench import NetlistError

CASES = ROOT / "tests" / "cases"
VREFP, VREFN, VMID = 1.3, 0.4, 0.85
LSB = (VREFP - VREFN) / 1024


def ideal_steps(gain=0.98):
    found = {f"b{bit}": gain * 2 ** bit * LSB for bit in range(10)}
    found["bt"] = gain * LSB * (VMID - VREFN) / (VREFP - VREFN)
    return found


# Deck

def test_bit_lines_follow_the_dac_sequence():
    sequence = blocks.DacSequence()
    levels = cdac_bench.bit_levels(sequence)
    assert levels["b9"] == [(0.0, 0.5), (sequence.sample, 0), (sequence.plate(9), 1)]
    assert levels["b8"] == [(0.0, 0.5), (sequence.sample, 1), (sequence.plate(8), 0)]
    assert levels["b0"] == [(0.0, 0.5), (sequence.sample, 1), (sequence.plate(0), 0)]
    assert levels["bt"] == [(0.0, 0.5), (sequence.sample, 0), (sequence.plate(None), "mid")]


def test_deck_holds_the_array_its_loads_and_its_drives():
    text = cdac_bench.deck("header.spice", "cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("TACET CDAC bench")
    assert "XDAC top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt 0 cdac" in lines
    assert " klu" not in text
    assert sum(line.startswith("Vb") for line in lines) == 11
    assert f"Rb9 b9_s b9 {cdac_bench.BIT_DRIVE_OHMS}" in lines
    minn = next(line for line in lines if line.startswith("XMINN"))
    assert minn.startswith("XMINN vdd top vdd 0 sky130_fd_pr__nfet_01v8 L=0.4 W=11 nf=4 ")
    assert "ad=1.595 pd=12.16 as=2.3925 ps=18.24" in minn
    assert any(line.startswith("XMN top top_n vmid 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ") for line in lines)
    assert any(line.startswith("XMP top top_p vmid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ") for line in lines)


# Figures

def test_ideal_steps_give_no_dnl_and_their_gain():
    found = cdac_bench.figures(ideal_steps(0.98), VREFP, VREFN, VMID)
    assert found["carry_dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["dac_gain"] == pytest.approx(0.98, rel=1e-12)
    assert found["w9_lsb"] == pytest.approx(0.98 * 512)
    assert found["half_step_lsb"] == pytest.approx(0.49)
    assert found["step_sum_mv"] == pytest.approx(0.98 * 1023 * LSB * 1e3)


def test_a_heavy_msb_shows_at_its_carry():
    steps = ideal_steps(1.0)
    steps["b9"] += 0.3 * LSB
    found = cdac_bench.figures(steps, VREFP, VREFN, VMID)
    mean = (1023 + 0.3) / 1023
    assert found["dnl_512_lsb"] == pytest.approx((512.3 - 511) / mean - 1, rel=1e-9)
    assert found["carry_dnl_lsb"] == pytest.approx(abs(found["dnl_512_lsb"]))


@pytest.mark.parametrize("change", [{"b3": -1e-4}, {"bt": float("nan")}, {"b0": None}])
def test_a_missing_or_wrong_step_fails(change):
    steps = ideal_steps()
    for name, value in change.items():
        if value is None:
            del steps[name]
        else:
            steps[name] = value
    with pytest.raises(ValueError):
        cdac_bench.figures(steps, VREFP, VREFN, VMID)


class RecordedSession:
    """Answers the bench's measures from levels of TOP before and after each edge."""
    name = "recorded"

    def __init__(self, before, after):
        self.before, self.after = before, after

    def command(self, text):
        if text.startswith("tran"):
            return []
        lines = []
        for line in text.splitlines():
            name = line.split()[2]
            net, _, when = name.rpartition("_")
            lines.append(f"{name} = {(self.before if when == 'before' else self.after)[net]:.9e}")
        return lines


def test_steps_turn_falling_edges_round():
    before = {net: 0.85 for net in cdac_bench.NETS}
    after = {net: 0.85 - 0.01 for net in cdac_bench.NETS}
    after["b9"] = after["bt"] = 0.86
    found = cdac_bench.steps(RecordedSession(before, after))
    assert all(value == pytest.approx(0.01) for value in found.values())


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert cdac_bench.main([]) == 1
    assert "runs under signoff" in capsys.readouterr().err


# Couplings of an extracted array

def test_couplings_known_answer():
    couplings = cdac_bench.read_couplings((CASES / "cdac_couplings.spice").read_text())
    assert couplings.units == {net: 1 for net in cdac_bench.NETS}
    assert couplings.total == pytest.approx(511.9e-15)
    assert couplings.to_top["b8"] == pytest.approx(128e-15)
    assert couplings.excess("b9") == pytest.approx(0.25e-15)
    assert couplings.excess("b0") == pytest.approx(0.2e-15 - 511.9e-15 / 1024)
    assert couplings.to_vss == pytest.approx(4e-15)
    assert couplings.to_other == pytest.approx(3e-15)
    moving = 1024 * 2.65 + 511.9
    assert couplings.gain(2.65e-15) == pytest.approx(moving / (moving + 4 + 3))


def test_couplings_command_marks_the_bit_over_its_share(capsys):
    assert cdac_bench.main(["--couplings", str(CASES / "cdac_couplings.spice")]) == 1
    table = capsys.readouterr().out
    assert "| B9 | 1 | 256.200 |" in table and "+0.250 | yes |" in table
    assert "| B0 | 1 | 0.200 |" in table and "-0.300 | no |" in table
    assert "| ff_hot | 1.98 |" in table


def test_garbled_netlist_fails(capsys):
    with pytest.raises(NetlistError, match="8,0f"):
        cdac_bench.read_couplings((CASES / "cdac_couplings_garbled.spice").read_text())
    assert cdac_bench.main(["--couplings", str(CASES / "cdac_couplings_garbled.spice")]) == 2
    assert "cannot read the couplings" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    (".subckt cdac TOP B9", ".subckt cdac TOP B10", "no port B9"),
    ("X3 TOP B6", "X3 B6 TOP", "TOP as its first terminal"),
    ("X9 TOP B0 ", "X9 TOP B7 ", "no MIM unit on B0"),
    (".subckt cdac", ".subckt dac", "no subcircuit cdac"),
])
def test_netlist_that_is_not_the_array_fails(old, new, message):
    text = (CASES / "cdac_couplings.spice").read_text()
    assert old in text
    with pytest.raises(NetlistError, match=message):
        cdac_bench.read_couplings(text.replace(old, new))


def test_netlist_without_wiring_fails():
    lines = (CASES / "cdac_couplings.spice").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith(("Cw", "+")))
    with pytest.raises(NetlistError, match="no capacitance between TOP"):
        cdac_bench.read_couplings(text)


@pytest.mark.parametrize("text, value", [("5.71117e-15", 5.71117e-15), ("0.09513f", 0.09513e-15),
                                         ("1.2fF", 1.2e-15), ("2meg", 2e6), ("1m", 1e-3), ("0", 0.0)])
def test_spice_numbers(text, value):
    assert cdac_bench.spice_number(text) == pytest.approx(value)
