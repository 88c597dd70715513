"""Symbol-rate plant"""
import json

import numpy as np
import pytest

from ourea import plant


@pytest.fixture(scope="module")
def quiet():
    return plant.nominal(noise_mv=0.0, jitter_ui=0.0)


def decisions(model, codes, cycles, skip=4):
    for _ in range(cycles):
        model.cycle(codes)
    sent = np.concatenate([entry[0] for entry in model.log[skip:]])
    decided = np.concatenate([entry[1] for entry in model.log[skip:]])
    return sent, decided


def test_prbs31_first_bits_and_period_start():
    bits, state = plant.prbs31(40)
    # From the all-ones seed the first 28 feedback bits are 0 (bit 30 xor bit 27 of ones), then ones follow
    assert bits[:28].tolist() == [0] * 28
    assert bits[28:31].tolist() == [1, 1, 1]
    assert state != 0x7FFFFFFF


def test_quiet_plant_decides_every_symbol(quiet):
    model = plant.Plant(quiet, seed=3)
    sent, decided = decisions(model, plant.Codes(pi=20), 200)
    assert np.array_equal(sent, decided)


def test_wrong_phase_makes_errors(quiet):
    # Code 4 samples near the crossing, where h1 is almost half of h0
    model = plant.Plant(quiet, seed=3)
    sent, decided = decisions(model, plant.Codes(pi=4), 200)
    assert np.count_nonzero(sent != decided) > 100


def test_bus_words_carry_the_decisions(quiet):
    model = plant.Plant(quiet, seed=5)
    codes = plant.Codes(pi=20)
    for _ in range(10):
        words = model.cycle(codes)
    decided = model.log[-1][1]
    for tick, word in enumerate(words):
        for i in range(4):
            for phase, parity in (("a", 0), ("b", 1)):
                level = decided[8 * tick + 2 * i + parity]
                assert (word[f"{phase}_msb"] >> i) & 1 == int(level > 0)
                assert (word[f"{phase}_lsb"] >> i) & 1 == int(abs(level) == 1)


def test_error_bit_follows_the_error_level(quiet):
    # With the error level at zero every positive symbol sets its error bit
    model = plant.Plant(quiet, seed=5)
    codes = plant.Codes(pi=20, error=0)
    for _ in range(6):
        words = model.cycle(codes)
    decided = model.log[-1][1]
    for tick, word in enumerate(words):
        for i in range(4):
            assert (word["a_err"] >> i) & 1 == int(decided[8 * tick + 2 * i] > 0)


def test_calibration_routes_the_named_slicer(quiet):
    # Zero switch on, references at zero: the error bit shows the sign of the named slicer's offset plus trim
    offsets = {"a_candidate1_pair2": 10.0, "b_candidate1_pair2": -10.0}
    parameters = plant.Parameters(**{**quiet.__dict__, "slicer_offset_mv": offsets, "zero_residual": 0.0})
    model = plant.Plant(parameters, seed=1)
    codes = plant.Codes(pi=20, zero=1, d=0, h1=0, error=0, cal_sel=1 + plant.SLICERS.index("candidate1_pair2"))
    words = model.cycle(codes)
    assert words[0]["a_err"] == 15 and words[0]["b_err"] == 0
    # A positive code raises the threshold on the slicer cell, so the nominal step is negative
    codes.trim[("a", "candidate1_pair2")] = 5
    codes.trim[("b", "candidate1_pair2")] = -5
    words = model.cycle(codes)
    assert words[0]["a_err"] == 0 and words[0]["b_err"] == 15


@pytest.mark.parametrize("candidate_step, held, decided", [(1.8, 95.0, 3), (2.2, 105.0, 1)])
def test_candidate_boundary_takes_the_candidate_d_step(quiet, candidate_step, held, decided):
    # d = 25 puts the region2 threshold at 100 mV and the outer candidate boundary at 50 candidate steps. A -3
    # before each held value selects the pair {+1, +3}, whose candidate then decides it.
    parameters = plant.Parameters(**{**quiet.__dict__, "d_step_mv": 2.0, "candidate_d_step_mv": candidate_step})
    model = plant.Plant(parameters, seed=1)
    codes = plant.Codes(pi=20, d=25, h1=0)
    samples = np.tile([-150.0, held], 8)
    levels, _ = model._decide(codes, samples)
    print(f"candidate d step {candidate_step} mV, boundary {50 * candidate_step:.0f} mV: {held} mV decided "
          f"{levels[1::2].tolist()}")
    assert levels[0::2].tolist() == [-3] * 8
    assert levels[1::2].tolist() == [decided] * 8

    # Calibration routes compare with each slicer's own boundary
    for name, expected in (("candidate0_pair2", held > 50 * candidate_step), ("candidate1_pair2", held > 50 * candidate_step),
                           ("region2", held > 100.0)):
        codes.cal_sel = 1 + plant.SLICERS.index(name)
        _, words = model._decide(codes, np.full(16, held))
        print(f"{name} routed: error bits {words[0]['a_err']:04b}, expected {int(expected)}")
        assert all(word[f"{phase}_err"] == 15 * expected for word in words for phase in plant.PHASES)


@pytest.mark.parametrize("value, message", [(None, "incomplete"), (0.0, "must be positive"), (-1.84, "must be positive"),
                                            ("1.84", "must be positive")])
def test_parameters_need_a_candidate_d_step(quiet, tmp_path, value, message):
    table = json.loads(json.dumps(quiet.__dict__))
    if value is None:
        del table["candidate_d_step_mv"]
    else:
        table["candidate_d_step_mv"] = value
    (tmp_path / "parameters.json").write_text(json.dumps(table))
    with pytest.raises(ValueError, match=message):
        plant.Parameters.load(tmp_path / "parameters.json")


