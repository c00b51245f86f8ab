"""CDAC bench: the array's carry DNL and gain at one corner and mismatch sample, and the
extracted array's couplings to TOP outside its MIM units."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import blocks, converter
from .model_bench import BenchError, cpu_seconds, sample_from_environment
from .ngspice import Session, SimulationError

# A dac_switch's on-resistance is a few hundred ohm; every bit line is driven through this
BIT_DRIVE_OHMS = 200

NETS = ("b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bt")
UNITS = dict(zip(NETS, (512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1)))
ARRAY_UNITS = 1024

# Coupling budget of one bit: 0.1 LSB at a carry, with a 2.65 fF unit
COUPLING_LIMIT_FF = 0.27

# Unit capacitance at each corner
CORNER_UNIT_FF = {"tt": 2.65, "ss_cold": 3.46, "ff_hot": 1.98}


def junctions(width, fingers):
    """Drain and source areas and perimeters as the project's schematics give them."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return (f"ad={drains * finger * 0.29:.6g} pd={2 * drains * (finger + 0.29):.6g} "
            f"as={sources * finger * 0.29:.6g} ps={2 * sources * (finger + 0.29):.6g}")


def device(name, drain, gate, source, body, model, width, length, fingers=1):
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L={length:g} W={width:g} nf={fingers} "
            f"{junctions(width, fingers)} nrd={0.29 / width:.6g} nrs={0.29 / width:.6g} sa=0 sb=0 sd=0 mult=1 m=1")


# Bit lines

def bit_levels(sequence=blocks.DacSequence()):
    """[(time, level)] of every bit line, from t = 0, as offsets above VREFN in units of the span.

    Every plate samples the mid-scale input until SAMPLE falls. Then the plates take code 511
    with BT on VREFN, and each plate edge of the sequence moves its own line.
    """
    levels = {}
    for net in NETS:
        bit = None if net == "bt" else int(net[1])
        code = 0 if bit in (blocks.BITS - 1, None) else 1
        points = [(0.0, 0.5), (sequence.sample, code)]
        if bit is None:
            points.append((sequence.plate(None), "mid"))
        else:
            points.append((sequence.plate(bit), 1 - code))
        levels[net] = points
    return levels


def level_text(level):
    if level == "mid":
        return "{vmid-vrefn}"
    return f"{{{level:g}*(vrefp-vrefn)}}"


def bit_sources(sequence=blocks.DacSequence()):
    """A PWL source on VREFN for each line, with 100 ps edges, through the drive resistance."""
    lines = []
    for net, points in bit_levels(sequence).items():
        text = [f"0 {level_text(points[0][1])}"]
        for (_, before), (time, after) in zip(points, points[1:]):
            text.append(f"{time:.6g} {level_text(before)} {time + blocks.EDGE:.6g} {level_text(after)}")
        lines += [f"V{net} {net}_s vrefn pwl({' '.join(text)})", f"R{net} {net}_s {net} {BIT_DRIVE_OHMS}"]
    return lines


def deck(header, netlist, sequence=blocks.DacSequence()):
    """The array with top_switch's devices and the comparator's input device on TOP."""
    top_switch = [(0.0, 1), (sequence.sample_top, 0)]
    # KLU stopped on a time step too small as top_switch opened, in two of eight draws at tt
    lines = blocks.header_lines("TACET CDAC bench: settled bit steps on the floating top plate", header, netlist,
                                klu=False)
    lines += ["", *blocks.REFERENCES, "",
              "* Bit lines from PWL sources on VREFN through a switch's on-resistance",
              *bit_sources(sequence), "",
              "* top_switch's gates from 50 ohm drivers",
              *blocks.control_sources({"top_n": top_switch, "top_p": [(time, 1 - level) for time, level in top_switch]}),
              "",
              "* DUT",
              "XDAC top " + " ".join(NETS) + " 0 cdac", "",
              "* top_switch's transmission gate, open after sampling",
              device("MN", "top", "top_n", "vmid", "0", "nfet_01v8_lvt", 2, 0.15),
              device("MP", "top", "top_p", "vmid", "vdd", "pfet_01v8_lvt", 2, 0.35), "",
              "* The comparator's INN device in precharge, drain on XN and source on TAIL both at VDD",
              device("MINN", "vdd", "top", "vdd", "0", "nfet_01v8", 11, 0.4, 4), "",
              ".save v(top)", ".end"]
    return "\n".join(lines) + "\n"


