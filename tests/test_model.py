# Statistical eye
import re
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


def parameters_for(pulse, noise_mv=0.0, jitter_ui=0.0, metastable_mv=0.0, candidate_step=2.0, offsets=None):
    return plant.Parameters(
        corner="test", source="made by hand", pulse_step=STEP, pulse_mv=[float(value) for value in pulse],
        pi_time=[PEAK % plant.PERIOD] * plant.PI_CODES, ctle=5, vga_reference=8, vga_gain=[1.0] * 16,
        vga_offset_step_mv=2.0, zero_residual=0.05, compression_mv=0.0, d_step_mv=2.0,
        candidate_d_step_mv=candidate_step, h1_step_mv=1.0, error_step_mv=4.0, trim_step_mv=2.5, noise_mv=noise_mv,
        jitter_ui=jitter_ui, metastable_mv=metastable_mv, slicer_offset_mv=offsets or {},
        notes={"noise": "set by the test", "jitter": "set by the test"})


def codes_for(d_mv, h1_mv=0.0):
    return plant.Codes(d=int(round(d_mv / 2.0)), h1=int(round(h1_mv / 1.0)), pi=0)


def on_both_phases(**offsets):
    return {f"{phase}_{name}": value for phase in plant.PHASES for name, value in offsets.items()}


def plant_errors(parameters, codes, cycles, seed=5):
    """The plant's SER after a right decision for each phase, as (SER, errors, decisions).

    Every (previous, current) pair of levels is weighted equally, as in the model. A short stretch of PRBS31
    is not balanced, and a right previous decision is likelier after some levels than after others.
    """
    lane = plant.Plant(parameters, seed=seed)
    for _ in range(cycles):
        lane.cycle(codes)
    sent = np.concatenate([entry[0] for entry in lane.log[4:]])
    decided = np.concatenate([entry[1] for entry in lane.log[4:]])
    wrong = sent != decided
    phase = np.arange(1, len(wrong)) % 2
    counts = {}
    for index, name in enumerate(plant.PHASES):
        taken = ~wrong[:-1] & (phase == index)
        errors = wrong[1:] & taken
        rates = []
        for previous in model.LEVELS:
            for current in model.LEVELS:
                group = taken & (sent[:-1] == previous) & (sent[1:] == current)
                rates.append(np.sum(errors & group) / np.sum(group))
        counts[name] = (float(np.mean(rates)), int(np.sum(errors)), int(np.sum(taken)))
    return counts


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


@pytest.mark.parametrize("candidate_step", [1.8, 2.2])
def test_candidate_boundaries_take_the_candidate_d_step(candidate_step):
    # The region slicers keep their thresholds at 0 and +-100 mV, while the outer candidate boundaries move to
    # +-2 d_candidate: 2 d_candidate - 50 mV from the +-1 levels after a symbol of the other sign, and
    # 150 mV - 2 d_candidate from the +-3 levels
    sigma = 10.0
    parameters = parameters_for(triangle(PEAK, 50.0), noise_mv=sigma, candidate_step=candidate_step)
    eye = model.symbol_errors(parameters, codes_for(50.0))
    outer = 2 * 25 * candidate_step
    expected = ((8 * ndtr(-(150.0 - outer) / sigma) + 4 * ndtr(-(outer - 50.0) / sigma) + 4 * ndtr(-50.0 / sigma)) / 16
                + 0.5 * ndtr(-50.0 / sigma))
    region = 1.5 * ndtr(-50.0 / sigma)
    print(f"candidate d step {candidate_step} mV: SER {eye.ser:.4e}, expected {expected:.4e}, "
          f"{region:.4e} with the region slicers' step")
    assert eye.ser == pytest.approx(expected, rel=0.02)


def slot_sum(offsets, sigma, h0=50.0):
    """First-order SER of a clean pulse at d = h0, the candidate slots offset by offsets[0] and offsets[1]."""
    total = 0.0
    for previous in model.LEVELS:
        # The mux takes slot 0 after -3, slot 1 after +3 and each half the time after -1 and +1
        shares = {-3: (1.0, 0.0), 3: (0.0, 1.0)}.get(int(previous), (0.5, 0.5))
        for current in range(4):
            # The pair is {j - 1, j} after a positive symbol and {j, j + 1} after a negative one, clipped
            upper = current > 0 if previous > 0 else current == 3
            for share, offset in zip(shares, offsets):
                total += share * ndtr(-(h0 + (offset if upper else -offset)) / sigma)

    # Half the (level, previous) cases lose their pair when a region slicer crosses over
    return total / 16 + 0.5 * ndtr(-h0 / sigma)


