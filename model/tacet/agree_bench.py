"""Agreement bench: the transistor channel's three codes against the model with every noise at zero."""

import argparse
import re
import sys
from pathlib import Path

from . import conversion, model_bench
from .converter import SearchError
from .model_bench import BenchError, sample_from_environment
from .ngspice import SimulationError, pick, run_batch
from .table import STEPS_PER_LSB, TableError

CHANNEL_DECK = Path("benches/channel.sp")

# 10, 50 and 90 % of the high range's 8 uA, as the channel deck converts them
SHARES = (10, 50, 90)
FULL_SCALE = 8e-6

# Lines of the channel deck that this bench replaces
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
    text = (root / CHANNEL_DECK).read_text()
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


def transistor_results(root, sample):
    deck = sample.write("channel.sp", channel_deck(root, sample))
    found = run_batch(deck, sample.folder / "channel.log")
    return {share: (pick(found, f"y_{share}", "the channel deck"), pick(found, f"code_{share}", "the channel deck"))
            for share in SHARES}


def model_results(root, sample):
    """Block figures at this corner, then the three conversions with every noise at zero."""
    figures = model_bench.dac_figures(root, sample)
    figures.update(model_bench.sar_trip_figures(root, sample))
    tia, transfer = model_bench.tia_figures(root, sample, highest=max(currents().values()))
    figures.update(tia)
    figures.update(noise_lsb=0.0, ktc_uv=0.0)
    sar = model_bench.sar_model(root, figures, sample).quiet()
    results = conversion.quiet_conversions(sar, transfer, list(currents().values()), sample.vrefp, sample.vrefn)
    return figures, sar, results


def largest_difference(differences):
    """Share and size of the largest |difference| in a {share: LSB} map; the first such on a tie."""
    share = max(differences, key=lambda key: abs(differences[key]))
    return share, abs(differences[share])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tacet.agree_bench", description=__doc__)
    parser.add_argument("--root", default=".", help="project root")
    root = Path(parser.parse_args(argv).root).resolve()

    try:
        sample = sample_from_environment()
        figures, sar, model = model_results(root, sample)
        transistors = transistor_results(root, sample)
    except (BenchError, SimulationError, SearchError, TableError, OSError, ValueError) as error:
        print(f"agreement bench cannot run: {error}", file=sys.stderr)
        return 1

    printed = {"sar_offset_lsb": sar.offset, "transimpedance_kohm": figures["transimpedance_kohm"],
               "tia_offset_mv": figures["tia_offset_mv"], "dac_gain": figures["dac_gain"],
               "half_step_lsb": figures["half_step_lsb"]}
    differences = {}
    for index, share in enumerate(SHARES):
        y, code = transistors[share]
        differences[share] = (model.y[index] - y) / STEPS_PER_LSB
        printed.update({f"code_{share}": code, f"model_code_{share}": model.code[index],
                        f"y_{share}": y, f"model_y_{share}": model.y[index],
                        f"residue_{share}_lsb": model.residue[index], f"diff_{share}_lsb": differences[share]})
    printed["max_diff_lsb"] = largest_difference(differences)[1]
    printed["cpu_s"] = model_bench.cpu_seconds()
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
