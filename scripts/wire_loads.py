#!/usr/bin/env python3
"""Doubled wire-load report"""
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ourea import blocks  # noqa: E402

CODE_FIELDS = ("ctle", "vga", "vga_offset", "zero", "d", "h1", "error", "pi")
TRAINING_BENCHES = ("lane", "model", "eye")
LEVELS_LINE = "times cwire in the cells, and so in"
SOURCES = {"model": "model", "logic": "RTL", "lane.model_error_pct": "schematic and model"}


def shown(folder):
    """A run folder as the report names it: relative to the project, or from its build folder on for a run made
    in another clone, so that no machine's path is written."""
    folder = Path(folder).resolve()
    if folder.is_relative_to(ROOT):
        return str(folder.relative_to(ROOT))
    parts = folder.parts
    if "build" in parts:
        return str(Path(*parts[len(parts) - 1 - parts[::-1].index("build"):]))
    return folder.name


def run_of(folder, command, factor):
    """A sign-off run's figures, verdict, row statuses and trained codes, after checking its wire loads."""
    folder = Path(folder)
    values = folder / "spec" / "values.csv"
    report = folder / "report.json"
    for path in (values, report):
        if not path.is_file():
            sys.exit(f"wire_loads: no {path}; is {folder} the folder of a whole sign-off run?")

    # Check the cells that each bench read (the logic bench reads none)
    read = [path for path in sorted((folder / "spec").glob("*/*/cells.spice")) if "Cwire_" in path.read_text()]
    if not read:
        sys.exit(f"wire_loads: {folder} holds no bench's cells.spice")
    for path in read:
        found = blocks.wire_factor(path)
        if found != factor:
            sys.exit(f"wire_loads: {path} has wire loads of {found:g} times cwire, not {factor:g}")
    print(f"wire_loads: {folder}: {len(read)} bench runs read cells at {factor:g} times cwire", flush=True)

    # Check that the lane and the eye scaled the loads between cells too
    if factor != 1:
        for path in sorted((folder / "spec").glob("*/*/command.log")):
            text = path.read_text()
            if path.parent.parent.name in ("lane", "eye") and "bench: trained codes" in text and LEVELS_LINE not in text:
                sys.exit(f"wire_loads: {path} shows no scaled loads between cells")

    # Subcircuits as simulated, with the loads brought back to 1x for comparison
    circuits = {}
    for path in read:
        plain = path.read_text().replace(blocks.wire_value(factor), blocks.wire_value(1))
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b.*?$", plain):
            circuits.setdefault(match[1].lower(), set()).add(match[0])

    # Figures by row and corner
    figures = {}
    with open(values, newline="") as file:
        for entry in csv.DictReader(file):
            if entry["value"]:
                figures[entry["row"], entry["where"]] = float(entry["value"])
    checks = json.loads(report.read_text())
    spec = checks["checks"].get("spec", {})
    items = {item["name"]: item for item in spec.get("items", [])}
    for note in spec.get("notes", []):
        if found := re.match(r"stretch row (\w+), [^:]*: (.*)", note):
            items.setdefault(found[1], {"text": found[2]})

    # Trained codes of each corner, from the first bench that trained there
    codes = {}
    for bench in TRAINING_BENCHES:
        for path in sorted((folder / "spec" / bench).glob("*/train/codes.toml")):
            corner = path.parent.parent.name
            if corner not in codes:
                codes[corner] = (tomllib.loads(path.read_text()), path.relative_to(folder))
    return {"folder": folder, "command": command, "factor": factor, "verdict": checks.get("verdict", "none"),
            "figures": figures, "items": items, "codes": codes, "circuits": circuits}


def printed(run, bench, corner, name):
    """A figure that the bench printed but signoff left out of values.csv, because another corner of its row failed."""
    log = run["folder"] / bench_log([run], bench, corner)
    if not log.is_file():
        return None
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log.read_text())
    try:
        return float(found[-1]) if found else None
    except ValueError:
        return None