@pytest.mark.parametrize("offsets", [(10.0, -10.0), (-10.0, 10.0)])
def test_each_slot_takes_its_own_offset(offsets):
    sigma = 12.0
    slots = on_both_phases(**{f"candidate{slot}_pair{low}": offsets[slot] for slot in (0, 1) for low in range(3)})
    parameters = parameters_for(triangle(PEAK, 50.0), noise_mv=sigma, offsets=slots)
    eye = model.symbol_errors(parameters, codes_for(50.0))
    expected = slot_sum(offsets, sigma)
    swapped = slot_sum(offsets[::-1], sigma)
    averaged = 1.5 * ndtr(-50.0 / sigma)
    print(f"slot offsets {offsets[0]:+.0f} and {offsets[1]:+.0f} mV: SER {eye.ser:.4e}, expected {expected:.4e}, "
          f"{swapped:.4e} with the slots swapped, {averaged:.4e} with the offsets averaged")
    assert eye.ser == pytest.approx(expected, rel=0.02)


def test_plant_takes_each_slot_after_its_own_previous_symbols():
    # Phase A has slot offsets of +25 and -25 mV, phase B the reverse, each set against its own slot sum
    sigma = 12.0
    slots = {f"{phase}_candidate{slot}_pair{low}": (25.0 if (slot == 0) == (phase == "a") else -25.0)
             for phase in plant.PHASES for slot in (0, 1) for low in range(3)}
    parameters = parameters_for(triangle(PEAK, 50.0), noise_mv=sigma, offsets=slots)
    counts = plant_errors(parameters, codes_for(50.0), 8000)
    for phase, offsets in (("a", (25.0, -25.0)), ("b", (-25.0, 25.0))):
        rate, errors, decisions = counts[phase]
        expected = slot_sum(offsets, sigma)
        figure = model.symbol_errors(parameters, codes_for(50.0), phase=phase).ser
        print(f"phase {phase}: plant {rate:.4e} ({errors} errors in {decisions} decisions), model {figure:.4e}, "
              f"slot sum {expected:.4e}, slots swapped {slot_sum(offsets[::-1], sigma):.4e}")
        assert rate == pytest.approx(expected, rel=0.15)
        assert figure == pytest.approx(expected, rel=0.02)


def test_region_slicer_in_its_window_is_resolved_by_the_pair():
    # Move region0 and region2 onto the -1 and +1 levels: either decision there keeps the sent level in its
    # pair, so no symbol is lost although half of them sit on a region threshold
    sigma, window = 3.0, 1.0
    offsets = on_both_phases(region0=-50.0, region2=50.0)
    parameters = parameters_for(triangle(PEAK, 50.0), noise_mv=sigma, metastable_mv=window, offsets=offsets)
    eye = model.symbol_errors(parameters, codes_for(50.0))
    inside = (2 * ndtr(window / sigma) - 1) / 2
    _, errors, decisions = (sum(values) for values in zip(*plant_errors(parameters, codes_for(50.0), 4000).values()))
    print(f"SER {eye.ser:.3e}, unresolved {eye.unresolved:.4e} (expected {inside:.4e}); "
          f"plant {errors} errors in {decisions} decisions")
    assert eye.ser < 1e-12
    assert eye.unresolved == pytest.approx(inside, rel=0.01)
    assert errors == 0


