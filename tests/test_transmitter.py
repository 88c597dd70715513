"""Bench transmitter"""
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ourea import transmitter
from ourea.transmitter import gray_bits, gray_level, pattern, pwl, write_source

CASES = Path(__file__).resolve().parent / "cases"
SIX = [-3, -1, 1, 3, 3, -3]


def value_at(points, time):
    times, values = zip(*points)
    return float(np.interp(time, times, values))


def test_prbs7_recurrence():
    bits = transmitter.prbs7(400)
    assert bits[:8] == [0, 0, 0, 0, 0, 0, 1, 0]
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 400))
    assert bits[:127] == bits[127:254]
    assert all(bits[:127] != bits[shift:shift + 127] for shift in range(1, 127))
    assert sum(bits[:127]) == 64


def test_pattern_period_and_counts():
    levels = pattern()
    print(f"pattern of {len(levels)} levels, first {levels[:8]}", flush=True)
    assert len(levels) == 127

    # Pattern repeats exactly after 127 symbols of the continued sequence
    bits = transmitter.prbs7(4 * 127)
    continued = [gray_level(bits[2 * k], bits[2 * k + 1]) for k in range(254)]
    assert continued[:127] == levels and continued[127:] == levels
    assert all(levels != levels[shift:] + levels[:shift] for shift in range(1, 127))

    counts = {level: levels.count(level) for level in (-3, -1, 1, 3)}
    print(f"level counts {counts}", flush=True)
    assert all(count in (31, 32) for count in counts.values())
    assert sum(counts.values()) == 127


def test_gray_map_both_ways():
    expected = {-3: (0, 0), -1: (0, 1), 1: (1, 1), 3: (1, 0)}
    for level, bits in expected.items():
        assert gray_bits(level) == bits
        assert gray_level(*bits) == level
    for bad in (0, 2, -2, 4, "3"):
        with pytest.raises(ValueError):
            gray_bits(bad)
    with pytest.raises(ValueError):
        gray_level(2, 0)

    # Adjacent levels differ in one bit
    for low, high in ((-3, -1), (-1, 1), (1, 3)):
        assert sum(a != b for a, b in zip(gray_bits(low), gray_bits(high))) == 1


def test_pwl_levels_and_edges():
    ui, edge = 62.5e-12, 15e-12
    positive, negative = pwl(SIX, ui=ui, edge=edge, start=0.0)
    assert [time for time, _ in positive] == [time for time, _ in negative]
    assert all(time >= 0 for time, _ in positive)
    assert all(later > earlier for (earlier, _), (later, _) in zip(positive, positive[1:]))

    # Open-circuit level in the middle of each symbol, p above n for a positive level
    for index, level in enumerate(SIX):
        middle = (index + 0.5) * ui + edge / 2
        p, n = value_at(positive, middle), value_at(negative, middle)
        assert p == pytest.approx(level * 0.4 / 3, abs=1e-9)
        assert n == pytest.approx(-p, abs=1e-12)
        assert p - n == pytest.approx(level * 0.8 / 3, abs=1e-9)

    # Each ramp starts at the boundary and takes 15 ps, the first from 0 V
    assert value_at(positive, 0.0) == 0.0 and value_at(negative, 0.0) == 0.0
    for index in range(len(SIX)):
        boundary = index * ui
        before, after = ([0] + SIX)[index] * 0.4 / 3, SIX[index] * 0.4 / 3
        assert value_at(positive, boundary) == pytest.approx(before, abs=1e-9)
        assert value_at(positive, boundary + edge / 2) == pytest.approx((before + after) / 2, abs=1e-9)
        assert value_at(positive, boundary + edge) == pytest.approx(after, abs=1e-9)
    assert positive[-1][0] == pytest.approx(len(SIX) * ui)


def test_pwl_rejects_bad_input():
    with pytest.raises(ValueError):
        pwl([])
    with pytest.raises(ValueError):
        pwl([-3, 2, 1])
    with pytest.raises(ValueError):
        pwl(SIX, edge=70e-12)
    with pytest.raises(ValueError):
        pwl(SIX, start=-1e-12)


def test_pwl_start_delays_first_edge():
    positive, _ = pwl([3, 3], start=100e-12)
    expected = [(0.0, 0.0), (100e-12, 0.0), (115e-12, 0.4), (225e-12, 0.4)]
    assert len(positive) == len(expected)
    for point, wanted in zip(positive, expected):
        assert point == pytest.approx(wanted)


def test_source_file_matches_case(tmp_path):
    written = write_source(tmp_path / "six.sp", SIX)
    print(f"wrote {written.name}", flush=True)
    assert written.read_text() == (CASES / "transmitter_six_levels.sp").read_text()

    # Repeats and the continuation form
    repeated = write_source(tmp_path / "pattern.sp", pattern(), repeats=2).read_text()
    assert "file=" not in repeated.lower()
    assert repeated.count("PWL(") == 2
    lines = repeated.splitlines()
    assert lines[1].startswith("Vtxp txp 0 PWL(") and all(line.startswith(("+ ", "Vtxn", "Vtxp", "*"))
                                                          for line in lines)


def test_load_levels_in_ngspice(tmp_path):
    """Differential load voltage of the written source behind 50 ohm a side into 100 ohm."""
    write_source(tmp_path / "six.sp", SIX)
    (tmp_path / "load.cir").write_text("""transmitter into a matched load
.include six.sp
Rp txp outp 50
Rn txn outn 50
Rload outp outn 100
.control
set num_threads=1
tran 0.5p 375p 0 0.5p
let out = v(outp)-v(outn)
wrdata load.txt out
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "load.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and (tmp_path / "load.txt").is_file(), result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "load.txt", ndmin=2)
    for index, level in enumerate(SIX):
        middle = (index + 0.5) * 62.5e-12 + 7.5e-12
        load = float(np.interp(middle, data[:, 0], data[:, 1]))
        print(f"symbol {index}: level {level:+d}, load {load * 1e3:+.1f} mV", flush=True)
        assert load == pytest.approx(level * 0.4 / 3, abs=1e-6)
