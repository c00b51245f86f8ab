"""The extracted comparator's couplings to TAIL on its mirrored nets."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .cdac_bench import NetlistError, logical_lines, spice_number

# Mirror pairs, the MINP side first
PAIRS = (("xp", "xn"), ("inp", "inn"))
NETS = tuple(net for pair in PAIRS for net in pair)


@dataclass(frozen=True)
class Couplings:
    to_tail: dict      # wiring capacitance between each net and TAIL, F
    totals: dict       # each net's wiring capacitance to every other net, F

    def mismatch(self, pair):
        """The first net's coupling to TAIL less its mirror's, F."""
        first, second = pair
        return self.to_tail[first] - self.to_tail[second]


def read_couplings(text, cell="comparator"):
    ports = None
    to_tail = {net: 0.0 for net in NETS}
    totals = {net: 0.0 for net in (*NETS, "tail")}
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) >= 2 and words[1].lower() == cell:
                ports = [word.lower() for word in words[2:]]
        elif head.startswith("c") and ports is not None:
            if len(words) < 4:
                raise NetlistError(f"a capacitor needs two nodes and a value: {line}")
            first, second = words[1].lower(), words[2].lower()
            if first == second:
                continue
            value = spice_number(words[3])
            for net in (first, second):
                if net in totals:
                    totals[net] += value
            if "tail" in (first, second):
                other = second if first == "tail" else first
                if other in to_tail:
                    to_tail[other] += value
        elif head == ".ends" and ports is not None:
            break
    if ports is None:
        raise NetlistError(f"no subcircuit {cell}")
    absent = [net.upper() for net in ("inp", "inn") if net not in ports]
    if absent:
        raise NetlistError(f"the subcircuit {cell} has no port {', '.join(absent)}")
    empty = [net.upper() for net, value in totals.items() if value <= 0]
    if empty:
        raise NetlistError(f"no wiring capacitance on {', '.join(empty)}, so the netlist is not extracted")
    return Couplings(to_tail, totals)


def coupling_table(couplings):
    lines = ["| net | to TAIL (fF) | total (fF) |",
             "|---|---|---|"]
    for net in NETS:
        lines.append(f"| {net.upper()} | {couplings.to_tail[net] * 1e15:.3f} | {couplings.totals[net] * 1e15:.3f} |")
    lines.append(f"| TAIL | | {couplings.totals['tail'] * 1e15:.3f} |")
    lines.append("")
    for pair in PAIRS:
        first, second = (net.upper() for net in pair)
        lines.append(f"{first} less {second} to TAIL: {couplings.mismatch(pair) * 1e15:+.3f} fF")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tacet.comparator_couplings", description=__doc__)
    parser.add_argument("netlist", type=Path, help="extracted comparator, as signoff extract writes it")
    arguments = parser.parse_args(argv)

    try:
        couplings = read_couplings(arguments.netlist.read_text())
    except (NetlistError, OSError) as error:
        print(f"cannot read the couplings: {error}", file=sys.stderr)
        return 2
    print(coupling_table(couplings))
    return 0


if __name__ == "__main__":
    sys.exit(main())
