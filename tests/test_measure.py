"""Lane measurements"""
from pathlib import Path

import numpy as np
import pytest

from ourea.measure import (align, bus_symbols, compare, crossings, energy_pj_per_bit, eye_width,
                           inner_eye, merge)
from ourea import measure, transmitter
from ourea.waveform import read_wrdata

VDD = 0.7
UI = 62.5e-12
PERIOD = 125e-12
GRAY = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
BITS = {level: bits for bits, level in GRAY.items()}


def prbs7_levels():
    """127 PAM4 levels from two periods of PRBS7 (x^7 + x^6 + 1), msb first."""
    state = 0x7F
    bits = []
    for _ in range(254):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return [GRAY[(bits[2 * k], bits[2 * k + 1])] for k in range(127)]


def de_bruijn(order):
    """Cyclic sequence over the four levels holding every run of order levels once."""
    sequence = []
    word = [0] * (order + 1)

    def extend(position, period):
        if position > order:
            if order % period == 0:
                sequence.extend(word[1:period + 1])
            return
        word[position] = word[position - period]
        extend(position + 1, period)
        for value in range(word[position - period] + 1, 4):
            word[position] = value
            extend(position + 1, position)

    extend(1, 1)
    return [(-3, -1, 1, 3)[value] for value in sequence]


def corrupt(levels, positions):
    levels = list(levels)
    for position in positions:
        levels[position] = -levels[position]
    return levels


SENT = prbs7_levels()


# Crossings

def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([0.0, 1.0, 0.5, 0.5, 0.0, 2.0])
    assert crossings(time, wave, 0.25) == pytest.approx([0.25, 4.125])
    assert crossings(time, wave, 0.25, rising=False) == pytest.approx([3.5])
    assert crossings(time, wave, 0.5) == pytest.approx([0.5, 4.25])
    assert crossings(time, wave, 0.5, rising=False) == pytest.approx([3.0])
    assert len(crossings(time, wave, 3.0)) == 0


# Alignment and comparison

def test_pattern_is_prbs7():
    print(f"sent pattern of {len(SENT)} levels")
    assert len(SENT) == 127
    assert sorted(set(SENT)) == [-3, -1, 1, 3]
    shifts = [sum(a != b for a, b in zip(SENT, SENT[shift:] + SENT[:shift])) for shift in range(1, 127)]
    assert min(shifts) > 60


@pytest.mark.parametrize("offset", [0, 5, 100, 126])
def test_align_finds_planted_errors(offset):
    clean = [SENT[(n + offset) % 127] for n in range(300)]
    received = corrupt(clean, [17, 150, 200, 201, 202, 203, 299])
    found = align(received, SENT)
    print(f"offset {offset}: found {found.offset}, {found.errors} errors in {found.compared}, bursts {found.bursts}")
    assert found.offset == offset
    assert found.errors == 7
    assert found.compared == 300
    assert found.positions == [17, 150, 200, 201, 202, 203, 299]
    assert found.bursts == [(17, 1), (150, 1), (200, 4), (299, 1)]


def test_align_clean_and_timed():
    received = [(n * UI, SENT[(n + 33) % 127]) for n in range(127)]
    found = align(received, SENT)
    assert (found.offset, found.errors, found.compared, found.positions, found.bursts) == (33, 0, 127, [], [])


def test_align_takes_fewest_errors_in_both_orders():
    sent = [-3, -1, 1, 3]
    fewer_late = [1, 3, -3, -1] * 16
    fewer_late[0] = -3
    found = align(fewer_late, sent)
    assert (found.offset, found.errors) == (2, 1)
    fewer_early = [-3, -1, 1, 3] * 16
    fewer_early[5] = 3
    found = align(fewer_early, sent)
    assert (found.offset, found.errors) == (0, 1)


def test_align_breaks_ties_low():
    sent = [-3, 1, -3, 1]
    assert align([-3, 1] * 40, sent).offset == 0
    assert align([1, -3] * 40, sent).offset == 1
    assert align([1, -3] * 40, [-3, 1, -3, 1][::-1]).offset == 0