def steps(session, sequence=blocks.DacSequence()):
    """TOP's step at each plate edge, read where the comparator would fire, in volts.

    Falling steps are turned round, so every step is the plate's own weight.
    """
    session.command(f"tran 5n {sequence.end:.9g}")
    names = {bit: "bt" if bit is None else f"b{bit}" for bit in sequence.order}
    times = []
    for bit, name in names.items():
        times += [(f"{name}_before", "v(top)", sequence.plate(bit) - blocks.BEFORE),
                  (f"{name}_after", "v(top)", blocks.firing_edge(sequence.plate(bit)))]
    found = blocks.measure(session, times)
    return {name: (1 if sequence.rising(bit) else -1) * (found[f"{name}_after"] - found[f"{name}_before"])
            for bit, name in names.items()}


def figures(found, vrefp, vrefn, vmid):
    """Carry DNL, gain and weights in LSB from the steps in volts."""
    missing = [net for net in NETS if net not in found]
    if missing:
        raise ValueError(f"no step for {', '.join(missing)}")
    for net in NETS:
        if not math.isfinite(found[net]) or found[net] <= 0:
            raise ValueError(f"the step of {net} is {found[net]:g} V, where its weight should be")
    step = converter.lsb(vrefp, vrefn)
    weights = [found[f"b{bit}"] / step for bit in range(blocks.BITS)]
    half_step = found["bt"] / step
    dnl = converter.carry_dnl(weights)
    _, worst = converter.largest(dnl)

    result = {"carry_dnl_lsb": abs(worst),
              "dac_gain": converter.array_gain(weights, half_step, vrefp, vrefn, vmid)}
    result.update({f"w{bit}_lsb": weights[bit] for bit in reversed(range(blocks.BITS))})
    result["half_step_lsb"] = half_step
    result.update({f"dnl_{code}_lsb": value for code, value in sorted(dnl.items(), reverse=True)})
    result["step_sum_mv"] = sum(found[f"b{bit}"] for bit in range(blocks.BITS)) * 1e3
    return result


def bench(sample):
    path = sample.write("cdac.sp", deck(sample.header, sample.netlist))
    with Session(path, sample.folder / "cdac.log") as session:
        found = steps(session)
    return figures(found, sample.vrefp, sample.vrefn, sample.vmid)


# Couplings of the extracted array

class NetlistError(ValueError):
    """An extracted netlist that cannot be read as the array."""


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"cannot read {text!r} as a number")
    value = float(match[1])
    return value * SCALE[match[2].lower()] if match[2] else value


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


@dataclass(frozen=True)
class Couplings:
    units: dict        # MIM units on each bit net
    to_top: dict       # capacitance between each bit net and TOP outside the units, F
    to_vss: float      # TOP to VSS, F
    to_other: float    # TOP to every other net (the substrate among them), F

    @property
    def total(self):
        return sum(self.to_top.values())

    def excess(self, net):
        """The bit's coupling less its share of the array's, F."""
        return self.to_top[net] - UNITS[net] / ARRAY_UNITS * self.total

    def gain(self, unit):
        """G of the array alone at a unit capacitance. The comparator, top_switch and the SAR's
        wire load TOP further, so the model bench's G is lower."""
        moving = ARRAY_UNITS * unit + self.total
        return moving / (moving + self.to_vss + self.to_other)