def bench_log(runs, bench, corner):
    for run in runs:
        for name in ("command.log", "run.log"):
            path = run["folder"] / "spec" / bench / corner / name
            if path.is_file():
                return str(path.relative_to(run["folder"]))
    return "none"


def number(value):
    return "" if value is None else f"{value:.4g}"


def margin(row, value):
    if value is None:
        return None
    if "max" in row:
        return row["max"] - value
    return value - row["min"]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f"at most {row['max']:g}{unit}" if "max" in row else f"at least {row['min']:g}{unit}"


def figure_table(rows, corners, runs):
    lines = ["| Row | Limit | Corner | Figure at 1x | Margin at 1x | Figure at 2x | Margin at 2x | Source | Log in each run |",
             "|---|---|---|---|---|---|---|---|---|"]
    missing, crossed, from_logs = {}, [], False
    for row in rows:
        bench, _, printed_name = row["figure"].partition(".")
        source = SOURCES.get(row["figure"], SOURCES.get(bench, "schematic"))
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        for corner in row.get("corners", corners):
            values, marks = [], []
            for run in runs:
                value, mark = run["figures"].get((row["name"], corner)), ""
                if value is None and (value := printed(run, bench, corner, printed_name)) is not None:
                    mark, from_logs = " (log)", True
                if value is None:
                    text = run["items"].get(row["name"], {}).get("text", "no figure")
                    missing.setdefault((row["name"], f"{run['factor']:g}x"), text)
                values.append(value)
                marks.append(mark)
            margins = [margin(row, value) for value in values]
            if None not in margins and (margins[0] >= 0) != (margins[1] >= 0):
                crossed.append(f"{name} at {corner} is {'met' if margins[0] >= 0 else 'missed'} at 1x and "
                               f"{'met' if margins[1] >= 0 else 'missed'} at 2x")
            cells = [number(values[0]) + marks[0], number(margins[0]), number(values[1]) + marks[1], number(margins[1])]
            cells = [cell.strip() or "none" for cell in cells]
            lines.append(f"| {name} | {limit_text(row)} | {corner} | " + " | ".join(cells) +
                         f" | {source} | {bench_log(runs, bench, corner)} |")
    return lines, missing, crossed, from_logs


def code_table(corners, runs):
    lines = ["| Corner | Wire load | " + " | ".join(CODE_FIELDS) + " | Codes file |",
             "|---|---|" + "---|" * len(CODE_FIELDS) + "---|"]
    for corner in corners:
        for run in runs:
            if corner not in run["codes"]:
                lines.append(f"| {corner} | {run['factor']:g}x | " + " | ".join(["none"] * len(CODE_FIELDS)) + " | none |")
                continue
            codes, path = run["codes"][corner]
            lines.append(f"| {corner} | {run['factor']:g}x | " + " | ".join(str(codes.get(field, "")) for field in CODE_FIELDS)
                         + f" | {shown(run['folder'])}/{path} |")
    return lines


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def other_cells(runs):
    """Cells that the two runs simulated differently apart from their wire loads."""
    one, two = (run["circuits"] for run in runs)
    return sorted(name for name in one.keys() & two.keys() if one[name] != two[name])


def pending_row(key):
    """The reason that signoff/pending gives for one of the project's own keys."""
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0] == key:
            return words[1].strip()
    sys.exit(f"wire_loads: signoff/pending has no row {key}, which holds the 2x run's causes")


