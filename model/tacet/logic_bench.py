"""Self-checking Icarus bench of tacet_ctrl against the cycle reference."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import control, table

# code and count of ones for each conversion: both ends, mid-scale, alternating bits, and Y's
# clamp at zero (code 0 with no ones and with one)
CASES = [(0, 0), (1023, 18), (512, 9), (511, 10), (341, 12), (682, 3), (1, 17), (1022, 1), (0, 1), (1, 0)]

# VIN = 1.00 V against the 0.85 V MSB trial (VIN, VREFN, VREFP): CMP = 1 keeps the MSB,
# and the repeat firings all fire, so Y = 16 * 682 + 8 + E(18)
ABOVE_MSB = (1.00, 0.4, 1.3)

# PERIOD at both ends of its range, one step above the shortest, the slower channel's
# rate, and two values below 64, which run at 64
PERIODS = (65, 96, 1023, 0, 63, 64)

# PERIOD moves between these two, at every half cycle of a conversion in turn
SWEEP_PERIODS = (64, 65)

TESTBENCH = Path("tests/cases/tacet_ctrl_tb.sv")
SOURCES = [Path("rtl/tacet_ctrl.sv"), Path("rtl/tacet_cosim.sv"), TESTBENCH]
TABLE = Path("rtl/estimate_table.svh")


class BenchError(RuntimeError):
    """The bench could not run or its output could not be read."""


def command(arguments, cwd, timeout=600):
    if shutil.which(arguments[0]) is None:
        raise BenchError(f"{arguments[0]} is not installed")
    try:
        process = subprocess.run(arguments, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{arguments[0]} did not finish in {timeout} s") from None
    if process.returncode != 0:
        raise BenchError(f"{' '.join(map(str, arguments))} exited with {process.returncode}\n"
                         f"{process.stdout[-2000:]}{process.stderr[-2000:]}")
    return process.stdout


def build(root, folder):
    for source in SOURCES:
        if not (root / source).is_file():
            raise BenchError(f"{root / source} is missing")
    image = folder / "tacet_ctrl_tb.vvp"
    command(["iverilog", "-g2012", "-Wall", "-I", str(root / "rtl"), "-s", "tacet_ctrl_tb", "-o", str(image),
             *(str(root / source) for source in SOURCES)], folder)
    return image


def play(image, steps, path):
    """Run one vector file; returns the counts that the testbench printed."""
    control.write_vectors(steps, path)
    log = command(["vvp", "-n", str(image), f"+vectors={path}"], path.parent)
    path.with_suffix(".log").write_text(log)
    counts = {}
    for line in log.splitlines():
        name, sign, value = line.partition(" = ")
        if sign and name in ("steps", "unknown_outputs", "failures"):
            counts[name] = int(value)
    if len(counts) != 3:
        raise BenchError(f"{path.name}: the testbench did not finish\n{log[-2000:]}")
    if counts["steps"] != len(steps):
        raise BenchError(f"{path.name}: {counts['steps']} of {len(steps)} half cycles were played")
    return counts


def conversion_steps(estimate):
    conversions = [control.decisions_for(code, ones) for code, ones in CASES]
    return control.trace(conversions + [control.ideal_decisions(*ABOVE_MSB)], estimate)


def case(index):
    return control.decisions_for(*CASES[index % len(CASES)])


def period_steps(estimate):
    """Conversions at each of PERIODS, then PERIOD changes in the middle of a conversion and at cycle 0."""
    conversions = [control.Conversion(case(index), period) for index, period in enumerate(PERIODS)]

    # PERIOD changes in the sampling phase, at the MSB trial, among the repeat firings and in
    # the last low half, so each conversion completes at its old P and the next one runs at the new
    changes = [(96, 40, 1023), (1023, 2 * 995, 0), (63, 2 * 50, 96), (96, 2 * 96 - 1, 65)]
    for index, (period, half, new) in enumerate(changes):
        conversions.append(control.Conversion(case(index + 3), period, (half, new)))
    conversions.append(control.Conversion(case(7), 65))

    # a change in the low half of cycle 0 still sets that conversion's P
    conversions.append(control.Conversion(case(8), 65, (1, 96)))
    conversions.append(control.Conversion(case(9), 96, (1, 0)))
    conversions.append(control.Conversion(control.ideal_decisions(*ABOVE_MSB), 64))
    return control.trace(conversions, estimate)


def change_steps(estimate):
    """A PERIOD change at each half cycle of a conversion in turn, from one of SWEEP_PERIODS to the other."""
    conversions = []
    for old, new in (SWEEP_PERIODS, SWEEP_PERIODS[::-1]):
        for half in range(2 * control.cycles_for(old)):
            conversions.append(control.Conversion(case(half), old, (half, new)))
            conversions.append(control.Conversion(case(half + 1), new))
    return control.trace(conversions, estimate)


def reset_steps(estimate):
    """Two conversions at P = 96, cut during the repeat firings of the second one by a new
    reset, and two conversions at P = 65 after it."""
    first = control.trace([control.Conversion(case(index), 96) for index in (1, 2)], estimate)
    second = control.trace([control.Conversion(case(index), 65) for index in (3, 4)], estimate)

    # D, D_HALF, CMP_CLK and the held result all differ from their reset values here;
    # the cut keeps whole clock cycles because every trace starts with CLK rising
    cut = next(index for index, step in enumerate(first)
               if step.outputs["valid"] == 0 and step.outputs["y"] > 0 and step.outputs["d_half"])
    cut += 10 - cut % 2
    return first[:cut] + second


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tacet.logic_bench", description=__doc__)
    parser.add_argument("--root", default=".", help="project root")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        estimate = table.read_table(root / TABLE)
        image = build(root, folder)
        runs = {"conversions": conversion_steps(estimate), "periods": period_steps(estimate),
                "changes": change_steps(estimate), "reset": reset_steps(estimate)}
        failures = 0
        for name, steps in runs.items():
            counts = play(image, steps, folder / f"{name}.vec")
            wrong = counts["failures"] - counts["unknown_outputs"]
            print(f"{name}: {counts['steps']} half cycles, {counts['unknown_outputs']} with an unknown"
                  f" output, {wrong} against the reference")
            failures += counts["failures"]
    except (BenchError, table.TableError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