def read_couplings(text, cell="cdac"):
    """Couplings to TOP of an extracted array netlist, by net name as the schematic's ports."""
    ports = None
    units = {net: 0 for net in NETS}
    to_top = {net: 0.0 for net in NETS}
    to_vss = to_other = 0.0
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1].lower() != cell:
                continue
            ports = [word.lower() for word in words[2:]]
        elif head.startswith("c") and ports is not None:
            if len(words) < 4:
                raise NetlistError(f"a capacitor needs two nodes and a value: {line}")
            first, second = words[1].lower(), words[2].lower()
            value = spice_number(words[3])
            if "top" not in (first, second) or first == second:
                continue
            other = second if first == "top" else first
            if other in to_top:
                to_top[other] += value
            elif other == "vss":
                to_vss += value
            else:
                to_other += value
        elif head.startswith("x") and ports is not None and "cap_mim" in line.lower():
            # A dummy is shorted
            if len(words) >= 4 and words[1].lower() == words[2].lower():
                continue
            if len(words) < 4 or words[1].lower() != "top":
                raise NetlistError(f"a MIM unit that is no shorted dummy must have TOP as its first terminal: {line}")
            net = words[2].lower()
            if net not in units:
                raise NetlistError(f"a MIM unit on {words[2]}, which is no bit line: {line}")
            units[net] += 1
        elif head == ".ends":
            if ports is not None:
                break
    if ports is None:
        raise NetlistError(f"no subcircuit {cell}")
    absent = [net.upper() for net in ("top", *NETS, "vss") if net not in ports]
    if absent:
        raise NetlistError(f"the subcircuit {cell} has no port {', '.join(absent)}")
    empty = [net.upper() for net, count in units.items() if count == 0]
    if empty:
        raise NetlistError(f"no MIM unit on {', '.join(empty)}")
    if sum(to_top.values()) <= 0:
        raise NetlistError("no capacitance between TOP and the bit lines, so the netlist holds no wiring")
    return Couplings(units, to_top, to_vss, to_other)


def coupling_table(couplings):
    lines = ["| bit | units | to TOP (fF) | share of coupling | share of array | excess (fF) | within 0.27 fF |",
             "|---|---|---|---|---|---|---|"]
    for net in NETS:
        excess = couplings.excess(net) * 1e15
        lines.append(f"| {net.upper()} | {couplings.units[net]} | {couplings.to_top[net] * 1e15:.3f} | "
                     f"{couplings.to_top[net] / couplings.total:.5f} | {UNITS[net] / ARRAY_UNITS:.5f} | "
                     f"{excess:+.3f} | {'yes' if abs(excess) <= COUPLING_LIMIT_FF else 'no'} |")
    lines += ["",
              f"TOP to the bit lines outside the units: {couplings.total * 1e15:.2f} fF",
              f"TOP to VSS: {couplings.to_vss * 1e15:.2f} fF",
              f"TOP to every other net: {couplings.to_other * 1e15:.2f} fF",
              "",
              "| corner | unit (fF) | G of the array alone |",
              "|---|---|---|"]
    for corner, unit in CORNER_UNIT_FF.items():
        lines.append(f"| {corner} | {unit:g} | {couplings.gain(unit * 1e-15):.4f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tacet.cdac_bench", description=__doc__)
    parser.add_argument("--couplings", metavar="NETLIST", type=Path,
                        help="print the couplings to TOP of an extracted array instead of running the bench; "
                             "exits 1 when a bit is more than 0.27 fF off its share, 2 when the netlist "
                             "cannot be read")
    arguments = parser.parse_args(argv)

    if arguments.couplings:
        try:
            couplings = read_couplings(arguments.couplings.read_text())
        except (NetlistError, OSError) as error:
            print(f"cannot read the couplings: {error}", file=sys.stderr)
            return 2
        print(coupling_table(couplings))
        over = [net for net in NETS if abs(couplings.excess(net)) * 1e15 > COUPLING_LIMIT_FF]
        return 1 if over else 0

    try:
        result = bench(sample_from_environment())
    except (BenchError, SimulationError, OSError, ValueError) as error:
        print(f"cdac bench cannot run: {error}", file=sys.stderr)
        return 1
    result["cpu_s"] = cpu_seconds()
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
