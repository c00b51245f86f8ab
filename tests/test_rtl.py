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


@pytest.mark.parametrize("name, steps_for", [("periods", logic_bench.period_steps),
                                              ("changes", logic_bench.change_steps)])
def test_programmed_lengths_match_reference(name, steps_for, testbench, build_folder, estimate):
    steps = steps_for(estimate)
    counts = logic_bench.play(testbench, steps, build_folder / f"{name}.vec")
    assert counts["unknown_outputs"] == 0
    assert counts["failures"] == 0


def test_period_runs_cover_the_range(estimate):
    periods = {step.period for step in logic_bench.period_steps(estimate)}
    assert {0, 63, 64, 65, 96, 1023} <= periods
    changes = logic_bench.change_steps(estimate)
    assert len(changes) > 2 * 2 * 64 * (64 + 65)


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
    steps[-1] = control.Step(last.rst_n, last.cmp, last.period, dict(last.outputs, y=last.outputs["y"] ^ 1))
    counts = logic_bench.play(testbench, steps, build_folder / "wrong.vec")
    assert counts["failures"] == 1


def test_bench_drives_period(testbench, build_folder, estimate):
    # expectations for P = 65 with PERIOD left at 64: SAMPLE falls a cycle early, and the
    # trials read CMP where the reference leaves it unknown
    steps = control.trace([control.Conversion(control.decisions_for(341, 12), 65)], estimate)
    steps = [control.Step(step.rst_n, step.cmp, 64, step.outputs) for step in steps]
    counts = logic_bench.play(testbench, steps, build_folder / "wrong_period.vec")
    assert counts["failures"] > counts["unknown_outputs"] > 0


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