def test_align_counts_unresolved_as_errors():
    received = [SENT[(n + 9) % 127] for n in range(100)]
    received[40] = None
    found = align(received, SENT)
    assert (found.offset, found.errors, found.positions) == (9, 1, [40])


def test_align_rejects_short_sequence():
    with pytest.raises(ValueError, match="63 received symbols, at least 64 needed"):
        align(SENT[:63], SENT)
    assert align(SENT[:20], SENT, minimum=20).errors == 0


def test_compare_window():
    start = [3, 3, -3, 3, -3, -3, 1, 1, 1, -1]
    clean = start + [SENT[(n + 50) % 127] for n in range(10, 400)]
    received = corrupt(clean, [12, 100, 101, 102, 350, 351])
    result = compare(received, SENT, skip=10, count=300)
    print(f"compared {result.compared}, errors {result.errors} at {result.positions}")
    assert (result.errors, result.compared, result.offset) == (4, 300, 50)
    assert result.positions == [12, 100, 101, 102]
    assert result.bursts == [(12, 1), (100, 3)]

    # Run out of symbols
    result = compare(received, SENT, skip=10, count=1000)
    assert (result.errors, result.compared) == (6, 390)
    assert result.bursts[-1] == (350, 2)

    # Skip too much
    with pytest.raises(ValueError, match="needed to align"):
        compare(received, SENT, skip=350, count=100)


# Bus symbols

def edge_wave(time, moments, values, rise=15e-12):
    """Rail levels that step to values[k] at moments[k] with linear edges."""
    wave = np.full_like(time, values[0] * VDD)
    for moment, before, after in zip(moments[1:], values[:-1], values[1:]):
        step = np.clip((time - moment) / rise, 0.0, 1.0)
        wave = wave + (after - before) * VDD * step
    return wave


def write_bus(path, words, first=100e-12, skew=0.0, middle=None):
    """Write a wrdata file of a 2 GHz clock and a 4-symbol bus that loads 40 ps after each rise."""
    time = np.arange(0.0, first + (len(words) + 1) * 500e-12, 1e-12)
    edges = first + skew + 500e-12 * np.arange(len(words))
    clock = np.zeros_like(time)
    for edge in edges:
        clock += VDD * (np.clip((time - edge) / 15e-12, 0, 1) - np.clip((time - edge - 250e-12) / 15e-12, 0, 1))
    columns = {"time": time, "v(clk2g)": clock}
    loads = np.concatenate(([0.0], edges + 40e-12))
    for j in range(4):
        msb = [0] + [BITS[word[j]][0] for word in words]
        lsb = [0] + [BITS[word[j]][1] for word in words]
        columns[f"v(msb{j})"] = edge_wave(time, loads, msb)
        columns[f"v(lsb{j})"] = edge_wave(time, loads, lsb)
    if middle:
        net, word, voltage = middle
        window = (time > loads[word + 1] + 20e-12) & (time < loads[word + 2] - 20e-12)
        columns[net][window] = voltage
    with open(path, "w") as file:
        file.write(" ".join(columns) + "\n")
        np.savetxt(file, np.column_stack(list(columns.values())), fmt="%.7e")
    return edges


MSB = [f"v(msb{j})" for j in range(4)]
LSB = [f"v(lsb{j})" for j in range(4)]
WORDS = [[-3, -1, 1, 3], [3, 1, -1, -3], [1, 1, -3, 3], [-1, 3, -1, 1]]


def test_bus_symbols_decode(tmp_path):
    edges = write_bus(tmp_path / "bus.txt", WORDS)
    waves = read_wrdata(tmp_path / "bus.txt")
    found = bus_symbols(waves, "v(clk2g)", MSB, LSB, VDD / 2, 250e-12, symbol_period=PERIOD)
    print(f"decoded {len(found.symbols)} symbols, {len(found.unresolved)} unresolved")
    assert [level for _, level in found.symbols] == [level for word in WORDS for level in word]
    assert found.unresolved == []

    # Place each symbol behind its edge
    edge = edges[1] + 7.5e-12
    assert [moment for moment, _ in found.symbols[4:8]] == pytest.approx(
        [edge - 3 * PERIOD, edge - 2 * PERIOD, edge - PERIOD, edge], abs=0.2e-12)

    # Skip edges before start
    later = bus_symbols(waves, "v(clk2g)", MSB, LSB, VDD / 2, 250e-12, start=edges[1] + 100e-12)
    assert [level for _, level in later.symbols] == [level for word in WORDS[2:] for level in word]


