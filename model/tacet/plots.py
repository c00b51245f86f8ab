"""Datasheet plots from a signoff run folder."""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

from . import model_bench, sndr
from .datasheet import SheetError, describe_run, printed_figures, read_run, worst

MODULE_COMMAND = "python -m tacet.plots"

RANGES = {"high": "100 kOhm range", "low": "10 kOhm range"}
NOISE_ROWS = {"high": "tia_noise_high", "low": "tia_noise_low"}
LOOP_CASES = ("zero_closed", "zero_open", "full_closed", "full_open")
SPOT_HZ = 125e3
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
PILOT_TICKS_KHZ = (8, 10, 20, 50, 100, 130)


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SheetError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["frequency", *names]:
        raise SheetError(f"{path}: the header must be 'frequency {' '.join(names)}'")

    columns = [[] for _ in range(len(names) + 1)]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(columns):
            raise SheetError(f"{path}:{number}: cannot read {line!r}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise SheetError(f"{path}: fewer than two points")
    return columns


def worst_loop_case(printed, range_name):
    """The case of one range with the least phase margin, from the deck's printed figures."""
    margins = {}
    for case in LOOP_CASES:
        name = f"pm_{range_name}_{case}_deg"
        if name not in printed:
            raise SheetError(f"the loop deck printed no {name}")
        margins[case] = printed[name]
    case = min(margins, key=margins.get)
    return case, margins[case]


def bench_corners(run, bench):
    folder = run.folder / "spec" / bench
    if not folder.is_dir():
        raise SheetError(f"{folder} is missing: {bench} was not run")
    found = [path.name for path in folder.iterdir() if path.is_dir()]
    corners = [name for name in run.config.corners if name in found]
    if not corners:
        raise SheetError(f"{folder} holds no corner of {run.config_name}")
    return corners


def worst_sndr_folder(run):
    """The model bench's run folder of the worst SNDR draw, for plots of that conversion."""
    figure = worst(run.of("sndr"), "min")
    if figure is None:
        raise SheetError(f"{run.folder} has no sndr figure")
    name = figure.corner if figure.sample is None else f"{figure.corner}_sample_{figure.sample}"
    return run.folder / "spec" / "model" / name, figure


# Drawing
def new_figure(rows, columns, title, run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(rows, columns, figsize=(8, 5), dpi=100, squeeze=False)
    figure.suptitle(title, fontsize=12)
    caption = describe_run(run).replace("`", "")
    figure.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=8, wrap=True)
    return figure, axes


def save(figure, path, run):
    from matplotlib import pyplot

    figure.tight_layout(rect=(0, 0.05, 1, 0.95))
    figure.savefig(path, metadata={"Software": f"{MODULE_COMMAND} --run {run.folder}"})
    pyplot.close(figure)
    return path


def plot_sndr(run, out):
    found = run.of("sndr")
    if not found:
        raise SheetError(f"{run.folder} has no sndr figure")
    corners = [name for name in run.config.corners if any(figure.corner == name for figure in found)]
    figure, axes = new_figure(1, 1, "SNDR over corners and mismatch draws", run)
    axis = axes[0][0]

    labels = set()
    for position, corner in enumerate(corners):
        at_corner = [item for item in found if item.corner == corner]
        draws = [item for item in at_corner if item.sample is not None]
        nominal = [item for item in at_corner if item.sample is None and item.statistic is None]
        axis.plot([position + 0.04 * (item.sample - 4.5) for item in draws], [item.value for item in draws],
                  "o", color=CORNER_COLOURS.get(corner, "black"), label=None if "draws" in labels else "draws")
        if draws:
            labels.add("draws")
        if nominal:
            axis.plot([position] * len(nominal), [item.value for item in nominal], "D", markersize=9,
                      markerfacecolor="none", color="black",
                      label=None if "nominal" in labels else "nominal draw")
            labels.add("nominal")

    levels = [item.value for item in found]
    for row, style in (("sndr", "-"), ("sndr_stretch", "--")):
        limit = run.config.rows.get(row)
        if limit is not None and limit.minimum is not None:
            label = f"{'stretch' if limit.stretch else 'limit'} {limit.minimum:g} dB"
            axis.axhline(limit.minimum, linestyle=style, color="grey", label=label)
            levels.append(limit.minimum)
    lowest = worst(found, "min")
    axis.set_title(f"worst {lowest.value:.1f} dB at {lowest.where}", fontsize=10)
    axis.set_ylim(min(levels) - 1, max(levels) + 1)
    axis.set_xticks(range(len(corners)), corners)
    axis.set_xlim(-0.5, len(corners) - 0.5)
    axis.set_ylabel("SNDR in fs/24 band (dB)")
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    return save(figure, Path(out) / "sndr.png", run)


def plot_noise(run, out):
    corners = bench_corners(run, "tia_noise")
    figure, axes = new_figure(1, 2, "TIA input-referred current noise, schematic .noise", run)

    for axis, (range_name, range_text) in zip(axes[0], RANGES.items()):
        for corner in corners:
            frequency, noise = read_columns(run.folder / "spec" / "tia_noise" / corner / f"inoise_{range_name}.txt",
                                            ["inoise_spectrum"])
            axis.loglog(frequency, [value * 1e12 for value in noise], color=CORNER_COLOURS.get(corner), label=corner)
        row = run.config.rows.get(NOISE_ROWS[range_name])
        if row is not None and row.maximum is not None:
            label = f"{'stretch' if row.stretch else 'limit'} {row.maximum:g} pA/rtHz at 125 kHz"
            axis.plot([SPOT_HZ], [row.maximum], "kx", markersize=10, label=label)
        axis.axvline(SPOT_HZ, color="grey", linestyle=":")
        axis.set_title(range_text, fontsize=10)
        axis.set_xlabel("Frequency (Hz)")
        axis.set_ylabel("Input noise (pA/rtHz)")
        axis.grid(True, which="major", alpha=0.3)
        axis.legend(fontsize=8)
    return save(figure, Path(out) / "tia_noise.png", run)


def plot_loop(run, out):
    corners = bench_corners(run, "tia_loop")
    title = "TIA loop gain, worst of the four cases (zero or full current, switch closed or open)"
    figure, axes = new_figure(2, 2, title, run)

    for column, (range_name, range_text) in enumerate(RANGES.items()):
        gain_axis, phase_axis = axes[0][column], axes[1][column]
        for corner in corners:
            printed = printed_figures(run, "tia_loop", corner)
            case, margin = worst_loop_case(printed, range_name)
            frequency, gain, phase = read_columns(
                run.folder / "spec" / "tia_loop" / corner / f"loop_{range_name}_{case}.txt", ["gain_db", "phase_deg"])
            label = f"{corner}, {case.replace('_', ' ')}, PM {margin:.1f} deg"
            gain_axis.semilogx(frequency, gain, color=CORNER_COLOURS.get(corner), label=label)
            phase_axis.semilogx(frequency, phase, color=CORNER_COLOURS.get(corner))
        gain_axis.axhline(0, color="grey", linewidth=0.8)
        gain_axis.set_title(range_text, fontsize=10)
        gain_axis.set_ylabel("Loop gain (dB)")
        gain_axis.legend(fontsize=7)
        phase_axis.axhline(-180, color="grey", linewidth=0.8)
        phase_axis.set_ylabel("Phase (deg)")
        phase_axis.set_xlabel("Frequency (Hz)")
        for axis in (gain_axis, phase_axis):
            axis.grid(True, alpha=0.3)
    return save(figure, Path(out) / "tia_loop.png", run)


def read_record(path):
    """The model bench's record of Y in LSB, one value a line after its header."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SheetError(f"{path}: {error.strerror}") from None
    record = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            continue
        try:
            record.append(float(line))
        except ValueError:
            raise SheetError(f"{path}:{number}: cannot read {line!r}") from None
    if len(record) != sndr.SAMPLES:
        raise SheetError(f"{path}: {sndr.SAMPLES} samples expected, found {len(record)}")
    return record


def plot_spectrum(run, out):
    folder, worst_figure = worst_sndr_folder(run)
    record = read_record(folder / model_bench.RECORD)
    fs = sndr.sample_rate(sndr.FASTEST_PERIOD)
    tone = sndr.tone_frequency(fs)
    frequency, power = sndr.dbfs_spectrum(record, fs)
    measured = sndr.sndr_db(record, fs, tone=tone)
    if abs(measured - worst_figure.value) > 0.01:
        raise SheetError(f"{folder}: the record gives {measured:.3f} dB, the run printed {worst_figure.value:.3f} dB")

    figure, axes = new_figure(1, 1, f"Output spectrum at the worst draw, behavioural model, {worst_figure.where}", run)
    axis = axes[0][0]
    axis.plot([value / 1e3 for value in frequency], power, color="tab:blue", linewidth=0.6)
    low, high = (edge / 1e3 for edge in sndr.band_edges(fs))
    axis.axvspan(low, high, color="tab:orange", alpha=0.15, label=f"fs/24 band, SNDR {measured:.1f} dB")
    axis.set_xlim(0, fs / 2e3)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Power per bin (dBFS), 4-term Blackman-Harris")
    axis.set_title(f"2^14 samples, -1 dBFS pilot tone at {tone / 1e3:g} kHz", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    return save(figure, Path(out) / "spectrum.png", run)


@dataclass(frozen=True)
class SweepPoint:
    period: int
    fs_hz: float
    pilot_hz: float
    sndr_db: float
    tia_band_uv: float


def read_sweep(path):
    """The model bench's SNDR at each PERIOD of its sweep."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SheetError(f"{path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or ",".join(lines[0]) != model_bench.SWEEP_HEADER:
        raise SheetError(f"{path}: the header must be {model_bench.SWEEP_HEADER}")
    points = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            period, fs_hz, pilot_hz, sndr_db, tia_band_uv = fields
            points.append(SweepPoint(int(period), float(fs_hz), float(pilot_hz), float(sndr_db), float(tia_band_uv)))
        except ValueError:
            raise SheetError(f"{path}:{number}: cannot read {','.join(fields)!r}") from None
    if len(points) < 2 or any(not sndr.FASTEST_PERIOD <= point.period <= sndr.SLOWEST_PERIOD for point in points):
        raise SheetError(f"{path}: two periods or more from {sndr.FASTEST_PERIOD} to {sndr.SLOWEST_PERIOD} expected")
    return points


def sweeps(run):
    """Each model bench run's sweep, by its place (tt, ff_hot sample 3)."""
    folder = run.folder / "spec" / "model"
    found = {}
    for path in sorted(folder.glob(f"*/{model_bench.SWEEP}")):
        where = path.parent.name.replace("_sample_", " sample ")
        found[where] = read_sweep(path)
    if not found:
        raise SheetError(f"{folder} holds no {model_bench.SWEEP}: the model bench did not run there")
    return found


def worst_sweep(found):
    """The place whose sweep reaches the lowest SNDR."""
    return min(found, key=lambda name: min(point.sndr_db for point in found[name]))


def plot_pilot(run, out):
    found = sweeps(run)
    where = worst_sweep(found)
    worst_points = found[where]

    figure, axes = new_figure(1, 1, "SNDR against the pilot frequency, behavioural model", run)
    axis = axes[0][0]
    for name, points in found.items():
        if name != where:
            axis.semilogx([point.pilot_hz / 1e3 for point in points], [point.sndr_db for point in points],
                          color="lightgrey", linewidth=0.8)
    axis.semilogx([point.pilot_hz / 1e3 for point in worst_points], [point.sndr_db for point in worst_points], "o-",
                  color="tab:red", label=f"worst draw, {where}")
    for point in (worst_points[0], worst_points[-1]):
        axis.annotate(f"P = {point.period}", (point.pilot_hz / 1e3, point.sndr_db), textcoords="offset points",
                      xytext=(0, -14), ha="center", fontsize=8)

    levels = [point.sndr_db for points in found.values() for point in points]
    limit = run.config.rows.get("sndr")
    if limit is not None and limit.minimum is not None:
        axis.axhline(limit.minimum, linestyle="-", color="grey", label=f"limit {limit.minimum:g} dB")
        levels.append(limit.minimum)
    axis.set_ylim(min(levels) - 2, max(levels) + 1)
    axis.set_title(f"-1 dBFS tone at fs*21/80, fs = 32 MHz/P, TIA noise folded at each fs ({len(found)} runs)",
                   fontsize=10)
    axis.set_xticks(PILOT_TICKS_KHZ, [f"{tick:g}" for tick in PILOT_TICKS_KHZ])
    axis.set_xlabel("Pilot frequency (kHz)")
    axis.set_ylabel("SNDR in fs/24 band (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    return save(figure, Path(out) / "sndr_pilot.png", run)


PLOTS = {"sndr": plot_sndr, "spectrum": plot_spectrum, "noise": plot_noise, "loop": plot_loop, "pilot": plot_pilot}
DEFAULT_PLOTS = ("sndr", "spectrum", "noise", "loop")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE_COMMAND, exit_on_error=False,
                                     description="Draw the datasheet's plots from a signoff run.")
    parser.add_argument("--run", required=True, help="a signoff run folder (build/signoff/NAME)")
    parser.add_argument("--limits", default="signoff/tacet.toml", help="its configuration")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--plot", nargs="+", choices=list(PLOTS), default=list(DEFAULT_PLOTS))
    try:
        arguments = parser.parse_args(argv)
        run = read_run(arguments.run, arguments.limits)
        for name in arguments.plot:
            print(PLOTS[name](run, arguments.out))
    except (argparse.ArgumentError, SheetError) as error:
        print(f"{MODULE_COMMAND}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
