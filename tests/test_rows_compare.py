"""Rows of one cell, schematic against extracted"""

import csv
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "rows_compare.py"
CASES = ROOT / "tests" / "cases" / "rows_compare"
FIXTURE = ROOT / "tests" / "fixtures" / "rows_compare" / "opamp_schematic"
sys.path.insert(0, str(ROOT / "benches"))
import rows_compare  # noqa: E402


def run(tmp_path, schematic=CASES / "schematic.csv", extracted=CASES / "extracted.csv", limits=CASES / "limits.toml", cell="opamp"):
    out = tmp_path / "table.md"
    result = subprocess.run([sys.executable, str(SCRIPT), "--limits", str(limits), "--cell", cell, "--schematic", str(schematic),
                             "--extracted", str(extracted), "--run-schematic", "schematic run",
                             "--run-extracted", "extracted run", "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    return result, out


def refused(result, out, words):
    assert result.returncode != 0
    assert not out.exists()
    reason = result.stderr.strip()
    assert len(reason.splitlines()) == 1 and reason.startswith("rows_compare: ")
    assert words in reason, reason


# Worst sample of each kind of row

COLUMN = {row["name"]: row for row in rows_compare.rows(ROOT / "signoff" / "column.limits.toml", "column")}

@pytest.mark.parametrize("values, sample", [((58.0, 70.0, 65.0), 1), ((70.0, 65.0, 58.0), 3)])
def test_min_row_worst_is_lowest(values, sample):
    row = {"min": 60}
    assert rows_compare.worst(row, dict(enumerate(values, start=1))) == (sample, 58.0)


@pytest.mark.parametrize("values, sample", [((2.5, 0.4, 1.1), 1), ((0.4, 1.1, 2.5), 3)])
def test_max_row_worst_is_highest(values, sample):
    row = {"max": 2}
    assert rows_compare.worst(row, dict(enumerate(values, start=1))) == (sample, 2.5)


@pytest.mark.parametrize("values, sample", [((4.5, -3.0, 1.0), 1), ((-3.0, 1.0, 4.5), 3),
                                            ((-4.8, 4.0, 0.2), 1), ((4.0, 0.2, -4.8), 3)])
def test_row_with_both_limits_takes_the_nearer(values, sample):
    row = {"min": -5, "max": 5}
    assert rows_compare.worst(row, dict(enumerate(values, start=1)))[0] == sample


@pytest.mark.parametrize("values, sample", [((61.0, 43.7, 52.4), 1), ((43.7, 52.4, 61.0), 3)])
def test_column_current_worst_is_highest(values, sample):
    assert rows_compare.worst(COLUMN["column_current"], dict(enumerate(values, start=1))) == (sample, 61.0)


@pytest.mark.parametrize("values, sample", [((0.8, -0.5, 0.1), 1), ((-0.5, 0.1, 0.8), 3),
                                            ((-1.02, 0.95, 0.0), 1), ((0.95, 0.0, -1.02), 3)])
def test_sc_gain_error_worst_is_nearer_either_limit(values, sample):
    assert rows_compare.worst(COLUMN["sc_gain_error"], dict(enumerate(values, start=1)))[0] == sample


def test_column_rows_of_the_specification():
    assert list(COLUMN) == ["column_psrr", "column_offset", "sc_gain_error", "column_current"]
    assert COLUMN["column_offset"]["statistic"] == "sigma"
    assert rows_compare.conditions(COLUMN["column_current"]) == " vdd=1.8"


# Whole table from the hand-written runs

def test_table_of_both_runs(tmp_path):
    result, out = run(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "Schematic: schematic run. Extracted: extracted run." in text
    expected = [
        "| opamp_gain | tt | at least 60 dB | 61.5 | 1 | +1.5 | 59.99 | 3 | -0.01 | -1.51 |",
        "| opamp_gain | slow_hot | at least 60 dB | 62.3 | 3 | +2.3 | 60.5 | 1 | +0.5 | -1.8 |",
        "| opamp_offset | tt | at most 2 mV | 1.9 | 1 | +0.1 | 2.001 | 3 | -0.001 | +0.101 |",
        "| opamp_offset | slow_hot | at most 2 mV | 1.7 | 3 | +0.3 | 1.8 | 1 | +0.2 | +0.1 |",
        "| opamp_cm_error | tt | -5 to 5 mV | 4.5 | 2 | +0.5 | -5.002 | 1 | -0.002 | -9.502 |",
        "| opamp_cm_error | slow_hot | -5 to 5 mV | -4.8 | 2 | +0.2 | 5.001 | 3 | -0.001 | +9.801 |",
    ]
    body = [line for line in text.splitlines() if line.startswith("| opamp_")]
    assert body == expected
    assert "column_gain" not in text and "opamp_noise" not in text


def run_column(tmp_path, schematic=CASES / "column_schematic.csv", extracted=CASES / "column_extracted.csv",
               limits=CASES / "column_limits.toml"):
    return run(tmp_path, schematic, extracted, limits, cell="column")


def test_column_table_of_both_runs(tmp_path):
    result, out = run_column(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("# Column rows before and after layout\n")
    assert "names them after the corner" in text and "gives that sigma at each corner" in text
    expected = [
        "| column_psrr | tt | at least 40 dB | 43.2 | 2 | +3.2 | 39.95 | 3 | -0.05 | -3.25 |",
        "| column_psrr | slow_hot | at least 40 dB | 51.8 | 3 | +11.8 | 51 | 2 | +11 | -0.8 |",
        "| column_offset | tt | at most 3 mV | 1.72 | sigma of 3 | +1.28 | 2.41 | sigma of 3 | +0.59 | +0.69 |",
        "| column_offset | slow_hot | at most 3 mV | 1.98 | sigma of 3 | +1.02 | 1.95 | sigma of 3 | +1.05 | -0.03 |",
        "| sc_gain_error | tt | -1 to 1 % | -0.35 | 2 | +0.65 | -0.55 | 2 | +0.45 | -0.2 |",
        "| sc_gain_error | slow_hot | -1 to 1 % | 0.41 | 2 | +0.59 | 1.02 | 1 | -0.02 | +0.61 |",
        "| column_current | tt vdd=1.8 | at most 60 uA | 45.2 | 2 | +14.8 | 44.6 | 3 | +15.4 | -0.6 |",
        "| column_current | slow_hot vdd=1.8 | at most 60 uA | 47.5 | 3 | +12.5 | 48.2 | 1 | +11.8 | +0.7 |",
    ]
    assert [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Row")] == expected
    assert "opamp_dc_gain" not in text and "read_noise" not in text


@pytest.mark.parametrize("old, new, words", [
    ("column_current,tt vdd=1.8 sample 2,", "column_current,tt vdd=1.62 sample 2,", "is not 'CORNER vdd=1.8 sample N'"),
    ("column_current,tt vdd=1.8 sample 2,", "column_current,tt sample 2,", "is not 'CORNER vdd=1.8 sample N'"),
    ("sc_gain_error,tt sample 2,", "sc_gain_error,tt vdd=1.8 sample 2,", "is not 'CORNER sample N'"),
])
def test_line_at_other_conditions_fails(tmp_path, old, new, words):
    text = (CASES / "column_extracted.csv").read_text()
    assert old in text
    (tmp_path / "garbled.csv").write_text(text.replace(old, new, 1))
    refused(*run_column(tmp_path, extracted=tmp_path / "garbled.csv"), words)


@pytest.mark.parametrize("old, new, words", [
    ('"tt, sigma of 3 samples",2.41,', '"tt, sigma of 4 samples",2.41,',
     "column_offset at tt is the sigma of 4 samples, and the row asks for 3"),
    ('"tt, sigma of 3 samples",2.41,', '"tt, sigma of 2 samples",2.41,',
     "column_offset at tt is the sigma of 2 samples, and the row asks for 3"),
    ('column_offset,"slow_hot, sigma of 3 samples",1.95,mV,layout\n', "", "no values of row column_offset at corner slow_hot"),
    ('"tt, sigma of 3 samples",2.41,', '"tt, sigma of 3 samples",2.4l,', "is not a finite number: '2.4l'"),
    ('"tt, sigma of 3 samples",2.41,', '"tt, sigma of 3 samples",nan,', "is not a finite number: 'nan'"),
    ('"slow_hot, sigma of 3 samples",1.95,', '"tt, sigma of 3 samples",1.95,', "column_offset has its sigma at tt twice"),
    ('"tt, sigma of 3 samples",2.41,', '"tt, mean of 3 samples",2.41,', "is not 'CORNER, sigma of N samples'"),
    ('"tt, sigma of 3 samples",2.41,', "tt sample 1,2.41,", "is not 'CORNER, sigma of N samples'"),
    ("sc_gain_error,tt sample 2,", 'sc_gain_error,"tt, sigma of 3 samples",', "is not 'CORNER sample N'"),
    ('"tt, sigma of 3 samples",2.41,mV', '"tt, sigma of 3 samples",2.41,uV', "is in 'uV'"),
])
def test_garbled_sigma_line_fails(tmp_path, old, new, words):
    text = (CASES / "column_extracted.csv").read_text()
    assert old in text
    (tmp_path / "garbled.csv").write_text(text.replace(old, new, 1))
    refused(*run_column(tmp_path, extracted=tmp_path / "garbled.csv"), words)


def test_sigma_corner_missing_from_schematic_run_fails(tmp_path):
    text = (CASES / "column_schematic.csv").read_text()
    line = 'column_offset,"tt, sigma of 3 samples",1.72,mV,schematic\n'
    assert line in text
    (tmp_path / "schematic.csv").write_text(text.replace(line, ""))
    refused(*run_column(tmp_path, schematic=tmp_path / "schematic.csv"), "no values of row column_offset at corner tt")


@pytest.mark.parametrize("statistic", ["mean", "3sigma", "sigma/mean"])
def test_other_statistic_fails(tmp_path, statistic):
    text = (CASES / "column_limits.toml").read_text()
    (tmp_path / "limits.toml").write_text(text.replace('statistic = "sigma"', f'statistic = "{statistic}"'))
    refused(*run_column(tmp_path, limits=tmp_path / "limits.toml"), f"row column_offset is judged by its {statistic}")


@pytest.mark.parametrize("at", ["{vdd = [1.62, 1.98]}", "{vdd = 1.8, temp = [-40, 85]}", "{vdd = true}", '"vdd"'])
def test_row_at_several_conditions_fails(tmp_path, at):
    text = (CASES / "column_limits.toml").read_text()
    (tmp_path / "limits.toml").write_text(text.replace("at = {vdd = 1.8}", f"at = {at}"))
    refused(*run_column(tmp_path, limits=tmp_path / "limits.toml"),
            "row column_current runs at several conditions, which this table does not split")


def test_conditions_are_written_as_signoff_writes_them():
    assert rows_compare.conditions({}) == ""
    assert rows_compare.conditions({"at": {"vdd": 1.8}}) == " vdd=1.8"
    assert rows_compare.conditions({"at": {"vdd": [1.8], "Temp": -40}}) == " temp=-40 vdd=1.8"


# Missing or garbled runs

@pytest.mark.parametrize("name, words", [
    ("missing_corner.csv", "no values of row opamp_offset at corner slow_hot"),
    ("missing_row.csv", "no values of row opamp_cm_error"),
    ("garbled_value.csv", "'7l.0'"),
    ("two_samples.csv", "2 samples of opamp_offset at tt, and the row asks for 3"),
    ("four_samples.csv", "4 samples of opamp_offset at tt, and the row asks for 3"),
])
def test_broken_extracted_run_fails(tmp_path, name, words):
    refused(*run(tmp_path, extracted=CASES / name), words)


@pytest.mark.parametrize("name, words", [
    ("missing_corner.csv", "at corner slow_hot"),
    ("missing_row.csv", "no values of row opamp_cm_error"),
    ("garbled_value.csv", "'7l.0'"),
    ("two_samples.csv", "2 samples of opamp_offset at tt"),
])
def test_broken_schematic_run_fails(tmp_path, name, words):
    text = (CASES / name).read_text().replace(",layout\n", ",schematic\n")
    (tmp_path / name).write_text(text)
    refused(*run(tmp_path, schematic=tmp_path / name), words)


@pytest.mark.parametrize("old, new, words", [
    ("opamp_gain,tt sample 2,64.1,", "opamp_gain,tt sample 2,nan,", "'nan'"),
    ("opamp_gain,tt sample 2,64.1,", "opamp_gain,tt sample 2,,", "not a finite number"),
    ("opamp_gain,tt sample 2,64.1,", "opamp_gain,tt sample 2,6_4.1,", "'6_4.1'"),
    ("opamp_gain,tt sample 2,64.1,", "opamp_gain,tt sample 2,1e999,", "'1e999'"),
    ("opamp_gain,tt sample 2,64.1,dB,layout", "opamp_gain,tt sample 2,64.1,dB", "4 fields"),
    ("opamp_gain,tt sample 2,", "opamp_gain,tt sample 1,", "tt sample 1 twice"),
    ("opamp_gain,tt sample 2,", "opamp_gain,tt,", "is not 'CORNER sample N'"),
    ("opamp_gain,tt sample 2,", "opamp_gain,fast_cold sample 2,", "no corner fast_cold"),
    ("64.1,dB,layout", "64.1,dB,schematic", "simulated on the schematic netlist"),
    ("64.1,dB,layout", "64.1,V,layout", "is in 'V'"),
    ("row,where,value,unit,netlist", "row,where,value,netlist", "does not start with the header"),
])
def test_garbled_line_fails(tmp_path, old, new, words):
    text = (CASES / "extracted.csv").read_text()
    assert old in text
    (tmp_path / "garbled.csv").write_text(text.replace(old, new, 1))
    refused(*run(tmp_path, extracted=tmp_path / "garbled.csv"), words)


def test_missing_report_fails(tmp_path):
    refused(*run(tmp_path, extracted=tmp_path / "absent.csv"), "does not exist")
    (tmp_path / "run").mkdir()
    refused(*run(tmp_path, schematic=tmp_path / "run"), "holds no spec/values.csv")
    (tmp_path / "empty.csv").write_text("")
    refused(*run(tmp_path, extracted=tmp_path / "empty.csv"), "does not start with the header")
    refused(*run(tmp_path, schematic=FIXTURE / "report.json"), "give the run's spec/values.csv")


def test_missing_or_garbled_limits_fail(tmp_path):
    refused(*run(tmp_path, limits=tmp_path / "absent.toml"), "cannot be read")
    text = (CASES / "limits.toml").read_text()
    (tmp_path / "limits.toml").write_text(text.replace("min = 60", 'min = "60"'))
    refused(*run(tmp_path, limits=tmp_path / "limits.toml"), "not a number")
    (tmp_path / "limits.toml").write_text(text.replace("samples = 3\n", "", 1))
    refused(*run(tmp_path, limits=tmp_path / "limits.toml"), "row opamp_gain has no mismatch samples")


# A schematic run as signoff wrote it

def derived_extracted(tmp_path):
    """The fixture's values moved onto the layout netlist, with the gain 1 dB lower at tt."""
    lines = (FIXTURE / "spec" / "values.csv").read_text().splitlines()
    moved = []
    for line in lines:
        fields = line.split(",")
        if fields[0] == "opamp_dc_gain" and fields[1].startswith("tt "):
            fields[2] = repr(float(fields[2]) - 1.0)
        if fields[-1] == "schematic":
            fields[-1] = "layout"
        moved.append(",".join(fields))
    path = tmp_path / "values.csv"
    path.write_text("\n".join(moved) + "\n")
    return path


def test_real_schematic_run(tmp_path):
    result, out = run(tmp_path, schematic=FIXTURE, extracted=derived_extracted(tmp_path),
                      limits=ROOT / "signoff" / "column.limits.toml")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "180 values of 3 rows" in result.stdout
    body = [line for line in out.read_text().splitlines() if line.startswith("| opamp_")]
    assert len(body) == 9
    assert "| opamp_dc_gain | tt | at least 60 dB | 73.744 | 13 | +13.744 | 72.744 | 13 | +12.744 | -1 |" in body
    assert "| opamp_ugbw | slow_hot | at least 20 MHz | 28.851 | 4 | +8.8512 | 28.851 | 4 | +8.8512 | +0 |" in body
    assert "| opamp_phase_margin | fast_cold | at least 60 deg | 67.095 | 13 | +7.095 | 67.095 | 13 | +7.095 | +0 |" in body


def test_real_schematic_run_agrees_with_signoff_items():
    limits = ROOT / "signoff" / "column.limits.toml"
    wanted = {row["name"]: row for row in rows_compare.rows(limits, "opamp")}
    values = rows_compare.samples(FIXTURE, "schematic", wanted)
    items = {item["name"]: item for item in json.loads((FIXTURE / "report.json").read_text())["checks"]["spec"]["items"]}
    for name, row in wanted.items():
        ours = min(((rows_compare.margin(row, value), corner, sample, value)
                    for (row_name, corner), group in values.items() if row_name == name
                    for sample, value in group.items()))
        match = re.match(r"(\S+) \S+ \(.*\) at (\w+) sample (\d+);", items[f"{name}/schematic"]["text"])
        assert match, items[f"{name}/schematic"]["text"]
        assert (float(match[1]), match[2], int(match[3])) == (ours[3], ours[1], ours[2])


def test_schematic_run_is_not_an_extracted_one(tmp_path):
    refused(*run(tmp_path, schematic=FIXTURE, extracted=FIXTURE, limits=ROOT / "signoff" / "column.limits.toml"),
            "opamp_dc_gain was simulated on the schematic netlist, and the extracted run must be on the layout one")


def test_cell_is_required(tmp_path):
    out = tmp_path / "table.md"
    result = subprocess.run([sys.executable, str(SCRIPT), "--limits", str(CASES / "limits.toml"),
                             "--schematic", str(CASES / "schematic.csv"), "--extracted", str(CASES / "extracted.csv"),
                             "--run-schematic", "s", "--run-extracted", "e", "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "--cell" in result.stderr
    assert not out.exists()


def test_cell_without_rows_fails(tmp_path):
    refused(*run(tmp_path, cell="strip"), "has no binding row about strip")


def test_opamp_page_heading_is_as_written():
    page = (ROOT / "doc" / "opamp_rows.md").read_text().splitlines()
    runs = re.fullmatch(r"Schematic: (.*)\. Extracted: (.*)\.", page[4])
    assert runs, page[4]
    wanted = {row["name"]: row for row in rows_compare.rows(ROOT / "signoff" / "column.limits.toml", "opamp")}
    assert rows_compare.heading("opamp", wanted, runs[1], runs[2]) == page[:8]
    assert [line.split(" | ")[0][2:] for line in page[8:]] == [name for name in wanted for _ in range(3)]


# The column's schematic run as signoff wrote it

COLUMN_FIXTURE = ROOT / "tests" / "fixtures" / "rows_compare" / "column_schematic"


def column_moved_to_layout(tmp_path):
    """The fixture's column values moved onto the layout netlist, with 2 uA more at slow_hot and 0.5 mV more sigma at tt."""
    with open(COLUMN_FIXTURE / "spec" / "values.csv", newline="") as file:
        lines = list(csv.reader(file))
    for line in lines[1:]:
        if line[0] not in COLUMN:
            continue
        assert line[4] == "schematic", line
        line[4] = "layout"
        if line[0] == "column_current" and line[1].startswith("slow_hot "):
            line[2] = repr(float(line[2]) + 2.0)
        if line[0] == "column_offset" and line[1].startswith("tt,"):
            line[2] = repr(float(line[2]) + 0.5)
    path = tmp_path / "values.csv"
    with open(path, "w", newline="") as file:
        csv.writer(file).writerows(lines)
    return path


def test_real_column_schematic_run(tmp_path):
    result, out = run(tmp_path, schematic=COLUMN_FIXTURE, extracted=column_moved_to_layout(tmp_path),
                      limits=ROOT / "signoff" / "column.limits.toml", cell="column")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("183 values of 4 rows") == 2
    body = [line for line in out.read_text().splitlines() if line.startswith("| ") and not line.startswith("| Row")]
    assert [line.split(" | ")[0][2:] for line in body] == [name for name in COLUMN for _ in range(3)]
    assert "| column_psrr | fast_cold | at least 40 dB | 43.196 | 1 | +3.196 | 43.196 | 1 | +3.196 | +0 |" in body
    assert ("| column_offset | tt | at most 3 mV | 1.724 | sigma of 20 | +1.276 | 2.224 | sigma of 20 | +0.77596 | +0.5 |"
            in body)
    assert "| sc_gain_error | slow_hot | -1 to 1 % | -0.1179 | 9 | +0.8821 | -0.1179 | 9 | +0.8821 | +0 |" in body
    assert ("| column_current | slow_hot vdd=1.8 | at most 60 uA | 45.151 | 17 | +14.849 | 47.151 | 17 | +12.849 | +2 |"
            in body)


def test_real_column_schematic_run_agrees_with_signoff_items():
    values = rows_compare.samples(COLUMN_FIXTURE, "schematic", COLUMN)
    report = json.loads((COLUMN_FIXTURE / "report.json").read_text())
    items = {item["name"]: item["text"] for item in report["checks"]["spec"]["items"]}
    for name, row in COLUMN.items():
        after = rows_compare.conditions(row)
        ours = min((rows_compare.margin(row, value), corner, sample, value)
                   for (row_name, corner), group in values.items() if row_name == name
                   for sample, value in group.items())
        where = f"{ours[1]}{after}, {ours[2]} samples" if isinstance(ours[2], str) else f"{ours[1]}{after} sample {ours[2]}"
        match = re.match(r"(\S+) \S+ \(.*\) at (.*?);", items[f"{name}/schematic"])
        assert match, items[f"{name}/schematic"]
        assert (float(match[1]), match[2]) == (float(f"{ours[3]:.6g}"), where)


def test_column_schematic_run_is_not_an_extracted_one(tmp_path):
    refused(*run(tmp_path, schematic=COLUMN_FIXTURE, extracted=COLUMN_FIXTURE,
                 limits=ROOT / "signoff" / "column.limits.toml", cell="column"),
            "column_psrr was simulated on the schematic netlist, and the extracted run must be on the layout one")


def test_column_schematic_run_holds_the_opamp_on_its_layout(tmp_path):
    refused(*run(tmp_path, schematic=COLUMN_FIXTURE, extracted=COLUMN_FIXTURE,
                 limits=ROOT / "signoff" / "column.limits.toml", cell="opamp"),
            "opamp_dc_gain was simulated on the layout netlist, and the schematic run must be on the schematic one")
