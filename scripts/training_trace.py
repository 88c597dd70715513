#!/usr/bin/env python3
"""Training trace figure"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ourea import train  # noqa: E402

PANELS = (("pi", "interpolator code"), ("vga", "VGA gain code"), ("vga_offset", "VGA offset code"),
          ("d", "d code"), ("h1", "h1 code"))


def plot(rows, path, title):
    cycles = [row["cycle"] for row in rows]
    figure, axes = plt.subplots(len(PANELS), 1, sharex=True, figsize=(7, 8))
    for axis, (name, label) in zip(axes, PANELS):
        axis.step(cycles, [row[name] for row in rows], where="post", linewidth=1)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)

        # Mark where each stage begins
        for index in range(1, len(rows)):
            if rows[index]["stage"] != rows[index - 1]["stage"]:
                axis.axvline(cycles[index], color="grey", linewidth=0.6, linestyle=":")
    for index in range(1, len(rows)):
        if rows[index]["stage"] != rows[index - 1]["stage"]:
            axes[0].annotate(f"stage {rows[index]['stage']}", (cycles[index], 1.02),
                             xycoords=("data", "axes fraction"), fontsize=7)
    axes[-1].set_xlabel("1 GHz cycle")
    axes[0].set_title(title, fontsize=9, pad=14)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv):
    if len(argv) != 2:
        print("usage: training_trace.py TRACE.csv FIGURE.png", file=sys.stderr)
        return 2
    try:
        rows = train.read_trace(argv[0])
    except ValueError as error:
        print(f"training_trace: {error}", file=sys.stderr)
        return 1
    print(f"training_trace: {len(rows)} rows up to cycle {rows[-1]['cycle']}")
    plot(rows, argv[1], "RTL training on the tt plant from schematic block runs (model), make training-trace, seed 1")
    print(f"training_trace: wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
