"""Block decks of the model bench and the measurements made on them."""

from dataclasses import dataclass
from pathlib import Path

from .ngspice import SimulationError, pick, values

BITS = 10
TCK = 31.25e-9
EDGE = 100e-12

# The comparator fires 15.4 ns after the middle of the edge that sets a plate, as in the channel
READ_DELAY = 15.4e-9

# TOP is read this long before an edge for the level that the edge starts from
BEFORE = 0.2e-9

# The top plate is released this long after the operating point that starts each run
TOP_OPEN = 10e-9

# Trip point search: plate steps that take TOP well beyond +-30 mV, halved 12 times
TRIP_SPAN = 30e-3
TRIP_BRACKET = 33e-3
TRIP_HALVINGS = 12

# Photocurrent of the second TIA point, 10 % of high-range full scale
TIA_TEST_CURRENT = 0.8e-6

# TIA transfer: points from zero to this share beyond the highest current the model asks for
TIA_SWEEP_POINTS = 25
TIA_SWEEP_MARGIN = 1.05

# Integrated noise: the TIA's output up to 100 MHz, as the tia_noise bench takes it, and the
# sampled charge on the array up to 100 GHz, well past the top switch's corner
TIA_NOISE_BAND = (1, 100e6)
SAMPLING_NOISE_BAND = (1, 100e9)

# Source resistance of the SAR's input in the DAC deck, standing for the TIA's output
SAR_INPUT_OHMS = 100

# One source drives every bottom plate in the comparator deck, so that a trial costs a
# small fraction of one through the eleven dac_switch cells. The trip point moves with
# the plates' impedance (1.6 mV at 100 ohm, 4.0 mV at 500 ohm at typical), and 10 ohm
# came within 0.4 mV of the real switches at codes 0, 511 and 512.
PLATE_DRIVE_OHMS = 10

# Nodes that the trip decks' trials read
TRIP_SAVED = "v(top) v(vmid) v(cmp) v(vdd)"
SAR_SAVED = "v(xsar.top) v(vmid) v(cmp) v(vdd)"

# Input steps of the trip search through the SAR, beyond +-30 mV on TOP at a G near 0.98
SAR_TRIP_BRACKET = 36e-3

CONTROLS = ("sample", "sample_top", "cmp_clk") + tuple(f"d{bit}" for bit in reversed(range(BITS))) + ("d_half",)
NOISE_DECK = Path("benches/comparator_noise.sp")


def firing_edge(edge):
    """When the comparator fires after a plate edge that starts at this time."""
    return edge + EDGE / 2 + READ_DELAY


def pwl(edges):
    """[(time, 0 or 1)] from t = 0 as a PWL source between 0 and {vdd}."""
    points = [f"0 {{vdd*{edges[0][1]}}}"]
    for time, level in edges[1:]:
        points.append(f"{time:.6g} {{vdd*{1 - level}}} {time + EDGE:.6g} {{vdd*{level}}}")
    return "pwl(" + " ".join(points) + ")"


def control_sources(edges):
    lines = []
    for name, points in edges.items():
        lines += [f"V{name} {name}_s 0 {pwl(points)}", f"R{name} {name}_s {name} 50"]
    return lines


# Integration of every deck in which the comparator decides, the channel bench included, which
# carries the same line and step ceiling. Trapezoidal integration, and gear with ngspice's
# default trtol of 7, read decisions near the trip point wrongly at a 1 ns ceiling.
DECISION_OPTIONS = ".option method=gear trtol=1"
DECISION_MAX_STEP = 1e-9


def header_lines(title, header, netlist, includes=(), klu=True, decisions=False):
    # reltol is tightened because TOP floats: at the default, steps read on it moved by up
    # to 0.1 LSB with the time step.
    options = [".option method=gear klu reltol=3e-4" if klu else ".option method=gear reltol=3e-4"]
    if decisions:
        options.append(DECISION_OPTIONS)
    return [title, "", "* Include", f".include {header}", f".include {netlist}",
            *(f".include {path}" for path in includes), "", "* Options", *options]


REFERENCES = [
    "* Supplies and references, 10 ohm to 10 nF of board decoupling",
    "VDD vdd 0 {vdd}",
    "Vrefp_s refp_s 0 {vrefp}",
    "Rrefp refp_s vrefp 10",
    "Crefp vrefp 0 10n",
    "Vrefn_s refn_s 0 {vrefn}",
    "Rrefn refn_s vrefn 10",
    "Crefn vrefn 0 10n",
    "Vmid_s mid_s 0 {vmid}",
    "Rmid mid_s vmid 10",
    "Cmid vmid 0 10n",
]


