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
