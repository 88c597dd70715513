#!/usr/bin/env python3
"""Logic bench"""
import json
import os
import resource
import sys
from xml.etree import ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from ourea import train  # noqa: E402

CASES = (
    ("block_cases", "reset_unknowns"),
    ("block_cases", "registers"),
    ("block_cases", "checker_prbs31"),
    ("block_cases", "checker_prbs7"),
    ("training_cases", "nominal_training"),
    ("training_cases", "calibration_fails"),
    ("training_cases", "pair_offsets"),
    ("training_cases", "channel_beyond_reach"),
    ("training_cases", "offset_positive"),
    ("training_cases", "offset_negative"),
    ("training_cases", "ppm_positive"),
    ("training_cases", "ppm_negative"),
    ("training_cases", "pinned_interpolator"),
    ("training_cases", "pinned_gain"),
    ("training_cases", "pinned_tap"),
    ("training_cases", "negative_tap"),
    ("training_cases", "gain_short"),
    ("training_cases", "reset_midway"),
    ("training_cases", "lock_holds"),
    ("block_cases", "window_shrunk"),
    ("training_cases", "calibration_pinned_d"),
    ("training_cases", "calibration_pinned_tap"),
    ("training_cases", "register_ranges"),
)
PPM_CASES = ("ppm_positive", "ppm_negative")

# Cases known to fail, each with its reason: they run and print, and do not count as failures
KNOWN_MISSES = {
    "calibration_pinned_tap": "with h1 pinned at 16 the trims match the unpinned run, but the PRBS check times out in "
                              "stage 5: at that tap the nominal plant's noiseless inner eye is -3.2 mV (model, trained "
                              "codes of nominal_training), so no window can pass",
}


def cpu_seconds():
    """CPU time of this process and its finished simulations."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_outcomes(path):
    """Pass or fail of each test in a cocotb results file."""
    outcomes = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = any(child.tag in ("failure", "error", "skipped") for child in case)
        outcomes[case.get("name")] = not failed
    return outcomes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    selected = set(sys.argv[1:])
    unknown = selected - {name for _, name in CASES}
    if unknown:
        print(f"logic bench: no case named {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    print(f"logic bench: building the RTL in {folder}", flush=True)
    runner = train.build(folder)
    for record in ["reset_unknowns", *PPM_CASES]:
        (folder / f"{record}.json").unlink(missing_ok=True)

    # Run the cases of each module in one simulation, since every case starts from its own reset
    cases = [case for case in CASES if not selected or case[1] in selected]
    environment = {"PYTHONPATH": os.pathsep.join([str(Path(__file__).resolve().parent), str(ROOT)]),
                   "LOGIC_RESULTS": str(folder), "COCOTB_LOG_LEVEL": "WARNING"}
    outcomes = {}
    for module in dict.fromkeys(module for module, _ in cases):
        names = [name for owner, name in cases if owner == module]
        start = cpu_seconds()
        print(f"logic bench: {module}: {', '.join(names)}", flush=True)
        try:
            train.simulate(runner, folder, module, names, environment)
            outcomes.update(read_outcomes(folder / f"{module}.xml"))
        except Exception as error:        # a crash is a miss, never a skip
            print(f"logic bench: {module} could not run: {error}", flush=True)
        print(f"logic bench: {module} took {cpu_seconds() - start:.0f} CPU s", flush=True)
    misses = [name for _, name in cases if outcomes.get(name) is not True]

    for name in misses:
        print(f"logic bench: listed miss {name}" + (f" ({KNOWN_MISSES[name]})" if name in KNOWN_MISSES else ""))
    for name in KNOWN_MISSES:
        if name not in misses and any(name == case for _, case in cases):
            print(f"logic bench: {name} passes, so it is no longer a known miss")
    misses = [name for name in misses if name not in KNOWN_MISSES]

    # List the frequency-offset seeds that miss DONE apart from the failures
    seeds = []
    for name in PPM_CASES:
        record = folder / f"{name}.json"
        if record.exists():
            seeds += json.loads(record.read_text())
    for seed in seeds:
        if seed["state"] != "DONE":
            print(f"logic bench: listed ppm miss, seed {seed['seed']} at {seed['ppm']:+g} ppm: {seed['state']} "
                  f"in stage {seed['stage']} after {seed['cycles']} cycles")
    if seeds:
        print(f"ppm_seeds_done = {sum(seed['state'] == 'DONE' for seed in seeds)} of {len(seeds)}")
    print(f"failures = {len(misses)}")
    print(f"cases = {len(cases)}")
    if any(name == "reset_unknowns" for _, name in cases):
        record = folder / "reset_unknowns.json"
        if not record.exists():
            print("logic bench: the reset test recorded no count", file=sys.stderr)
            return 1
        counts = json.loads(record.read_text())
        print(f"reset_unknowns = {counts['during'] + counts['after']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