# DAC

class DacSequence:
    """Sampling as tacet_ctrl ends it, then one plate edge a cycle, each step read on its own.

    The input sits at mid-scale (code 512) and sampling ends on code 511. Bit 8 is cleared,
    the MSB set, then bits 7 to 0 cleared in turn, and BT raised last. So the MSB's step
    straddles VMID, and every other step ends within 2^k LSB of it, as the comparator sees
    TOP when it decides. The comparator stays in precharge, so that no kickback lies on
    the steps.
    """
    sample_top = TOP_OPEN
    sample = TOP_OPEN + TCK / 2
    order = (8, 9, 7, 6, 5, 4, 3, 2, 1, 0, None)

    def plate(self, bit):
        """Edge that moves bit 9..0, or BT for bit None."""
        return self.sample + (1 + self.order.index(bit)) * TCK

    def rising(self, bit):
        return bit in (BITS - 1, None)

    @property
    def end(self):
        return firing_edge(self.plate(None)) + 2e-9

    def edges(self):
        edges = {name: [(0, 0)] for name in CONTROLS}
        edges["sample"] = [(0, 1), (self.sample, 0)]
        edges["sample_top"] = [(0, 1), (self.sample_top, 0)]
        edges["d9"].append((self.plate(9), 1))
        for bit in range(BITS - 1):
            edges[f"d{bit}"] += [(self.sample, 1), (self.plate(bit), 0)]
        edges["d_half"].append((self.plate(None), 1))
        return edges


def latch_nodeset(prefix):
    """The SR latch holds either state at the operating point. Starting it at Q = 0 lets the
    operating point converge and gives every trial the same history."""
    return [f".nodeset v({prefix}q)=0 v({prefix}qb)={{vdd}}", ""]


@dataclass(frozen=True)
class SarFiring:
    """Sampling as tacet_ctrl ends it, then the plates straight to a repeat firing at a code.

    SAMPLE falls with the code and BT on VMID already set, a DAC level of code + 0.5 LSB, and
    the comparator fires half a cycle later, as at every trial in the channel. The plates sit
    on the real dac_switch cells while it fires, so their kickback is the channel's, and the
    trip point found is the repeat threshold of a conversion that ends on that code.
    """
    code: int = 511

    sample_top = TOP_OPEN
    sample = TOP_OPEN + TCK / 2
    firing = sample + TCK / 2
    decision = sample + TCK
    end = decision + 0.5e-9

    @property
    def level(self):
        """The DAC level in LSB of an ideal array, code plus the half step."""
        return self.code + 0.5

    def __post_init__(self):
        if not 0 <= self.code < 2 ** BITS:
            raise ValueError(f"a code from 0 to {2 ** BITS - 1} expected, got {self.code}")

    def edges(self):
        edges = {name: [(0, 0)] for name in CONTROLS}
        edges["sample"] = [(0, 1), (self.sample, 0)]
        edges["sample_top"] = [(0, 1), (self.sample_top, 0)]
        for bit in range(BITS):
            if self.code >> bit & 1:
                edges[f"d{bit}"].append((self.sample, 1))
        edges["d_half"].append((self.sample, 1))
        edges["cmp_clk"] = [(0, 0), (self.firing, 1), (self.decision, 0)]
        return edges


def sar_deck(root, header, netlist, sequence=None):
    """The SAR through its own switches: DAC steps, or with a SarFiring a trip point trial.

    Both decks hold the same circuit in the same order, so a mismatch sample gives the DAC
    steps and the trip point of one and the same array, switches and comparator.
    """
    decisions = sequence is not None
    if sequence is None:
        sequence = DacSequence()
        title = "TACET model bench: DAC steps through the SAR's own switches"
    else:
        title = "TACET agreement bench: trip point as the SAR fires, through its own switches"
    # The DAC deck keeps the comparator in precharge, so only the trip deck takes the decision setting
    lines = header_lines(title, header, netlist, [Path(root) / "spice" / "sar.spice"], decisions=decisions)
    lines += ["", *REFERENCES, "",
              "* Input through 100 ohm, and controls from 50 ohm drivers with 100 ps edges",
              "Vin_s vin_s 0 {(vrefp+vrefn)/2}", f"Rin vin_s vin {SAR_INPUT_OHMS}",
              *control_sources(sequence.edges()), "",
              "* DUT",
              "Xsar vdd 0 vin vrefp vrefn vmid sample sample_top cmp_clk " + " ".join(CONTROLS[3:]) + " cmp sar", "",
              "* Wire and the logic's input", "Cw_vin vin 0 20f", "Ccmp cmp 0 5f", "",
              *latch_nodeset("xsar."), f".save {SAR_SAVED}", ".end"]
    return "\n".join(lines) + "\n"


