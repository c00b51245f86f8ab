"""The TIA's noise device by device, from the tia_noise_trace deck's ngspice raw files."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

RANGES = {"high": "100 kOhm range", "low": "10 kOhm range"}
BENCH = "tia_noise_trace"

# Parts of a device's noise as ngspice names them, and the column each goes to
FLICKER_PARTS = ("1overf",)
WHITE_PARTS = ("id", "thermal")
MOSFET_PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")

# The TIA's own cells; anything else is the bench's sources and the converter's load
TIA_PREFIX = "xdut.xcore."


class TraceError(RuntimeError):
    """A raw file is missing, garbled or lacks a vector that the table needs."""


def read_raw(path):
    """Vectors of a one-point ngspice ASCII raw file, by name with v() and i() removed."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TraceError(f"{path}: {error.strerror}") from None
    try:
        start = lines.index("Variables:") + 1
        end = lines.index("Values:")
    except ValueError:
        raise TraceError(f"{path}: not an ngspice ASCII raw file") from None

    names = []
    for line in lines[start:end]:
        fields = line.split()
        if len(fields) < 2:
            raise TraceError(f"{path}: cannot read the variable line {line!r}")
        names.append(re.sub(r"^[vi]\((.*)\)$", r"\1", fields[1]))

    fields = " ".join(lines[end + 1:]).split()
    if len(fields) < len(names) + 1:
        raise TraceError(f"{path}: {len(names)} variables but {len(fields) - 1} values")
    try:
        numbers = [float(field.split(",")[0]) for field in fields[1:len(names) + 1]]
    except ValueError:
        raise TraceError(f"{path}: a value is not a number") from None
    return dict(zip(names, numbers))


def device_part(name, prefix):
    """(instance, part) of one contribution vector under prefix, or None for another vector.

    MOSFETs read onoise.m.<path>.<model>[.<part>], resistors onoise_r.<path>.r(body|head)[_<part>]
    and top-level elements onoise_<name>[_<part>]. The part is 'total' for the device's sum.
    """
    if not name.startswith(prefix) or len(name) == len(prefix) or name[len(prefix)] not in "._":
        return None
    rest = name[len(prefix) + 1:]
    if rest in ("spectrum", ""):
        return None

    if rest.startswith("m."):
        match = re.fullmatch(r"m\.(.+?)\.m[a-z0-9_]+?(?:\.(" + "|".join(MOSFET_PARTS) + r"))?", rest)
        if match is None:
            raise TraceError(f"cannot read the MOSFET vector {name}")
        return match[1], match[2] or "total"

    match = re.fullmatch(r"(.+?)(?:_(1overf|thermal))?", rest)
    instance = re.sub(r"^r\.", "", match[1])
    instance = re.sub(r"\.r(body|head)$", "", instance)
    return instance, match[2] or "total"


def contributions(vectors, prefix):
    """Each instance's noise as {'total', 'flicker', 'white'}, parts of one instance added in power."""
    power = {}
    for name, value in vectors.items():
        found = device_part(name, prefix)
        if found is None:
            continue
        instance, part = found
        if part in FLICKER_PARTS:
            column = "flicker"
        elif part in WHITE_PARTS:
            column = "white"
        elif part == "total":
            column = "total"
        else:
            continue
        entry = power.setdefault(instance, {"total": 0.0, "flicker": 0.0, "white": 0.0})
        entry[column] += value * value
    return {instance: {column: math.sqrt(value) for column, value in entry.items()}
            for instance, entry in power.items()}


@dataclass
class Row:
    device: str
    input_pa: float      # input-referred at the spot frequency, pA/rtHz
    flicker_pa: float
    white_pa: float
    output_uv: float     # integrated output noise, µV rms


@dataclass
class Trace:
    corner: str
    range_name: str
    input_pa: float
    output_uv: float
    rows: list


def pick(vectors, name, path):
    if name not in vectors:
        raise TraceError(f"{path} has no {name}")
    return vectors[name]


def device_name(instance):
    """xdut.xcore.xamp.xminn reads amp MINN; the bench's own elements keep their names."""
    if not instance.startswith(TIA_PREFIX):
        return f"load and bench: {instance}"
    cell, _, device = instance[len(TIA_PREFIX):].partition(".")
    return f"{cell[1:]} {device[1:].upper()}"