@pytest.mark.parametrize("level, threshold", [(1, 48.5), (1, 51.5), (-1, -48.5)])
def test_window_coin_toss_sets_the_raw_level(level, threshold):
    # Move region1 to 1.5 mV from the +1 or -1 level, well inside its 3 mV window. The +1 level loses its pair
    # when region1 decides low after a positive symbol, the -1 level when it decides high after a negative one.
    sigma, window = 0.5, 3.0
    parameters = parameters_for(triangle(PEAK, 50.0), noise_mv=sigma, metastable_mv=window,
                                offsets=on_both_phases(region1=-threshold))
    eye = model.symbol_errors(parameters, codes_for(50.0))
    margin = (50.0 * level - threshold) * level
    lost = ndtr(-(window + margin) / sigma) + (ndtr((window - margin) / sigma) - ndtr(-(window + margin) / sigma)) / 2
    expected = 2 / 16 * lost
    counts = plant_errors(parameters, codes_for(50.0), 2000)
    print(f"region1 at {threshold:+.1f} mV: SER {eye.ser:.4e}, expected {expected:.4e}, "
          f"{2 / 16 * ndtr(-margin / sigma):.4e} without the coin toss")
    for phase, (rate, errors, decisions) in counts.items():
        print(f"phase {phase}: plant {rate:.4e} ({errors} errors in {decisions} decisions)")
        assert rate == pytest.approx(expected, rel=0.1)
    assert eye.ser == pytest.approx(expected, rel=0.02)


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
    gains = [float(value) for value in re.findall(r"slicer ([0-9.]+)", parameters.notes["reference_gain"])]
    print(f"region and candidate slicer gains {gains}, d steps {parameters.d_step_mv:.4f} and "
          f"{parameters.candidate_d_step_mv:.4f} mV")
    assert parameters.candidate_d_step_mv / parameters.d_step_mv == pytest.approx(gains[1] / gains[0], rel=5e-4)  # the note prints four decimals
    assert "noise" in parameters.notes and "jitter" in parameters.notes
    codes = model.development_codes(parameters, plant.Codes(ctle=parameters.ctle))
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


# Cursor corrections of the sampled front end

@pytest.mark.parametrize("correction", [{"1": -2.0, "2": 1.5}, {"1": 1.5, "2": -2.0, "-1": 0.5}])
def test_cursor_correction_adds_to_each_cursor(correction):
    parameters = parameters_for(triangle(PEAK, 50.0) + triangle(PEAK + UI, 4.0))
    parameters.cursor_correction_mv = correction
    parameters.vga_gain = [2.0] * 16
    h, main = model.cursors(parameters, codes_for(50.0))
    print("corrected cursors " + ", ".join(f"h({n}) {h[main + n]:+.2f}" for n in (-1, 0, 1, 2)))
    expected = {-1: 0.0, 0: 50.0, 1: 4.0, 2: 0.0}
    for n, value in expected.items():
        assert h[main + n] == pytest.approx(2.0 * (value + float(correction.get(str(n), 0.0))), abs=1e-6)

    # The same correction holds at a phase away from the trained one
    moved, _ = model.cursors(parameters, codes_for(50.0), offset_ui=0.1)
    assert moved[main + 1] == pytest.approx(2.0 * (0.9 * 4.0 + float(correction["1"])), abs=1e-6)


@pytest.mark.parametrize("key, value", [("4", 1.0), ("one", 1.0), ("1", float("nan")), ("1", "1.0")])
def test_bad_cursor_correction_fails(key, value):
    parameters = parameters_for(triangle(PEAK, 50.0))
    parameters.cursor_correction_mv = {key: value}
    with pytest.raises(ValueError, match="cursor correction"):
        parameters.check()


def test_level_split_is_the_middle_of_inner_and_outer_levels():
    parameters = plant.nominal(ctle=2, noise_mv=0.0, jitter_ui=0.0)
    parameters.compression_mv = 0.0
    parameters.front_end_offset_mv = 0.0
    codes = plant.Codes(ctle=2)
    h, main = [0.0, 20.0, 0.0], 1

    # Linear front end: inner 20 mV, outer 60 mV, so d is 20 mV
    split, inner, outer = model.level_split_mv(parameters, codes, h, main)
    print(f"linear: inner {inner:.2f}, outer {outer:.2f}, split {split:.2f} mV")
    assert (inner, outer, split) == pytest.approx((20.0, 60.0, 20.0))
    assert model.split_code(parameters, codes, h, main) == round(20.0 / parameters.d_step_mv)

    # Compressed: the split follows the compressed outer level
    parameters.compression_mv = 50.0
    split, inner, outer = model.level_split_mv(parameters, codes, h, main)
    print(f"compressed: inner {inner:.2f}, outer {outer:.2f}, split {split:.2f} mV")
    assert split == pytest.approx((50 * np.tanh(0.4) + 50 * np.tanh(1.2)) / 4)
