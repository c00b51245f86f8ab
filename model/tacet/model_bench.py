"""Model bench: the converter's block parameters at one corner and mismatch sample."""

import argparse
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks, conversion, converter, folding, sndr
from .converter import SearchError, find_trip
from .table import TableError, read_table
from .ngspice import Session, SimulationError, pick, prepare, run_batch

# Comparator memory: firings before the tested one, and the run's distance from it on the plates
MEMORY_RUN = 8
MEMORY_RUN_LSB = 16

TABLE = Path("rtl/estimate_table.svh")

# The record of Y behind model.sndr_db, for the datasheet's spectrum
RECORD = "sndr_record.txt"

# The TIA's output noise density, and the SNDR at these PERIOD values for the datasheet's plot
# against the pilot frequency. sndr_db is the one at P = 64 and sndr_slow_db the one at 1023.
TIA_SPECTRUM = "tia_noise.txt"
PERIOD_SWEEP = (64, 80, 96, 128, 160, 256, 384, 512, 768, 1023)
SWEEP = "sndr_periods.csv"
SWEEP_HEADER = "period,fs_hz,pilot_hz,sndr_db,tia_band_uv"


class BenchError(RuntimeError):
    """The bench was started without what it needs."""


@dataclass(frozen=True)
class Sample:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    vrefp: float
    vrefn: float
    vmid: float
    seed: int

    @property
    def lsb(self):
        return converter.lsb(self.vrefp, self.vrefn)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path


def sample_from_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREFP", "SIGNOFF_VREFN",
             "SIGNOFF_VMID")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the bench runs under signoff")
    try:
        references = [float(os.environ[name]) for name in names[3:]]
    except ValueError:
        raise BenchError("the corner's vdd, vrefp, vrefn and vmid must be numbers") from None
    # signoff sets a seed for each mismatch sample and none for the nominal draw, which takes 0
    try:
        seed = int(os.environ.get("SIGNOFF_SEED") or "0")
    except ValueError:
        raise BenchError("SIGNOFF_SEED must be an integer") from None
    files = [Path(os.environ[name]).resolve() for name in names[1:3]]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return Sample(prepare(Path(os.environ["SIGNOFF_DIR"]).resolve()), *files, *references, seed)


# DAC

def dac_figures(root, sample):
    deck = sample.write("dac.sp", blocks.sar_deck(root, sample.header, sample.netlist))
    with Session(deck, sample.folder / "dac.log") as session:
        steps = blocks.DacBench(session).steps()

    weights = [steps[f"b{bit}"] / sample.lsb for bit in range(blocks.BITS)]
    half_step = steps["bt"] / sample.lsb
    dnl = converter.carry_dnl(weights)
    _, worst = converter.largest(dnl)

    figures = {f"w{bit}_lsb": weights[bit] for bit in reversed(range(blocks.BITS))}
    figures["half_step_lsb"] = half_step
    figures["dac_gain"] = converter.array_gain(weights, half_step, sample.vrefp, sample.vrefn, sample.vmid)
    figures.update({f"dnl_{code}_lsb": value for code, value in sorted(dnl.items(), reverse=True)})
    figures["carry_dnl_lsb"] = abs(worst)
    return figures


# Comparator

def search(bench, run_offset=0.0):
    """Trip point, with the run (if any) that far from the tested level on the plates."""
    return find_trip(lambda step: bench.trial(step, step + run_offset),
                     -blocks.TRIP_BRACKET, blocks.TRIP_BRACKET, blocks.TRIP_HALVINGS, blocks.TRIP_SPAN)


def comparator_figures(root, sample):
    noise_text = blocks.noise_deck(root, sample.header, sample.netlist)
    trip_text = blocks.comparator_deck(sample.header, sample.netlist)
    blocks.check_draw_order(noise_text, trip_text)

    deck = sample.write("trip.sp", trip_text)
    with Session(deck, sample.folder / "trip.log") as session:
        bench = blocks.ComparatorBench(session)
        sampling = bench.sampling_noise()
        found = search(bench)

    noise = run_batch(sample.write("noise.sp", noise_text), sample.folder / "noise.log")
    return {"trip_mv": found.trip * 1e3,
            "pedestal_mv": found.one.pedestal * 1e3,
            "noise_lsb": pick(noise, "sigma_lsb", "the noise deck"),
            "ktc_uv": sampling * 1e6}


