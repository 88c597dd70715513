#!/usr/bin/env python3
"""Scans of the 13 dB channel's SER"""
import argparse
import dataclasses
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Keep the maths libraries on one thread, before numpy is imported
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from ourea import blocks, model, plant  # noqa: E402

LIMIT = 1e-6
UI = plant.UI
# Half the spacing of model.ser's 13 phases, so that every window of model.ser falls on the grid
STEP_UI = model.MARGIN_UI / 12
SPACING = 2
HALF_WINDOW = 12
REACH_UI = 0.4
D_SPAN = (0.8, 1.2)
H1_LAST = 10
CODE_REACH_UI = 0.1
LEADING_PAIRS = 12


def fail(message):
    sys.exit(f"ser_13db_scan: {message}")


def load(params_path, codes_path=None):
    try:
        parameters = plant.Parameters.load(params_path)
        trained = plant.Codes.from_toml(Path(codes_path).read_text()) if codes_path else None
    except (OSError, ValueError) as error:
        fail(str(error))
    return parameters, trained


def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


# Window of model.ser on a phase grid

def phase_grid(reach_ui):
    count = int(round(reach_ui / STEP_UI)) + HALF_WINDOW
    return np.arange(-count, count + 1) * STEP_UI


def worst_in_window(curve):
    """model.ser's worst over its 13 phases, for every centre of the grid that has a whole window."""
    curve = np.asarray(curve)
    centres = len(curve) - 2 * HALF_WINDOW
    if centres < 1:
        raise ValueError(f"a curve of {len(curve)} phases is shorter than one window of {2 * HALF_WINDOW + 1}")
    stack = [curve[HALF_WINDOW + k: HALF_WINDOW + k + centres] for k in range(-HALF_WINDOW, HALF_WINDOW + 1, SPACING)]
    return np.max(stack, axis=0)


def window_curve(parameters, codes, reach_ui=REACH_UI):
    """Centres from the interpolator code of codes, and model.ser about each one."""
    grid = phase_grid(reach_ui)
    _, curve = model.ser_curve(parameters, codes, grid)
    return grid[HALF_WINDOW:len(grid) - HALF_WINDOW], worst_in_window(curve)


def widest_run(centres, values, limit=LIMIT):
    """Width in UI of the longest run of centres under the limit, 0 for none."""
    best = run = 0
    for value in values:
        run = run + 1 if value <= limit else 0
        best = max(best, run)
    return (best - 1) * STEP_UI if best else 0.0


# Codes around the bench's own

def d_codes(parameters, codes):
    """d codes from D_SPAN of the compressed level split at the reference code."""
    h, main = model.cursors(parameters, codes)
    split, _, _ = model.level_split_mv(parameters, codes, h, main)
    first = max(1, int(math.floor(D_SPAN[0] * split / parameters.d_step_mv)))
    last = min(63, int(math.ceil(D_SPAN[1] * split / parameters.d_step_mv)))
    return list(range(first, last + 1))


def phase_from(parameters, reference, code):
    """Phase of an interpolator code from the reference code, in UI, wrapped into one 2 UI period."""
    delta = (parameters.pi_time[code] - parameters.pi_time[reference]) / UI
    return (delta + 1.0) % 2.0 - 1.0


def code_region(parameters, codes, reach_ui=REACH_UI, log=print):
    """model.ser at each interpolator code within reach of the reference code, and the longest run under LIMIT."""
    rows = []
    for code in range(plant.PI_CODES):
        phase = phase_from(parameters, codes.pi, code)
        if abs(phase) > reach_ui:
            continue
        rows.append((phase, code, model.ser(parameters, dataclasses.replace(codes, pi=code))))
    rows.sort()
    for phase, code, value in rows:
        log(f"ser_13db_scan:   pi {code:2d} ({phase:+.3f} UI): {value:.2e}", flush=True)
    return rows, longest_run(rows)


def longest_run(rows):
    """Longest run of neighbouring codes under LIMIT, from rows of (phase, code, ser, ...) in phase order."""
    best, run = [], []
    for row in rows:
        run = run + [row[1]] if row[2] <= LIMIT else []
        best = run if len(run) > len(best) else best
    return best


def best_at_codes(parameters, bench, table, centre_ui, log=print):
    """model.ser at each interpolator code near the best centre, with the best of the leading d and h1 pairs."""
    pairs = sorted(table, key=lambda pair: table[pair][0])[:LEADING_PAIRS]
    rows = []
    for code in range(plant.PI_CODES):
        phase = phase_from(parameters, bench.pi, code)
        if abs(phase - centre_ui) > CODE_REACH_UI:
            continue
        value, d, h1 = min((model.ser(parameters, dataclasses.replace(bench, pi=code, d=d, h1=h1)), d, h1)
                           for d, h1 in pairs)
        rows.append((phase, code, value, d, h1))
    rows.sort()
    for phase, code, value, d, h1 in rows:
        log(f"ser_13db_scan:   pi {code:2d} ({phase:+.3f} UI): {value:.2e} at d {d}, h1 {h1}", flush=True)
    return rows, longest_run(rows)


