#!/usr/bin/env python3
"""Logic flow bench"""
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
SLACK = re.compile(r"^slack (slow|fast) (setup|hold) (\S+)$", re.MULTILINE)


def fail(message):
    print(f"flow: FAILED: {message}", flush=True)
    sys.exit(1)


def cpu_seconds():
    """CPU time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def rtl_files():
    """The RTL list of the project's Makefile, as absolute paths."""
    result = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "--eval",
                             "rtl-list: ; @echo $(RTL)", "rtl-list"], capture_output=True, text=True)
    files = [ROOT / name for name in result.stdout.split()]
    if result.returncode != 0 or not files:
        fail(f"no RTL list from the Makefile: {result.stderr.strip()}")
    for path in files:
        if not path.is_file():
            fail(f"{path} is missing")
    return files


def make(work, environment, target, log, *extra):
    """Run one target of the stock flow in the work folder, its output into log."""
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"NUM_CORES={environment['NUM_CORES']}", target, *extra]
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=work, env=environment, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        print("".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-40:]), end="")
        fail(f"make {target} exited with {status}, log in {log}")
    return Path(log).read_text(errors="replace")


def slacks(output):
    """Setup and hold slack at the slow and fast corners from the timing script's lines, in ps."""
    slack = {}
    for corner, check, value in SLACK.findall(output):
        try:
            slack[corner, check] = float(value)
        except ValueError:
            fail(f"{check} slack at {corner} reads '{value}'")
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            value = slack.get((corner, check), math.nan)
            if not math.isfinite(value) or abs(value) > 1e6:
                fail(f"no finite {check} slack at the {corner} corner")
    return slack


def worst(slack, check):
    return min(slack[corner, check] for corner in ("slow", "fast"))


def route_violations(metrics):
    """The detailed router's last count of violations from its metrics file."""
    try:
        violations = json.loads(Path(metrics).read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no routing violation count in {metrics}: {error}")
    if not isinstance(violations, int) or isinstance(violations, bool):
        fail(f"the routing violation count in {metrics} reads {violations!r}")
    return violations


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    environment = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "4"))
    if not environment.get("FLOW_HOME") or not (Path(environment["FLOW_HOME"]) / "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")
    environment["RX_RTL"] = " ".join(str(path) for path in rtl_files())

    # Start from an empty work folder
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    results = work / "results" / "asap7" / "rx_logic" / "base"
    logs = work / "logs" / "asap7" / "rx_logic" / "base"

    # Run the stock flow step by step
    for step in STEPS:
        print(f"flow: running {step} in {work}", flush=True)
        make(work, environment, step, work / f"flow_{step}.log")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {name}")

    # Time the routed design at both corners
    print("flow: timing 6_final.odb at the slow and fast corners", flush=True)
    output = make(work, environment, "run", work / "flow_timing.log",
                  f"RUN_SCRIPT={ROOT / 'flow' / 'final_timing.tcl'}", "RUN_LOG_NAME_STEM=final_timing")
    if "unconstrained endpoint" in output:
        fail("the routed design has unconstrained endpoints")
    slack = slacks(output)
    for corner in ("slow", "fast"):
        print(f"flow: {corner} corner: setup slack {slack[corner, 'setup']:.1f} ps, "
              f"hold slack {slack[corner, 'hold']:.1f} ps", flush=True)

    # Read the detailed router's last count
    violations = route_violations(logs / "5_2_route.json")

    # Report the cell count
    try:
        report = json.loads((logs / "6_report.json").read_text())
        print(f"flow: {report['finish__design__instance__count__stdcell']} standard cells, "
              f"{report['finish__design__instance__count__class:sequential_cell']} of them registers, "
              f"in {report['finish__design__core__area']:.0f} um2 of core", flush=True)
    except (OSError, ValueError, KeyError) as error:
        print(f"flow: no cell count in 6_report.json ({error})", flush=True)

    print(f"flow: CPU time {cpu_seconds():.0f} s", flush=True)
    print(f"setup_slack_ps = {worst(slack, 'setup'):.1f}")
    print(f"hold_slack_ps = {worst(slack, 'hold'):.1f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
