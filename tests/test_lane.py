# Lane bench end to end on behavioural cells
import subprocess
import sys
from pathlib import Path

import pytest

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
def clean_run(tmp_path_factory):
    return run_lane(tmp_path_factory.mktemp("lane"))


def test_behavioural_lane_is_error_free(clean_run):
    assert clean_run.returncode == 0, clean_run.stdout + clean_run.stderr
    values = figures(clean_run.stdout)
    assert values["symbol_errors"] == 0
    assert values["symbols_compared"] == 127


def test_energy_of_the_known_supply_load(clean_run):
    # 1 mA of load, six 20 uA bias outputs and the 20 uA divider at 0.7 V, over 32 Gb/s
    expected = 0.7 * (1e-3 + 7 * 20e-6) / 32e9 * 1e12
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
