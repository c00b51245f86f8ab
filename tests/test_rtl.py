"""tacet_ctrl in Icarus against the cycle reference, reset with no unknown output."""

import os
import subprocess
import sys

import pytest

from conftest import ROOT, require
from tacet import control, logic_bench


@pytest.fixture(scope="module")
def testbench(build_folder):
    require("iverilog")
    require("vvp")
    return logic_bench.build(ROOT, build_folder)


def test_conversions_match_reference(testbench, build_folder, estimate):
    steps = logic_bench.conversion_steps(estimate)
    counts = logic_bench.play(testbench, steps, build_folder / "conversions.vec")
    assert counts["unknown_outputs"] == 0
    assert counts["failures"] == 0


def test_reset_mid_conversion(testbench, build_folder, estimate):
    steps = logic_bench.reset_steps(estimate)
    cut = next(index for index in range(1, len(steps)) if steps[index].rst_n < steps[index - 1].rst_n)
    assert steps[cut - 1].outputs["cmp_clk"] == 1 and steps[cut - 1].outputs["d_half"] == 1
    counts = logic_bench.play(testbench, steps, build_folder / "reset.vec")
    assert counts["unknown_outputs"] == 0
    assert counts["failures"] == 0


def test_bench_catches_a_wrong_expectation(testbench, build_folder, estimate):
    steps = control.trace([control.decisions_for(341, 12)], estimate)
    last = steps[-1]
    steps[-1] = control.Step(last.rst_n, last.cmp, dict(last.outputs, y=last.outputs["y"] ^ 1))
    counts = logic_bench.play(testbench, steps, build_folder / "wrong.vec")
    assert counts["failures"] == 1


def test_bench_command_prints_failures(tmp_path):
    require("iverilog")
    process = subprocess.run([sys.executable, "-m", "tacet.logic_bench", "--root", str(ROOT)],
                             env={"PATH": os.environ["PATH"], "PYTHONPATH": str(ROOT / "model"),
                                  "SIGNOFF_DIR": str(tmp_path)},
                             capture_output=True, text=True, timeout=300)
    assert process.returncode == 0, process.stderr
    assert process.stdout.splitlines()[-1] == "failures = 0"


def test_bench_command_fails_without_sources(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main(["--root", str(tmp_path)]) != 0
    assert "failures =" not in capsys.readouterr().out
