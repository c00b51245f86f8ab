"""Agreement bench: the transistor channel's three codes against the model with every noise at zero."""

import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import conversion, converter, model_bench
from .converter import SearchError
from .model_bench import BenchError, sample_from_environment
from .ngspice import Batch, SimulationError, pick
from .table import REPEATS, STEPS_PER_LSB, TableError

CHANNEL_DECK = Path("benches/channel.sp")

# 10, 50 and 90 % of the high range's 8 uA, as the channel deck converts them
SHARES = (10, 50, 90)
FULL_SCALE = 8e-6

# The model's first pass takes the trip point at mid-scale. A later pass that moves a code
# needs the trip point there too, and this many passes must leave every code where it was.
FIRST_CODE = 511
TRIP_PASSES = 3

# A residue this far from the repeat threshold must fire the same way every time
CLEAR_LSB = 0.05

# Lines of the channel deck that this bench replaces. The deck sets P and includes its
# body from beside it, which holds the include of the SPICE levels.
BODY_LINE = re.compile(r"^\.include\s+([\w.-]+\.spice)\s*$", re.MULTILINE)
INCLUDE_LINE = re.compile(r"^\.include\s+\.\./spice/tacet\.spice\s*$", re.MULTILINE)
END_LINE = re.compile(r"^\.end\s*$", re.MULTILINE)


def currents():
    return {share: share / 100 * FULL_SCALE for share in SHARES}


def channel_deck(root, sample):
    """The channel deck with this run's models and cells, its corner's parameters and our currents.

    signoff appends a deck's corner parameters after the deck's own, and so do we, because
    the later .param wins.
    """
    root = Path(root)
    deck = root / CHANNEL_DECK
    text = BODY_LINE.sub(lambda match: body(deck.parent / match.group(1)), deck.read_text())
    if len(INCLUDE_LINE.findall(text)) != 1 or len(END_LINE.findall(text)) != 1:
        raise BenchError(f"{CHANNEL_DECK} must include ../spice/tacet.spice once and end once")

    # The SPICE levels go into the run folder with $ROOT written out, as signoff does for a
    # deck, because d_cosim finds the logic's image through it.
    levels = sample.folder / "spice"
    levels.mkdir(exist_ok=True)
    for source in sorted((root / "spice").glob("*.spice")):
        (levels / source.name).write_text(source.read_text().replace("$ROOT", str(root)))

    includes = "\n".join([f".include {sample.header}", f".include {sample.netlist}",
                          f".include {levels / 'tacet.spice'}"])
    text = INCLUDE_LINE.sub(lambda _: includes, text)
    overrides = [f".param vdd={sample.vdd:.6g} vrefp={sample.vrefp:.6g} vrefn={sample.vrefn:.6g} vmid={sample.vmid:.6g}",
                 " ".join([".param"] + [f"i{share}={current:.6g}" for share, current in currents().items()])]
    return END_LINE.sub(lambda _: "\n".join(overrides + [".end"]), text)


