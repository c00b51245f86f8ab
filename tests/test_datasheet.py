"""Datasheet tables and plot inputs: known figures, worst picks, markers and broken inputs."""

import shutil
from pathlib import Path

import pytest

from tacet import datasheet, plots
from tacet.datasheet import Figure, SheetError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "sheet_config.toml"


def make_run(folder, values=None):
    """A run folder laid out as signoff leaves it, from the sheet_ cases."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    text = (CASES / "sheet_values.csv").read_text() if values is None else values
    (spec / "values.csv").write_text(text)
    for bench, corner, log in (("channel", "tt", "sheet_channel.log"), ("tia_noise", "tt", "sheet_tia_noise.log"),
                               ("tia_noise", "ss_cold", "sheet_tia_noise.log"), ("tia_loop", "tt", "sheet_tia_loop.log")):
        (spec / bench / corner).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / log, spec / bench / corner / "run.log")
    return folder


def table_line(lines, first_cell):
    found = [line for line in lines if line.startswith(f"| {first_cell} |")]
    assert len(found) == 1, f"no single line for {first_cell}"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


@pytest.fixture
def run(tmp_path):
    return datasheet.read_run(make_run(tmp_path / "run"), CONFIG)


def figure(value, where="tt"):
    corner, sample, statistic = datasheet.parse_where(where)
    return Figure("row", where, corner, sample, statistic, value, "", "schematic")


# Places and worst picks
def test_places_of_figures():
    assert datasheet.parse_where("ff_hot") == ("ff_hot", None, None)
    assert datasheet.parse_where("ss_cold sample 3") == ("ss_cold", 3, None)
    assert datasheet.parse_where("tt, sigma of 8 samples") == ("tt", None, "sigma of 8 draws")
    with pytest.raises(SheetError):
        datasheet.parse_where("tt sample")


@pytest.mark.parametrize("side, expected", [("max", 3.0), ("min", -4.5), ("abs", -4.5)])
def test_worst_in_both_orders(side, expected):
    values = [figure(3.0), figure(-4.5, "ss_cold"), figure(1.0, "ff_hot")]
    assert datasheet.worst(values, side).value == expected
    assert datasheet.worst(values[::-1], side).value == expected


def test_typical_is_nominal_then_median():
    assert datasheet.typical([figure(9.0, "ss_cold"), figure(2.0)]) == (2.0, "")
    draws = [figure(5.0, "tt sample 1"), figure(1.0, "tt sample 2"), figure(3.0, "tt sample 3")]
    assert datasheet.typical(draws) == (3.0, "median of 3 draws")


# Results table
def test_known_min_typical_max(run):
    lines = datasheet.results_table(run)
    assert table_line(lines, "gain")[2:9] == ["at least 40", "41.5", "45", "48", "dB", "schematic", "amp"]
    noise = table_line(lines, "noise")
    assert noise[2:7] == ["0.1 to 0.7", "0.2", "0.35 (median of 3 draws)", "0.65", "pA/rtHz"]
    assert noise[7] == "schematic, extracted"
    assert table_line(lines, "converter_offset_sigma")[4] == "3.5 (sigma of 2 draws)"


def test_missing_row_is_not_run(run):
    line = table_line(datasheet.results_table(run), "missing")
    assert line[3:6] == ["not run", "not run", "not run"]


def test_stretch_and_reported_rows_are_marked(run):
    lines = datasheet.results_table(run)
    assert table_line(lines, "sndr_stretch (stretch)")[2] == "at least 72"
    assert table_line(lines, "sndr")[2] == "at least 66"

    # a row with no limit is reported, although it carries stretch = true for signoff
    assert table_line(lines, "converter_offset_sigma")[2] == "reported"
    assert not any("converter_offset_sigma (stretch)" in line for line in lines)


def test_table_names_its_run(run):
    text = datasheet.describe_run(run)
    assert "signoff sim" in text and "channel tia_loop tia_noise" in text
    assert "at tt, ss_cold, ff_hot, with 3 draws at tt, 2 draws at ss_cold, 2 draws at ff_hot." in text


# Offset and power
def test_offset_block_picks_largest_magnitude(run):
    text = "\n".join(datasheet.offset_block([run]))
    assert "The largest offset error is -6.5 LSB at ss_cold." in text
    assert "The largest gain error is -12 % at ff_hot." in text
    assert "The largest converter offset is -4.5 LSB at ss_cold sample 1." in text
    assert "The widest dead zone is 0.025 uA at ss_cold sample 1." in text
    assert table_line(text.split("\n"), "Converter offset")[1:4] == ["-2 to 3", "-4.5 to 1", "2.5 to 4.25"]


def test_power_by_block(run):
    lines = datasheet.power_block([run])
    assert table_line(lines, "TIA (op-amp, bias and feedback)")[1:4] == ["0.45", "0.405", "not run"]
    assert table_line(lines, "Rest of the channel on VDD")[1:3] == ["0.1", "not run"]
    assert table_line(lines, "References (VREFP, VREFN, VMID)")[1] == "0.035"
    assert table_line(lines, "Clock, reset and range drivers")[1] == "0.015"
    assert table_line(lines, "Logic, routed")[1] == "0.35"
    assert "draw 0.950 mW together, which is OVER the specification's 0.9 mW by 0.050 mW" in lines[-1]


def test_power_within_limit(tmp_path):
    values = (CASES / "sheet_values.csv").read_text().replace("logic_power,tt,0.35", "logic_power,tt,0.2")
    run = datasheet.read_run(make_run(tmp_path / "run", values), CONFIG)
    assert datasheet.power_block([run])[-1].endswith("(0.200 mW) draw 0.800 mW together, within the specification's 0.9 mW.")


def test_power_without_logic_is_not_summed(tmp_path):
    values = (CASES / "sheet_values.csv").read_text().replace("logic_power,tt,0.35,mW,configured\n", "")
    run = datasheet.read_run(make_run(tmp_path / "run", values), CONFIG)
    lines = datasheet.power_block([run])
    assert table_line(lines, "Logic, routed")[1] == "not run"
    assert "(flow.power_mw) is not run, so the total cannot be held" in lines[-1]


def test_summary_keeps_limited_rows_without_descriptions(run):
    lines = datasheet.summary_block([run])
    header = next(line for line in lines if line.startswith("| Row"))
    assert "Description" not in header
    rows = [line.split(" | ")[0].lstrip("| ") for line in lines if line.startswith("| ") and not line.startswith("| Row")]
    limited = [row.name for row in run.config.rows.values() if row.minimum is not None or row.maximum is not None]
    assert [name.replace(" (stretch)", "") for name in rows] == limited


# Broken inputs
def test_garbled_printed_figure_fails(run):
    log = run.folder / "spec" / "channel" / "tt" / "run.log"
    log.write_text(log.read_text().replace("power_vrefn_mw = 2.0000000000e-02", "power_vrefn_mw = 2.0e-02x"))
    with pytest.raises(SheetError, match="power_vrefn_mw"):
        datasheet.power_block([run])


@pytest.mark.parametrize("old, new", [("gain,tt,45.0,dB", "gain,tt,45.0x,dB"), ("gain,tt,45.0,dB", "gain,tt,dB"),
                                      ("gain,tt,45.0,dB", "gain,tt sample,45.0,dB"), ("gain,tt,45.0,dB", "gain,tt,nan,dB"),
                                      ("gain,tt,45.0,dB", "gain,tt,45.0,V"), ("row,where", "row,place")])
def test_garbled_values_fail(tmp_path, old, new):
    values = (CASES / "sheet_values.csv").read_text().replace(old, new, 1)
    with pytest.raises(SheetError):
        datasheet.read_run(make_run(tmp_path / "run", values), CONFIG)


def test_row_without_limit_fails(tmp_path):
    values = (CASES / "sheet_values.csv").read_text() + "unknown,tt,1.0,V,schematic\n"
    with pytest.raises(SheetError, match="unknown has no limit"):
        datasheet.read_run(make_run(tmp_path / "run", values), CONFIG)


def test_missing_values_file_fails(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    with pytest.raises(SheetError, match="values.csv"):
        datasheet.read_run(tmp_path / "run", CONFIG)


def test_missing_limits_file_fails_and_writes_nothing(tmp_path):
    folder = make_run(tmp_path / "run")
    document = tmp_path / "sheet.md"
    shutil.copy(CASES / "sheet_doc.md", document)
    status = datasheet.main(["--run", str(folder), "--limits", str(tmp_path / "absent.toml"), "--write", str(document)])
    assert status != 0
    assert document.read_text() == (CASES / "sheet_doc.md").read_text()


def test_missing_include_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('include = "tests/cases/sheet_absent.toml"\n')
    with pytest.raises(SheetError, match="not found"):
        datasheet.read_config(config)


# Marker blocks
def test_markers_rewritten_and_outside_unchanged(tmp_path):
    folder = make_run(tmp_path / "run")
    document = tmp_path / "sheet.md"
    shutil.copy(CASES / "sheet_doc.md", document)
    argv = ["--run", str(folder), "--limits", str(CONFIG), "--write", str(document)]
    assert datasheet.main(argv) == 0

    before = (CASES / "sheet_doc.md").read_text().split("\n")
    after = document.read_text().split("\n")
    assert "an old table" not in after and "an old power table" not in after
    assert [line for line in after if not line.startswith(("|", "<!--"))][:3] == before[:3]
    for line in ("This line stays as it is.", "So does this one.", "And the last line.", "<!-- end results -->"):
        assert after.count(line) == 1
    assert after[-1] == before[-1]
    begin = next(line for line in after if line.startswith("<!-- begin power"))
    assert begin == f"<!-- begin power, generated by python -m tacet.datasheet {' '.join(argv)} -->"

    # a second run leaves the same text
    assert datasheet.main(argv) == 0
    assert document.read_text().split("\n") == after


@pytest.mark.parametrize("text", ["no markers at all\n",
                                  "<!-- begin results, generated by x -->\nopen block\n",
                                  "<!-- begin results, generated by x -->\n<!-- end power -->\n",
                                  "<!-- end results -->\n",
                                  "<!-- begin totals, generated by x -->\n<!-- end totals -->\n"])
def test_broken_markers_fail(text):
    with pytest.raises(SheetError):
        datasheet.rewrite(text, {"results": ["a"], "power": ["b"]}, "command")


# Plot inputs
def test_worst_loop_case_in_both_orders():
    figures = {}
    for line in (CASES / "sheet_tia_loop.log").read_text().splitlines():
        match = datasheet.PRINTED.match(line)
        figures[match[1]] = float(match[2])
    assert plots.worst_loop_case(figures, "high") == ("full_closed", 71.5)
    assert plots.worst_loop_case(figures, "low") == ("zero_closed", 65.2)
    swapped = dict(figures, pm_high_full_closed_deg=80.0, pm_high_zero_open_deg=60.0)
    assert plots.worst_loop_case(swapped, "high") == ("zero_open", 60.0)
    del figures["pm_low_full_open_deg"]
    with pytest.raises(SheetError):
        plots.worst_loop_case(figures, "low")


def test_wrdata_columns(tmp_path):
    frequency, gain, phase = plots.read_columns(CASES / "sheet_loop.txt", ["gain_db", "phase_deg"])
    assert frequency == [10.0, 1e6, 1e7] and gain[2] == -1.0 and phase[1] == -90.0
    with pytest.raises(SheetError):
        plots.read_columns(CASES / "sheet_loop.txt", ["phase_deg", "gain_db"])
    garbled = tmp_path / "loop.txt"
    garbled.write_text((CASES / "sheet_loop.txt").read_text().replace("-9.0000000000e+01", "-9.0e+01x"))
    with pytest.raises(SheetError):
        plots.read_columns(garbled, ["gain_db", "phase_deg"])
    with pytest.raises(SheetError):
        plots.read_columns(tmp_path / "absent.txt", ["gain_db", "phase_deg"])


def test_worst_sndr_folder(run):
    folder, worst = plots.worst_sndr_folder(run)
    assert (worst.value, worst.where) == (67.25, "ss_cold sample 1")
    assert folder == run.folder / "spec" / "model" / "ss_cold_sample_1"


def test_printed_figures_of_a_bench(run):
    assert datasheet.printed_figures(run, "tia_noise", "ss_cold")["idd_ua"] == 250.0
    assert datasheet.printed_figures(run, "channel", "ff_hot") is None


def write_sweep(folder, levels):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["period,fs_hz,pilot_hz,sndr_db,tia_band_uv"]
    for period, level in zip((64, 256, 1023), levels):
        fs = 32e6 / period
        lines.append(f"{period},{fs:.6g},{fs * 21 / 80:.6g},{level},28.7")
    (folder / "sndr_periods.csv").write_text("\n".join(lines) + "\n")


def test_worst_sweep_for_the_pilot_plot(run):
    model = run.folder / "spec" / "model"
    write_sweep(model / "tt", (74.0, 74.1, 73.9))
    write_sweep(model / "ff_hot_sample_3", (72.0, 72.2, 71.5))
    write_sweep(model / "ss_cold_sample_1", (71.8, 72.0, 72.1))
    found = plots.sweeps(run)
    assert sorted(found) == ["ff_hot sample 3", "ss_cold sample 1", "tt"]
    assert plots.worst_sweep(found) == "ff_hot sample 3"
    assert [point.period for point in found["tt"]] == [64, 256, 1023]
    assert found["tt"][-1].pilot_hz == pytest.approx(8211.14, abs=0.01)


def test_missing_or_garbled_sweep_fails(run):
    with pytest.raises(SheetError, match="holds no"):
        plots.sweeps(run)
    folder = run.folder / "spec" / "model" / "tt"
    write_sweep(folder, (74.0, 74.1, 73.9))
    path = folder / "sndr_periods.csv"
    path.write_text(path.read_text().replace("73.9", "7x.9"))
    with pytest.raises(SheetError, match="cannot read"):
        plots.sweeps(run)
    path.write_text("period,sndr_db\n64,74\n")
    with pytest.raises(SheetError, match="header"):
        plots.sweeps(run)


# Rate tables
def test_periods_table_follows_fs():
    lines = datasheet.periods_block([])
    assert table_line(lines, "64") == ["64", "500.00", "131.250", "114.58 to 135.42", "128.52 to 135.26"]
    assert table_line(lines, "1023")[1:3] == ["31.28", "8.211"]


def test_power_against_period_from_both_rates(run):
    slow = run.folder / "spec" / "channel_slow" / "tt"
    slow.mkdir(parents=True)
    (slow / "run.log").write_text("power_mw = 0.58\n")
    lines = datasheet.rate_power_block([run])

    # 0.6 mW at 500 kS/s and 0.58 at 333.3 kS/s: 0.54 mW fixed and 0.12 nJ a conversion
    assert table_line(lines, "64")[1:3] == ["0.6", "not run"]
    assert table_line(lines, "96")[1] == "0.58"
    assert float(table_line(lines, "1023")[1]) == pytest.approx(0.54 + 0.12e-9 * 1e3 * 32e6 / 1023, rel=1e-3)
