"""tacet_ctrl through the stock OpenROAD flow: slack, routing violations and power."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from decimal import Decimal
from pathlib import Path

CONFIG = Path("flow/config.mk")
LOGS = Path("logs/sky130hd/tacet_ctrl/base")
REPORT = LOGS / "6_report.json"
ROUTE_LOG = LOGS / "5_2_route.log"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

SETUP_SLACK = "finish__timing__setup__ws"
HOLD_SLACK = "finish__timing__hold__ws"
TOTAL_POWER = "finish__power__total"

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations\s*=\s*(.*?)\s*$", re.M)


class FlowError(RuntimeError):
    """The flow did not finish or its reports could not be read."""


# Report parsing

def report_pairs(text):
    """Every (key, value) of the report in order. Keys repeat where the flow reports each corner."""
    def constant(name):
        raise FlowError(f"the report holds {name}")

    try:
        pairs = json.loads(text, object_pairs_hook=list, parse_float=Decimal, parse_int=Decimal,
                           parse_constant=constant)
    except json.JSONDecodeError as error:
        raise FlowError(f"the report is not JSON: {error}") from None
    if not isinstance(pairs, list):
        raise FlowError("the report is not a JSON object")
    return pairs


def metric(pairs, name):
    """Every value of one metric, under its plain key or a per-corner one (name__corner:slow)."""
    values = []
    for key, value in pairs:
        if key != name and not key.startswith(name + "__corner:"):
            continue
        if not isinstance(value, Decimal) or not value.is_finite():
            raise FlowError(f"{key} is {value!r}, not a number")
        values.append(value)
    if not values:
        raise FlowError(f"the report has no {name}")
    return values


def worst_slack(pairs, name):
    return min(metric(pairs, name))


def power_mw(pairs):
    # The report gives one total for each corner; the fast one draws the most.
    return max(metric(pairs, TOTAL_POWER)) * 1000


def route_violations(text):
    """The count after the last iteration of detailed routing."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the routing log has no violation count")
    last = counts[-1].rstrip(".")
    if not last.isdigit():
        raise FlowError(f"the routing log's last violation count reads {counts[-1]!r}")
    return int(last)


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"{path} cannot be read: {error.strerror}") from None


def read_figures(work):
    pairs = report_pairs(read_text(work / REPORT))
    return {
        "setup_slack_ns": worst_slack(pairs, SETUP_SLACK),
        "hold_slack_ns": worst_slack(pairs, HOLD_SLACK),
        "violations": route_violations(read_text(work / ROUTE_LOG)),
        "power_mw": power_mw(pairs),
    }


# Flow run

def run_flow(root, work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at an ORFS flow folder")
    if shutil.which("make") is None:
        raise FlowError("make is not installed")
    if not (root / CONFIG).is_file():
        raise FlowError(f"{root / CONFIG} is missing")

    # Results left by an earlier run would let make skip steps, so every run starts from the RTL.
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    log = work / "flow.log"
    arguments = ["make", "-C", flow_home, f"DESIGN_CONFIG={root / CONFIG}", f"WORK_HOME={work}"]
    start = time.monotonic()
    with log.open("w") as output:
        process = subprocess.run(arguments, stdout=output, stderr=subprocess.STDOUT)
    if process.returncode != 0:
        tail = "\n".join(read_text(log).splitlines()[-30:])
        raise FlowError(f"the flow exited with {process.returncode}, see {log}\n{tail}")
    return time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tacet.flow_bench", description=__doc__)
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--work", help="work folder of the flow (default: orfs under $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()
    if arguments.work:
        work = Path(arguments.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        parser.error("give --work outside signoff")

    try:
        seconds = run_flow(root, work)
        figures = read_figures(work)
    except FlowError as error:
        print(f"flow bench cannot run: {error}", file=sys.stderr)
        return 1

    print(f"flow finished in {seconds:.0f} s in {work}", file=sys.stderr)
    for name, value in figures.items():
        if isinstance(value, Decimal):
            value = format(value.normalize(), "f")
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
