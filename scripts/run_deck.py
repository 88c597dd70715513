#!/usr/bin/env python3
"""Run a bench deck at one corner, outside signoff"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def prepare(deck, name, folder):
    """Copy the deck with this corner's models and parameters, which come last so that they win."""
    text = Path(deck).read_text()
    text = re.sub(r"(?m)^\.include\s+\S*/asap7/models/ngspice/7nm_\w+\.pm\s*$", "", text)
    text = re.sub(r"(?m)^\.include\s+(?![/$])(\S+)", lambda m: f".include {(Path(deck).resolve().parent / m[1]).resolve()}", text)
    text = text.replace("$ROOT", str(ROOT))
    head = corner.header(name)
    lines = text.rstrip().split("\n")
    if lines[-1].strip().lower() == ".end":
        lines = lines[:-1]
    body = [lines[0], head.split("\n")[0], *lines[1:], *head.split("\n")[1:], ".end"]
    target = Path(folder) / Path(deck).name
    target.write_text("\n".join(body) + "\n")
    return target


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", help="a locked corner, or a crossed one from corner.py")
    parser.add_argument("--dir", required=True, help="run folder, outside the repository")
    args = parser.parse_args()
    folder = corner.spiceinit(args.dir)
    target = prepare(args.deck, args.corner, folder)
    print(f"running {target} at {args.corner}", flush=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", target.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    sys.stdout.write(done.stdout)
    failed = done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR|Fatal)|simulation\(s\) aborted|Timestep too small", done.stdout + done.stderr)
    if failed:
        sys.exit(f"ngspice failed at {args.corner}; see {folder}/run.log")


main()
