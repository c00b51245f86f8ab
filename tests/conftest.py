"""Shared set-up for the tests: project paths, tools and the Icarus image."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from tacet import table

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests"
COSIM_IMAGE = ROOT / "build" / "rtl" / "tacet_cosim.vvp"

def require(tool):
    """A test whose tool is missing fails: a check that can't run is no pass."""
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed, so this check cannot run")
    return path


def run(command, cwd, timeout, env=None):
    process = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env)
    if process.returncode != 0:
        pytest.fail(f"{' '.join(map(str, command))} exited with {process.returncode}:\n"
                    f"{process.stdout[-3000:]}\n{process.stderr[-3000:]}")
    return process.stdout


def figures(log):
    """Every 'name = number' line of a log."""
    found = {}
    for line in log.splitlines():
        name, sign, value = line.partition("=")
        if sign and len(name.split()) == 1:
            try:
                found[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return found


@pytest.fixture(scope="session")
def estimate():
    return table.read_table(ROOT / "rtl" / "estimate_table.svh")


@pytest.fixture(scope="session")
def cosim_image():
    require("make")
    require("iverilog")
    run(["make", "-f", "rtl/rtl.mk", "rtl"], ROOT, 120)
    if not COSIM_IMAGE.is_file():
        pytest.fail(f"{COSIM_IMAGE} was not built")
    return COSIM_IMAGE


@pytest.fixture(scope="session")
def build_folder():
    BUILD.mkdir(parents=True, exist_ok=True)
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    return BUILD
