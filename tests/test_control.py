"""Cycle reference of the conversion sequence against the timing as specified."""

import pytest

from tacet import control, table

TABLE = table.EstimateTable(0.4, 0.625, "test", table.estimate_table(0.4, 0.625))


def states_by_half(decisions):
    return {(state.cycle, state.low): state for state in control.sequence(decisions)}


def test_sampling_window():
    states = states_by_half(control.decisions_for(341, 12))
    assert all(states[(cycle, low)].sample for cycle in range(36) for low in (False, True))
    assert not any(states[(cycle, low)].sample for cycle in range(36, 64) for low in (False, True))

    # the top plate opens at the falling edge of cycle 35, half a cycle before SAMPLE
    assert states[(35, False)].sample_top == 1
    assert states[(35, True)].sample_top == 0
    assert sum(state.sample_top for state in states.values()) == 71


def test_comparator_fires_in_low_halves_of_cycles_36_to_63():
    states = states_by_half(control.decisions_for(0, 0))
    fired = [cycle for (cycle, low), state in sorted(states.items()) if state.cmp_clk]
    assert fired == list(range(36, 64))
    assert all(low for (cycle, low), state in states.items() if state.cmp_clk)


def test_dac_follows_decisions_msb_first():
    # 341 = 01 0101 0101: the MSB trial is cleared, the next kept
    states = states_by_half(control.decisions_for(341, 12))
    assert states[(35, True)].d == 0
    assert states[(36, False)].d == 0b10_0000_0000
    assert states[(37, False)].d == 0b01_0000_0000
    assert states[(38, False)].d == 0b01_1000_0000
    assert states[(45, False)].d == 0b01_0101_0101
    assert (states[(45, False)].d_half, states[(46, False)].d_half) == (0, 1)
    assert states[(46, False)].d == 341 and states[(63, True)].d == 341


def test_b0_cleared_at_cycle_46():
    states = states_by_half(control.decisions_for(340, 0))
    assert states[(45, False)].d == 341
    assert states[(46, False)].d == 340


@pytest.mark.parametrize("code, ones, y", [
    (0, 0, 0),
    (0, 1, 0),
    (0, 9, 8),
    (1023, 18, 16 * 1023 + 8 + 10),
    (512, 9, 8200),
    (341, 12, 16 * 341 + 8 + 3),
    (682, 3, 16 * 682 + 8 - 6),
    (1, 17, 16 + 8 + 10),
    (1, 0, 16 + 8 - 10),
])
def test_result(code, ones, y):
    outcome = control.result(control.decisions_for(code, ones), TABLE)
    assert (outcome.y, outcome.code, outcome.count) == (y, code, ones)


def test_repeat_ones_are_spread():
    repeats = control.decisions_for(0, 6)[control.BITS:]
    assert sum(repeats) == 6
    assert repeats != sorted(repeats) and repeats != sorted(repeats, reverse=True)


def test_polarity_with_input_above_msb_trial():
    # VIN = 1.00 V against the 0.85 V MSB trial keeps the MSB, and 682.67 LSB gives 682 + 1/2 + c
    decisions = control.ideal_decisions(1.00, 0.4, 1.3)
    outcome = control.result(decisions, TABLE)
    assert decisions[0] == 1
    assert (outcome.code, outcome.count) == (682, 18)
    assert outcome.y == 16 * 682 + 8 + 10


def test_noise_free_result_within_c():
    lsb = 0.9 / 1024
    for position in (0.2, 0.49, 0.51, 100.3, 511.6, 1022.2):
        outcome = control.result(control.ideal_decisions(0.4 + position * lsb, 0.4, 1.3), TABLE)
        assert abs(outcome.y / 16 - position) <= TABLE.clip_lsb


def test_pack_and_pins_agree():
    outputs = {"sample": 1, "sample_top": 0, "cmp_clk": 1, "d": 0x2AA, "d_half": 1,
               "y": 0x5555, "code": 0x155, "count": 18, "valid": 1}
    word = control.pack_outputs(outputs)
    assert control.unpack_outputs(word) == outputs
    pins = control.output_pins()
    assert len(pins) == control.OUTPUT_BITS == 45
    assert pins[:4] == ["SAMPLE", "SAMPLE_TOP", "CMP_CLK", "D9"]
    assert pins[-6:] == ["COUNT4", "COUNT3", "COUNT2", "COUNT1", "COUNT0", "VALID"]
    assert (word >> (len(pins) - 1 - pins.index("D0"))) & 1 == 0
    assert (word >> (len(pins) - 1 - pins.index("D1"))) & 1 == 1


@pytest.mark.parametrize("bad", [[0] * 27, [0] * 29, [2] + [0] * 27])
def test_bad_decisions_fail(bad):
    with pytest.raises(ValueError):
        control.sequence(bad)


@pytest.mark.parametrize("code, ones", [(-1, 0), (1024, 0), (0, 19), (0, -1)])
def test_bad_case_fails(code, ones):
    with pytest.raises(ValueError):
        control.decisions_for(code, ones)


