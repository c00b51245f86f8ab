"""Static figures of the converter and the trip point search, on made-up blocks."""

from dataclasses import dataclass

import pytest

from tacet import converter
from tacet.converter import SearchError, find_trip

LSB = converter.lsb(1.3, 0.4)
IDEAL = [2.0 ** bit for bit in range(converter.BITS)]


# Carry DNL
def test_ideal_weights_have_no_dnl_whatever_the_gain():
    for gain in (1.0, 0.98, 0.5):
        dnl = converter.carry_dnl([gain * weight for weight in IDEAL])
        assert sorted(dnl) == [2, 4, 8, 16, 32, 64, 128, 256, 512]
        assert all(value == pytest.approx(0, abs=1e-12) for value in dnl.values())


def test_msb_one_unit_heavy():
    # steps: 512 - 511 = 2 at the MSB carry, 1 elsewhere, over a mean of 1024/1023
    dnl = converter.carry_dnl(IDEAL[:9] + [513.0])
    assert dnl[512] == pytest.approx(2 * 1023 / 1024 - 1)
    assert dnl[256] == pytest.approx(1023 / 1024 - 1)


def test_msb_one_unit_light_loses_a_code():
    dnl = converter.carry_dnl(IDEAL[:9] + [511.0])
    assert dnl[512] == pytest.approx(-1)


def test_lower_carry_sees_only_its_own_bits():
    weights = list(IDEAL)
    weights[4] += 0.25
    dnl = converter.carry_dnl(weights)
    mean = sum(weights) / 1023
    assert dnl[16] == pytest.approx(1.25 / mean - 1)
    assert dnl[32] == pytest.approx(0.75 / mean - 1)
    assert dnl[8] == pytest.approx(1 / mean - 1)


def test_weights_must_be_ten():
    with pytest.raises(ValueError):
        converter.carry_dnl(IDEAL[:9])


def test_largest_in_both_orders():
    assert converter.largest({512: 0.3, 256: -0.5}) == (256, -0.5)
    assert converter.largest({256: -0.5, 512: 0.3}) == (256, -0.5)
    assert converter.largest({512: -0.2, 256: 0.4}) == (256, 0.4)
    assert converter.largest({256: 0.4, 512: -0.2}) == (256, 0.4)


# Gain
def test_gain_from_weights_and_half_step():
    weights = [0.98 * weight for weight in IDEAL]
    assert converter.array_gain(weights, 0.49, 1.3, 0.4, 0.85) == pytest.approx(0.98)
    # BT's upper level a third of the way up the span: its step is a third of its unit
    assert converter.array_gain(weights, 0.98 / 3, 1.3, 0.4, 0.7) == pytest.approx(0.98)


# Offset
def convert(vin, trip, pedestal, gain, tia_offset):
    """Noise-free SAR in the circuit's own terms: CMP = 1 while TOP - VMID < trip."""
    code = 0
    for bit in reversed(range(converter.BITS)):
        trial = code | 1 << bit
        top = pedestal + gain * (trial * LSB - (vin + tia_offset))
        if top < trip:
            code = trial
    return code


@pytest.mark.parametrize("trip, pedestal, tia_offset", [
    (2e-3, 0.0, 0.0), (-2e-3, 0.0, 0.0), (0.0, 0.5e-3, 0.0), (0.0, 0.0, 1.5e-3), (3e-3, -0.2e-3, -1e-3)])
def test_offset_moves_every_code_by_its_sign(trip, pedestal, tia_offset):
    gain = 0.9
    offset = converter.converter_offset(trip, pedestal, gain, tia_offset, LSB)
    for vin in (100.3 * LSB, 511.6 * LSB, 800.2 * LSB):
        assert convert(vin, trip, pedestal, gain, tia_offset) == int(vin / LSB + offset)


def test_offset_known_values():
    assert converter.converter_offset(LSB, 0.0, 1.0, 0.0, LSB) == pytest.approx(1)
    assert converter.converter_offset(LSB, 0.0, 0.5, 0.0, LSB) == pytest.approx(2)
    assert converter.converter_offset(0.0, LSB, 1.0, 0.0, LSB) == pytest.approx(-1)
    assert converter.converter_offset(0.0, 0.0, 0.5, LSB, LSB) == pytest.approx(1)
    with pytest.raises(ValueError):
        converter.converter_offset(LSB, 0.0, 0.0, 0.0, LSB)


def test_dead_zone():
    assert converter.dead_zone(-3.0, LSB, 100e3) == pytest.approx(3 * 0.9 / 1024 / 100e3)
    assert converter.dead_zone(-3.0, LSB, 50e3) == pytest.approx(2 * converter.dead_zone(-3.0, LSB, 100e3))
    assert converter.dead_zone(3.0, LSB, 100e3) == 0
    with pytest.raises(ValueError):
        converter.dead_zone(-3.0, LSB, -100e3)


# Trip point search
@dataclass(frozen=True)
class Result:
    level: float
    decision: bool


def comparator(trip, gain=0.98, pedestal=-0.2e-3):
    return lambda step: Result(pedestal + gain * step, pedestal + gain * step < trip)


@pytest.mark.parametrize("trip", [4.2e-3, -12.5e-3, 0.0, 29e-3])
def test_search_finds_the_trip_point(trip):
    found = find_trip(comparator(trip), -33e-3, 33e-3, 12, 30e-3)
    assert found.resolution < 20e-6
    assert found.trip == pytest.approx(trip, abs=found.resolution)
    assert found.one.decision and not found.zero.decision
    assert found.one.level < trip < found.zero.level


def test_search_with_the_ends_swapped():
    found = find_trip(comparator(4.2e-3), 33e-3, -33e-3, 12, 30e-3)
    assert found.trip == pytest.approx(4.2e-3, abs=found.resolution)


def test_search_refuses_a_reversed_sense():
    reversed_sense = lambda step: Result(step, step > 4e-3)
    with pytest.raises(SearchError, match="not 1 below"):
        find_trip(reversed_sense, -33e-3, 33e-3, 12, 30e-3)


def test_search_refuses_a_trip_point_out_of_range():
    with pytest.raises(SearchError, match="at both ends"):
        find_trip(comparator(40e-3), -33e-3, 33e-3, 12, 30e-3)
    with pytest.raises(SearchError, match="at both ends"):
        find_trip(comparator(-40e-3), -33e-3, 33e-3, 12, 30e-3)


def test_search_refuses_a_short_span():
    with pytest.raises(SearchError, match="not beyond"):
        find_trip(comparator(4e-3, gain=0.5), -33e-3, 33e-3, 12, 30e-3)


def test_search_refuses_a_level_outside_the_bracket():
    levels = iter([-32e-3, 32e-3, 40e-3])
    erratic = lambda step: Result(next(levels), step < 0)
    with pytest.raises(SearchError, match="outside the bracket"):
        find_trip(erratic, -33e-3, 33e-3, 12, 30e-3)


def test_sar_offset_is_the_converter_offset_without_the_tia():
    step = 0.9 / 1024
    assert converter.sar_offset(3e-3, -0.2e-3, 0.98, step) == pytest.approx(3.2e-3 / 0.98 / step, rel=1e-12)
    assert converter.converter_offset(3e-3, -0.2e-3, 0.98, 1e-3, step) == pytest.approx(
        1e-3 / step + converter.sar_offset(3e-3, -0.2e-3, 0.98, step), rel=1e-12)
    with pytest.raises(ValueError):
        converter.sar_offset(3e-3, 0.0, 0.0, step)
