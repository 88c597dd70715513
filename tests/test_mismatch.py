# Fixed-seed mismatch lane
import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ourea import lane, mismatch, plant

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LEVELS = [CASES / "mismatch_phase.sp", CASES / "mismatch_top.sp"]
HEADER = ".temp 25\n.param vdd=0.7\n.param rscale=1 cscale=1 cwire=0.15f vt_sigma=0.01\n"
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def copy_of(tmp_path, seed=7, sigma=0.01, cells=CASES / "mismatch_cells.spice", levels=LEVELS, top="top"):
    return mismatch.uniquify(tmp_path, cells, levels, sigma, seed, top=top)


def subcircuits(*paths):
    found = {}
    for path in paths:
        for item in mismatch.parse(Path(path).read_text(), path):
            if item[0] == "subckt":
                found[item[1]] = item[2]
    return found


# Netlist copy

def test_every_instance_has_its_own_copy(tmp_path):
    netlist = copy_of(tmp_path)
    print(netlist.copies)
    assert netlist.copies == {"pair": "pair_at_pair", "phase_a": "phase_at_phase_a",
                              "phase_a_first": "buffer_at_phase_a_first", "phase_a_second": "buffer_at_phase_a_second",
                              "phase_a_load": "load_at_phase_a_load", "phase_b": "phase_at_phase_b",
                              "phase_b_first": "buffer_at_phase_b_first", "phase_b_second": "buffer_at_phase_b_second",
                              "phase_b_load": "load_at_phase_b_load"}
    defined = subcircuits(netlist.cells, *netlist.levels)
    assert set(netlist.copies.values()) | {"top", "pair"} == set(defined)
    assert "unused" not in defined


def test_instances_point_at_their_copies(tmp_path):
    netlist = copy_of(tmp_path)
    defined = subcircuits(netlist.cells, *netlist.levels)
    top = [mismatch.instance(statement) for statement in defined["top"][1:-1] if statement[0].startswith("X")]
    phase = [mismatch.instance(statement) for statement in defined["phase_at_phase_b"][1:-1] if statement[0].startswith("X")]
    print(top, phase)
    assert top == [("pair", "pair_at_pair"), ("phase_a", "phase_at_phase_a"), ("phase_b", "phase_at_phase_b")]
    assert phase == [("first", "buffer_at_phase_b_first"), ("second", "buffer_at_phase_b_second"),
                     ("load", "load_at_phase_b_load")]
    assert mismatch.words(defined["top"][0]) == [".subckt", "top", "a", "b", "vdd", "vss"]
    assert mismatch.words(defined["phase_at_phase_b"][-1]) == [".ends", "phase_at_phase_b"]


def test_every_device_gets_exactly_one_shift(tmp_path):
    netlist = copy_of(tmp_path)
    text = netlist.cells.read_text()
    devices = re.findall(r"(?m)^[Nn]\S*(?: .*)?(?:\n\+.*)*", text)
    print("\n".join(devices))
    assert len(devices) == 2 * 4 + 3 + 3
    assert all(len(re.findall(r"delvtrand=", device)) == 1 for device in devices)
    assert "delvtrand" not in "".join(line for line in text.splitlines() if line[:1] not in "Nn+")
    assert re.search(r"(?m)^\+ l=20n nfin=2 delvtrand=\S+$", text)
    assert {path: len(shifts) for path, shifts in netlist.shifts.items() if len(shifts)} == {
        "pair": 3, "phase_a_first": 2, "phase_a_second": 2, "phase_b_first": 2, "phase_b_second": 2}


def test_the_phases_and_their_buffers_differ(tmp_path):
    netlist = copy_of(tmp_path)
    shifts = {path: tuple(values) for path, values in netlist.shifts.items() if len(values)}
    print(shifts)
    assert len(set(shifts.values())) == len(shifts)


def test_the_single_top_leaf_keeps_its_name_with_the_same_devices(tmp_path):
    netlist = copy_of(tmp_path)
    defined = subcircuits(netlist.cells)
    body = [" ".join(statement) for statement in defined["pair"][1:-1]]
    copy = [" ".join(statement) for statement in defined["pair_at_pair"][1:-1]]
    assert body == copy
    assert "buffer" not in defined and "load" not in defined


def test_same_seed_same_files(tmp_path):
    first = copy_of(tmp_path / "first", seed=7)
    again = copy_of(tmp_path / "again", seed=7)
    other = copy_of(tmp_path / "other", seed=8)
    for one, two in zip([first.cells, *first.levels], [again.cells, *again.levels]):
        assert one.read_bytes() == two.read_bytes()
    assert first.cells.read_text() != other.cells.read_text().replace("seed 8", "seed 7")


