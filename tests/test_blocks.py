"""Model bench decks and their readings, on a made-up top plate in place of ngspice."""

import re
from pathlib import Path

import pytest

from conftest import ROOT
from tacet import blocks, converter
from tacet.ngspice import SimulationError

LSB = converter.lsb(1.3, 0.4)
MEAS = re.compile(r"meas tran (\w+) find (\S+) at=(\S+)")


class FakeSession:
    """Answers meas lines from a function of the expression and the time."""
    name = "fake"

    def __init__(self, waveform):
        self.waveform = waveform
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return [f"{name} = {self.waveform(expression, float(time)):.12e}"
                for name, expression, time in MEAS.findall(text)]


# DAC
def state(edges, time):
    """A control's level at a time, taking each edge at its middle."""
    level = edges[0][1]
    for start, new in edges[1:]:
        if time >= start + blocks.EDGE / 2:
            level = new
    return level


def test_dac_steps_come_out_with_their_sign():
    sequence = blocks.DacSequence()
    edges = sequence.edges()
    steps = {bit: 0.98 * 2 ** bit * LSB * (1 + 0.003 * (bit - 5)) for bit in range(blocks.BITS)}
    half = 0.49 * LSB

    def top(expression, time):
        assert expression == "v(xsar.top)" and time > sequence.sample
        level = -0.98 * 512 * LSB - 0.2e-3
        level += sum(step * state(edges[f"d{bit}"], time) for bit, step in steps.items())
        return 0.85 + level + half * state(edges["d_half"], time)

    found = blocks.DacBench(FakeSession(top)).steps()
    for bit, step in steps.items():
        assert found[f"b{bit}"] == pytest.approx(step, rel=1e-9)
    assert found["bt"] == pytest.approx(half, rel=1e-9)


def test_dac_sequence_moves_one_plate_a_cycle():
    sequence = blocks.DacSequence()
    times = [sequence.plate(bit) for bit in sequence.order]
    assert times == sorted(times)
    assert all(later - earlier == pytest.approx(blocks.TCK) for earlier, later in zip(times, times[1:]))
    assert times[0] - sequence.sample == pytest.approx(blocks.TCK)
    edges = sequence.edges()
    assert edges["cmp_clk"] == [(0, 0)]
    assert edges["d9"] == [(0, 0), (sequence.plate(9), 1)]
    assert edges["d3"] == [(0, 0), (sequence.sample, 1), (sequence.plate(3), 0)]


def test_pwl_levels_and_edges():
    assert blocks.pwl([(0, 1), (10e-9, 0)]) == "pwl(0 {vdd*1} 1e-08 {vdd*1} 1.01e-08 {vdd*0})"


# Comparator
def comparator_waveform(session_commands, trip, gain=0.98, pedestal=-0.2e-3, firings=blocks.Firings()):
    """TOP, VMID and CMP of a made-up comparator under the last alter commands."""
    def amplitude(name):
        text = [command for command in session_commands if f"@{name}[pulse]" in command][-1]
        return float(re.search(rf"@{name}\[pulse\] = \[ 0 (\S+)", text).group(1))

    def waveform(expression, time):
        first = amplitude("vstep")
        tested = first + amplitude("vtest")
        if expression == "v(vdd)":
            return 1.8
        if expression == "v(vmid)":
            return 0.85
        step = 0.0 if time < firings.step else first if time < firings.test + blocks.EDGE else tested
        level = pedestal + gain * step
        if expression == "v(top)":
            return 0.85 + level
        assert expression == "v(cmp)"
        return 1.8 if level < trip else 0.0
    return waveform


def test_trial_reads_level_decision_and_pedestal():
    commands = []
    session = FakeSession(None)
    session.commands = commands
    session.waveform = comparator_waveform(commands, trip=3e-3)
    bench = blocks.ComparatorBench(session)
    below, above = bench.trial(1e-3), bench.trial(5e-3)
    assert below.level == pytest.approx(-0.2e-3 + 0.98e-3) and below.decision
    assert above.level == pytest.approx(-0.2e-3 + 4.9e-3) and not above.decision
    assert below.pedestal == pytest.approx(-0.2e-3) and below.run == ()


def test_trial_with_a_run_reads_each_firing():
    firings = blocks.Firings(3)
    commands = []
    session = FakeSession(None)
    session.commands = commands
    session.waveform = comparator_waveform(commands, trip=3e-3, firings=firings)
    trial = blocks.ComparatorBench(session, firings).trial(4e-3, run_step=-10e-3)
    assert trial.run == (True, True, True) and not trial.decision
    assert trial.level == pytest.approx(-0.2e-3 + 0.98 * 4e-3)


def test_half_way_output_is_no_decision():
    with pytest.raises(SimulationError):
        blocks.decide(0.9, 1.8)
    assert blocks.decide(1.7, 1.8) and not blocks.decide(0.1, 1.8)


# Decks
def test_noise_deck_is_the_bench_itself():
    text = blocks.noise_deck(ROOT, Path("/h.spice"), Path("/n.spice"))
    original = (ROOT / blocks.NOISE_DECK).read_text().splitlines()
    lines = text.splitlines()
    assert lines[0] == original[0]
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert lines[3:] == original[1:]


def test_comparator_takes_the_same_draw_in_both_decks():
    noise = blocks.noise_deck(ROOT, Path("/h.spice"), Path("/n.spice"))
    trip = blocks.comparator_deck(Path("/h.spice"), Path("/n.spice"))
    assert blocks.leading_cells(noise, 2) == ["sky130_fd_sc_hd__clkbuf_2", "comparator"]
    blocks.check_draw_order(noise, trip)


def test_draw_order_check_refuses_either_order_change():
    noise = blocks.noise_deck(ROOT, Path("/h.spice"), Path("/n.spice"))
    trip = blocks.comparator_deck(Path("/h.spice"), Path("/n.spice"))
    swapped = "title\nXCMP a b c d e f g comparator\nXBUF a b c d e f sky130_fd_sc_hd__clkbuf_2\n"
    with pytest.raises(SimulationError):
        blocks.check_draw_order(swapped, trip)
    with pytest.raises(SimulationError):
        blocks.check_draw_order(noise, swapped)


def test_instances_in_control_blocks_are_not_cells():
    text = "t\n.control\nx = 1\n.endc\nXA a b inv\nXB a b comparator\n"
    assert blocks.leading_cells(text, 2) == ["inv", "comparator"]
