# 13 dB channel scans
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ourea import model, plant

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts" / "ser_13db_scan.py"
sys.path.insert(0, str(ROOT / "scripts"))
import ser_13db_scan  # noqa: E402


def scan(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), "scan", *map(str, arguments)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


# Window on the phase grid

def test_window_takes_every_second_phase():
    curve = np.zeros(2 * ser_13db_scan.HALF_WINDOW + 3)
    curve[ser_13db_scan.HALF_WINDOW + 1 + 5] = 1.0
    curve[ser_13db_scan.HALF_WINDOW + 1 - 4] = 0.5
    worst = ser_13db_scan.worst_in_window(curve)
    assert list(worst) == [1.0, 0.5, 1.0]


def test_curve_shorter_than_a_window_is_refused():
    with pytest.raises(ValueError, match="shorter than one window"):
        ser_13db_scan.worst_in_window(np.zeros(2 * ser_13db_scan.HALF_WINDOW))


def test_widest_run_in_ui():
    values = [1e-3, 1e-7, 1e-8, 1e-3, 1e-9, 1e-9, 1e-9, 1e-4]
    assert ser_13db_scan.widest_run(np.zeros(len(values)), values) == pytest.approx(2 * ser_13db_scan.STEP_UI)
    assert ser_13db_scan.widest_run(np.zeros(3), [1e-3] * 3) == 0.0


def test_longest_run_of_codes():
    rows = [(-0.1, 38, 1e-3), (-0.05, 39, 1e-7), (0.0, 40, 1e-8), (0.04, 41, 1e-5), (0.08, 42, 1e-9)]
    assert ser_13db_scan.longest_run(rows) == [39, 40]
    assert ser_13db_scan.longest_run(rows[:1]) == []


# Known answer on the recorded tt parameters

def test_centre_window_is_model_ser_at_the_bench_codes():
    parameters = plant.Parameters.load(CASES / "model_tt_13db.json")
    trained = plant.Codes.from_toml((CASES / "model_tt_codes.toml").read_text())
    codes = model.development_codes(parameters, trained)
    centres, values = ser_13db_scan.window_curve(parameters, codes, reach_ui=0.0)
    print(f"window at pi {codes.pi}, d {codes.d}, h1 {codes.h1}: {values[0]:.4e}")
    assert list(centres) == [0.0]
    assert values[0] == pytest.approx(model.ser(parameters, codes), rel=1e-9)
    assert values[0] == pytest.approx(7.253e-3, rel=1e-3)


# Garbled inputs

def test_garbled_parameters_fail():
    done = scan("--params", CASES / "model_garbled.json", "--codes", CASES / "model_tt_codes.toml")
    assert done.returncode != 0 and "ser_13db_scan: plant parameters" in done.stderr


def test_garbled_codes_fail(tmp_path):
    codes = tmp_path / "codes.toml"
    codes.write_text((CASES / "model_tt_codes.toml").read_text().replace("d = 26", "d = 26\nslope = 3"))
    done = scan("--params", CASES / "model_tt_13db.json", "--codes", codes)
    assert done.returncode != 0 and "unknown codes: slope" in done.stderr


def test_vga_code_out_of_range_fails():
    done = scan("--params", CASES / "model_tt_13db.json", "--codes", CASES / "model_tt_codes.toml", "--vga", 16)
    assert done.returncode != 0 and "VGA code 16 is outside 0 to 15" in done.stderr