def test_bus_symbols_catch_swaps(tmp_path):
    write_bus(tmp_path / "bus.txt", WORDS)
    waves = read_wrdata(tmp_path / "bus.txt")
    sent = [level for word in WORDS for level in word]
    swapped = bus_symbols(waves, "v(clk2g)", LSB, MSB, VDD / 2, 250e-12)
    levels = [level for _, level in swapped.symbols]
    wrong = sum(a != b for a, b in zip(levels, sent))
    print(f"msb and lsb swapped: {wrong} of {len(sent)} symbols wrong")
    assert wrong == sum(a in (-1, 3) for a in sent) == 8
    reversed_bus = bus_symbols(waves, "v(clk2g)", MSB[::-1], LSB[::-1], VDD / 2, 250e-12)
    assert [level for _, level in reversed_bus.symbols] != sent


@pytest.mark.parametrize("voltage, level", [(0.33, None), (0.40, None), (0.43, 3), (0.27, -3)])
def test_bus_symbols_report_unresolved(tmp_path, voltage, level):
    write_bus(tmp_path / "bus.txt", WORDS, middle=("v(msb2)", 2, voltage))
    waves = read_wrdata(tmp_path / "bus.txt")
    found = bus_symbols(waves, "v(clk2g)", MSB, LSB, VDD / 2, 250e-12, guard=0.07)
    levels = [symbol[1] for symbol in found.symbols]
    clean = [level for word in WORDS for level in word]
    expected = clean[:10] + [level] + clean[11:]
    print(f"msb2 at {voltage} V: level {levels[10]}, unresolved {found.unresolved}")
    assert levels == expected
    if level is None:
        assert len(found.unresolved) == 1
        moment, net, sampled = found.unresolved[0]
        assert net == "v(msb2)" and sampled == pytest.approx(voltage)
        assert moment == found.symbols[10][0]
        result = compare(levels * 8, clean, 0, 128, minimum=16)
        assert (result.errors, result.positions) == (8, list(range(10, 128, 16)))
    else:
        assert found.unresolved == []


def test_bus_symbols_reject_unequal_buses(tmp_path):
    write_bus(tmp_path / "bus.txt", WORDS)
    waves = read_wrdata(tmp_path / "bus.txt")
    with pytest.raises(ValueError, match="bus widths differ"):
        bus_symbols(waves, "v(clk2g)", MSB, LSB[:3], VDD / 2, 250e-12)
    with pytest.raises(ValueError, match="no column 'v\\(clk\\)'"):
        bus_symbols(waves, "v(clk)", MSB, LSB, VDD / 2, 250e-12)


def test_merge_interleaves_phases():
    phase_a = [(0.0, -3), (125.0, 1), (250.0, 3)]
    phase_b = [(62.5, -1), (187.5, 3)]
    assert merge(phase_b, phase_a) == [(0.0, -3), (62.5, -1), (125.0, 1), (187.5, 3), (250.0, 3)]
    assert merge(phase_a[::-1]) == phase_a


def test_two_phase_lane(tmp_path):
    stream = [SENT[(n + 70) % 127] for n in range(8 * 12)]
    stream[45] = -stream[45]
    words_a = [stream[8 * word:8 * word + 8:2] for word in range(12)]
    words_b = [stream[8 * word + 1:8 * word + 8:2] for word in range(12)]
    write_bus(tmp_path / "a.txt", words_a)
    write_bus(tmp_path / "b.txt", words_b, skew=UI)
    phase_a = bus_symbols(read_wrdata(tmp_path / "a.txt"), "v(clk2g)", MSB, LSB, VDD / 2, 250e-12)
    phase_b = bus_symbols(read_wrdata(tmp_path / "b.txt"), "v(clk2g)", MSB, LSB, VDD / 2, 250e-12)
    found = align(merge(phase_a, phase_b), SENT)
    print(f"two phases: offset {found.offset}, errors at {found.positions}")
    assert (found.offset, found.errors, found.compared, found.positions) == (70, 1, 96, [45])


