# Statistical eye
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

from ourea import model, plant

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
UI = plant.UI
STEP = 0.5e-12
PEAK = 1.0e-9


def triangle(centre, height, width=UI):
    """A triangle pulse of the given half-width, so that samples one UI away from its peak are zero."""
    time = np.arange(0, 3e-9, STEP)
    return height * np.clip(1 - np.abs(time - centre) / width, 0, None)


def parameters_for(pulse, noise_mv=0.0, jitter_ui=0.0, metastable_mv=0.0):
    return plant.Parameters(
        corner="test", source="made by hand", pulse_step=STEP, pulse_mv=[float(value) for value in pulse],
        pi_time=[PEAK % plant.PERIOD] * plant.PI_CODES, ctle=5, vga_reference=8, vga_gain=[1.0] * 16,
        vga_offset_step_mv=2.0, zero_residual=0.05, compression_mv=0.0, d_step_mv=2.0, h1_step_mv=1.0,
        error_step_mv=4.0, trim_step_mv=2.5, noise_mv=noise_mv, jitter_ui=jitter_ui, metastable_mv=metastable_mv,
        notes={"noise": "set by the test", "jitter": "set by the test"})


def codes_for(d_mv, h1_mv=0.0):
    return plant.Codes(d=int(round(d_mv / 2.0)), h1=int(round(h1_mv / 1.0)), pi=0)


# Noiseless inner eye

def test_clean_pulse_gives_its_known_eye():
    parameters = parameters_for(triangle(PEAK, 50.0))
    height = model.inner_eye_127(parameters, codes_for(50.0))
    print(f"inner eye {height:.3f} mV")
    assert height == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("trained, expected", [(10.0, 100.0), (0.0, 40.0), (20.0, 40.0)])
def test_trained_h1_is_subtracted(trained, expected):
    # h(0) = 50 mV and h(1) = 10 mV; each wrong millivolt of h1 costs 6 mV of the worst sub-eye
    pulse = triangle(PEAK, 50.0) + triangle(PEAK + UI, 10.0)
    height = model.inner_eye_127(parameters_for(pulse), codes_for(50.0, trained))
    print(f"h1 trained {trained} mV: inner eye {height:.3f} mV")
    assert height == pytest.approx(expected, abs=0.01)


def test_precursor_closes_the_eye_on_its_own_side():
    pulse = triangle(PEAK, 50.0) + triangle(PEAK - UI, 5.0)
    height = model.inner_eye_127(parameters_for(pulse), codes_for(50.0))
    assert height == pytest.approx(100.0 - 30.0, abs=0.01)


# SER with a known Gaussian noise

@pytest.mark.parametrize("noise_mv", [10.0, 12.5])
def test_known_noise_gives_its_ser(noise_mv):
    # With no ISI every symbol has one candidate boundary at h0, and half of them can lose their pair when a
    # region slicer is pushed across its threshold: SER = 1.5 Q(h0 / sigma) to first order
    parameters = parameters_for(triangle(PEAK, 50.0), noise_mv=noise_mv)
    eye = model.symbol_errors(parameters, codes_for(50.0))
    expected = 1.5 * ndtr(-50.0 / noise_mv)
    print(f"sigma {noise_mv} mV: SER {eye.ser:.4e}, expected {expected:.4e} (ordinary {eye.ordinary:.3e}, pair {eye.pair:.3e})")
    assert eye.ser == pytest.approx(expected, rel=0.03)
    assert eye.ordinary == pytest.approx(ndtr(-50.0 / noise_mv), rel=0.03)


def test_jitter_through_the_slope_adds_noise():
    # The main cursor sits on a ramp of 40 mV a UI with no ISI, so jitter of 0.05 UI adds 2 mV rms to the
    # +-1 levels and 6 mV rms to the +-3 levels
    time = np.arange(0, 3e-9, STEP)
    pulse = np.interp(time, [PEAK - 0.9 * UI, PEAK - 0.4 * UI, PEAK + 0.4 * UI, PEAK + 0.9 * UI], [0, 34, 66, 0])
    parameters = parameters_for(pulse, noise_mv=8.0, jitter_ui=0.05)
    eye = model.symbol_errors(parameters, codes_for(50.0))
    inner, outer = np.hypot(8.0, 2.0), np.hypot(8.0, 6.0)
    expected = 1.5 * (ndtr(-50.0 / inner) + ndtr(-50.0 / outer)) / 2
    print(f"SER {eye.ser:.4e}, expected {expected:.4e}")
    assert eye.ser == pytest.approx(expected, rel=0.05)


def test_worst_phase_is_found_on_either_side():
    # Move the trained phase 0.05 UI early, then late: the worst SER inside +-0.15 UI then lies at 0.2 UI from
    # the pulse's peak, first on one side and then on the other
    centred = parameters_for(triangle(PEAK, 50.0, 1.2 * UI) + triangle(PEAK - UI, 4.0), noise_mv=5.0)
    edges = {side: np.mean([model.symbol_errors(centred, codes_for(50.0), side, phase=phase).ser for phase in plant.PHASES])
             for side in (-0.2, 0.2)}
    print(edges)
    assert edges[-0.2] != pytest.approx(edges[0.2], rel=0.1)
    for move, side in ((-0.05, -0.2), (0.05, 0.2)):
        parameters = parameters_for(centred.pulse_mv, noise_mv=5.0)
        parameters.pi_time = [(PEAK + move * UI) % plant.PERIOD] * plant.PI_CODES
        worst = model.ser(parameters, codes_for(50.0))
        print(f"phase moved {move} UI: worst {worst:.4e}")
        assert worst == pytest.approx(edges[side], rel=1e-3)


