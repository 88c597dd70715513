# Lane bench end to end on behavioural cells
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ourea import bench, lane, transmitter, waveform

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "tests" / "cases" / "behavioural_cells.spice"
CODES = ROOT / "tests" / "cases" / "lane_codes_behavioural.toml"


def run_lane(folder, *extra):
    print(f"running the lane on behavioural cells in {folder}", flush=True)
    return subprocess.run([sys.executable, "-m", "ourea.lane", "--cells", str(CELLS), "--dir", str(folder),
                           "--codes", str(CODES), "--h1-step-mv", "1.0", *extra],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.fixture(scope="module")
def clean_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("lane")


@pytest.fixture(scope="module")
def clean_run(clean_folder):
    return run_lane(clean_folder)


def test_behavioural_lane_is_error_free(clean_run):
    assert clean_run.returncode == 0, clean_run.stdout + clean_run.stderr
    values = figures(clean_run.stdout)
    assert values["symbol_errors"] == 0
    assert values["symbols_compared"] == 127


def test_energy_of_the_known_supply_load(clean_run):
    # 1 mA of load, six 20 uA bias outputs, the 20 uA divider and 10 uA in each T/H at 0.7 V, over 32 Gb/s
    expected = 0.7 * (1e-3 + 7 * 20e-6 + 2 * 10e-6) / 32e9 * 1e12
    assert figures(clean_run.stdout)["energy_pj_per_bit"] == pytest.approx(expected, rel=0.02)


def test_wrong_sampling_phase_shows_errors(tmp_path):
    # Sample half a UI off, at the symbol boundary: the bench must count errors, not hide them
    done = run_lane(tmp_path, "--pi", "24")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures(done.stdout)["symbol_errors"] > 10


def test_missing_channel_fails(tmp_path):
    done = run_lane(tmp_path, "--channel", str(tmp_path / "absent.sp"))
    assert done.returncode != 0
    assert "absent.sp is missing" in done.stdout + done.stderr


def test_lane_reports_each_tenth_of_its_run(clean_run):
    progress = [line for line in clean_run.stdout.splitlines() if line.endswith("ns simulated")]
    print("\n".join(progress))
    assert len(progress) == 9


# Energy by block

def pj_per_bit(amperes):
    return 0.7 * amperes / 32e9 * 1e12


def test_block_energies_are_printed_and_add_up(clean_run):
    values = figures(clean_run.stdout)
    names = [f"energy_{group}_pj_per_bit" for group in lane.supply_groups()]
    print("\n".join(f"{name} = {values.get(name)}" for name in names))
    assert all(name in values for name in names)
    total = sum(values[f"energy_{block}_pj_per_bit"] for block in lane.BLOCKS)
    assert total == pytest.approx(values["energy_pj_per_bit"], rel=0.005)
    assert abs(values["energy_block_sum_error_pct"]) <= 0.5

    # The known loads, read from a resistor in Xrx and from one in Xrx.Xphase_a
    assert values["energy_bias_pj_per_bit"] == pytest.approx(pj_per_bit(1e-3 + 6 * 20e-6), rel=0.02)
    assert values["energy_front_end_pj_per_bit"] == pytest.approx(pj_per_bit(20e-6), rel=0.02)
    for phase in ("a", "b"):
        assert values[f"energy_phase_{phase}_hold_pj_per_bit"] == pytest.approx(pj_per_bit(10e-6), rel=0.02)
        assert values[f"energy_phase_{phase}_pj_per_bit"] == pytest.approx(pj_per_bit(10e-6), rel=0.02)


def test_missing_block_current_fails(clean_run, clean_folder, tmp_path):
    assert clean_run.returncode == 0, clean_run.stdout + clean_run.stderr

    # Copy the run's waveforms without the T/H current of phase A
    missing = lane.supply_current("phase_a", "hold")
    rows = [line.split() for line in (clean_folder / "lane.txt").read_text().splitlines() if line.strip()]
    column = [name.lower() for name in rows[0]].index(missing)
    (tmp_path / "lane.txt").write_text("\n".join(" ".join(row[:column] + row[column + 1:]) for row in rows) + "\n")

    print(f"evaluating {tmp_path} without {missing}")
    with pytest.raises(ValueError, match=re.escape(missing)):
        lane.evaluate(tmp_path, transmitter.pattern(), 0.7)


def made_up_waves(start, end):
    """Every supply current zero but the bias and phase A's T/H, each stepping up outside [start, end]."""
    time = np.union1d(np.linspace(0, 20e-9, 1601), [start, end])
    inside = (time >= start) & (time <= end)
    columns = {lane.supply_current(*path): np.zeros_like(time) for paths in lane.supply_groups().values() for path in paths}
    bias = np.where(inside, 1e-3, 5e-3)
    hold = np.where(inside, 0.5e-3, 2e-3)
    columns[lane.supply_current("bias")] = bias
    columns[lane.supply_current("phase_a")] = hold
    columns[lane.supply_current("phase_a", "hold")] = hold
    columns["i(vdd)"] = -(bias + hold)
    return waveform.Waves("made up", time, columns)


def test_block_energy_known_answer():
    # 1 mA at 0.7 V and 32 Gb/s is 0.021875 pJ/bit
    start = 3.21e-9
    symbols = 127
    waves = made_up_waves(start, start + symbols * lane.UI)
    energy = lane.energies(waves, 0.7, start, symbols)
    print(", ".join(f"{name} {value:.6g}" for name, value in energy.items()))
    assert energy["total"] == pytest.approx(0.0328125, rel=1e-9)
    assert energy["bias"] == pytest.approx(0.021875, rel=1e-9)
    assert energy["phase_a"] == pytest.approx(0.0109375, rel=1e-9)
    assert energy["phase_a_hold"] == pytest.approx(0.0109375, rel=1e-9)
    assert energy["front_end"] == 0.0
    assert lane.sum_error_pct(energy) == pytest.approx(0.0, abs=1e-9)


def test_block_energies_that_do_not_add_up_fail():
    start = 3.21e-9
    waves = made_up_waves(start, start + 127 * lane.UI)
    name = lane.supply_current("phase_a", "hold")
    waves.columns[name] = -waves.columns[name]
    with pytest.raises(ValueError, match="parts of phase_a"):
        lane.sum_error_pct(lane.energies(waves, 0.7, start, 127))


def test_split_keeps_the_doubled_wire_loads(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("Cwire_a a vss {2*cwire*cscale}\n")
    scaled = bench.spice_levels(tmp_path / "levels", cells)
    split = lane.split_supplies(tmp_path, scaled)
    for before, after, count in zip(scaled, split, (11, 10)):
        old, new = Path(before).read_text().splitlines(), Path(after).read_text().splitlines()
        resistors = [line for line in new if line.startswith("Rsupply_")]
        print(f"{after}: {len(resistors)} supply resistors")
        assert len(resistors) == count
        assert len(new) == len(old) + count
        assert [line for line in old if "cwire" in line] == [line for line in new if "cwire" in line]
        assert "{2*cwire*cscale}" in "\n".join(new)


def test_instance_outside_every_block_is_refused(tmp_path):
    level = tmp_path / "levels" / "rx_phase.sp"
    level.parent.mkdir()
    text = (ROOT / "spice" / "rx_phase.sp").read_text()
    level.write_text(text.replace(".ends rx_phase", "Xspare inp inn trk trkb sparep sparen vdd vss th\n.ends rx_phase"))
    with pytest.raises(ValueError, match="spare"):
        lane.split_supplies(tmp_path, [level])