def trace(folder, corner, range_name):
    """One corner and range of a run folder, rows sorted by input-referred noise, largest first."""
    spot_path = Path(folder) / f"spot_{range_name}.raw"
    total_path = Path(folder) / f"total_{range_name}.raw"
    spot = read_raw(spot_path)
    total = read_raw(total_path)

    input_noise = pick(spot, "inoise_spectrum", spot_path)
    output_noise = pick(spot, "onoise_spectrum", spot_path)
    if input_noise <= 0:
        raise TraceError(f"{spot_path}: input noise of {input_noise}")
    gain = output_noise / input_noise
    integrated = pick(total, "onoise_total", total_path)

    at_spot = contributions(spot, "onoise")
    over_band = contributions(total, "onoise_total")
    if not at_spot or set(at_spot) != set(over_band):
        raise TraceError(f"{folder}: the spot and integrated runs list different devices")
    check_sum(at_spot, output_noise, spot_path)
    check_sum(over_band, integrated, total_path)

    rows = [Row(device_name(instance), parts["total"] / gain * 1e12, parts["flicker"] / gain * 1e12,
                parts["white"] / gain * 1e12, over_band[instance]["total"] * 1e6)
            for instance, parts in at_spot.items()]
    rows.sort(key=lambda row: (-row.input_pa, -row.output_uv, row.device))
    return Trace(corner, range_name, input_noise * 1e12, integrated * 1e6, rows)


def check_sum(parts, total, path):
    """The devices must add up, in power, to ngspice's own total within 1 %."""
    added = math.sqrt(sum(entry["total"] ** 2 for entry in parts.values()))
    if total <= 0 or abs(added / total - 1) > 0.01:
        raise TraceError(f"{path}: devices add up to {added:.4g} against a total of {total:.4g}")


def table(traces, rows=10):
    """Markdown tables, one a range and corner: the devices among the largest at 125 kHz or over
    the band, and the rest together."""
    text = []
    for item in traces:
        text += [f"### {RANGES[item.range_name]}, {item.corner}", "",
                 f"Input noise {item.input_pa:.3f} pA/rtHz at 125 kHz, output noise {item.output_uv:.1f} µV rms "
                 "from 1 Hz to 100 MHz.", "",
                 "| device | at 125 kHz (pA/rtHz) | flicker | white | share | output (µV rms) | share |",
                 "|---|---|---|---|---|---|---|"]
        by_output = sorted(item.rows, key=lambda row: (-row.output_uv, row.device))[:rows]
        shown = [row for row in item.rows if row in item.rows[:rows] or row in by_output]
        for row in shown:
            text.append(f"| {row.device} | {row.input_pa:.3f} | {row.flicker_pa:.3f} | {row.white_pa:.3f} "
                        f"| {100 * (row.input_pa / item.input_pa) ** 2:.1f} % | {row.output_uv:.1f} "
                        f"| {100 * (row.output_uv / item.output_uv) ** 2:.1f} % |")
        rest = [row for row in item.rows if row not in shown]
        if rest:
            spot = math.sqrt(sum(row.input_pa ** 2 for row in rest))
            band = math.sqrt(sum(row.output_uv ** 2 for row in rest))
            text.append(f"| {len(rest)} others | {spot:.3f} | | | {100 * (spot / item.input_pa) ** 2:.1f} % "
                        f"| {band:.1f} | {100 * (band / item.output_uv) ** 2:.1f} % |")
        text.append("")
    return "\n".join(text)


def summary(traces, rows=10):
    """Two markdown tables with a column for each range and corner: input noise at 125 kHz and
    output noise over the band. A device is listed when it is among the largest in any column."""
    columns = [f"{RANGES[item.range_name]}, {item.corner}" for item in traces]
    found = [{row.device: row for row in item.rows} for item in traces]
    text = []
    for title, value, unit, digits in (("Input noise at 125 kHz", "input_pa", "pA/rtHz", 3),
                                       ("Output noise from 1 Hz to 100 MHz", "output_uv", "µV rms", 1)):
        listed = []
        for item in traces:
            for row in sorted(item.rows, key=lambda row: (-getattr(row, value), row.device))[:rows]:
                if row.device not in listed:
                    listed.append(row.device)
        listed.sort(key=lambda device: -max(getattr(rows_of[device], value) for rows_of in found))
        text += [f"{title} ({unit})", "", "| device | " + " | ".join(columns) + " |",
                 "|---" * (len(columns) + 1) + "|"]
        for device in listed:
            text.append(f"| {device} | " + " | ".join(f"{getattr(rows_of[device], value):.{digits}f}" for rows_of in found)
                        + " |")
        rest = [math.sqrt(sum(getattr(row, value) ** 2 for row in item.rows if row.device not in listed))
                for item in traces]
        text.append("| others | " + " | ".join(f"{figure:.{digits}f}" for figure in rest) + " |")
        text.append("| total | " + " | ".join(f"{getattr(item, value):.{digits}f}" for item in traces) + " |")
        text.append("")
    return "\n".join(text)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff sim output folder of the tia_noise_trace bench")
    parser.add_argument("--corners", required=True, help="comma-separated corners, in table order")
    parser.add_argument("--rows", type=int, default=10)
    parser.add_argument("--output", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        traces = [trace(options.run / "spec" / BENCH / corner, corner, range_name)
                  for range_name in RANGES for corner in options.corners.split(",")]
    except TraceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(summary(traces, options.rows) + "\n" + table(traces, options.rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
