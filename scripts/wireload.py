#!/usr/bin/env python3
"""Wire loads for xschem netlists"""
import argparse
import re
import sys

SUPPLIES = {"vdd", "vss", "0", "gnd"}


def nets_of(lines):
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        letter = words[0][0].upper()
        count = {"N": 4, "R": 2, "C": 2, "M": 4}.get(letter)
        if count is None:
            sys.exit(f"wireload: unexpected element {words[0]} in a leaf cell")
        found += [net for net in words[1:1 + count] if net.lower() not in SUPPLIES]
    return list(dict.fromkeys(found))


def load_value(factor):
    return "{cwire*cscale}" if factor == 1 else f"{{{factor:g}*cwire*cscale}}"


def main():
    parser = argparse.ArgumentParser(description="Add a wire load to every non-supply net of a leaf cell netlist.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--factor", type=float, default=1.0, help="multiple of cwire on every net")
    args = parser.parse_args()
    if args.factor <= 0:
        sys.exit(f"wireload: factor {args.factor:g} must be above 0")
    lines = open(args.source).read().split("\n")
    start = next((index for index, line in enumerate(lines) if line.startswith("**.subckt ")), None)
    if start is None:
        sys.exit(f"wireload: {args.source} has no subcircuit line")

    # xschem wraps a long port list onto '*+' lines
    head = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("*+"):
            break
        head += " " + line[2:].strip()
    body = [line for line in lines if line and not line.startswith("**") and not line.startswith("*+") and line.strip() != ".end"]
    devices = [line for line in body if not line.startswith("*")]
    nets = nets_of(devices)

    # Name each load after its net
    value = load_value(args.factor)
    loads = [f"Cwire_{re.sub(r'[^A-Za-z0-9_]', '_', net)} {net} vss {value}" for net in nets]
    name = head.split()[1]
    added = "wire loads" if args.factor == 1 else f"wire loads of {args.factor:g} times cwire"
    text = [f"* {name}: netlisted from cells/{name}.sch by xschem, with {added} added by scripts/wireload.py",
            head[2:], *devices, "* wire loads", *loads, f".ends {name}", ""]
    open(args.target, "w").write("\n".join(text))
    print(f"wireload: {name}, {len(devices)} elements, {len(loads)} {added}")


main()
