"""Bench transmitter"""
import argparse
import sys
from pathlib import Path

UI = 62.5e-12
EDGE = 15e-12
SWING = 0.8
PERIOD = 127
GRAY = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
BITS = {level: bits for bits, level in GRAY.items()}
POINTS_PER_LINE = 4


def prbs7(count):
    """PRBS7 bits (x^7 + x^6 + 1), seed all ones, each new feedback bit sent."""
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def gray_bits(level):
    """(msb, lsb) of a PAM4 level."""
    if level not in BITS:
        raise ValueError(f"level {level!r} is not one of -3, -1, 1, 3")
    return BITS[level]


def gray_level(msb, lsb):
    """PAM4 level of a Gray-coded bit pair."""
    if (msb, lsb) not in GRAY:
        raise ValueError(f"bits ({msb!r}, {lsb!r}) are not a pair of 0 and 1")
    return GRAY[(msb, lsb)]


def pattern():
    """127 levels: the PRBS7 bits in pairs, msb first, which covers the sequence twice."""
    bits = prbs7(2 * PERIOD)
    return [gray_level(bits[2 * k], bits[2 * k + 1]) for k in range(PERIOD)]


def pwl(levels, ui=UI, edge=EDGE, swing=SWING, start=0.0):
    """PWL points (time, volts) of the p and n sources.

    The sources are open-circuit voltages behind 50 ohm each, so each side swings the full differential
    swing at a matched load (+-400 mV at 0.8 V). Each edge starts at its symbol boundary and is linear over
    edge, so the waveform crosses halfway edge/2 after the boundary.
    """
    levels = list(levels)
    if not levels:
        raise ValueError("no levels to send")
    if not 0 < edge <= ui:
        raise ValueError(f"edge {edge} s must be positive and at most the UI {ui} s")
    if start < 0:
        raise ValueError(f"start {start} s is before time 0")
    for level in levels:
        gray_bits(level)
    scale = swing / 2 / 3

    # Idle at 0 V until the first edge at start
    # A bench with coupling capacitors charges them at the operating point, so starting on the first
    # level would offset every later level at the receiver by that much (+400 mV for a -3).
    points = [(0.0, 0.0)]
    previous = 0

    # One ramp at each change of level
    for index, level in enumerate(levels):
        if level != previous:
            boundary = start + index * ui
            if boundary > points[-1][0]:
                points.append((boundary, previous * scale))
            points.append((boundary + edge, level * scale))
            previous = level
    end = start + len(levels) * ui
    if end > points[-1][0]:
        points.append((end, levels[-1] * scale))
    return points, [(time, 0.0 - value) for time, value in points]


def _source_lines(name, node, points):
    lines = [f"{name} {node} 0 PWL("]
    for first in range(0, len(points), POINTS_PER_LINE):
        pairs = " ".join(f"{time:.10g} {value:.8g}" for time, value in points[first:first + POINTS_PER_LINE])
        lines.append(f"+ {pairs}")
    lines[-1] += ")"
    return lines


def write_source(path, levels, repeats=1, ui=UI, edge=EDGE, swing=SWING, start=0.0):
    """Write Vtxp and Vtxn (nodes txp and txn) sending the levels repeats times."""
    sequence = list(levels) * repeats
    positive, negative = pwl(sequence, ui=ui, edge=edge, swing=swing, start=start)
    lines = [f"* Bench transmitter: {len(sequence)} symbols, {ui * 1e12:g} ps UI, {edge * 1e12:g} ps edges, "
             f"{swing * 1e3:g} mVppd at a matched load"]
    lines += _source_lines("Vtxp", "txp", positive)
    lines += _source_lines("Vtxn", "txn", negative)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bench transmitter's PRBS7 source")
    parser.add_argument("--out", required=True, help="include file to write")
    parser.add_argument("--repeats", type=int, default=1, help="copies of the 127-symbol pattern")
    args = parser.parse_args(argv)
    levels = pattern()
    print(f"writing {args.repeats} x {len(levels)} symbols to {args.out}", flush=True)
    write_source(args.out, levels, args.repeats)
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