def sar_trip_figures(root, sample, code=blocks.SarFiring.code):
    """Trip point and pedestal as the SAR fires through its own dac_switch cells, at a code.

    The trip point moves with the plates' impedance, so this search gives the offset that
    the channel sees at the repeat firings of a conversion that ends on that code. It costs
    about ten CPU-seconds a trial, too slow for every sample.
    """
    name = f"sar_trip_{code}"
    deck = sample.write(f"{name}.sp", blocks.sar_deck(root, sample.header, sample.netlist, blocks.SarFiring(code)))
    with Session(deck, sample.folder / f"{name}.log") as session:
        bench = blocks.SarTripBench(session, sample.vrefp, sample.vrefn, blocks.SarFiring(code))
        found = find_trip(bench.trial, -blocks.SAR_TRIP_BRACKET, blocks.SAR_TRIP_BRACKET, blocks.TRIP_HALVINGS,
                          blocks.TRIP_SPAN)
    return {"trip_mv": found.trip * 1e3, "pedestal_mv": found.one.pedestal * 1e3}


def sar_trips(root, sample, codes):
    """sar_trip_figures at each code, searched side by side, as {code: figures}."""
    codes = sorted(codes)
    if not codes:
        return {}
    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        found = list(pool.map(lambda code: sar_trip_figures(root, sample, code), codes))
    return dict(zip(codes, found))


def memory_figures(root, sample):
    """Trip point after a run of ones and after a run of zeros, and when fresh."""
    with Session(sample.write("trip.sp", blocks.comparator_deck(sample.header, sample.netlist)),
                 sample.folder / "trip.log") as session:
        fresh = search(blocks.ComparatorBench(session))

    firings = blocks.Firings(MEMORY_RUN)
    run_offset = MEMORY_RUN_LSB * sample.lsb
    with Session(sample.write("memory.sp", blocks.comparator_deck(sample.header, sample.netlist, firings)),
                 sample.folder / "memory.log") as session:
        bench = blocks.ComparatorBench(session, firings)
        after_ones = search(bench, -run_offset)
        after_zeros = search(bench, run_offset)

    for name, found, wanted in (("ones", after_ones, True), ("zeros", after_zeros, False)):
        for trial in (found.one, found.zero):
            if any(decision != wanted for decision in trial.run):
                raise SearchError(f"the run of {name} decided {trial.run} at the last bracket")
    return {"trip_mv": fresh.trip * 1e3,
            "trip_after_ones_mv": after_ones.trip * 1e3,
            "trip_after_zeros_mv": after_zeros.trip * 1e3,
            "memory_lsb": (after_ones.trip - after_zeros.trip) / sample.lsb,
            "resolution_lsb": max(found.resolution for found in (fresh, after_ones, after_zeros)) / sample.lsb}


# TIA and the converter's offset

def tia_figures(root, sample, highest=None):
    """TIA offset, transimpedance, integrated output noise and its spectrum, and the transfer past
    the highest current.

    Without highest the sweep reaches past the -1 dBFS tone's peak, set from this TIA's own
    transimpedance and offset.
    """
    deck = sample.write("tia.sp", blocks.tia_deck(root, sample.header, sample.netlist))
    with Session(deck, sample.folder / "tia.log") as session:
        bench = blocks.TiaBench(session)
        zero, vrefn = bench.output(0.0)
        lit, _ = bench.output(blocks.TIA_TEST_CURRENT)
        offset = zero - vrefn
        transimpedance = (lit - zero) / blocks.TIA_TEST_CURRENT
        if highest is None:
            highest = conversion.tone_peak_current(transimpedance, offset, sample.vrefp, sample.vrefn)
        currents, outputs = bench.transfer(highest)
        noise = bench.noise(TIA_SPECTRUM)
    figures = {"tia_offset_mv": offset * 1e3,
               "transimpedance_kohm": transimpedance / 1e3,
               "tia_noise_uv": noise * 1e6,
               "transfer_top_ua": currents[-1] * 1e6}
    return figures, conversion.TiaTransfer(currents, outputs), folding.read_spectrum(sample.folder / TIA_SPECTRUM)


def offset_figures(figures, sample):
    offset = converter.converter_offset(figures["trip_mv"] * 1e-3, figures["pedestal_mv"] * 1e-3,
                                        figures["dac_gain"], figures["tia_offset_mv"] * 1e-3, sample.lsb)
    dead_zone = converter.dead_zone(offset, sample.lsb, figures["transimpedance_kohm"] * 1e3)
    return {"offset_lsb": offset, "dead_zone_ua": dead_zone * 1e6}


# The behavioural conversion

