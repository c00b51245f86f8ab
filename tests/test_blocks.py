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


# TIA transfer and integrated noise
class RecordingSession:
    """Answers print lines from a table, and keeps every command."""
    name = "recording"

    def __init__(self, answers):
        self.answers = answers
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return [f"{name} = {value:.12e}" for name, value in self.answers.items() if f"print {name}" in text]

    def read(self, *names):
        lines = self.command("\n".join(f"print {name}" for name in names))
        return [float(line.split("=")[1]) for line in lines]


def test_tia_transfer_runs_from_zero_to_past_the_highest_current():
    session = RecordingSession({"v(out)": 0.5, "v(vrefn)": 0.4})
    currents, outputs = blocks.TiaBench(session).transfer(9.68e-6)
    assert len(currents) == blocks.TIA_SWEEP_POINTS
    assert currents[0] == 0
    assert currents[-1] == pytest.approx(9.68e-6 * blocks.TIA_SWEEP_MARGIN, rel=1e-12)
    assert currents[-1] > 9.68e-6
    assert all(later > earlier for earlier, later in zip(currents, currents[1:]))
    assert outputs == [0.5] * len(currents)


def test_integrated_noise_drops_the_saves_and_reads_the_total():
    session = RecordingSession({"onoise_total": 124.35e-6})
    sigma = blocks.integrated_noise(session, "v(out)", "ipd", (1, 100e6))
    assert sigma == pytest.approx(124.35e-6, rel=1e-9)
    assert session.commands[0].splitlines()[:2] == ["delete all", "noise v(out) ipd dec 10 1 1e+08 1"]


def test_integrated_noise_without_a_total_fails():
    with pytest.raises(SimulationError):
        blocks.integrated_noise(RecordingSession({}), "v(out)", "ipd", (1, 100e6))


def test_sampling_noise_is_across_the_array_and_saves_the_trial_nodes_again():
    session = RecordingSession({"onoise_total": 35.7e-6})
    sigma = blocks.ComparatorBench(session).sampling_noise()
    assert sigma == pytest.approx(35.7e-6, rel=1e-9)
    assert "noise v(top,plates) vsampled" in session.commands[1]
    assert session.commands[-1].startswith(f"save {blocks.TRIP_SAVED}")


def test_noise_inputs_carry_an_ac_value():
    tia = blocks.tia_deck(ROOT, Path("header.spice"), Path("cells.spice"))
    trip = blocks.comparator_deck(Path("header.spice"), Path("cells.spice"))
    assert "Ipd ipd 0 dc 0 ac 1" in tia.splitlines()
    assert "Vsampled plates_a 0 {vmid} ac 1" in trip.splitlines()
    assert " klu" not in tia


# Trip point through the SAR's own switches
def test_sar_firing_sets_code_511_and_the_half_step_as_sampling_ends():
    firing = blocks.SarFiring()
    edges = firing.edges()
    for bit in range(9):
        assert edges[f"d{bit}"] == [(0, 0), (firing.sample, 1)]
    assert edges["d9"] == [(0, 0)]
    assert edges["d_half"] == [(0, 0), (firing.sample, 1)]
    assert edges["sample_top"][-1] == (firing.sample_top, 0) and firing.sample_top < firing.sample
    assert edges["cmp_clk"] == [(0, 0), (firing.sample + blocks.TCK / 2, 1), (firing.sample + blocks.TCK, 0)]
    assert firing.level == 511.5


def test_sar_trip_deck_is_the_dac_deck_with_other_controls():
    dac = blocks.sar_deck(ROOT, Path("/h.spice"), Path("/n.spice")).splitlines()
    trip = blocks.sar_deck(ROOT, Path("/h.spice"), Path("/n.spice"), blocks.SarFiring()).splitlines()
    assert blocks.DECISION_OPTIONS in trip and blocks.DECISION_OPTIONS not in dac
    trip.remove(blocks.DECISION_OPTIONS)
    assert len(dac) == len(trip)
    differ = [index for index, (first, second) in enumerate(zip(dac, trip)) if first != second]
    assert differ[0] == 0
    assert all(dac[index].startswith("V") and dac[index].split()[:3] == trip[index].split()[:3]
               for index in differ[1:])


def test_sar_trip_trial_reads_level_decision_and_pedestal():
    firing = blocks.SarFiring()
    centre = 0.4 + 511.5 * LSB

    def top(expression, time):
        if expression == "v(vmid)":
            return 0.85
        if expression == "v(vdd)":
            return 1.8
        if expression == "v(cmp)":
            return 1.8 if vin[0] > centre + 2e-3 else 0.0
        assert expression == "v(xsar.top)"
        return 0.85 - 0.2e-3 if time < firing.sample else 0.85 - 0.2e-3 - 0.98 * (vin[0] - centre)

    vin = [0.0]
    session = FakeSession(top)
    original = session.command

    def command(text):
        if text.startswith("alter vin_s dc = "):
            vin[0] = float(text.split()[4])
        return original(text)

    session.command = command
    trial = blocks.SarTripBench(session, 1.3, 0.4).trial(3e-3)
    assert vin[0] == pytest.approx(centre + 3e-3, abs=1e-9)
    assert trial.decision is True
    assert trial.level == pytest.approx(-0.2e-3 - 0.98 * 3e-3, rel=1e-6)
    assert trial.pedestal == pytest.approx(-0.2e-3, rel=1e-9)
    assert blocks.SarTripBench(session, 1.3, 0.4).trial(1e-3).decision is False


def test_decision_decks_and_the_channel_share_one_integration():
    channel = (ROOT / "benches" / "channel_body.spice").read_text().splitlines()
    assert blocks.DECISION_OPTIONS in channel
    ceiling = [line.split()[-1] for line in channel if line.startswith(".tran")]
    assert ceiling == ["1n"] and blocks.DECISION_MAX_STEP == 1e-9
    assert blocks.FIRING_MAX_STEP == blocks.DECISION_MAX_STEP

    trip = blocks.comparator_deck(Path("header.spice"), Path("cells.spice")).splitlines()
    firing = blocks.sar_deck(ROOT, Path("/h.spice"), Path("/n.spice"), blocks.SarFiring()).splitlines()
    tia = blocks.tia_deck(ROOT, Path("header.spice"), Path("cells.spice")).splitlines()
    assert blocks.DECISION_OPTIONS in trip and blocks.DECISION_OPTIONS in firing
    assert blocks.DECISION_OPTIONS not in tia