def tia_deck(root, header, netlist):
    # KLU gives wrong .noise results
    lines = header_lines("TACET model bench: TIA DC points and output noise in the high range", header, netlist,
                         [Path(root) / "spice" / "tia.spice"], klu=False)
    lines += ["", *REFERENCES, "Rrefn_tia refn_s vrefn_tia 10", "Crefn_tia vrefn_tia 0 10n", "",
              "* Range and sampling switch from 50 ohm drivers",
              "Vrange range_s 0 {vdd}", "Rrange range_s range 50",
              "Vsample sample_s 0 {vdd}", "Rsample sample_s sample 50",
              "Vsample_b sample_b_s 0 0", "Rsample_b sample_b_s sample_b 50", "",
              "* Photodiode, its current also the noise input", "Cpd ipd 0 2p", "Ipd ipd 0 dc 0 ac 1", "",
              "* DUT, with the sampling switch and the CDAC as its load",
              "Xtia vdd 0 ipd vrefn_tia range_i out tia",
              "Xbrange range 0 0 vdd vdd range_i sky130_fd_sc_hd__buf_2",
              "Xsample vdd 0 out bus sample sample_b sample_tg",
              "Xdac vmid" + " bus" * (BITS + 1) + " 0 cdac", "",
              "* Wires", "Cw_out out 0 20f", "Cw_range range_i 0 15f", "",
              ".end"]
    return "\n".join(lines) + "\n"


# Comparator

@dataclass(frozen=True)
class Firings:
    """Sampling, top plate released, then the plates step and the comparator fires.

    With a run, the comparator fires that many times on the first level before the plates
    move again to the tested level, which is then fired once.
    """
    run: int = 0

    sample_top = TOP_OPEN
    step = TOP_OPEN + TCK / 2

    @property
    def test(self):
        return self.step + self.run * TCK

    def firing(self, index):
        return self.step + index * TCK + TCK / 2

    def decision(self, index):
        return self.step + (index + 1) * TCK

    @property
    def end(self):
        return self.decision(self.run) + 0.5e-9

    def edges(self):
        clock = [(0, 0)]
        for index in range(self.run + 1):
            clock += [(self.firing(index), 1), (self.decision(index), 0)]
        return {"sample_top": [(0, 1), (self.sample_top, 0)], "cmp_clk": clock}