def sar_model(root, figures, sample):
    """The SAR at this corner and draw, in LSB at its input, from the block figures.

    The comparator's noise and the kT/C noise are input-referred. The TIA's noise is not white,
    so it comes as a record of its own (conversion.model_sndr). The SAR's own offset is the trip
    point less the pedestal, through G; the TIA's offset stays in the transfer.
    """
    gain = figures["dac_gain"]
    weights = [figures[f"w{bit}_lsb"] for bit in range(blocks.BITS)]
    offset = converter.sar_offset(figures["trip_mv"] * 1e-3, figures["pedestal_mv"] * 1e-3, gain, sample.lsb)
    return conversion.Converter(weights, figures["half_step_lsb"], gain, offset, figures["noise_lsb"] / gain,
                                figures["ktc_uv"] * 1e-6 / sample.lsb, read_table(Path(root) / TABLE))


def sndr_figures(root, figures, transfer, spectrum, sample):
    """SNDR at every PERIOD of the sweep, with the TIA's noise folded at each rate.

    The record of Y at P = 64 and the sweep itself are written to the sample's folder.
    """
    sar = sar_model(root, figures, sample)
    arguments = (sar, transfer, figures["transimpedance_kohm"] * 1e3, figures["tia_offset_mv"] * 1e-3,
                 sample.vrefp, sample.vrefn, sample.seed)
    rows = []
    for period in PERIOD_SWEEP:
        fs = sndr.sample_rate(period)
        sndr_db, record = conversion.model_sndr(*arguments, period=period, tia_noise=spectrum)
        band = spectrum.band_power(fs, *sndr.band_edges(fs))
        rows.append((period, fs, sndr.tone_frequency(fs), sndr_db, math.sqrt(band) * 1e6))
        if period == sndr.FASTEST_PERIOD:
            np.savetxt(sample.folder / RECORD, record, fmt="%.4f",
                       header=f"Y in LSB, {len(record)} samples at {fs:g} Hz (P = {period}), pilot tone at "
                              f"{sndr.tone_frequency(fs):g} Hz, seed {sample.seed}; SNDR {sndr_db:.3f} dB")
    lines = [SWEEP_HEADER] + [f"{period},{fs:.6g},{pilot:.6g},{value:.4f},{band:.4f}"
                              for period, fs, pilot, value, band in rows]
    sample.write(SWEEP, "\n".join(lines) + "\n")

    by_period = {row[0]: row for row in rows}
    fast, slow = by_period[sndr.FASTEST_PERIOD], by_period[sndr.SLOWEST_PERIOD]
    sampled = math.hypot(figures["tia_noise_uv"], figures["ktc_uv"]) * 1e-6 / sample.lsb
    return {"sar_offset_lsb": sar.offset, "comparator_noise_input_lsb": sar.comparator_noise,
            "sampled_noise_lsb": sampled, "tia_band_uv": fast[4], "tia_band_slow_uv": slow[4],
            "sndr_db": fast[3], "sndr_slow_db": slow[3]}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def codes_argument(text):
    try:
        codes = sorted({int(word) for word in text.split(",")})
    except ValueError:
        raise argparse.ArgumentTypeError(f"codes must be integers with commas between them, got {text!r}") from None
    if not codes or codes[0] < 0 or codes[-1] >= converter.LEVELS:
        raise argparse.ArgumentTypeError(f"codes must lie from 0 to {converter.LEVELS - 1}, got {text!r}")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tacet.model_bench", description=__doc__)
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--memory", action="store_true",
                        help="measure the comparator's memory instead of the block parameters")
    parser.add_argument("--trip-codes", type=codes_argument, metavar="CODES",
                        help="measure the trip point through the SAR's own switches at these codes instead, "
                             "with commas between them")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()

    try:
        sample = sample_from_environment()
        if arguments.memory:
            figures = memory_figures(root, sample)
        elif arguments.trip_codes:
            figures = {}
            for code, found in sar_trips(root, sample, arguments.trip_codes).items():
                figures[f"trip_{code}_mv"] = found["trip_mv"]
                figures[f"pedestal_{code}_mv"] = found["pedestal_mv"]
        else:
            figures = dac_figures(root, sample)
            figures.update(comparator_figures(root, sample))
            tia, transfer, spectrum = tia_figures(root, sample)
            figures.update(tia)
            figures.update(offset_figures(figures, sample))
            figures.update(sndr_figures(root, figures, transfer, spectrum, sample))
    except (BenchError, SimulationError, SearchError, TableError, OSError, ValueError) as error:
        print(f"model bench cannot run: {error}", file=sys.stderr)
        return 1

    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