def scan(parameters, trained, reach_ui=REACH_UI, h1_last=H1_LAST, log=print):
    """Phase, d and h1 about the codes the model bench gives the 13 dB channel, at the trained VGA code and trims."""
    bench = model.development_codes(parameters, trained)
    start = model.ser(parameters, bench)
    h, main = model.cursors(parameters, bench)
    log(f"ser_13db_scan: {parameters.corner}, CTLE code {parameters.ctle}, VGA code {bench.vga}; the bench's codes pi "
        f"{bench.pi}, d {bench.d}, h1 {bench.h1} give {start:.3e} (h(-1) {h[main - 1]:.2f}, h(0) {h[main]:.2f}, "
        f"h(1) {h[main + 1]:.2f}, h(2) {h[main + 2]:.2f} mV)", flush=True)
    table = {}
    best = None
    envelope = None
    scanned = d_codes(parameters, bench)
    for d in scanned:
        row = []
        for h1 in range(h1_last + 1):
            codes = dataclasses.replace(bench, d=d, h1=h1)
            centres, values = window_curve(parameters, codes, reach_ui)
            envelope = values if envelope is None else np.minimum(envelope, values)
            index = int(np.argmin(values))
            table[(d, h1)] = (float(values[index]), float(centres[index]), widest_run(centres, values))
            row.append(values[index])
            if best is None or values[index] < best["ser"]:
                best = {"ser": float(values[index]), "d": d, "h1": h1, "offset_ui": float(centres[index]),
                        "width_ui": widest_run(centres, values)}
        log(f"ser_13db_scan: d {d:2d}, best over phase at h1 0 to {h1_last}: "
            + " ".join(f"{value:.1e}" for value in row), flush=True)
    nearest = min(range(plant.PI_CODES), key=lambda code: abs(phase_from(parameters, bench.pi, code) - best["offset_ui"]))
    best["pi"] = nearest
    log(f"ser_13db_scan: best {best['ser']:.3e} at d {best['d']}, h1 {best['h1']}, {best['offset_ui']:+.4f} UI from pi "
        f"{bench.pi} (nearest code {nearest}); centres under {LIMIT:g} span {best['width_ui']:.4f} UI", flush=True)
    if best["d"] in (scanned[0], scanned[-1]) or best["h1"] == h1_last:
        log("ser_13db_scan: the best d or h1 lies on the edge of the scanned codes", flush=True)
    width = widest_run(centres, envelope)
    log(f"ser_13db_scan: with d and h1 chosen at each centre, centres under {LIMIT:g} span {width:.4f} UI", flush=True)
    log(f"ser_13db_scan: interpolator codes at d {best['d']}, h1 {best['h1']}", flush=True)
    rows, run = code_region(parameters, dataclasses.replace(bench, d=best["d"], h1=best["h1"]), reach_ui, log)
    fixed_best = min(rows, key=lambda row: row[2])
    log(f"ser_13db_scan: at d {best['d']}, h1 {best['h1']} the best code is pi {fixed_best[1]} at {fixed_best[2]:.3e}; "
        f"codes under {LIMIT:g}: {', '.join(str(code) for code in run) or 'none'} ({len(run)} codes)", flush=True)
    log(f"ser_13db_scan: interpolator codes within {CODE_REACH_UI} UI of the best centre, each with the best of the "
        f"{LEADING_PAIRS} leading d and h1 pairs", flush=True)
    near, near_run = best_at_codes(parameters, bench, table, best["offset_ui"], log)
    code_best = min(near, key=lambda row: row[2])
    log(f"ser_13db_scan: best code pi {code_best[1]} at {code_best[2]:.3e} (d {code_best[3]}, h1 {code_best[4]}); "
        f"codes under {LIMIT:g}: {', '.join(str(code) for code in near_run) or 'none'} ({len(near_run)} codes)",
        flush=True)
    return {"corner": parameters.corner, "ctle": parameters.ctle, "vga": bench.vga,
            "bench_codes": {"pi": bench.pi, "d": bench.d, "h1": bench.h1}, "bench_ser": start, "best": best,
            "fixed_codes": [list(row) for row in rows], "fixed_codes_under_limit": run,
            "best_code": {"pi": code_best[1], "ser": code_best[2], "d": code_best[3], "h1": code_best[4]},
            "codes": [list(row) for row in near], "codes_under_limit": near_run,
            "envelope_width_ui": width, "envelope": [[float(centre), float(value)] for centre, value in zip(centres, envelope)],
            "table": {f"{d},{h1}": value for (d, h1), value in table.items()}}


