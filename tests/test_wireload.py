# Doubled wire loads
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ourea import bench, blocks

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
LOAD = re.compile(r"^(Cwire_\S+ \S+ vss) \{(.*)\}$")


def netlist(tmp_path, cell, factor):
    source = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert source.is_file(), f"{source} is missing: run make netlists"
    target = tmp_path / f"{cell}_{factor}.spice"
    command = [sys.executable, str(ROOT / "scripts" / "wireload.py"), str(source), str(target)]
    if factor != 1:
        command += ["--factor", str(factor)]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stderr
    return target.read_text().split("\n")


def split(lines):
    loads = {match[1]: match[2] for match in map(LOAD.match, lines) if match}
    others = [line for line in lines[1:] if not LOAD.match(line)]
    return loads, others


# Netlists from the wire-load step

@pytest.mark.parametrize("cell", CELLS)
def test_plain_netlist_is_the_one_make_writes(tmp_path, cell):
    built = ROOT / "build" / f"{cell}.spice"
    assert built.is_file(), f"{built} is missing: run make netlists"
    assert "\n".join(netlist(tmp_path, cell, 1)) == built.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_doubled_netlist_has_twice_every_load_and_the_same_devices(tmp_path, cell):
    single, single_rest = split(netlist(tmp_path, cell, 1))
    double, double_rest = split(netlist(tmp_path, cell, 2))
    print(f"{cell}: {len(single)} wire loads, {len(single_rest)} other lines")
    assert single, f"{cell} has no wire load"
    assert set(single.values()) == {"cwire*cscale"}
    assert double == {name: "2*cwire*cscale" for name in single}
    assert double_rest == single_rest


def test_factor_must_be_positive(tmp_path):
    source = ROOT / "build" / "xschem" / f"{CELLS[0]}.spice"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "wireload.py"), str(source), str(tmp_path / "out.spice"),
                           "--factor", "0"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "must be above 0" in done.stderr


# Loads between cells follow the cells

@pytest.mark.parametrize("value, factor", [("cwire*cscale", 1), ("2*cwire*cscale", 2), ("1.5 * cwire * cscale", 1.5)])
def test_block_decks_take_the_cells_factor(tmp_path, value, factor):
    cells = tmp_path / "cells.spice"
    cells.write_text(f".subckt one a vdd vss\nRone a vss 1k\nCwire_a a vss {{{value}}}\n.ends one\n")
    print(f"{value}: {blocks.wire_loads(['vcm'], cells)}")
    assert blocks.wire_factor(cells) == factor
    assert blocks.wire_loads(["vcm"], cells) == [f"Cwire_vcm vcm 0 {blocks.wire_value(factor)}"]


def test_plain_cells_keep_the_plain_load_text(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt one a vdd vss\nRone a vss 1k\n.ends one\n")
    assert blocks.wire_loads(["vcm"], cells) == ["Cwire_vcm vcm 0 {cwire*cscale}"]
    assert bench.spice_levels(tmp_path / "levels", cells) == bench.spice_levels(tmp_path / "levels", ROOT / "build" / "cells.spice")
    assert not (tmp_path / "levels").exists()


def test_mixed_factors_are_refused(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("Cwire_a a vss {cwire*cscale}\nCwire_b b vss {2*cwire*cscale}\n")
    with pytest.raises(blocks.BlockRunError, match="mixes wire loads"):
        blocks.wire_factor(cells)


def test_lane_levels_are_scaled_with_the_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("Cwire_a a vss {2*cwire*cscale}\n")
    levels = bench.spice_levels(tmp_path / "levels", cells)
    for original, copy in zip((ROOT / "spice" / "rx_phase.sp", ROOT / "spice" / "rx_top.sp"), levels):
        before, after = original.read_text().split("\n"), Path(copy).read_text().split("\n")
        print(f"{copy}: {sum('{2*cwire*cscale}' in line for line in after)} loads doubled")
        assert "{cwire*cscale}" not in "\n".join(after)
        assert [line.replace("{cwire*cscale}", "{2*cwire*cscale}") for line in before] == after
