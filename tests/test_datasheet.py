import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from maasigmadelta import datasheet
from maasigmadelta.datasheet import DatasheetError, Row, Value

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


@pytest.fixture
def limits():
    return datasheet.load_limits(CASES / "config.toml", CASES)


@pytest.fixture
def values(limits):
    return datasheet.read_values(CASES / "run/spec/values.csv", limits)


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder / "spec"


def value(row, corner, number, condition=""):
    return Value(row, corner, condition, number, "", "schematic")


# Limits

def test_limits_read_included_rows_first(limits):
    assert limits.corners == ["typical", "slow", "fast"]
    assert list(limits.rows)[:2] == ["gain", "offset"]
    assert list(limits.rows)[-1] == "lint_warnings"
    assert limits.rows["offset"].limit == "-8 to 8"
    assert limits.rows["gain"].limit == "at least 55"
    assert limits.rows["transfer"].limit == "at most 0.02"
    assert limits.rows["core_area"].limit == "no limit"
    assert limits.corner_entries["slow"]["res"] == "wcs"


def test_limits_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such configuration"):
        datasheet.load_limits(tmp_path / "none.toml", tmp_path)


def test_limits_row_given_twice_fails(tmp_path):
    text = (CASES / "limits.toml").read_text()
    (tmp_path / "twice.toml").write_text(text + '\n[[spec]]\nname = "gain"\nfigure = "amp.gain_db"\nmin = 50\n')
    with pytest.raises(DatasheetError, match="given twice"):
        datasheet.load_limits(tmp_path / "twice.toml", tmp_path)


def test_limits_garbled_toml_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("[[spec]\nname = ")
    with pytest.raises(DatasheetError, match="not valid TOML"):
        datasheet.load_limits(tmp_path / "bad.toml", tmp_path)


# values.csv

def test_values_known_answer(values):
    assert len(values) == 18
    assert values[0] == Value("gain", "typical", "", 60.2, "dB", "configured")
    transfer = [found for found in values if found.row == "transfer"]
    assert [(found.corner, found.condition) for found in transfer] == [("typical", "vin_fs=-0.5"), ("typical", "vin_fs=0.5")]
    sigma = [found for found in values if found.row == "comparator_offset"][0]
    assert (sigma.corner, sigma.condition, sigma.is_statistic, sigma.is_sample) == ("typical", "sigma of 4 samples", True, False)
    sample = [found for found in values if found.row == "offset"][2]
    assert (sample.condition, sample.is_sample, sample.value) == ("sample 3", True, 6.0)
    area = [found for found in values if found.row == "core_area"][0]
    assert (area.corner, area.condition, area.value) == (None, "the bounding box of core", 37426.6674)


@pytest.mark.parametrize("line, message", [
    ("gain,typical,sixty,dB,configured", "not a number"),
    ("gain,typical,nan,dB,configured", "not finite"),
    ("gain,typical,60,V,configured", "unit"),
    ("gain,hot,60,dB,configured", "does not start with a corner"),
    ("gain,,60,dB,configured", "does not start with a corner"),
    ("gains,typical,60,dB,configured", "no \\[\\[spec\\]\\]"),
    ("gain,typical,60,dB,drawn", "netlist"),
    ("gain,typical,60,dB", "4 columns"),
])
def test_values_garbled_line_fails(tmp_path, limits, line, message):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + line + "\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path, limits)


def test_values_wrong_header_fails(tmp_path, limits):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\ngain,typical,60,dB\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path, limits)


def test_values_missing_file_fails(tmp_path, limits):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv", limits)


# table.md

def test_table_known_answer(limits):
    status = datasheet.read_table(CASES / "run/spec/table.md", limits)
    assert status["gain"] == "met"
    assert status["offset"] == "met"
    assert status["transfer"] == "met on the schematic"
    assert status["comparator_offset"] == "measured on the schematic (stretch)"
    assert status["lint_warnings"] == "not measured"
    assert len(status) == 9


def test_table_agrees_with_values(limits, values):
    datasheet.check_run(values, datasheet.read_table(CASES / "run/spec/table.md", limits))