# Eye height and width

def eye_samples(offset, skew=0.2, shift=0.0, d=0.05):
    """Samples at offset UI from each symbol centre of a wave that holds each level for skew UI, then ramps."""
    levels = de_bruijn(3) * 2
    values = np.array(levels, dtype=float) * d
    values[np.array(levels) == 1] += shift
    centres = np.arange(len(levels)) * UI
    time = np.sort(np.concatenate((centres, centres + skew * UI)))
    wave = np.repeat(values, 2)
    samples = np.interp(centres[2:-2] + offset * UI, time, wave)
    return samples, levels[2:-2]


def expected_height(offset, skew=0.2, d=0.05):
    late = max(0.0, offset - skew) / (1 - skew)
    early = max(0.0, -offset) / (1 - skew)
    return 2 * d * (1 - 4 * max(late, early))


def test_de_bruijn_holds_every_triple():
    levels = de_bruijn(3)
    triples = {tuple((levels * 2)[k:k + 3]) for k in range(len(levels))}
    assert len(levels) == 64 and len(triples) == 64


@pytest.mark.parametrize("offset", [-0.3, -0.1, 0.0, 0.15, 0.3, 0.45])
def test_inner_eye_matches_known_eye(offset):
    samples, levels = eye_samples(offset)
    eye = inner_eye(samples, levels)
    print(f"offset {offset:+.2f} UI: heights {[round(h * 1e3, 3) for h in eye.heights]} mV")
    assert eye.heights == pytest.approx([expected_height(offset)] * 3, abs=1e-12)
    assert eye.worst == pytest.approx(expected_height(offset), abs=1e-12)


def test_inner_eye_worst_in_both_orders():
    samples, levels = eye_samples(0.0, shift=0.01)
    eye = inner_eye(samples, levels)
    assert eye.heights == pytest.approx([0.1, 0.11, 0.09])
    assert eye.worst == pytest.approx(0.09)
    samples, levels = eye_samples(0.0, shift=-0.01)
    eye = inner_eye(samples, levels)
    assert eye.heights == pytest.approx([0.1, 0.09, 0.11])
    assert eye.worst == pytest.approx(0.09)

    # Take each extreme from its own level
    samples = [-0.15, -0.16, -0.05, -0.04, 0.05, 0.06, 0.15, 0.14]
    levels = [-3, -3, -1, -1, 1, 1, 3, 3]
    assert inner_eye(samples, levels).heights == pytest.approx([0.10, 0.09, 0.08])
    assert inner_eye(samples[::-1], levels[::-1]).heights == pytest.approx([0.10, 0.09, 0.08])
    flipped = [-value for value in samples[::-1]]
    assert inner_eye(flipped, levels).heights == pytest.approx([0.08, 0.09, 0.10])
    assert inner_eye(flipped, levels).worst == pytest.approx(0.08)


def test_inner_eye_rejects_bad_levels():
    with pytest.raises(ValueError, match="no sample at level \\+3"):
        inner_eye([0.0, 0.1, 0.2], [-3, -1, 1])
    with pytest.raises(ValueError, match="not PAM4 levels"):
        inner_eye([0.0, 0.1, 0.2, 0.3], [-3, -1, 1, 2])


def test_eye_width_of_known_eye():
    offsets = np.linspace(-0.47, 0.47, 48)
    worst = [inner_eye(*eye_samples(offset)).worst for offset in offsets]
    width = eye_width(offsets * UI, worst, UI)
    print(f"known eye: width {width:.4f} UI, expected 0.6")
    assert width == pytest.approx(0.6, abs=1e-9)
    worst = [inner_eye(*eye_samples(offset, skew=0.0)).worst for offset in offsets]
    assert eye_width(offsets * UI, worst, UI) == pytest.approx(0.5, abs=1e-9)