def comparator_deck(header, netlist, firings=Firings()):
    # KLU failed the operating point of this deck with the extracted comparator, where the
    # default solver converges, and the deck is small enough not to need it.
    lines = header_lines("TACET model bench: comparator trip point on the floating top plate", header, netlist,
                         klu=False, decisions=True)
    lines += ["", *REFERENCES, "",
              "* Controls from 50 ohm drivers with 100 ps edges", *control_sources(firings.edges()), "",
              "* Bottom plates: the sampled level, the step to the first level, the move to the tested one",
              "Vsampled plates_a 0 {vmid} ac 1",
              f"Vstep plates_b plates_a pulse(0 0 {firings.step:.6g} {EDGE:.6g} {EDGE:.6g} 1 2)",
              f"Vtest plates_c plates_b pulse(0 0 {firings.test:.6g} {EDGE:.6g} {EDGE:.6g} 1 2)",
              f"Rplates plates_c plates {PLATE_DRIVE_OHMS}", "",
              "* DUT. The first two lines follow the noise deck, so that the comparator takes its draw.",
              "XBCLK cmp_clk 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2",
              "XCMP vdd 0 vmid top clk outp outn comparator",
              "XNORQ outn qb 0 0 vdd vdd q sky130_fd_sc_hd__nor2_1",
              "XNORQB outp q 0 0 vdd vdd qb sky130_fd_sc_hd__nor2_1",
              "XBCMP q 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2",
              "XBTOP sample_top 0 0 vdd vdd sample_top_i sky130_fd_sc_hd__buf_1",
              "XRESET vdd 0 top vmid sample_top_i top_switch",
              "XDAC top" + " plates" * (BITS + 1) + " 0 cdac", "",
              "* Wire estimates as in the SAR, and the logic's input",
              "CW_TOP top 0 5f", "CW_CLK clk 0 5f", "CW_MID vmid 0 20f", "Ccmp cmp 0 5f", "",
              *latch_nodeset(""), f".save {TRIP_SAVED}", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(root, header, netlist):
    """The comparator noise deck itself, with this run's models and cells in front."""
    text = (Path(root) / NOISE_DECK).read_text()
    title, _, body = text.partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def leading_cells(text, count):
    """Subcircuit names of the first instance lines of a deck, control blocks left out."""
    cells = []
    in_control = False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        elif not in_control and word.startswith("x"):
            cells.append(word.split()[-1])
            if len(cells) == count:
                break
    return cells


def check_draw_order(noise_text, comparator_text):
    """The comparator must be drawn in the same place of both decks' mismatch sequences."""
    noise = leading_cells(noise_text, 2)
    comparator = leading_cells(comparator_text, 2)
    if noise != comparator or noise[-1:] != ["comparator"]:
        raise SimulationError(f"the noise deck starts with {noise} and the trip deck with {comparator}, "
                              f"so the comparator would take another mismatch draw in each")


# Measurements

def measure(session, times):
    """find at each (name, expression, time); returns the values by name."""
    lines = session.command("\n".join(f"meas tran {name} find {expression} at={time:.9g}"
                                      for name, expression, time in times))
    found = values(lines)
    return {name: pick(found, name, session.name) for name, _, _ in times}


def integrated_noise(session, output, source, band):
    """Output noise in V rms over the band, from .noise at the present operating point.

    A deck's .save lines leave a noise analysis with no vectors, so they are dropped for
    it and the caller saves again what it needs.
    """
    low, high = band
    lines = session.command(f"delete all\nnoise {output} {source} dec 10 {low:g} {high:g} 1\nprint onoise_total")
    return pick(values(lines), "onoise_total", session.name)


class TiaBench:
    def __init__(self, session):
        self.session = session

    def output(self, current):
        """TIA output and VREFN at a DC point, in volts."""
        self.session.command(f"alter ipd dc = {current:.9g}\nop")
        return self.session.read("v(out)", "v(vrefn)")

    def transfer(self, highest):
        """OUT at evenly spaced photocurrents from zero to beyond highest, in amperes and volts."""
        top = highest * TIA_SWEEP_MARGIN
        currents = [top * index / (TIA_SWEEP_POINTS - 1) for index in range(TIA_SWEEP_POINTS)]
        return currents, [self.output(current)[0] for current in currents]

    def noise(self, spectrum_file=None):
        """Integrated output noise at zero photocurrent, V rms. Ends the session's use.

        With a file name, the density from the same run (frequency and onoise_spectrum in
        V/rtHz) is written there, in the deck's folder.
        """
        self.output(0.0)
        total = integrated_noise(self.session, "v(out)", "ipd", TIA_NOISE_BAND)
        if spectrum_file:
            # The integrated plot is the current one, and the density's plot the one before it
            self.session.command(f"setplot previous\nset wr_singlescale\nset wr_vecnames\n"
                                 f"wrdata {spectrum_file} onoise_spectrum")
        return total


class DacBench:
    def __init__(self, session):
        self.session = session

    def steps(self):
        """TOP's step at each plate edge, read where the comparator would fire, in volts.

        Keys are b9 to b0 and bt. Falling steps are turned round, so every step is the
        plate's own weight.
        """
        sequence = DacSequence()
        self.session.command(f"tran 5n {sequence.end:.9g}")
        names = {bit: "bt" if bit is None else f"b{bit}" for bit in sequence.order}
        times = []
        for bit, name in names.items():
            times += [(f"{name}_before", "v(xsar.top)", sequence.plate(bit) - BEFORE),
                      (f"{name}_after", "v(xsar.top)", firing_edge(sequence.plate(bit)))]
        found = measure(self.session, times)
        return {name: (1 if sequence.rising(bit) else -1) * (found[f"{name}_after"] - found[f"{name}_before"])
                for bit, name in names.items()}


@dataclass(frozen=True)
class Trial:
    level: float       # TOP - VMID at the tested firing, volts
    decision: bool     # CMP = 1: TOP below the trip point
    pedestal: float    # TOP - VMID after top_switch opens, before the plates move, volts
    run: tuple = ()    # decisions of the run before the tested firing


# A decision near the trip point hangs on the integration through regeneration. With gear at
# ngspice's default trtol and a 1 ns ceiling the trip point moved by up to 0.69 LSB with the
# firings that came before (a false memory); at trtol 1 it moves by 0.016 LSB or less.
FIRING_MAX_STEP = DECISION_MAX_STEP


class ComparatorBench:
    def __init__(self, session, firings=Firings()):
        self.session = session
        self.firings = firings

    def sampling_noise(self):
        """kT/C of the array: noise of TOP against the bottom plates while top_switch is closed, V rms.

        The charge freezes when top_switch opens, and the plates' own noise moves TOP with them,
        so only the difference counts. It refers to the input with a gain of one.
        """
        self.session.command("op")
        sigma = integrated_noise(self.session, "v(top,plates)", "vsampled", SAMPLING_NOISE_BAND)
        self.session.command(f"save {TRIP_SAVED}\ndestroy all")
        return sigma

    def trial(self, step, run_step=None):
        """Plates step by run_step for the run, if any, and by step for the tested firing, in volts."""
        firings = self.firings
        first = step if run_step is None or not firings.run else run_step
        pulse = f"{EDGE:.6g} {EDGE:.6g} 1 2"
        self.session.command(f"alter @vstep[pulse] = [ 0 {first:.9g} {firings.step:.6g} {pulse} ]\n"
                             f"alter @vtest[pulse] = [ 0 {step - first:.9g} {firings.test:.6g} {pulse} ]\n"
                             f"tran 1n {firings.end:.9g} 0 {FIRING_MAX_STEP:.6g}")
        times = [("top_held", "v(top)", firings.step - BEFORE), ("mid_held", "v(vmid)", firings.step - BEFORE),
                 ("top_fire", "v(top)", firing_edge(firings.test)), ("mid_fire", "v(vmid)", firing_edge(firings.test)),
                 ("supply", "v(vdd)", firings.decision(firings.run))]
        times += [(f"cmp_{index}", "v(cmp)", firings.decision(index)) for index in range(firings.run + 1)]
        found = measure(self.session, times)
        self.session.command("destroy all")
        decisions = [decide(found[f"cmp_{index}"], found["supply"]) for index in range(firings.run + 1)]
        return Trial(found["top_fire"] - found["mid_fire"], decisions[-1],
                     found["top_held"] - found["mid_held"], tuple(decisions[:-1]))


class SarTripBench:
    """Trials of the SAR deck with a SarFiring: the input moves, and TOP is read as it fires."""

    def __init__(self, session, vrefp, vrefn, sequence=SarFiring()):
        self.session = session
        self.sequence = sequence
        self.centre = vrefn + sequence.level * (vrefp - vrefn) / 2 ** BITS

    def trial(self, step):
        """The input that far from the ideal DAC level, in volts."""
        sequence = self.sequence
        self.session.command(f"alter vin_s dc = {self.centre + step:.9g}\n"
                             f"tran 1n {sequence.end:.9g} 0 {FIRING_MAX_STEP:.6g}")
        times = [("top_held", "v(xsar.top)", sequence.sample - BEFORE), ("mid_held", "v(vmid)", sequence.sample - BEFORE),
                 ("top_fire", "v(xsar.top)", firing_edge(sequence.sample)),
                 ("mid_fire", "v(vmid)", firing_edge(sequence.sample)),
                 ("supply", "v(vdd)", sequence.decision), ("cmp", "v(cmp)", sequence.decision)]
        found = measure(self.session, times)
        self.session.command("destroy all")
        return Trial(found["top_fire"] - found["mid_fire"], decide(found["cmp"], found["supply"]),
                     found["top_held"] - found["mid_held"])


def decide(level, supply):
    if 0.2 * supply < level < 0.8 * supply:
        raise SimulationError(f"CMP at {level:.3f} V of {supply:.3f} V is neither 0 nor 1 at its read")
    return level > supply / 2