def document(limits, runs):
    corners = [corner["name"] for corner in limits["corner"]]
    rows = [row for row in limits["spec"] if not row["figure"].startswith("flow.")]
    wire = limits["corner"][0]["params"]["cwire"] * 1e15
    figures, missing, crossed, from_logs = figure_table(rows, corners, runs)

    lines = ["# Doubled wire loads", "",
             "Generated by scripts/wire_loads.py (make wire-loads) from the two sign-off runs named below. Do not edit",
             "it by hand, because the next run of the script overwrites it.", "",
             f"No analog layout is drawn on ASAP7, so every net carries an estimated wire load of cwire ({wire:g} fF, scaled",
             "by cscale at each corner) to ground. The leaf cells get it from scripts/wireload.py when they are netlisted,",
             "and the decks above them (spice/rx_top.sp, spice/rx_phase.sp and the block runs of ourea/blocks.py) place",
             "it on every net between cells. This report compares the sign-off figures with those loads as estimated",
             "(1x) and doubled (2x), at every corner, against the same locked limits.", "",
             "## Running it", "",
             "You start the doubled run and this report with one target. WIRES_ONE names the folder of a whole 1x",
             "sign-off run, which the target does not make:", "",
             "```", "make wire-loads WIRES_ONE=build/signoff/rx", "```", "",
             "The target netlists every leaf cell a second time into build/wires2/ with a load of 2 times cwire on each",
             "net (make wire-netlists), then runs the specification rows of signoff/rx.toml on those netlists with",
             "`-D netlists=build/wires2`. The block runs, the lane and the eye take the factor from the cells that signoff",
             "hands them, so the loads between cells are doubled too. The ctle and pi decks include ../build/<cell>.spice",
             "for runs by hand, and signoff replaces those cells with the ones of the run. The 1x netlists in build/ are",
             "not touched.", "",
             "## Runs", "",
             "| Wire load | Command | Folder | Verdict |", "|---|---|---|---|"]
    for run in runs:
        lines.append(f"| {run['factor']:g}x | `{run['command']}` | {shown(run['folder'])} | {run['verdict']} |")
    changed = other_cells(runs)
    if changed:
        lines += ["", f"Note that the 1x run simulated other netlists of {listed(changed)} than the 2x run, apart from",
                  "their wire loads, so the rows that depend on them mix the load change with a design change. Run the",
                  "script again with a 1x run of the same netlists to separate the two."]
    lines += ["", "Every figure comes from the schematic netlists with wire loads, or from the model and the RTL where the",
              "Source column says so. A margin is the distance to the limit in the row's unit, and a negative margin",
              "means that the row is missed. The log path is the same under each run's folder.", "",
              "## Figures", ""]
    if crossed:
        lines += ["Rows that change between met and missed:", "", *(f"- {line}" for line in crossed), ""]
    else:
        lines += ["No row that has a figure in both runs changes between met and missed.", ""]
    lines += [*figures, ""]
    if from_logs:
        lines += ["A figure marked (log) was printed by its bench but left out of the run's values.csv, because another",
                  "corner of the same row gave no value. It is read from the log named in its row.", ""]
    if missing:
        lines += ["Rows with no figure in a run:", ""]
        lines += [f"- {name}, {factor}: {text}" for (name, factor), text in missing.items()]
        lines.append("")
    lines += ["## Causes", "", "The rows that the 2x run misses or cannot measure, with their causes, stand in signoff/pending under",
              "report-wire-loads:", "", f"> {pending_row('report-wire-loads')}", ""]
    lines += ["## Trained codes", "",
              "The lane, model and eye benches train the RTL on the plant that the block runs measure, and the lane",
              "then runs on transistors with the codes below. A code that moves between 1x and 2x shows where the",
              "loop absorbed the extra load.", "", *code_table(corners, runs), ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the report of sign-off figures at 1x and 2x wire loads.")
    parser.add_argument("--one", required=True, help="folder of a whole sign-off run on the 1x netlists")
    parser.add_argument("--two", required=True, help="folder of the sign-off run on the 2x netlists")
    parser.add_argument("--one-command", default="signoff run signoff/rx.toml")
    parser.add_argument("--two-command", default="signoff run signoff/rx.toml -D netlists=build/wires2 --only spec")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "rx.limits.toml"))
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    limits = tomllib.loads(Path(args.limits).read_text())
    runs = [run_of(args.one, args.one_command, 1.0), run_of(args.two, args.two_command, 2.0)]
    if changed := other_cells(runs):
        print(f"wire_loads: the two runs simulated other netlists of {listed(changed)}", flush=True)
    Path(args.out).write_text(document(limits, runs))
    print(f"wire_loads: wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
