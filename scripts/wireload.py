#!/usr/bin/env python3
"""Wire loads for xschem netlists"""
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


def main():
    source, target = sys.argv[1], sys.argv[2]
    lines = open(source).read().split("\n")
    start = next((index for index, line in enumerate(lines) if line.startswith("**.subckt ")), None)
    if start is None:
        sys.exit(f"wireload: {source} has no subcircuit line")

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
    loads = [f"Cwire_{re.sub(r'[^A-Za-z0-9_]', '_', net)} {net} vss {{cwire*cscale}}" for net in nets]
    name = head.split()[1]
    text = [f"* {name}: netlisted from cells/{name}.sch by xschem, with wire loads added by scripts/wireload.py",
            head[2:], *devices, "* wire loads", *loads, f".ends {name}", ""]
    open(target, "w").write("\n".join(text))
    print(f"wireload: {name}, {len(devices)} elements, {len(loads)} wire loads")


main()