def test_eye_width_edges_in_both_orders():
    phases = np.arange(11.0)
    heights = np.array([-4, -2, -1, 3, 4, 5, 6, 2, -8, -9, -9], dtype=float)
    assert eye_width(phases, heights, 1.0) == pytest.approx(7.2 - 2.25)
    assert eye_width(phases, heights[::-1], 1.0) == pytest.approx(7.2 - 2.25)
    assert eye_width(phases * 2, heights, 4.0) == pytest.approx((7.2 - 2.25) / 2)


def test_eye_width_takes_span_of_best_phase():
    phases = np.arange(9.0)
    heights = np.array([-1, 1, -1, 2, 3, 2, -1, 4, -1], dtype=float)
    assert eye_width(phases, heights, 1.0) == pytest.approx(1.6)
    assert eye_width(phases, heights[::-1], 1.0) == pytest.approx(1.6)
    heights = np.array([-1, 2, 3, 2, -1, 1, -1, -1, -1], dtype=float)
    assert eye_width(phases, heights, 1.0) == pytest.approx(2 * (2 / 3 + 1))
    assert eye_width(phases, -np.abs(heights), 1.0) == 0.0


def test_eye_width_open_end_and_order():
    assert eye_width([0.0, 1.0, 2.0], [1.0, 2.0, -2.0], 1.0) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="phases must increase"):
        eye_width([0.0, 2.0, 1.0], [1.0, 2.0, -2.0], 1.0)


# Energy

def test_energy_of_constant_current():
    time = np.concatenate((np.linspace(0, 5e-9, 7), np.linspace(5.5e-9, 10e-9, 200)))
    current = np.full_like(time, -1e-3)
    energy = energy_pj_per_bit(time, current, VDD, 1e-9, 9e-9, 256)
    print(f"1 mA at 0.7 V for 8 ns over 256 bits: {energy:.6f} pJ/bit")
    assert energy == pytest.approx(0.7 * 1e-3 * 8e-9 / 256 * 1e12, rel=1e-12)
    assert energy_pj_per_bit(time, current, 0.735, 1e-9, 9e-9, 256) == pytest.approx(energy * 1.05, rel=1e-12)


def test_energy_of_ramp():
    time = np.linspace(0, 10e-9, 1001)
    current = -(0.5e-3 + 0.2e-3 * time / 1e-9)
    start, stop = 1.2345e-9, 8.7654e-9
    charge = 0.5e-3 * (stop - start) + 0.2e-3 / 1e-9 * (stop ** 2 - start ** 2) / 2
    expected = VDD * charge / 100 * 1e12
    energy = energy_pj_per_bit(time, current, VDD, start, stop, 100)
    print(f"ramp: {energy:.6f} pJ/bit, expected {expected:.6f}")
    assert energy == pytest.approx(expected, rel=1e-12)
    late = energy_pj_per_bit(time, current, VDD, 5e-9, 9e-9, 100)
    early = energy_pj_per_bit(time, current, VDD, 1e-9, 5e-9, 100)
    assert late > early


def test_energy_rejects_bad_input():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="not delivers it"):
        energy_pj_per_bit(time, np.full_like(time, 1e-3), VDD, 0.0, 10e-9, 10)
    with pytest.raises(ValueError, match="not delivers it"):
        energy_pj_per_bit(time, np.zeros_like(time), VDD, 0.0, 10e-9, 10)
    with pytest.raises(ValueError, match="outside the run"):
        energy_pj_per_bit(time, np.full_like(time, -1e-3), VDD, 0.0, 11e-9, 10)
    with pytest.raises(ValueError, match="bit count 0"):
        energy_pj_per_bit(time, np.full_like(time, -1e-3), VDD, 0.0, 10e-9, 0)


def test_energy_from_ngspice_file():
    waves = read_wrdata(Path(__file__).resolve().parent / "cases" / "waveform_rc.txt")
    energy = energy_pj_per_bit(waves.time, waves["i(vin)"], VDD, 20e-12, 60e-12, 1)
    assert 0 < energy < VDD * 0.7e-3 * 40e-12 * 1e12


# Cursor fit of held samples