def body(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text().rstrip("\n")


def start_channel(root, sample):
    """The transistor channel, started in the background so that the model's decks run beside it."""
    deck = sample.write("channel.sp", channel_deck(root, sample))
    return Batch(deck, sample.folder / "channel.log")


def transistor_results(channel):
    """(Y, code, count of ones) of each share's conversion on the transistors."""
    found = channel.wait()
    return {share: tuple(pick(found, f"{name}_{share}", "the channel deck") for name in ("y", "code", "count"))
            for share in SHARES}


def split_counts(counts, residues):
    """Conversions whose repeat firings split although the residue lies clear of the threshold.

    Without noise a frozen residue fires 0 or 18 ones. A split count where the model puts the
    residue more than CLEAR_LSB from the threshold is a decision that the integration read wrongly.
    """
    if len(counts) != len(residues):
        raise ValueError(f"{len(counts)} counts against {len(residues)} residues")
    return sum(1 for count, residue in zip(counts, residues)
               if 0 < count < REPEATS and abs(residue) > CLEAR_LSB)


def convert_at_codes(sar, inputs, trips, codes, gain, step):
    """Each input converted with the SAR offset of the trip point at its own code."""
    results = []
    for value, code in zip(inputs, codes):
        trip = trips[code]
        offset = converter.sar_offset(trip["trip_mv"] * 1e-3, trip["pedestal_mv"] * 1e-3, gain, step)
        results.append(replace(sar, offset=offset).convert([value]))
    return conversion.Conversions(*(np.concatenate([getattr(result, name) for result in results])
                                    for name in ("code", "count", "y", "residue")))


def settled_conversions(sar, inputs, trip_search, gain, step):
    """Quiet conversions whose every code was converted with the trip point at that code.

    The trip point depends on which plates sit on VREFP, so a conversion is converted again
    with the trip point at the code it reached until no code moves. trip_search(codes)
    returns {code: figures} for codes not searched yet.
    """
    trips = trip_search([FIRST_CODE])
    codes = [FIRST_CODE] * len(inputs)
    for _ in range(TRIP_PASSES):
        results = convert_at_codes(sar, inputs, trips, codes, gain, step)
        reached = [int(code) for code in results.code]
        if reached == codes:
            return results, trips
        trips.update(trip_search(set(reached) - trips.keys()))
        codes = reached
    raise BenchError(f"the model's codes still moved after {TRIP_PASSES} passes with the trip point "
                     f"at each code (last {codes})")


def model_results(root, sample):
    """Block figures at this corner, then the three conversions with every noise at zero."""
    figures = model_bench.dac_figures(root, sample)
    tia, transfer, _ = model_bench.tia_figures(root, sample, highest=max(currents().values()))
    figures.update(tia)
    figures.update(noise_lsb=0.0, ktc_uv=0.0, trip_mv=0.0, pedestal_mv=0.0)
    sar = model_bench.sar_model(root, figures, sample).quiet()
    inputs = conversion.quiet_inputs(transfer, list(currents().values()), sample.vrefp, sample.vrefn)
    results, trips = settled_conversions(sar, inputs, lambda codes: model_bench.sar_trips(root, sample, codes),
                                         figures["dac_gain"], sample.lsb)
    return figures, trips, results


def largest_difference(differences):
    """Share and size of the largest |difference| in a {share: LSB} map; the first such on a tie."""
    share = max(differences, key=lambda key: abs(differences[key]))
    return share, abs(differences[share])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tacet.agree_bench", description=__doc__)
    parser.add_argument("--root", default=".", help="project root")
    root = Path(parser.parse_args(argv).root).resolve()

    channel = None
    try:
        sample = sample_from_environment()
        channel = start_channel(root, sample)
        figures, trips, model = model_results(root, sample)
        transistors = transistor_results(channel)
    except (BenchError, SimulationError, SearchError, TableError, OSError, ValueError) as error:
        print(f"agreement bench cannot run: {error}", file=sys.stderr)
        return 1
    finally:
        if channel is not None:
            channel.stop()

    printed = {"transimpedance_kohm": figures["transimpedance_kohm"], "tia_offset_mv": figures["tia_offset_mv"],
               "dac_gain": figures["dac_gain"], "half_step_lsb": figures["half_step_lsb"],
               "trip_mid_mv": trips[FIRST_CODE]["trip_mv"], "pedestal_mv": trips[FIRST_CODE]["pedestal_mv"]}
    differences = {}
    for index, share in enumerate(SHARES):
        y, code, count = transistors[share]
        reached = int(model.code[index])
        differences[share] = (model.y[index] - y) / STEPS_PER_LSB
        printed.update({f"code_{share}": code, f"model_code_{share}": reached,
                        f"count_{share}": count, f"model_count_{share}": model.count[index],
                        f"y_{share}": y, f"model_y_{share}": model.y[index],
                        f"trip_{share}_mv": trips[reached]["trip_mv"],
                        f"residue_{share}_lsb": model.residue[index], f"diff_{share}_lsb": differences[share]})
    printed["max_diff_lsb"] = largest_difference(differences)[1]
    printed["channel_cpu_s"] = channel.cpu_seconds
    printed["split_counts"] = split_counts([transistors[share][2] for share in SHARES], model.residue)
    printed["cpu_s"] = model_bench.cpu_seconds()
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