def test_table_lacking_a_measured_row_fails(tmp_path, limits, values):
    spec = copy_run(tmp_path)
    lines = (spec / "table.md").read_text().splitlines()
    (spec / "table.md").write_text("\n".join(line for line in lines if "Amplifier gain" not in line) + "\n")
    status = datasheet.read_table(spec / "table.md", limits)
    with pytest.raises(DatasheetError, match="gain has figures"):
        datasheet.check_run(values, status)


def test_table_not_measured_row_with_figures_fails(limits, values):
    status = datasheet.read_table(CASES / "run/spec/table.md", limits) | {"gain": "not measured"}
    with pytest.raises(DatasheetError, match="not measured"):
        datasheet.check_run(values, status)


@pytest.mark.parametrize("change, message", [
    (("| Row |", "| Rows |"), "not a sign-off table"),
    (("Amplifier gain", "Amplifier loop gain"), "names no row"),
    (("| met |\n| Amplifier offset", "|\n| Amplifier offset"), "not a row of 8 cells"),
    (("57.9 | dB", "57.9 | V"), "unit"),
])
def test_table_garbled_fails(tmp_path, limits, change, message):
    spec = copy_run(tmp_path)
    text = (spec / "table.md").read_text()
    assert change[0] in text
    (spec / "table.md").write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_table(spec / "table.md", limits)


def test_table_row_twice_fails(tmp_path, limits):
    spec = copy_run(tmp_path)
    lines = (spec / "table.md").read_text().splitlines()
    (spec / "table.md").write_text("\n".join(lines + [lines[2]]) + "\n")
    with pytest.raises(DatasheetError, match="stands twice"):
        datasheet.read_table(spec / "table.md", limits)


def test_table_missing_file_fails(tmp_path, limits):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_table(tmp_path / "table.md", limits)


# Worst figures

LOWER = Row("gain", "amp.gain_db", minimum=55)
UPPER = Row("settle", "step.settle_ns", maximum=25)
WINDOW = Row("offset", "amp.offset_mv", minimum=-8, maximum=8)


@pytest.mark.parametrize("row, numbers, expected", [
    (LOWER, (58.0, 60.0), 58.0),
    (UPPER, (21.8, 7.8), 21.8),
    (WINDOW, (-4.0, 6.0), 6.0),
    (WINDOW, (-7.0, 6.0), -7.0),
])
def test_worst_in_both_orders(row, numbers, expected):
    for order in (numbers, numbers[::-1]):
        chosen = [value(row.name, "typical", number) for number in order]
        assert datasheet.worst(chosen, row).value == expected


def test_worst_corner_is_lowest_sndr_in_both_orders(limits):
    row = limits.rows["sndr"]
    figures = [value("sndr", "typical", 58.1), value("sndr", "slow", 56.2), value("sndr", "fast", 57.0)]
    assert datasheet.worst_corner(figures, row) == "slow"
    assert datasheet.worst_corner(figures[::-1], row) == "slow"
    figures = [value("sndr", "slow", 57.0), value("sndr", "fast", 56.2)]
    assert datasheet.worst_corner(figures, row) == "fast"
    assert datasheet.worst_corner(figures[::-1], row) == "fast"


def test_worst_corner_of_the_case_run(limits, values):
    assert datasheet.worst_corner(values, limits.rows["sndr"]) == "slow"
    assert datasheet.worst_corner(values, limits.rows["gain"]) == "fast"


def test_worst_corner_without_limit_fails(limits, values):
    with pytest.raises(DatasheetError, match="no limit"):
        datasheet.worst_corner(values, limits.rows["core_area"])


def test_worst_without_figures_fails(limits, values):
    with pytest.raises(DatasheetError, match="no figure"):
        datasheet.worst(values, limits.rows["lint_warnings"])


def test_corner_figures_take_the_worst_and_leave_samples_out(limits, values):
    figures = datasheet.corner_figures(values, limits.rows["gain"], limits.corners)
    assert {corner: found.value for corner, found in figures.items()} == {"typical": 59.3, "slow": 61.4, "fast": 57.9}
    assert datasheet.corner_figures(values, limits.rows["offset"], limits.corners) == {}
    assert datasheet.corner_figures(values, limits.rows["comparator_offset"], limits.corners) == {}
    transfer = datasheet.corner_figures(values, limits.rows["transfer"], limits.corners)
    assert (transfer["typical"].value, transfer["typical"].condition) == (0.0156, "vin_fs=0.5")