def held_from_cursors(cursors, start, count, constant=0.0, noise=0.0, seed=5):
    """Held samples of the PRBS7 pattern from known cursors, sample k under sent[(k + start) % 127]."""
    sent = np.asarray(transmitter.pattern(), dtype=float)
    index = np.arange(count) + start
    values = np.full(count, constant)
    for n, weight in cursors.items():
        values += weight * sent[(index - n) % len(sent)]
    return values + np.random.default_rng(seed).normal(0.0, noise, count)


@pytest.mark.parametrize("cursors", [
    {-1: 1.5, 0: 50.0, 1: -2.5, 2: 3.0, 3: -0.5},
    {-1: -2.5, 0: 50.0, 1: 1.5, 2: -0.5, 3: 3.0},
])
def test_known_cursors_come_back(cursors):
    values = held_from_cursors(cursors, start=17, count=127, constant=2.0, noise=0.3)
    fit = measure.fit_cursors(values, transmitter.pattern())
    print("fitted " + ", ".join(f"h({n}) {value:+.3f}" for n, value in fit.values.items())
          + f", constant {fit.constant:+.3f}, residual {fit.residual_rms:.3f} mV rms, offset {fit.offset}")
    assert fit.offset == 17
    assert fit.count == 127
    for n, value in cursors.items():
        assert fit.values[n] == pytest.approx(value, abs=0.15)
    assert fit.constant == pytest.approx(2.0, abs=0.1)
    assert fit.residual_rms == pytest.approx(0.3, abs=0.1)


def test_short_record_still_fits():
    cursors = {-1: 0.5, 0: 40.0, 1: -3.0, 2: 2.0, 3: 0.0}
    values = held_from_cursors(cursors, start=90, count=40, noise=0.2)
    fit = measure.fit_cursors(values, transmitter.pattern())
    print(f"40 samples: offset {fit.offset}, h(1) {fit.values[1]:+.3f}, h(2) {fit.values[2]:+.3f}")
    assert fit.offset == 90
    for n, value in cursors.items():
        assert fit.values[n] == pytest.approx(value, abs=0.3)


def test_largest_difference_in_both_orders():
    one = measure.Cursors({-1: 0.2, 0: 50.0, 1: 1.0, 2: -4.0}, 0.0, 0.5, 0, 127)
    other = measure.Cursors({-1: 0.5, 0: 52.0, 1: -1.8, 2: -1.0}, 0.0, 0.5, 0, 127)
    assert one.largest_difference(other) == pytest.approx(3.0)
    assert other.largest_difference(one) == pytest.approx(3.0)
    with pytest.raises(ValueError, match="share no cursor"):
        one.largest_difference(measure.Cursors({5: 1.0}, 0.0, 0.0, 0, 127))


@pytest.mark.parametrize("values, message", [
    (np.arange(20.0), "20 samples are too few to fit 5 cursors"),
    (np.array([1.0] * 60 + [np.nan] + [1.0] * 60), "a held sample is not a number"),
    (np.random.default_rng(3).normal(0.0, 10.0, 127), "do not follow the pattern"),
    (np.ones((2, 64)), "must be one sequence"),
])
def test_garbled_or_short_record_fails(values, message):
    with pytest.raises(ValueError, match=message):
        measure.fit_cursors(values, transmitter.pattern())


def test_cursor_difference_takes_out_the_shared_compression():
    sent = np.asarray(transmitter.pattern(), dtype=float)
    linear = held_from_cursors({-1: 0.5, 0: 50.0, 1: 1.0, 2: -4.0}, start=0, count=127)
    reference = 160.0 * np.tanh(linear / 160.0)
    delta = {-1: 0.3, 0: 2.0, 1: -2.5, 2: 3.0, 3: 0.0}
    lane = reference + sum(weight * np.roll(sent, n) for n, weight in delta.items())
    record = np.roll(lane, -33)[:100]
    found = measure.cursor_difference(record, reference, sent)
    print("difference " + ", ".join(f"h({n}) {value:+.3f}" for n, value in found.values.items())
          + f", residual {found.residual_rms:.4f} mV rms")
    assert found.offset == 33
    for n, weight in delta.items():
        assert found.values[n] == pytest.approx(weight, abs=0.02)
    with pytest.raises(ValueError, match="one finite sample for each of the 127"):
        measure.cursor_difference(record, reference[:100], sent)
