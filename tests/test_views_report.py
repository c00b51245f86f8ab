"""The views report: a known answer, garbled inputs and missing figures."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("views_report", ROOT / "views" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

COMMAND = "signoff sim tests/cases/views_config.toml settle dnl --schematic -j 2 --out build/views/array"


def make_runs(base, samples=None):
    """build/views/array and build/signoff/array as make views and signoff run leave them."""
    views = base / "views" / "array" / "spec"
    signoff = base / "signoff" / "array" / "spec"
    views.mkdir(parents=True)
    signoff.mkdir(parents=True)
    shutil.copy(CASES / "views_schematic.csv", views / "values.csv")
    shutil.copy(CASES / "views_schematic.md", views / "table.md")
    shutil.copy(CASES / "views_extracted.csv", signoff / "values.csv")
    shutil.copy(CASES / "views_extracted.md", signoff / "table.md")
    shutil.copy(CASES / "views_report.json", signoff.parent / "report.json")
    shutil.copy(CASES / "views_schematic.log", base / "views" / "array.log")

    record = f'config = "tests/cases/views_config.toml"\nbenches = "settle dnl"\n'
    if samples is not None:
        record += f"samples = {samples}\n"
    record += f'command = "{COMMAND}"\nstatus = 0\n'
    (base / "views" / "array.run").write_text(record)
    return base


def write(base):
    output = base / "views.md"
    status = report.main(["--output", str(output), "--signoff", str(base / "signoff"), str(base / "views" / "array")])
    return status, output


def table_line(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(found) == 1, f"no single line for {name}"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    return make_runs(tmp_path)


def test_known_answer(runs):
    status, output = write(runs)
    text = output.read_text()
    assert status == 0
    assert text.splitlines()[0] == report.GENERATED
    assert f"    {COMMAND}" in text
    assert "`signoff run signoff/array.toml`, verdict PASS" in text
    assert "Not a sign-off. Schematic of array" in text

    assert table_line(text, "settle_error") == [
        "settle_error", "at most 0.1", "LSB", "0.0011", "0.0018", "0.00062", "0.00105", "0.0018", "0.00062",
        "met on the schematic", "met"]
    assert table_line(text, "settle_power")[3:9] == ["0.4787", "", "", "0.4787", "", ""]
    assert table_line(text, "carry_dnl, largest of the draws")[3:9] == ["0.298", "0.273", "0.332", "0.21", "0.273", "0.332"]
    assert table_line(text, "gain, least of the draws (stretch)")[3:6] == ["0.9947", "0.996", "0.993"]
    assert "phase_margin" not in text
    assert "Missing" not in text


def test_no_samples_leaves_sampled_rows_out(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    status, output = write(make_runs(tmp_path, samples=0))
    text = output.read_text()
    assert status == 0
    assert "these rows are left out: carry_dnl, gain." in text
    assert "| carry_dnl" not in text


@pytest.mark.parametrize("name, old, new", [
    ("values.csv", "settle_error,ss_cold,0.0018", "settle_error,ss_cold,0.0018x"),
    ("values.csv", "settle_error,ss_cold,0.0018", "settle_error,ss_cold,nan"),
    ("values.csv", "row,where,value,unit,netlist", "row,value,unit,netlist"),
    ("values.csv", "carry_dnl,tt sample 1,", "carry_dnl,tt draw 1,"),
    ("table.md", "| Row | Limit |", "| Name | Limit |"),
])
def test_garbled_input_fails(runs, name, old, new):
    path = runs / "views" / "array" / "spec" / name
    path.write_text(path.read_text().replace(old, new))
    status, output = write(runs)
    assert status == 1
    assert not output.exists()


def test_short_table_line_fails(runs):
    shutil.copy(CASES / "views_table_garbled.md", runs / "signoff" / "array" / "spec" / "table.md")
    status, output = write(runs)
    assert status == 1
    assert not output.exists()


def test_missing_figure_is_reported(runs):
    path = runs / "signoff" / "array" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("settle_error,ff_hot,0.00062,LSB,layout\n", ""))
    status, output = write(runs)
    text = output.read_text()
    assert status == 2
    assert table_line(text, "settle_error")[6:9] == ["0.00105", "0.0018", "no figure"]
    assert "Missing: settle_error at ff_hot on the extracted." in text


def test_changed_input_is_noted(runs):
    path = runs / "signoff" / "array" / "report.json"
    path.write_text(path.read_text().replace('"inputs": {}', '"inputs": {"tests/cases/views_config.toml": "00"}'))
    status, output = write(runs)
    assert status == 0
    assert "changed since that sign-off run: `tests/cases/views_config.toml`." in output.read_text()


def test_missing_run_is_reported(runs):
    (runs / "views" / "array" / "spec" / "values.csv").unlink()
    (runs / "signoff" / "array" / "report.json").unlink()
    status, output = write(runs)
    text = output.read_text()
    assert status == 2
    assert "holds no values.csv" in text
    assert "holds no sign-off run" in text
    assert table_line(text, "settle_error")[3:9] == ["missing"] * 6
