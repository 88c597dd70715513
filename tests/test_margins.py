# Margin table
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "margins.py"

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "ff"

[[spec]]
name = "eye"
figure = "eye.inner_eye_mv"
min = 40
unit = "mV"

[[spec]]
name = "errors"
figure = "lane.symbol_errors"
max = 0

[[spec]]
name = "ser"
figure = "model.ser"
max = 1e-6

[[spec]]
name = "setup"
figure = "flow.setup_slack_ps"
min = 0
corners = ["tt"]
"""

HEADING = ("| Row | Limit | Corner | Figure at 1x | Margin at 1x | Figure at 2x | Margin at 2x | Source | Log in each run |\n"
           "|---|---|---|---|---|---|---|---|---|\n")


def run_folder(tmp_path, values):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"] + [f"{row},{corner},{value},,schematic" for (row, corner), value in values.items()]
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    return folder


def doubled_report(tmp_path, rows):
    lines = [f"| {name} | limit | {corner} | 1 | 1 | {value} | 1 | schematic | log |" for name, corner, value in rows]
    path = tmp_path / "wire_loads.md"
    path.write_text("# Doubled wire loads\n\n## Figures\n\n" + HEADING + "\n".join(lines) + "\n\nAfter the table.\n")
    return path


def margins(tmp_path, folder, doubled):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    out = tmp_path / "margins.md"
    done = subprocess.run([sys.executable, str(SCRIPT), "--run", str(folder), "--doubled", str(doubled),
                           "--limits", str(limits), "--out", str(out)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done, out


def table_row(out, name):
    for line in out.read_text().splitlines():
        if line.startswith(f"| {name} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row {name}")


# Worst corner in both orders

@pytest.mark.parametrize("ss, ff, corner", [(52.0, 61.0, "ss"), (61.0, 52.0, "ff")])
def test_worst_corner_of_a_lower_bound(tmp_path, ss, ff, corner):
    folder = run_folder(tmp_path, {("eye", "tt"): 70.0, ("eye", "ss"): ss, ("eye", "ff"): ff})
    doubled = doubled_report(tmp_path, [("eye", "tt", 60.0), ("eye", "ss", 34.0), ("eye", "ff", 45.0)])
    done, out = margins(tmp_path, folder, doubled)
    assert done.returncode == 0
    row = table_row(out, "eye")
    assert row[2:8] == ["52", corner, "12", "34", "ss", "-6"]


@pytest.mark.parametrize("tt, ss, corner", [(1e-10, 1e-4, "ss"), (1e-4, 1e-10, "tt")])
def test_worst_corner_of_an_upper_bound(tmp_path, tt, ss, corner):
    folder = run_folder(tmp_path, {("ser", "tt"): tt, ("ser", "ss"): ss, ("ser", "ff"): 3e-16})
    doubled = doubled_report(tmp_path, [("ser", "tt", 6.8e-5)])
    done, out = margins(tmp_path, folder, doubled)
    assert done.returncode == 0
    row = table_row(out, "ser")
    assert row[2:5] == ["0.0001", corner, "-9.9e-05"]
    assert row[5:7] == ["6.8e-05", "tt"]


def test_equal_margins_name_every_corner(tmp_path):
    folder = run_folder(tmp_path, {("errors", "tt"): 0.0, ("errors", "ss"): 0.0, ("errors", "ff"): 0.0})
    doubled = doubled_report(tmp_path, [("errors", "tt", 0.0), ("errors", "ss", 53.0)])
    done, out = margins(tmp_path, folder, doubled)
    assert done.returncode == 0
    assert table_row(out, "errors")[2:8] == ["0", "every corner", "0", "53", "ss", "-53"]


def test_rows_not_run_at_2x_say_so(tmp_path):
    folder = run_folder(tmp_path, {("setup", "tt"): 120.0, ("errors", "ss"): 0.0})
    doubled = doubled_report(tmp_path, [("errors", "ss", 53.0)])
    done, out = margins(tmp_path, folder, doubled)
    assert done.returncode == 0
    assert table_row(out, "setup")[2:6] == ["120", "tt", "120", "not run at 2x"]
    assert table_row(out, "errors")[2:8] == ["0", "ss", "0", "53", "ss", "-53"]
    assert table_row(out, "ser")[2] == "not run"


# Missing and garbled inputs

def test_missing_run_fails(tmp_path):
    doubled = doubled_report(tmp_path, [("eye", "ss", 34.0)])
    done, _ = margins(tmp_path, tmp_path / "absent", doubled)
    assert done.returncode != 0 and "no " in done.stderr


def test_report_without_figure_table_fails(tmp_path):
    folder = run_folder(tmp_path, {("eye", "ss"): 52.0})
    doubled = tmp_path / "wire_loads.md"
    doubled.write_text("# Doubled wire loads\n\nNo table here.\n")
    done, _ = margins(tmp_path, folder, doubled)
    assert done.returncode != 0 and "no figure table" in done.stderr


def test_garbled_figure_fails(tmp_path):
    folder = run_folder(tmp_path, {("eye", "ss"): 52.0})
    doubled = doubled_report(tmp_path, [("eye", "ss", "3x.4")])
    done, _ = margins(tmp_path, folder, doubled)
    assert done.returncode != 0 and "not a number" in done.stderr


def test_garbled_run_value_fails(tmp_path):
    folder = run_folder(tmp_path, {("eye", "ss"): "fifty"})
    doubled = doubled_report(tmp_path, [("eye", "ss", 34.0)])
    done, _ = margins(tmp_path, folder, doubled)
    assert done.returncode != 0 and "not a number" in done.stderr