def test_shift_spread_follows_sigma(tmp_path):
    cells = tmp_path / "wide.spice"
    cells.write_text(".subckt wide a vss\n" + "".join(f"N{index} a a vss vss nmos_lvt l=20n nfin=1\n" for index in range(4000))
                     + ".ends wide\n")
    top = tmp_path / "wide_top.sp"
    top.write_text(".subckt top a vss\nXone a vss wide\nXtwo a vss wide\n.ends top\n")
    netlist = copy_of(tmp_path / "copy", sigma=0.02, cells=cells, levels=[top])
    one, two = netlist.shifts["one"], netlist.shifts["two"]
    print(f"standard deviation {np.std(one) * 1000:.2f} and {np.std(two) * 1000:.2f} mV over {len(one)} devices")
    assert np.std(one) == pytest.approx(0.02, rel=0.05)
    assert abs(np.mean(one)) < 0.002
    assert abs(np.corrcoef(one, two)[0, 1]) < 0.1


def test_lane_levels_copy_with_their_ports(tmp_path):
    netlist = mismatch.uniquify(tmp_path, CASES / "behavioural_cells.spice", lane.LEVELS, 0.01, 3)
    defined = subcircuits(netlist.cells, *netlist.levels)
    original = subcircuits(*lane.LEVELS)
    assert mismatch.words(defined["rx_top"][0]) == mismatch.words(original["rx_top"][0])
    for phase in ("phase_a", "phase_b"):
        assert mismatch.words(defined[f"rx_phase_at_{phase}"][0])[2:] == mismatch.words(original["rx_phase"][0])[2:]
        for slicer in lane.SLICERS:
            assert f"{phase}_{slicer}" in netlist.copies
    for name, statements in defined.items():
        for statement in statements[1:-1]:
            if statement[0][:1].lower() == "x":
                assert mismatch.instance(statement)[1] in defined, f"{name}: {statement[0]}"
    assert netlist.copies["phase_b_demux"] == "demux_at_phase_b_demux"
    assert "behavioural_flop_at_phase_b_demux_first" in defined or any(
        name.startswith("behavioural_flop_at_phase_b_demux_") for name in defined)


@pytest.mark.parametrize("text, message", [
    (".subckt top a vss\nXone a vss missing\n.ends top\n", "missing, which no file defines"),
    (".subckt top a vss\nN1 a a vss vss nmos_lvt l=20n nfin=1 delvtrand=0.01\nXone a vss top2\n.ends top\n"
     ".subckt top2 a vss\nN1 a a vss vss nmos_lvt l=20n nfin=1 delvtrand=0.01\n.ends top2\n", "already has a threshold shift"),
    (".subckt top a vss\nXone a vss load\n", "has no .ends"),
    (".subckt other a vss\n.ends other\n", "no subcircuit top"),
    (".subckt top a vss\nXone a vss load w=2\n.ends top\n", "passes parameters")])
def test_bad_netlists_are_refused(tmp_path, text, message):
    level = tmp_path / "level.sp"
    level.write_text(text)
    with pytest.raises(ValueError, match=message):
        copy_of(tmp_path / "copy", levels=[level])


# Slicer offsets on behavioural slicers

def behavioural_netlist():
    return mismatch.Netlist(seed=1, sigma=0.01, cells=CASES / "mismatch_slicers.spice", levels=[],
                            copies={"phase_a_region0": "slicer", "phase_a_candidate0": "slicer_candidate"},
                            cell_of={"phase_a_region0": "slicer", "phase_a_candidate0": "slicer_candidate"})