def test_sample_spread_known_answer(limits, values):
    spread = datasheet.sample_spread(values, limits.rows["offset"])
    assert (spread.count, spread.least, spread.greatest, spread.mean) == (4, -4.0, 6.0, 1.0)
    assert spread.sigma == pytest.approx(math.sqrt((25 + 1 + 25 + 1) / 3))
    assert datasheet.sample_spread(values, limits.rows["gain"]) is None


# Where a figure comes from

@pytest.mark.parametrize("name, netlist, expected", [
    ("gain", "configured", "extracted"),
    ("gain", "layout", "extracted"),
    ("gain", "schematic", "schematic"),
    ("sndr", "schematic", "model"),
    ("core_area", "configured", "layout"),
    ("rule_count", "configured", "layout"),
    ("logic_failures", "configured", "logic"),
])
def test_source(limits, name, netlist, expected):
    assert datasheet.source(limits.rows[name], netlist, limits.benches) == expected


def test_source_of_an_unknown_command_fails(limits):
    with pytest.raises(DatasheetError, match="neither logic nor layout"):
        datasheet.source(limits.rows["lint_warnings"], "configured", limits.benches)


def test_source_of_a_missing_bench_fails(limits):
    with pytest.raises(DatasheetError, match="lacks"):
        datasheet.source(Row("x", "nobench.x"), "schematic", limits.benches)


# Model runs

def model_run(folder, figures, parameters=True):
    """A model bench's run folder with sndr figures by corner and, unless told, a parameter file for each."""
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"sndr,{corner},{number},dB,schematic" for corner, numbers in figures.items() for number in numbers]
    (folder / "spec/values.csv").write_text("\n".join(lines) + "\n")
    for corner in figures if parameters else ():
        (folder / "spec/model" / corner).mkdir(parents=True)
        (folder / "spec/model" / corner / "params.json").write_text("{}\n")
    return folder


def test_model_runs_cover_every_corner(tmp_path, limits):
    first = model_run(tmp_path / "a", {"typical": [58.1, 58.4], "fast": [57.0]})
    second = model_run(tmp_path / "b", {"slow": [56.2, 56.9]})
    runs = datasheet.model_runs([first, second], limits)
    assert list(runs) == ["typical", "slow", "fast"]
    assert runs["slow"].folder == second and runs["slow"].sndr == (56.2, 56.9)
    assert runs["typical"].sndr == (58.1, 58.4)
    assert runs["fast"].parameters == first / "spec/model/fast/params.json"


def test_model_runs_of_the_whole_sign_off(tmp_path, limits):
    spec = copy_run(tmp_path)
    for corner in ("typical", "slow", "fast"):
        (spec / "model" / corner).mkdir(parents=True)
        (spec / "model" / corner / "params.json").write_text("{}\n")
    runs = datasheet.model_runs([spec.parent], limits)
    assert {corner: run.sndr for corner, run in runs.items()} == {"typical": (58.1,), "slow": (56.2,), "fast": (57.0,)}


def test_model_runs_missing_a_corner_fail(tmp_path, limits):
    folder = model_run(tmp_path / "a", {"typical": [58.1], "slow": [56.2]})
    with pytest.raises(DatasheetError, match="no model run for fast"):
        datasheet.model_runs([folder], limits)


def test_model_runs_giving_a_corner_twice_fail(tmp_path, limits):
    first = model_run(tmp_path / "a", {"typical": [58.1], "slow": [56.2]})
    second = model_run(tmp_path / "b", {"slow": [56.0], "fast": [57.0]})
    with pytest.raises(DatasheetError, match="slow come from both"):
        datasheet.model_runs([first, second], limits)


