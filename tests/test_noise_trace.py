"""The noise trace: a resistor network with a known answer, device order, and raw files that must fail."""

import math
import shutil
import subprocess

import pytest

from conftest import ROOT, require
from tacet import noise_trace
from tacet.noise_trace import TraceError

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def write_raw(path, vectors):
    """A one-point ngspice ASCII raw file of the given vectors."""
    lines = ["Title: test", "Plotname: Noise", "Flags: real", f"No. Variables: {len(vectors)}", "No. Points: 1",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(vectors)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{value!r}" for value in vectors.values())]
    path.write_text("\n".join(lines) + "\n")


def write_pair(folder, first, second, gain=1e4, swap=False):
    """Spot and integrated files of a MOSFET under the TIA and a resistor of the bench."""
    mosfet = "onoise.m.xdut.xcore.xamp.xminn.msky130_fd_pr__pfet_01v8_lvt"
    devices = [(mosfet, first), ("onoise_rmid", second)]
    if swap:
        devices.reverse()
    spot = {"frequency": 125e3, "inoise_spectrum": math.hypot(first, second) / gain}
    total = {"onoise_total": math.hypot(first, second) * 10}
    for name, value in devices:
        spot[name] = value
        total[name.replace("onoise", "onoise_total", 1)] = value * 10
    spot[f"{mosfet}.1overf"] = first * 0.6
    spot[f"{mosfet}.id"] = first * 0.8
    spot["onoise_rmid_thermal"] = second
    spot["onoise_spectrum"] = math.hypot(first, second)
    write_raw(folder / "spot_high.raw", spot)
    write_raw(folder / "total_high.raw", total)


# Known answer from ngspice
def test_resistors_give_their_own_4ktr(tmp_path):
    require("ngspice")
    shutil.copy(ROOT / "tests" / "cases" / "noise_trace_rc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "noise_trace_rc.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    trace = noise_trace.trace(tmp_path, "tt", "high")

    expected = {"r1": math.sqrt(4 * BOLTZMANN * KELVIN / 10e3), "r2": math.sqrt(4 * BOLTZMANN * KELVIN / 40e3)}
    assert [row.device for row in trace.rows] == ["load and bench: r1", "load and bench: r2"]
    for row in trace.rows:
        name = row.device.split()[-1]
        assert row.input_pa == pytest.approx(expected[name] * 1e12, rel=1e-3)
        assert row.white_pa == pytest.approx(row.input_pa, rel=1e-6)
        assert row.flicker_pa == 0
    # kT/C of 10 pF, less the 1.3 % of the 2 MHz pole's power above 100 MHz
    assert trace.output_uv == pytest.approx(math.sqrt(BOLTZMANN * KELVIN / 10e-12) * 1e6, rel=0.02)
    assert trace.rows[0].output_uv == pytest.approx(2 * trace.rows[1].output_uv, rel=1e-3)


# Reading and ordering
@pytest.mark.parametrize("swap", [False, True])
def test_rows_come_largest_first_and_input_referred(tmp_path, swap):
    write_pair(tmp_path, 3e-9, 4e-9, swap=swap)
    trace = noise_trace.trace(tmp_path, "ff_hot", "high")
    assert [row.device for row in trace.rows] == ["load and bench: rmid", "amp MINN"]
    assert trace.rows[0].input_pa == pytest.approx(0.4)
    assert trace.rows[1].input_pa == pytest.approx(0.3)
    assert trace.rows[1].flicker_pa == pytest.approx(0.18)
    assert trace.rows[1].white_pa == pytest.approx(0.24)
    assert trace.input_pa == pytest.approx(0.5)
    assert trace.output_uv == pytest.approx(5e-2)


def test_table_gives_each_share(tmp_path):
    write_pair(tmp_path, 3e-9, 4e-9)
    text = noise_trace.table([noise_trace.trace(tmp_path, "tt", "high")])
    assert "| amp MINN | 0.300 | 0.180 | 0.240 | 36.0 % | 0.0 | 36.0 % |" in text
    assert "| load and bench: rmid | 0.400 |" in text


# Inputs that must fail
def test_missing_file_fails(tmp_path):
    write_pair(tmp_path, 3e-9, 4e-9)
    (tmp_path / "total_high.raw").unlink()
    with pytest.raises(TraceError):
        noise_trace.trace(tmp_path, "tt", "high")


def test_garbled_value_fails(tmp_path):
    write_pair(tmp_path, 3e-9, 4e-9)
    path = tmp_path / "spot_high.raw"
    path.write_text(path.read_text().replace("1.25e5", "1.2.5e5", 1).replace("125000.0", "12.5.0", 1))
    with pytest.raises(TraceError):
        noise_trace.trace(tmp_path, "tt", "high")


def test_devices_that_do_not_add_up_fail(tmp_path):
    write_pair(tmp_path, 3e-9, 4e-9)
    path = tmp_path / "spot_high.raw"
    path.write_text(path.read_text().replace("5e-09", "6e-09"))
    with pytest.raises(TraceError):
        noise_trace.trace(tmp_path, "tt", "high")


def test_command_fails_on_a_missing_corner(tmp_path):
    assert noise_trace.main([str(tmp_path), "--corners", "tt", "--output", str(tmp_path / "table.md")]) == 1
    assert not (tmp_path / "table.md").exists()


def test_summary_has_a_column_for_each_corner(tmp_path):
    for corner, scale in (("tt", 1), ("ff_hot", 2)):
        (tmp_path / corner).mkdir()
        write_pair(tmp_path / corner, 3e-9 * scale, 4e-9)
    traces = [noise_trace.trace(tmp_path / corner, corner, "high") for corner in ("tt", "ff_hot")]
    text = noise_trace.summary(traces)
    assert "| device | 100 kOhm range, tt | 100 kOhm range, ff_hot |" in text
    assert "| amp MINN | 0.300 | 0.600 |" in text
    assert "| total | 0.500 | 0.721 |" in text
