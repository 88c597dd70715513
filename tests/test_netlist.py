# The IP netlists hold only devices
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))


def elements(path):
    text = path.read_text().replace("\n+", " ")
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    return [line.split()[0] for line in text.splitlines() if line.strip() and line.strip()[0] not in "*."]


@pytest.mark.parametrize("cell", CELLS)
def test_leaf_cell_is_transistors_and_passives(cell):
    netlist = ROOT / "build" / f"{cell}.spice"
    print(f"reading {netlist}")
    assert netlist.is_file(), f"{netlist} is missing: run make netlists"
    names = elements(netlist)
    assert names, f"{netlist} holds no element"
    assert {name[0].upper() for name in names} <= set("NRC"), f"{cell} holds an element that is not N, R or C"


@pytest.mark.parametrize("level", ["rx_phase", "rx_top"])
def test_upper_levels_only_place_cells_and_wire_loads(level):
    names = elements(ROOT / "spice" / f"{level}.sp")
    assert names
    assert {name[0].upper() for name in names} <= set("XC"), f"{level} holds an element that is not X or C"


def test_every_cell_of_the_lane_is_a_leaf_schematic():
    text = ((ROOT / "spice" / "rx_phase.sp").read_text() + (ROOT / "spice" / "rx_top.sp").read_text()).replace("\n+", " ")
    used = {line.split()[-1] for line in text.splitlines() if line.startswith("X")}
    assert used - {"rx_phase"} <= set(CELLS), f"no schematic for {sorted(used - {'rx_phase'} - set(CELLS))}"
    assert set(CELLS) <= used, f"cells the lane does not place: {sorted(set(CELLS) - used)}"