def test_model_runs_without_parameters_or_figures_fail(tmp_path, limits):
    bare = model_run(tmp_path / "a", {"typical": [58.1], "slow": [56.2], "fast": [57.0]}, parameters=False)
    with pytest.raises(DatasheetError, match="no model parameter file"):
        datasheet.model_runs([bare], limits)
    empty = model_run(tmp_path / "b", {})
    with pytest.raises(DatasheetError, match="no sndr figure"):
        datasheet.model_runs([empty], limits)
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.model_runs([tmp_path / "absent"], limits)
    garbled = model_run(tmp_path / "c", {"typical": [58.1], "slow": [56.2], "fast": [57.0]})
    (garbled / "spec/values.csv").write_text("row,where,value,unit,netlist\nsndr,typical,high,dB,schematic\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.model_runs([garbled], limits)


# Run logs

def test_log_figures_known_answer():
    found = datasheet.log_figures(CASES / "printed.log", ["tone_hz_used", "record_cycles"])
    assert found == {"tone_hz_used": 70312.5, "record_cycles": 2048}


def test_log_figures_printed_twice_fails():
    with pytest.raises(DatasheetError, match="sndr_db is printed more than once"):
        datasheet.log_figures(CASES / "printed.log", ["sndr_db"])


def test_log_figures_missing_name_fails():
    with pytest.raises(DatasheetError, match="no gbw_mhz printed"):
        datasheet.log_figures(CASES / "printed.log", ["record_cycles", "gbw_mhz"])


def test_log_figures_garbled_value_fails(tmp_path):
    (tmp_path / "run.log").write_text("gain_db = high\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.log_figures(tmp_path / "run.log", ["gain_db"])


def test_log_figures_missing_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such log"):
        datasheet.log_figures(tmp_path / "run.log", ["gain_db"])


# Records and spectra

def test_record_known_answer(tmp_path):
    (tmp_path / "record.txt").write_text("+1\n-1\n-1\n+1\n")
    assert list(datasheet.read_record(tmp_path / "record.txt", 4)) == [1, -1, -1, 1]


@pytest.mark.parametrize("text, message", [("+1\n-1\n+1\n", "3 bits where"), ("+1\n0\n-1\n+1\n", "not \\+1 or -1"),
                                           ("+1\n-1\nx\n+1\n", "not \\+1 or -1")])
def test_record_garbled_fails(tmp_path, text, message):
    (tmp_path / "record.txt").write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_record(tmp_path / "record.txt", 4)


def test_record_missing_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such record"):
        datasheet.read_record(tmp_path / "record.txt", 4)


@pytest.mark.parametrize("amplitude, expected", [(1.0, 0.0), (0.5, -6.0206)])
def test_spectrum_full_scale_sine_reads_0_dbfs(amplitude, expected):
    length, tone = 2048, 9
    samples = amplitude * np.sin(2 * np.pi * tone * np.arange(length) / length + 0.3)
    level = datasheet.spectrum_dbfs(samples)
    assert np.argmax(level) == tone
    assert level[tone] == pytest.approx(expected, abs=0.01)
    assert level[tone + 1] == pytest.approx(expected - 6.0206, abs=0.05)


def test_spectrum_short_record_fails():
    with pytest.raises(DatasheetError):
        datasheet.spectrum_dbfs(np.ones(10))


# gm/ID tables

def test_gmid_known_answer(tmp_path):
    path = tmp_path / "typical_nmos.csv"
    path.write_text("l_um,vds,vgs,id,gm,gds,cgg,vdsat,gm_id,id_wl,gm_gds,ft\n"
                    "0.13,0.6,0.05,5e-10,1.45e-08,6.3e-10,4.4e-16,0.12,27.5,1.37e-11,23.1,5.3e+06\n")
    table = datasheet.read_gmid(path)
    assert (table["gm_id"][0], table["gm_gds"][0], table["l_um"][0]) == (27.5, 23.1, 0.13)


def test_gmid_missing_column_fails(tmp_path):
    path = tmp_path / "typical_nmos.csv"
    path.write_text("l_um,vds,vgs,id,gm_id\n0.13,0.6,0.05,5e-10,27.5\n")
    with pytest.raises(DatasheetError, match="no column id_wl, gm_gds"):
        datasheet.read_gmid(path)


def test_gmid_garbled_value_fails(tmp_path):
    path = tmp_path / "typical_nmos.csv"
    path.write_text("l_um,vds,vgs,id,gm_id,id_wl,gm_gds\n0.13,0.6,0.05,5e-10,27.5,x,23\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_gmid(path)
