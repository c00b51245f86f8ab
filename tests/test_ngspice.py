"""ngspice runs of the model bench: readings with a known answer, and runs that must fail."""

import math
import shutil

import pytest

from conftest import ROOT, require
from tacet import model_bench, ngspice
from tacet.ngspice import SimulationError

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def folder(tmp_path):
    require("ngspice")
    for name in ("rc_step.sp", "rc_print.sp", "rc_failed_meas.sp", "unknown_cell.sp"):
        shutil.copy(CASES / name, tmp_path / name)
    return ngspice.prepare(tmp_path)


# Reading printed figures
def test_values_reads_names_and_numbers():
    lines = ["v_tau               =  6.321206e-01", "print v_tau", "sigma_lsb = 4.0224e-01 at= 2e-9",
             "No. of Data Rows : 16520"]
    assert ngspice.values(lines) == {"v_tau": pytest.approx(0.6321206), "sigma_lsb": pytest.approx(0.40224)}


def test_garbled_number_fails():
    with pytest.raises(SimulationError):
        ngspice.values(["sigma_lsb = 4.02.24e-01"])


def test_a_figure_named_like_an_error_is_no_failure():
    lines = ["mid_error_lsb = 1.2500000000e-01", "gain_error_pct = 6.62e-01",
             "Error: measure  t_v1  when(WHEN) : out of interval", "mid_error_lsb = failed"]
    assert ngspice.failures(lines) == ["Error: measure  t_v1  when(WHEN) : out of interval", "mid_error_lsb = failed"]


def test_missing_or_infinite_figure_fails():
    with pytest.raises(SimulationError, match="no sigma_lsb"):
        ngspice.pick({"sigma_uv": 353.0}, "sigma_lsb")
    with pytest.raises(SimulationError):
        ngspice.pick({"sigma_lsb": math.nan}, "sigma_lsb")


def test_start_up_file_matches_signoff_runs(tmp_path):
    text = (ngspice.prepare(tmp_path) / ".spiceinit").read_text()
    assert "set num_threads=1" in text and "set ngbehavior=hsa" in text


# Real runs
def test_session_measures_an_rc_step(folder):
    with ngspice.Session(folder / "rc_step.sp", folder / "rc.log") as session:
        session.command("tran 10p 5n")
        found = session.command("meas tran v_tau find v(out) at=2n")
    assert ngspice.values(found)["v_tau"] == pytest.approx(1 - math.exp(-1), abs=2e-3)


def test_session_fails_on_a_failed_measure(folder):
    with ngspice.Session(folder / "rc_step.sp", folder / "rc.log") as session:
        session.command("tran 10p 5n")
        with pytest.raises(SimulationError, match="failed"):
            session.command("meas tran v_late find v(out) at=9n")


def test_session_fails_on_an_unknown_cell(folder):
    with pytest.raises(SimulationError):
        ngspice.Session(folder / "unknown_cell.sp", folder / "unknown.log").close()


def test_batch_reads_a_known_answer(folder):
    found = ngspice.run_batch(folder / "rc_print.sp", folder / "print.log")
    assert found["v_tau"] == pytest.approx(1 - math.exp(-1), abs=2e-3)


def test_batch_in_the_background_keeps_its_own_cpu_time(folder):
    run = ngspice.Batch(folder / "rc_print.sp", folder / "background.log")
    found = run.wait()
    assert found["v_tau"] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert run.process.returncode == 0
    assert 0 < run.cpu_seconds < 60


def test_batch_fails_on_a_failed_measure(folder):
    # v_late keeps its old value of 0.5 and is printed, so only the failure shows it
    with pytest.raises(SimulationError, match="failed"):
        ngspice.run_batch(folder / "rc_failed_meas.sp", folder / "late.log")


# The bench as signoff starts it
def test_bench_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["--root", str(ROOT)]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_fails_when_its_simulation_fails(monkeypatch, tmp_path, capsys):
    require("ngspice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "missing_models.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "no_cells.spice"))
    for name, value in (("VDD", "1.8"), ("VREFP", "1.3"), ("VREFN", "0.4"), ("VMID", "0.85")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert model_bench.main(["--root", str(ROOT)]) == 1
    captured = capsys.readouterr()
    assert "cannot run" in captured.err and "w9_lsb" not in captured.out
