"""Static figures of the converter from its block measurements, and the trip point search."""

from dataclasses import dataclass

BITS = 10
LEVELS = 2 ** BITS


class SearchError(RuntimeError):
    """A trip point search that cannot give a trip point."""


def lsb(vrefp, vrefn):
    return (vrefp - vrefn) / LEVELS


# DAC

def carry_dnl(weights):
    """DNL at each major carry, code 2^j - 1 to 2^j for j = 1..9, in LSB of the mean step.

    weights[bit] is bit 0..9's step on TOP in any unit. The mean step is the full-scale
    range over 1023 steps, so the array's gain G drops out.
    """
    if len(weights) != BITS:
        raise ValueError(f"{BITS} weights expected, got {len(weights)}")
    mean = sum(weights) / (LEVELS - 1)
    return {2 ** bit: (weights[bit] - sum(weights[:bit])) / mean - 1 for bit in range(1, BITS)}


def largest(figures):
    """Key and value of the figure of largest magnitude; the first such on a tie."""
    key = max(figures, key=lambda name: abs(figures[name]))
    return key, figures[key]


def array_gain(weights, half_step, vrefp, vrefn, vmid):
    """G, TOP's move for a move of the sampled input, from the plates' steps in LSB.

    Every plate samples the input, BT included, and BT's whole step is its half step
    scaled from VMID - VREFN to the span.
    """
    whole_bt = half_step * (vrefp - vrefn) / (vmid - vrefn)
    return (sum(weights) + whole_bt) / LEVELS


# Offset

def converter_offset(trip, pedestal, gain, tia_offset, step):
    """Offset at the converter's input in LSB, positive when it raises every code.

    In conversion TOP - VMID = pedestal + DAC - G (VIN - VREFN), and CMP = 1 keeps a bit
    while TOP - VMID is below the trip point. So a bit is kept once
    G (VIN - VREFN) > DAC + pedestal - trip, and the input looks (trip - pedestal) / G
    higher than it is. The TIA's own offset adds at the input. Volts in, step is 1 LSB.
    """
    return tia_offset / step + sar_offset(trip, pedestal, gain, step)


def sar_offset(trip, pedestal, gain, step):
    """The SAR's own offset at its input in LSB, (trip - pedestal) / G, without the TIA's."""
    if gain <= 0:
        raise ValueError(f"array gain must be above zero, got {gain}")
    return (trip - pedestal) / gain / step


def dead_zone(offset, step, transimpedance):
    """Photocurrent that still reads as zero current, for an offset in LSB at the input."""
    if transimpedance <= 0:
        raise ValueError(f"transimpedance must be above zero, got {transimpedance}")
    return max(0.0, -offset) * step / transimpedance


# Trip point

@dataclass(frozen=True)
class Search:
    trip: float         # level where the decision changes
    resolution: float   # width of the last bracket
    one: object         # trial at the bracket's end that decided 1
    zero: object        # trial at the end that decided 0


def find_trip(trial, low, high, halvings, span):
    """Bisection on a control between low and high that moves the comparator's input level.

    trial(control) returns an object with .level, the input level reached, and .decision,
    which must be true below the trip point. Both ends must reach beyond -span and +span.
    """
    ends = [(control, trial(control)) for control in (low, high)]
    ones = [end for end in ends if end[1].decision]
    zeros = [end for end in ends if not end[1].decision]
    if not ones or not zeros:
        levels = ", ".join(f"{result.level:.6g}" for _, result in ends)
        raise SearchError(f"the decision is {int(ends[0][1].decision)} at both ends (levels {levels})")
    (one, one_trial), (zero, zero_trial) = ones[0], zeros[0]
    if one_trial.level >= zero_trial.level:
        raise SearchError(f"the decision is 1 at {one_trial.level:.6g} and 0 at {zero_trial.level:.6g},"
                          f" so it is not 1 below the trip point")
    if one_trial.level > -span or zero_trial.level < span:
        raise SearchError(f"the ends reach {one_trial.level:.6g} and {zero_trial.level:.6g},"
                          f" not beyond -{span:g} and +{span:g}")

    for _ in range(halvings):
        middle = (one + zero) / 2
        result = trial(middle)
        if not one_trial.level < result.level < zero_trial.level:
            raise SearchError(f"level {result.level:.6g} lies outside the bracket "
                              f"{one_trial.level:.6g} to {zero_trial.level:.6g}")
        if result.decision:
            one, one_trial = middle, result
        else:
            zero, zero_trial = middle, result
    return Search((one_trial.level + zero_trial.level) / 2, zero_trial.level - one_trial.level,
                  one_trial, zero_trial)
