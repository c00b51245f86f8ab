"""Cycle reference of the conversion sequence that tacet_ctrl runs."""

from dataclasses import dataclass

from .table import REPEATS, result_y

BITS = 10
CLOCK_HZ = 32e6
FIRINGS = BITS + REPEATS

# P, the clock cycles of one conversion: PERIOD below 64 runs at 64
CYCLES = 64
LONGEST = 1023
PERIOD_BITS = 10

# RST_N is released through two flops, so cycle 0 of the first conversion
# ends at the third rising edge after release.
RESET_SYNC_EDGES = 2

# Output vector of tacet_cosim, MSB first, and the pins of the ctrl subcircuit
OUTPUT_FIELDS = (("sample", 1), ("sample_top", 1), ("cmp_clk", 1), ("d", BITS), ("d_half", 1),
                 ("y", 15), ("code", BITS), ("count", 5), ("valid", 1))
OUTPUT_BITS = sum(width for _, width in OUTPUT_FIELDS)


@dataclass(frozen=True)
class HalfCycle:
    """Expected outputs in one half of a clock cycle."""
    cycle: int
    low: bool
    sample: int
    sample_top: int
    cmp_clk: int
    d: int
    d_half: int


@dataclass(frozen=True)
class Result:
    y: int
    code: int
    count: int


@dataclass(frozen=True)
class Step:
    """One half cycle of a trace: the inputs applied and the outputs expected."""
    rst_n: int
    cmp: object
    period: int
    outputs: dict


@dataclass(frozen=True)
class Conversion:
    """One conversion of a trace and the PERIOD applied while it runs.

    PERIOD holds period from the start of cycle 0. A change (half, value) applies value from
    that half cycle of the conversion on, where halves 0 and 1 make up cycle 0, so a change
    there sets this conversion's P and any later one waits for the next conversion.
    """
    decisions: tuple
    period: int = CYCLES
    change: tuple = None

    def __post_init__(self):
        check_decisions(self.decisions)
        check_period(self.period)
        if self.change is not None:
            half, value = self.change
            check_period(value)
            if not 0 <= half < 2 * self.cycles:
                raise ValueError(f"change at half cycle {half} lies outside a conversion of {self.cycles} cycles")

    @property
    def cycles(self):
        """P, from the PERIOD applied at the edge that ends cycle 0."""
        if self.change is not None and self.change[0] <= 1:
            return cycles_for(self.change[1])
        return cycles_for(self.period)

    def period_at(self, half):
        """PERIOD applied in one half cycle of this conversion."""
        if self.change is not None and half >= self.change[0]:
            return self.change[1]
        return self.period


def decisions_for(code, ones):
    """The comparator decisions (1 = VIN above the DAC) that yield code and a count of ones."""
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"code {code} outside 0..{(1 << BITS) - 1}")
    if not 0 <= ones <= REPEATS:
        raise ValueError(f"count {ones} outside 0..{REPEATS}")
    trials = [(code >> bit) & 1 for bit in range(BITS - 1, -1, -1)]

    # spread the ones over the repeats so the counter sees them among zeros
    repeats = [((index + 1) * ones) // REPEATS - (index * ones) // REPEATS for index in range(REPEATS)]
    return trials + repeats


def ideal_decisions(vin, vrefn, vrefp):
    """Decisions of a noise-free comparator with an ideal DAC (1 = VIN above the DAC level)."""
    lsb = (vrefp - vrefn) / (1 << BITS)
    decisions = []
    for cycle in firing_cycles():
        d, d_half = dac_state(cycle, decisions + [0] * (FIRINGS - len(decisions)))
        level = vrefn + lsb * (d + d_half / 2)
        decisions.append(int(vin > level))
    return decisions


def result(decisions, table):
    """Y, CODE and COUNT registered at cycle 0 of the next conversion."""
    check_decisions(decisions)
    code = 0
    for decision in decisions[:BITS]:
        code = (code << 1) | decision
    count = sum(decisions[BITS:])
    y = result_y(code, table.estimate(count))
    return Result(y, code, count)


def cycles_for(period):
    """P for a PERIOD value."""
    check_period(period)
    return max(period, CYCLES)


def first_trial(cycles):
    """The MSB trial's cycle: the last 28 cycles are the trials and the repeat firings."""
    check_cycles(cycles)
    return cycles - FIRINGS


def sequence(decisions, cycles=CYCLES):
    """Expected SAMPLE, SAMPLE_TOP, CMP_CLK, D and D_HALF in each half cycle of one conversion."""
    check_decisions(decisions)
    last_sample = first_trial(cycles) - 1
    states = []
    for cycle in range(cycles):
        d, d_half = dac_state(cycle, decisions, cycles)
        sampling = int(cycle <= last_sample)
        for low in (False, True):
            sample_top = int(sampling and not (cycle == last_sample and low))
            cmp_clk = int(low and cycle > last_sample)
            states.append(HalfCycle(cycle, low, sampling, sample_top, cmp_clk, d, d_half))
    return states


def dac_state(cycle, decisions, cycles=CYCLES):
    """D and D_HALF as set at the rising edge that starts a cycle."""
    start = first_trial(cycles)
    if cycle < start:
        return 0, 0
    decided = min(cycle - start, BITS)
    d = sum(decisions[index] << (BITS - 1 - index) for index in range(decided))
    if decided < BITS:
        return d | 1 << (BITS - 1 - decided), 0
    return d, 1


def firing_cycles(cycles=CYCLES):
    """Cycles whose low half fires the comparator, in order of the decisions."""
    return list(range(first_trial(cycles), cycles))


def check_decisions(decisions):
    if len(decisions) != FIRINGS or any(value not in (0, 1) for value in decisions):
        raise ValueError(f"expected {FIRINGS} decisions of 0 or 1, got {decisions!r}")


def check_period(period):
    if isinstance(period, bool) or not isinstance(period, int) or not 0 <= period < 1 << PERIOD_BITS:
        raise ValueError(f"PERIOD {period!r} does not fit {PERIOD_BITS} bits")


def check_cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, int) or not CYCLES <= cycles <= LONGEST:
        raise ValueError(f"P = {cycles!r} outside {CYCLES}..{LONGEST}")