# Programmable length

@pytest.mark.parametrize("cycles", [65, 96, 1023])
def test_sampling_takes_all_but_28_cycles(cycles):
    states = {(state.cycle, state.low): state for state in control.sequence(control.decisions_for(341, 12), cycles)}
    last_sample = cycles - 29
    assert len(states) == 2 * cycles
    assert all(states[(cycle, low)].sample for cycle in range(last_sample + 1) for low in (False, True))
    assert not any(states[(cycle, low)].sample for cycle in range(last_sample + 1, cycles) for low in (False, True))
    assert (states[(last_sample, False)].sample_top, states[(last_sample, True)].sample_top) == (1, 0)
    fired = [cycle for (cycle, low), state in sorted(states.items()) if state.cmp_clk]
    assert fired == control.firing_cycles(cycles) == list(range(cycles - 28, cycles))


def test_trials_follow_the_length():
    decisions = control.decisions_for(341, 12)
    states = {(state.cycle, state.low): state for state in control.sequence(decisions, 96)}
    assert states[(67, True)].d == 0
    assert states[(68, False)].d == 0b10_0000_0000
    assert states[(69, False)].d == 0b01_0000_0000
    assert (states[(77, False)].d_half, states[(78, False)].d_half) == (0, 1)
    assert states[(78, False)].d == 341 and states[(95, True)].d == 341
    assert control.dac_state(1000, decisions, 1023) == control.dac_state(64 - 23, decisions)


@pytest.mark.parametrize("period, cycles", [(0, 64), (1, 64), (63, 64), (64, 64), (65, 65), (1023, 1023)])
def test_period_below_64_runs_at_64(period, cycles):
    assert control.cycles_for(period) == cycles


@pytest.mark.parametrize("period", [-1, 1024, 64.0, True])
def test_bad_period_fails(period):
    with pytest.raises(ValueError):
        control.cycles_for(period)


@pytest.mark.parametrize("cycles", [63, 1024])
def test_length_outside_range_fails(cycles):
    with pytest.raises(ValueError):
        control.sequence(control.decisions_for(0, 0), cycles)


@pytest.mark.parametrize("change, cycles", [(None, 96), ((0, 65), 65), ((1, 65), 65), ((2, 65), 96), ((191, 65), 96),
                                            ((1, 0), 64)])
def test_period_is_read_in_cycle_0(change, cycles):
    assert control.Conversion(control.decisions_for(0, 0), 96, change).cycles == cycles


def test_bad_conversion_fails():
    with pytest.raises(ValueError):
        control.Conversion([0] * 27)
    with pytest.raises(ValueError):
        control.Conversion(control.decisions_for(0, 0), 1024)
    with pytest.raises(ValueError):
        control.Conversion(control.decisions_for(0, 0), 64, (2 * 64, 96))


def trace_conversions(steps):
    """Half cycles from each release of SAMPLE (the first sampling half cycle) to the next."""
    starts = [index for index in range(1, len(steps))
              if steps[index].outputs["sample"] and not steps[index - 1].outputs["sample"]]
    return [later - earlier for earlier, later in zip(starts, starts[1:])]


def test_change_mid_conversion_waits_for_the_next():
    first, second = control.decisions_for(341, 12), control.decisions_for(682, 3)
    steps = control.trace([control.Conversion(first, 64, (40, 96)), control.Conversion(second, 96),
                           control.Conversion(first, 96)], TABLE)
    assert trace_conversions(steps) == [2 * 96, 2 * 96]
    assert len(steps) == 2 * (4 + 1) + 2 * (64 + 96 + 96) + 2

    # PERIOD moves 1 ns into the half cycle that the change names
    periods = [step.period for step in steps]
    assert periods[:10 + 40] == [64] * 50 and periods[10 + 40:] == [96] * (len(steps) - 50)

    pulses = [step.outputs for step in steps if step.outputs["valid"]]
    assert [pulse["code"] for pulse in pulses[::2]] == [341, 682, 341]


def test_change_in_cycle_0_sets_that_conversion():
    decisions = control.decisions_for(1, 17)
    steps = control.trace([control.Conversion(decisions, 64), control.Conversion(decisions, 64, (1, 1023)),
                           control.Conversion(decisions, 1023, (1, 63))], TABLE)
    assert trace_conversions(steps) == [2 * 1023, 2 * 64]
    reset = 2 * (4 + 1)
    assert steps[reset + 128].period == 64 and steps[reset + 129].period == 1023


def test_vectors_carry_period(tmp_path):
    steps = control.trace([control.Conversion(control.decisions_for(0, 0), 0, (5, 1023))], TABLE)
    path = tmp_path / "trace.vec"
    control.write_vectors(steps, path)
    lines = path.read_text().splitlines()
    assert len(lines) == len(steps)
    assert lines[0].split()[:3] == ["0", "x", "000"]
    assert lines[-1].split()[2] == "3ff"
    assert all(len(line.split()[3]) == 12 for line in lines)
