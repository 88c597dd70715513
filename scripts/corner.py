#!/usr/bin/env python3
"""Corner header for the project's own runs"""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Crossed corners, run by make crossed-corners and never by signoff
CROSSED = {
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": 0,
                "params": {"rscale": 1.2, "cscale": 1.2, "cwire": 0.15e-15, "vt_sigma": 0.010}},
    "ff_hot": {"process": "ff", "vdd": 0.665, "temp": 105,
               "params": {"rscale": 0.8, "cscale": 0.8, "cwire": 0.15e-15, "vt_sigma": 0.010}},
    "ss_small_rc": {"process": "ss", "vdd": 0.665, "temp": 105,
                    "params": {"rscale": 0.8, "cscale": 0.8, "cwire": 0.15e-15, "vt_sigma": 0.010}},
    "ff_large_rc": {"process": "ff", "vdd": 0.735, "temp": 0,
                    "params": {"rscale": 1.2, "cscale": 1.2, "cwire": 0.15e-15, "vt_sigma": 0.010}},
}


def corners():
    table = tomllib.loads((ROOT / "signoff" / "rx.limits.toml").read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def pdk_root():
    """The kit's root folder, from PDK_ROOT alone."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("corner: PDK_ROOT is not set; point it at the folder that holds the asap7 kit")
    return root


def header(name):
    """The lines that signoff puts ahead of a deck at this corner, for runs made outside it."""
    known = {**CROSSED, **corners()}
    if name not in known:
        raise KeyError(f"no corner {name}: use one of {', '.join(known)}")
    corner = known[name]
    pdk = pdk_root()
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Write the .spiceinit that loads the FinFET models, and return the folder for SPICE_USERINIT_DIR."""
    pdk = pdk_root()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return folder


def signoff_arguments(parser):
    """The options of a command bench, defaulting to what signoff sets in the environment."""
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))


def run_folder(args, bench):
    """The bench's run folder; outside signoff, also its corner header and .spiceinit."""
    folder = Path(args.dir or ROOT / "build" / bench / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not args.header:
        args.header = folder / "header.spice"
        Path(args.header).write_text(header(args.corner))
        spiceinit(folder)
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
    if not args.cells:
        sys.exit(f"{bench}: no cells: give --cells or run under signoff")
    return folder


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in {**corners(), **CROSSED}:
        sys.exit(f"usage: corner.py {{{'|'.join([*corners(), *CROSSED])}}}")
    sys.stdout.write(header(sys.argv[1]))