def test_metastable_window_counts_as_errors():
    parameters = parameters_for(triangle(PEAK, 50.0), noise_mv=10.0, metastable_mv=1.0)
    eye = model.symbol_errors(parameters, codes_for(50.0))
    # Each region threshold lies h0 from the nearest level: P(|x| < m) = 2 m pdf(h0) a threshold
    density = np.exp(-0.5 * 25.0) / (10.0 * np.sqrt(2 * np.pi))
    expected = (2 * 1.0 * density) * (1 + 2 + 2 + 1) / 4
    print(f"unresolved {eye.unresolved:.4e}, expected {expected:.4e}")
    assert eye.unresolved == pytest.approx(expected, rel=0.05)


# Bursts

def test_planted_burst_is_counted_exactly():
    sent = np.array([1, 3, -1, -3, 1, 1, -1, 3, 3, -3, 1, -1])
    decided = sent.copy()
    decided[[1]] = -1
    decided[[5, 6, 7]] = [3, 1, 1]
    decided[[11]] = 1
    counts = model.count_bursts(sent, decided)
    print(counts)
    assert counts == {1: 2, 3: 1}


def test_burst_lengths_follow_the_propagation_chance():
    lengths = model.burst_lengths(0.1, 4)
    assert lengths == pytest.approx([0.9, 0.09, 0.009, 0.0009])


def test_wrong_candidate_makes_propagation_likely():
    # With h1 = 0.4 d a wrong previous symbol moves the candidate threshold by 2 h1 = 0.8 d
    pulse = triangle(PEAK, 50.0) + triangle(PEAK + UI, 20.0)
    parameters = parameters_for(pulse, noise_mv=8.0)
    codes = codes_for(50.0, 20.0)
    first = model.symbol_errors(parameters, codes).ser
    carry = model.propagation(parameters, codes)
    print(f"first error {first:.3e}, carried on {carry:.3e}")
    assert carry > 100 * first


def test_pair_failures_stay_below_ordinary_errors():
    parameters = parameters_for(triangle(PEAK, 50.0), noise_mv=9.0)
    rows = model.pair_failures(parameters, codes_for(50.0))
    for ratio, pair, ordinary in rows:
        print(f"h1 {ratio:.2f} d: pair {pair:.3e}, ordinary {ordinary:.3e}")
    assert [row[0] for row in rows] == [0.2, 0.25, 0.3, 0.35, 0.4, 0.45]
    assert all(pair < ordinary for _, pair, ordinary in rows)


# Inputs

@pytest.mark.parametrize("name, message", [("model_garbled.json", "unreadable"), ("model_incomplete.json", "incomplete"),
                                           ("absent.json", "unreadable")])
def test_bad_parameters_fail_with_a_message(name, message):
    done = subprocess.run([sys.executable, "-m", "ourea.model", "--params", str(CASES / name)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert message in done.stderr


# Recorded block runs

def test_recorded_block_runs_drive_the_model_and_the_plant():
    parameters = plant.Parameters.load(CASES / "model_ss.json")
    print(model.assumptions(parameters))
    assert parameters.corner == "ss"
    assert "noise" in parameters.notes and "jitter" in parameters.notes
    codes = model.development_codes(parameters)
    height = model.inner_eye_127(parameters, codes)
    print(f"codes pi {codes.pi}, d {codes.d}, h1 {codes.h1}: inner eye {height:.2f} mV")
    assert height > 0
    words = plant.Plant(parameters, seed=1).cycle(codes)
    assert len(words) == 2 and set(words[0]) == {f"{phase}_{kind}" for phase in "ab" for kind in ("msb", "lsb", "err")}


def test_cursors_take_the_pulse_of_the_codes_ctle():
    parameters = plant.nominal(ctle=2, other_ctle=(3,), noise_mv=0.0, jitter_ui=0.0)
    codes = plant.Codes(ctle=3, pi=20)
    taken, main = model.cursors(parameters, codes)
    moved, _ = model.cursors(parameters.at_ctle(3), codes)
    reset, _ = model.cursors(parameters, plant.Codes(ctle=2, pi=20))
    assert np.allclose(taken, moved)
    assert taken[main] != pytest.approx(reset[main])


def test_phase_scan_finds_the_peak_of_a_known_pulse():
    # A triangle one UI either side of its peak, sampled at code 20 exactly on the peak
    parameters = parameters_for(triangle(PEAK, 60.0))
    parameters.pi_time = [(PEAK + (code - 20) * plant.PERIOD / plant.PI_CODES) % plant.PERIOD for code in range(plant.PI_CODES)]
    scan = {row[0]: row for row in model.phase_scan(parameters, plant.Codes(ctle=5, vga=8, pi=0))}
    best = min(scan.values(), key=lambda row: row[-1])
    assert best[0] == 20 or best[-1] == pytest.approx(scan[20][-1])
    assert scan[20][2] == pytest.approx(60.0, rel=1e-3)
    assert scan[20][-1] < 1e-12
    assert 28 not in scan or scan[28][-1] > 1e-3
