# Redrawn leaf cells
import re
import shlex
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "redraw"
CELLS = ["term", "ctle", "vga", "bias", "ckin", "th", "slicer_candidate", "slicer", "pi"]


def xschem_command(cell, folder):
    makefile = (ROOT / "Makefile").read_text()
    xschem = re.search(r"^XSCHEM\s*:?=\s*(.+)$", makefile, re.M).group(1)

    # Take the xschem line of the netlist rule and point it at the folder
    rule = re.search(r"^build/%\.spice:.*\n((?:\t.*\n)+)", makefile, re.M).group(1)
    line = next(line.strip() for line in rule.splitlines() if line.strip().startswith("$(XSCHEM)"))
    words = shlex.split(line.replace("$(XSCHEM)", xschem))
    words = words[:next((index for index, word in enumerate(words) if word in (">", "||")), len(words))]
    replace = {"build/xschem": str(folder), "$*.spice": f"{cell}.spice", "$<": f"cells/{cell}.sch"}
    return [replace.get(word, word) for word in words]


def contents(text):
    lines = [" ".join(line.split()) for line in text.splitlines()]
    head = next(line for line in lines if line.lower().startswith(".subckt "))
    devices = [line for line in lines if line and line[0] not in "*."]
    return head.split()[1], head.split()[2:], devices


@pytest.mark.parametrize("cell", CELLS)
def test_redraw_keeps_devices_and_nets(cell, tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed, so the redrawn cells cannot be netlisted")
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    # Netlist the drawing
    command = xschem_command(cell, tmp_path)
    print("running", shlex.join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    raw = tmp_path / f"{cell}.spice"
    assert result.returncode == 0 and raw.is_file(), f"xschem failed on cells/{cell}.sch:\n{result.stdout}{result.stderr}"

    # Add the wire loads
    netlist = tmp_path / f"{cell}_loaded.spice"
    result = subprocess.run([sys.executable, "scripts/wireload.py", str(raw), str(netlist)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 0, f"wireload failed on {cell}:\n{result.stdout}{result.stderr}"

    # Compare with the drawing before the redraw
    name, ports, devices = contents(netlist.read_text())
    saved_name, saved_ports, saved_devices = contents((CASES / f"{cell}.spice").read_text())
    print(f"{cell}: ports {' '.join(ports)}")
    print(f"{cell}: {len(devices)} device lines against {len(saved_devices)} saved")
    assert name == saved_name == cell
    assert ports == saved_ports, f"{cell} ports changed:\n  saved {' '.join(saved_ports)}\n  now   {' '.join(ports)}"
    lost = sorted((Counter(saved_devices) - Counter(devices)).elements())
    added = sorted((Counter(devices) - Counter(saved_devices)).elements())
    assert not lost and not added, (f"{cell} devices changed\n" + "".join(f"  - {line}\n" for line in lost)
                                    + "".join(f"  + {line}\n" for line in added))

    # Keep the device order, because the mismatch run seeds each device's threshold shift in netlist order
    moved = [f"  {index}: saved {before}, now {after}" for index, (before, after)
             in enumerate(zip(saved_devices, devices)) if before != after]
    assert not moved, f"{cell} devices reordered\n" + "\n".join(moved[:5])