def test_cursor_peak_and_tap(quiet):
    model = plant.Plant(quiet)
    cursors = model.cursors(20)
    assert cursors[0] == pytest.approx(50.0, abs=0.5)
    assert 0 < cursors[1] < cursors[0] / 4


def test_codes_file_round_trip():
    codes = plant.Codes(ctle=3, vga=9, vga_offset=-4, d=22, h1=7, error=-30, pi=63)
    codes.trim[("b", "candidate0_pair2")] = -17
    assert plant.Codes.from_toml(codes.to_toml()) == codes


def test_codes_file_with_short_trim_fails():
    with pytest.raises(ValueError, match="trim.a needs 10 codes"):
        plant.Codes.from_toml("ctle = 5\n[trim]\na = [0, 0, 0, 0, 0, 0]\nb = [0, 0, 0, 0, 0, 0]\n")


def test_parameters_round_trip(quiet, tmp_path):
    quiet.save(tmp_path / "parameters.json")
    assert plant.Parameters.load(tmp_path / "parameters.json") == quiet


def test_parameters_missing_or_garbled(quiet, tmp_path):
    with pytest.raises(ValueError, match="unreadable"):
        plant.Parameters.load(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{\"corner\": ")
    with pytest.raises(ValueError, match="unreadable"):
        plant.Parameters.load(tmp_path / "garbled.json")
    table = json.loads(json.dumps(quiet.__dict__))
    del table["pi_time"]
    (tmp_path / "short.json").write_text(json.dumps(table))
    with pytest.raises(ValueError, match="incomplete"):
        plant.Parameters.load(tmp_path / "short.json")
    table = json.loads(json.dumps(quiet.__dict__))
    table["pi_time"] = table["pi_time"][:10]
    (tmp_path / "codes.json").write_text(json.dumps(table))
    with pytest.raises(ValueError, match="64"):
        plant.Parameters.load(tmp_path / "codes.json")


def test_plant_follows_the_ctle_code_among_its_pulses():
    parameters = plant.nominal(ctle=2, other_ctle=(5,), noise_mv=0.0, jitter_ui=0.0)
    model = plant.Plant(parameters, seed=3)
    model.cycle(plant.Codes(ctle=2, pi=20))
    low = model.cursors(20)[0]
    model.cycle(plant.Codes(ctle=5, pi=20))
    high = model.cursors(20)[0]
    reference = plant.Plant(plant.nominal(ctle=5, noise_mv=0.0, jitter_ui=0.0)).cursors(20)[0]
    assert high == pytest.approx(reference)
    assert high > low * 1.05


def test_plant_without_a_pulse_at_the_code_fails():
    parameters = plant.nominal(ctle=2, other_ctle=(3,))
    model = plant.Plant(parameters, seed=3)
    with pytest.raises(ValueError, match="no pulse at CTLE code 4: the block runs measured codes 2, 3"):
        model.cycle(plant.Codes(ctle=4))


def test_plant_with_one_pulse_keeps_it():
    parameters = plant.nominal(ctle=5)
    model = plant.Plant(parameters, seed=3)
    before = model.cursors(20)[0]
    model.cycle(plant.Codes(ctle=2, pi=20))
    assert model.cursors(20)[0] == before


def test_at_ctle_moves_the_pulse_and_keeps_the_others():
    parameters = plant.nominal(ctle=2, other_ctle=(3,))
    moved = parameters.at_ctle(3)
    assert moved.ctle == 3
    assert moved.pulse_mv == parameters.other_pulses_mv["3"]
    assert moved.other_pulses_mv["2"] == parameters.pulse_mv
    assert moved.at_ctle(2).pulse_mv == parameters.pulse_mv
    with pytest.raises(ValueError, match="no pulse at CTLE code 6"):
        parameters.at_ctle(6)


def test_garbled_pulse_at_another_code_fails(tmp_path):
    table = json.loads(json.dumps(plant.nominal(ctle=2, other_ctle=(3,)).__dict__))
    table["other_pulses_mv"]["3"] = [1.0, 2.0]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ValueError, match="pulse at CTLE code 3 is too short"):
        plant.Parameters.load(path)


@pytest.mark.parametrize("correction", [{"1": -6.0, "2": 2.0}, {"1": 2.0, "2": -6.0}])
def test_plant_adds_the_cursor_correction_to_each_sample(correction, monkeypatch):
    parameters = plant.nominal(noise_mv=0.0, jitter_ui=0.0)
    codes = plant.Codes(ctle=parameters.ctle, pi=20)
    bare = plant.Plant(parameters, seed=3)
    corrected = plant.Plant(plant.Parameters(**{**parameters.__dict__, "cursor_correction_mv": correction}), seed=3)

    # Capture the held samples that each plant decides on
    held = {}
    for name, model in (("bare", bare), ("corrected", corrected)):
        captured = []
        original = model._decide
        monkeypatch.setattr(model, "_decide", lambda codes, values, captured=captured, original=original:
                            (captured.append(values.copy()), original(codes, values))[1])
        for _ in range(12):
            model.cycle(codes)
        held[name] = np.concatenate(captured[2:])
    sent = np.concatenate([entry[0] for entry in corrected.log[2:]])
    gain = parameters.vga_gain[codes.vga]
    expected = sum(gain * value * np.roll(sent, int(n)) for n, value in correction.items())
    difference = held["corrected"] - held["bare"]
    print(f"largest miss of the corrected samples {np.abs(difference[4:] - expected[4:]).max():.2e} mV")
    assert np.allclose(difference[4:], expected[4:], atol=1e-9)