@needs_ngspice
def test_slicer_offsets_in_the_plant_sign(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    runs = {"phase_a_region0": [mismatch.Point("a_region0", 0), mismatch.Point("a_region0", 8)],
            "phase_a_candidate0": [mismatch.Point(f"a_candidate0_pair{pair}", -4, pair) for pair in (2, 0, 1)]}
    print("bisecting behavioural slicers with thresholds of 7.3 mV and of +5, -12 and +20 mV by pair")
    offsets = mismatch.slicer_offsets(tmp_path, header, behavioural_netlist(), 0.7, 0.38, 0.36, runs)
    resolution = 1000 * 2 * mismatch.slicer_trim.SPAN / 2 ** mismatch.slicer_trim.BISECTIONS
    expected = {("a_region0", 0): -7.3, ("a_region0", 8): -27.3, ("a_candidate0_pair2", -4): -10.0,
                ("a_candidate0_pair0", -4): 5.0, ("a_candidate0_pair1", -4): 22.0}
    assert set(offsets) == set(expected)
    for key, value in expected.items():
        assert offsets[key] == pytest.approx(value, abs=resolution), key


@needs_ngspice
def test_slicer_beyond_the_span_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = behavioural_netlist()
    netlist.copies["phase_a_region0"] = "slicer_stuck"
    with pytest.raises(mismatch.SimulationError, match="phase_a_region0: point 0 lies at the edge of the"):
        mismatch.slicer_offsets(tmp_path, header, netlist, 0.7, 0.38, 0.36, {"phase_a_region0": [mismatch.Point("a_region0", 0)]})


def finished_log(values, count=None):
    lines = []
    for index, value in enumerate(values):
        lines += [f"decision point{index} 0 {step * 1e-3} 0.7" for step in range(mismatch.slicer_trim.BISECTIONS)]
        lines.append(f"result point{index} 0 {value}")
    return "\n".join(lines[:count] + [mismatch.END_MARKER]) + "\n"


def test_thresholds_read_in_order():
    assert mismatch.thresholds(finished_log([4.5, -12.25]), 2, 0.7) == [4.5, -12.25]


@pytest.mark.parametrize("log, count, message", [
    (finished_log([4.5, -12.25]).replace("result point1 0 -12.25\n", ""), 2, "lacks the result of point 1"),
    (re.sub(r"(?m)^decision point0 0 0.0 0.7\n", "", finished_log([4.5])), 1, "9 decisions in the log, 10 expected"),
    (finished_log([4.5]), 2, "10 decisions in the log, 20 expected"),
    (finished_log([4.5]).replace("0.001 0.7", "0.001 2.1"), 1, "reads 2.1 V"),
    (finished_log([149.9]), 1, "edge of the")])
def test_garbled_slicer_logs_fail(log, count, message):
    with pytest.raises(mismatch.SimulationError, match=message):
        mismatch.thresholds(log, count, 0.7)


@pytest.mark.parametrize("log, code, message", [
    ("result point0 0 1\n", 0, "no end marker"),
    (f"Error: unknown subckt: xslicer\n{mismatch.END_MARKER}\n", 0, "unknown subckt"),
    (f"{mismatch.END_MARKER}\n", 1, "exit code 1")])
def test_failed_runs_fail(log, code, message):
    with pytest.raises(mismatch.SimulationError, match=message):
        mismatch.check(log, code)


# Front end on behavioural cells

def front_end_netlist():
    copies = {name: name for name in mismatch.FRONT_END}
    copies.update({"phase_a_hold": "th_a", "phase_b_hold": "th_b"})
    return mismatch.Netlist(seed=1, sigma=0.01, cells=CASES / "mismatch_front_end.spice", levels=[], copies=copies,
                            cell_of=dict(copies))


@needs_ngspice
def test_front_end_offsets(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    print("operating points and T/H run of a behavioural front end with a 13 mV offset at VGA code 8")
    found = mismatch.front_end(tmp_path, header, front_end_netlist(), 0.7, ctle=5, vga=8)
    print(found)
    assert found.offset_mv == pytest.approx(13.0, abs=0.01)
    assert found.by_vga_code == pytest.approx([9 + 0.5 * code for code in range(16)], abs=0.01)
    assert found.vofs_step_mv == pytest.approx(2.5, abs=0.01)
    assert found.zero_mv == pytest.approx(0.0, abs=0.01)
    assert found.input_cm == pytest.approx(0.38, abs=1e-4)
    assert found.hold_mv["a"] == pytest.approx(1.5, abs=0.05)
    assert found.hold_mv["b"] == pytest.approx(-2.0, abs=0.05)
    assert found.levels_mv["region1"] == pytest.approx(-2.0, abs=1e-3)
    assert found.levels_mv["level21"] == pytest.approx(-3.0, abs=1e-3)
    assert found.levels_mv["error"] == pytest.approx(-4.0, abs=1e-3)
    assert found.reference_cm == pytest.approx(0.36 + 0.5 * 1e-3 * (1 + 2 + 3 + 36 + 16 + 4) / 16, abs=1e-5)


@needs_ngspice
def test_front_end_without_its_hold_run_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = front_end_netlist()
    netlist.copies["phase_b_hold"] = "th_missing"
    with pytest.raises(mismatch.SimulationError, match="front end"):
        mismatch.front_end(tmp_path, header, netlist, 0.7, ctle=5, vga=8)


# Loading into the plant

def known_offsets():
    slicers = {f"{phase}_{slicer}": 0.0 for phase in plant.PHASES for slicer in plant.SLICERS}
    slicers.update({"a_region1": -7.0, "a_error": 3.0, "b_candidate1_pair2": 11.0})
    levels = {level: 0.0 for level in mismatch.LEVELS}
    levels.update({"region1": 2.0, "level21": 1.0, "level22": 2.0, "level23": 6.0})
    return mismatch.Offsets(corner="ss", seed=7, sigma=0.01, front_end_mv=-4.0, slicer_mv=slicers,
                            hold_mv={"a": 0.5, "b": -1.5}, reference_mv=mismatch.reference_offsets(levels))


def test_offsets_add_reference_and_hold_where_they_apply():
    total = known_offsets().plant_offsets()
    assert total["a_region1"] == pytest.approx(-7.0 - 2.0)
    assert total["b_region1"] == pytest.approx(-2.0)
    assert total["a_error"] == pytest.approx(3.0 + 0.5)
    assert total["b_candidate1_pair2"] == pytest.approx(11.0 - 3.0 - 1.5)
    assert total["b_candidate0_pair2"] == pytest.approx(-1.0 - 1.5)
    assert total["a_region0"] == 0.0


def test_load_sets_every_offset():
    loaded = mismatch.load(plant.nominal(), known_offsets())
    assert loaded.front_end_offset_mv == -4.0
    assert set(loaded.slicer_offset_mv) == {f"{phase}_{slicer}" for phase in plant.PHASES for slicer in plant.SLICERS}
    assert "seed 7" in loaded.notes["offsets"]
    assert loaded.noise_mv == plant.nominal().noise_mv


def test_load_refuses_a_missing_slicer():
    offsets = known_offsets()
    del offsets.slicer_mv["b_error"]
    with pytest.raises((ValueError, KeyError), match="b_error"):
        mismatch.load(plant.nominal(), offsets)


def test_loaded_offset_moves_the_plant_decision_as_the_slicer_does(tmp_path):
    # A slicer that needs +7.3 mV to say 1 is loaded as -7.3 mV: the plant must then say 0 at +5 mV and 1 at +10 mV
    offsets = known_offsets()
    offsets.slicer_mv["a_region1"] = -7.3
    offsets.reference_mv["a_region1"] = 0.0
    parameters = replace(mismatch.load(plant.nominal(noise_mv=0.0), offsets), live_gain=1.0, metastable_mv=0.0)
    model = plant.Plant(parameters, seed=1)
    codes = plant.Codes(d=0, h1=0, cal_sel=1 + plant.SLICERS.index("region1"))
    held = np.array([5.0, 0.0, 10.0, 0.0] * 4)
    words = model._decide(codes, held)[1]
    print(words)
    assert [(word["a_err"] >> 0) & 1 for word in words] == [0, 0]
    assert [(word["a_err"] >> 1) & 1 for word in words] == [1, 1]


# Command line on behavioural cells

@needs_ngspice
def test_offsets_command_writes_loaded_parameters(tmp_path):
    import json
    import subprocess
    import sys

    source = tmp_path / "nominal.json"
    plant.nominal().save(source)
    out = tmp_path / "loaded.json"
    print("measuring the offsets of the behavioural lane, whose slicers and front end have none")
    done = subprocess.run([sys.executable, "-m", "ourea.mismatch", "offsets", "--corner", "tt", "--seed", "3",
                           "--cells", str(CASES / "behavioural_cells.spice"), "--parameters", str(source),
                           "--out", str(out), "--dir", str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(done.stdout[-3000:], done.stderr[-3000:])
    assert done.returncode == 0
    loaded = plant.Parameters.load(out)
    resolution = 1000 * 2 * mismatch.slicer_trim.SPAN / 2 ** mismatch.slicer_trim.BISECTIONS
    assert len(loaded.slicer_offset_mv) == 20
    assert all(abs(value) <= resolution for value in loaded.slicer_offset_mv.values())
    assert abs(loaded.front_end_offset_mv) < 0.01
    assert json.loads((tmp_path / "run" / "offsets.json").read_text())["seed"] == 3


def test_offsets_command_without_parameters_fails(tmp_path):
    import subprocess
    import sys

    done = subprocess.run([sys.executable, "-m", "ourea.mismatch", "offsets", "--seed", "3", "--parameters",
                           str(tmp_path / "absent.json"), "--out", str(tmp_path / "out.json"), "--dir", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "absent.json" in done.stderr


@needs_ngspice
def test_residual_beyond_the_span_reads_as_infinite(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = behavioural_netlist()
    netlist.copies["phase_a_region0"] = "slicer_stuck"
    offsets = mismatch.slicer_offsets(tmp_path, header, netlist, 0.7, 0.38, 0.36,
                                      {"phase_a_region0": [mismatch.Point("a_region0", 5)]}, beyond=True)
    assert offsets == {("a_region0", 5): float("inf")}