def output_pins():
    """Pin names of the outputs in vector order (SAMPLE, ..., D9, ..., VALID)."""
    pins = []
    for name, width in OUTPUT_FIELDS:
        if width == 1:
            pins.append(name.upper())
        else:
            pins += [f"{name.upper()}{bit}" for bit in range(width - 1, -1, -1)]
    return pins


def pack_outputs(outputs):
    word = 0
    for name, width in OUTPUT_FIELDS:
        if not 0 <= outputs[name] < 1 << width:
            raise ValueError(f"{name} = {outputs[name]} does not fit {width} bits")
        word = (word << width) | outputs[name]
    return word


def unpack_outputs(word):
    outputs = {}
    for name, width in reversed(OUTPUT_FIELDS):
        outputs[name] = word & ((1 << width) - 1)
        word >>= width
    return outputs


def trace(conversions, table, reset_cycles=4):
    """Half cycles from reset through the given conversions to the last result.

    Each conversion is a Conversion or a list of decisions, which runs at PERIOD = 64.
    The trace starts with CLK rising and RST_N low, and releases RST_N in the low
    half of the last reset cycle. PERIOD holds the first conversion's value through
    reset. CMP is None (unknown) wherever the logic must not read it, so a bench can
    prove that it does not.
    """
    if reset_cycles < 1:
        raise ValueError("at least one reset cycle is needed")
    conversions = [item if isinstance(item, Conversion) else Conversion(tuple(item)) for item in conversions]
    steps = []
    held = {"y": 0, "code": 0, "count": 0, "valid": 0}
    idle = sequence([0] * FIRINGS)
    period = conversions[0].period if conversions else CYCLES

    def emit(state, rst_n, cmp):
        outputs = {"sample": state.sample, "sample_top": state.sample_top, "cmp_clk": state.cmp_clk,
                   "d": state.d, "d_half": state.d_half, **held}
        steps.append(Step(rst_n, cmp, period, outputs))

    for index in range(reset_cycles):
        emit(idle[0], 0, None)
        emit(idle[1], int(index == reset_cycles - 1), None)
    for _ in range(RESET_SYNC_EDGES - 1):
        emit(idle[0], 1, None)
        emit(idle[1], 1, None)

    for conversion in conversions:
        start = first_trial(conversion.cycles)
        for half, state in enumerate(sequence(conversion.decisions, conversion.cycles)):
            if state.cycle == 1:
                held["valid"] = 0
            period = conversion.period_at(half)
            cmp = None
            if state.low and state.cycle >= start:
                cmp = conversion.decisions[state.cycle - start]
            emit(state, 1, cmp)
        outcome = result(conversion.decisions, table)
        held = {"y": outcome.y, "code": outcome.code, "count": outcome.count, "valid": 1}

    emit(idle[0], 1, None)
    emit(idle[1], 1, None)
    return steps


def write_vectors(steps, path):
    """One line per half cycle: RST_N, CMP (x when unknown), PERIOD and the expected outputs, in hex."""
    digits = (OUTPUT_BITS + 3) // 4
    period_digits = (PERIOD_BITS + 3) // 4
    with open(path, "w") as stream:
        for step in steps:
            check_period(step.period)
            cmp = "x" if step.cmp is None else str(step.cmp)
            stream.write(f"{step.rst_n} {cmp} {step.period:0{period_digits}x} {pack_outputs(step.outputs):0{digits}x}\n")