# Pulse runs at other CTLE codes

def pulse_parameters(folder, header, cells, parameters, code):
    found = blocks.channel_parameters(folder, header, cells, parameters, ctle=code)
    found.source = (f"{parameters.source}; 13 dB pulse at CTLE code {code} run on revision {revision()}, the rest "
                    f"recorded at CTLE code {parameters.ctle}")
    return found


def pulses(args):
    import corner

    parameters, _ = load(args.params)
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner.header(args.corner))
    corner.spiceinit(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    cells = Path(args.cells).resolve()
    if not cells.is_file():
        fail(f"no cells {cells}; run make netlists")
    if parameters.corner != args.corner:
        fail(f"{args.params} is of corner {parameters.corner}, not {args.corner}")

    # Run at most two ngspice processes, each on one thread
    print(f"ser_13db_scan: 13 dB pulse at {args.corner}, CTLE codes {' '.join(map(str, args.ctle))}, in {folder}",
          flush=True)
    with ThreadPoolExecutor(max_workers=min(2, args.jobs)) as pool:
        futures = {code: pool.submit(pulse_parameters, folder, header, cells, parameters, code) for code in args.ctle}
        for code, future in futures.items():
            try:
                found = future.result()
            except (blocks.BlockRunError, ValueError) as error:
                fail(f"CTLE code {code}: {error}")
            path = folder / f"parameters_13db_ctle{code}.json"
            found.save(path)
            peak = max(found.pulse_mv)
            print(f"ser_13db_scan: CTLE code {code}: pulse peak {peak:.2f} mV at the VGA reference, wrote {path}",
                  flush=True)


def scans(args):
    parameters, trained = load(args.params, args.codes)
    trained.ctle = parameters.ctle

    # Override the trained VGA code and the noise for the VGA attempts
    if args.vga is not None:
        if not 0 <= args.vga < len(parameters.vga_gain):
            fail(f"VGA code {args.vga} is outside 0 to {len(parameters.vga_gain) - 1}")
        trained.vga = args.vga
    if args.noise_mv is not None:
        if not args.noise_mv > 0:
            fail(f"noise {args.noise_mv} mV must be positive")
        print(f"ser_13db_scan: noise {args.noise_mv:.3f} mV rms in place of {parameters.noise_mv:.3f} mV", flush=True)
        parameters.noise_mv = args.noise_mv
    if args.no_correction:
        print("ser_13db_scan: cursor corrections of the 10 dB clocked run left out", flush=True)
        parameters.cursor_correction_mv = {}

    result = scan(parameters, trained, args.reach, args.h1_last)
    result["params"] = str(args.params)
    result["noise_mv"] = parameters.noise_mv
    result["cursor_correction_mv"] = parameters.cursor_correction_mv
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(json.dumps(result, indent=1))
        print(f"ser_13db_scan: wrote {args.out}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Phase, d and h1 scans of model.ser on the 13 dB channel, and its "
                                                 "pulse at other CTLE codes.")
    commands = parser.add_subparsers(dest="command", required=True)
    scan_parser = commands.add_parser("scan", help="phase, d and h1 about the bench's codes")
    scan_parser.add_argument("--params", required=True, help="13 dB parameters JSON")
    scan_parser.add_argument("--codes", required=True, help="codes trained on the 10 dB channel (TOML)")
    scan_parser.add_argument("--reach", type=float, default=REACH_UI, help="furthest window centre in UI")
    scan_parser.add_argument("--h1-last", type=int, default=H1_LAST)
    scan_parser.add_argument("--vga", type=int, help="VGA code in place of the trained one")
    scan_parser.add_argument("--noise-mv", type=float, help="noise at the slicer input in place of the recorded one")
    scan_parser.add_argument("--no-correction", action="store_true",
                             help="leave out the cursor corrections, which come from the 10 dB channel's clocked run")
    scan_parser.add_argument("--out", help="JSON of the scan to write")
    pulse_parser = commands.add_parser("pulses", help="13 dB pulse at each CTLE code on the recorded parameters")
    pulse_parser.add_argument("--corner", required=True)
    pulse_parser.add_argument("--params", required=True, help="recorded 13 dB parameters JSON")
    pulse_parser.add_argument("--ctle", type=int, nargs="+", required=True)
    pulse_parser.add_argument("--dir", required=True)
    pulse_parser.add_argument("--cells", default=str(ROOT / "build" / "cells.spice"))
    pulse_parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if args.command == "scan":
        scans(args)
    else:
        pulses(args)


if __name__ == "__main__":
    main()
