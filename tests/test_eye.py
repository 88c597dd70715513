"""Front-end eye measurement"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ourea.eye import (Record, candidate_eye, dac_thresholds, eye_span, front_end_cells, held_record,
                       ideal_thresholds, repeat_error, scan_eye, symbol_eye, window)
from ourea.transmitter import pattern

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
D = 50.0
HALF_WIDTH = 0.25 * UI
STEP = 2.2e-12
SENT = np.array(pattern())


def held(phase, h1=0.0, first=40, count=127, skew=1e-12, start=3e-9, left=HALF_WIDTH, right=HALF_WIDTH):
    """Held samples whose inner eye is 2D at phase 0 and closes linearly to zero at -left and +right."""
    symbols = np.arange(first, first + count)
    current = SENT[symbols % len(SENT)]
    previous = SENT[(symbols - 1) % len(SENT)]
    following = SENT[(symbols + 1) % len(SENT)]
    slope = D / (3 * (left if phase < 0 else right))
    values = D * current + h1 * previous + slope * abs(phase) * following
    phases = symbols % 2
    instants = start + symbols * UI + phase + skew * phases
    return Record(instants, values, phases)


def scan_of(trained, centre_phase, steps=(-14, -7, 0, 7, 14), **options):
    """Records of codes around the trained code, whose phase sits centre_phase from the eye centre."""
    return {(trained + step) % 64: held(centre_phase + step * STEP, **options) for step in steps}


# Candidate eye

def test_known_eye_height():
    record = held(0.0)
    eye, phase = symbol_eye(record, SENT, record.instants[0] - 40 * UI, 0.0, ideal_thresholds(D, 0.0))
    print(f"heights {eye.heights}")
    assert eye.heights == pytest.approx((2 * D,) * 3)
    assert eye.upper == pytest.approx((D,) * 3)
    assert eye.lower == pytest.approx((D,) * 3)
    assert phase == pytest.approx(0.5e-12)


def test_tap_comes_off_with_the_previous_symbol():
    # A 12 mV post-cursor closes each sub-eye by 72 mV unless the threshold follows a(k-1)
    for h1 in (12.0, -12.0):
        record = held(0.0, h1=h1)
        reference = record.instants[0] - 40 * UI
        right, _ = symbol_eye(record, SENT, reference, 0.0, ideal_thresholds(D, h1))
        none, _ = symbol_eye(record, SENT, reference, 0.0, ideal_thresholds(D, 0.0))
        swapped, _ = symbol_eye(record, SENT, reference, 0.0, ideal_thresholds(D, -h1))
        print(f"h1 {h1:+.0f} mV: right {right.worst:.1f}, none {none.worst:.1f}, swapped {swapped.worst:.1f} mV")
        assert right.worst == pytest.approx(2 * D)
        assert none.worst == pytest.approx(2 * D - 72.0)
        assert swapped.worst == pytest.approx(2 * D - 144.0)


def test_tap_uses_the_previous_not_the_next_symbol():
    symbols = np.arange(127)
    current = SENT[symbols]
    previous = SENT[(symbols - 1) % 127]
    following = SENT[(symbols + 1) % 127]
    values = D * current + 12.0 * previous
    assert candidate_eye(values, current, previous, ideal_thresholds(D, 12.0)).worst == pytest.approx(2 * D)
    assert candidate_eye(values, current, following, ideal_thresholds(D, 12.0)).worst < 2 * D - 20


@pytest.mark.parametrize("top, bottom", [(30.0, 20.0), (20.0, 30.0)])
def test_worst_sub_eye_in_both_orders(top, bottom):
    symbols = np.arange(127)
    current = SENT[symbols]
    previous = SENT[(symbols - 1) % 127]
    values = D * current
    values = np.where(current == 3, values - top, values)
    values = np.where(current == -3, values + bottom, values)
    eye = candidate_eye(values, current, previous, ideal_thresholds(D, 0.0))
    print(f"closures top {top}, bottom {bottom}: heights {eye.heights}")
    assert eye.heights == pytest.approx((2 * D - bottom, 2 * D, 2 * D - top))
    assert eye.worst == pytest.approx(2 * D - max(top, bottom))
    assert eye.margin == pytest.approx(D - max(top, bottom))


def test_threshold_table_from_the_dac_levels():
    nodes = {}
    for boundary in range(3):
        for index, previous in enumerate((-3, -1, 1, 3)):
            level = ((2 * boundary - 2) * D + 10.0 * previous) / 1e3
            nodes[f"level{boundary}{index}p"] = 0.35 + level / 2
            nodes[f"level{boundary}{index}n"] = 0.35 - level / 2
    assert dac_thresholds(nodes) == pytest.approx(ideal_thresholds(D, 10.0))
    del nodes["level12n"]
    with pytest.raises(ValueError, match="level12n"):
        dac_thresholds(nodes)


def test_missing_level_fails():
    symbols = np.arange(127)
    current = SENT[symbols]
    with pytest.raises(ValueError, match="no sample at level"):
        candidate_eye(D * current[current != 3], current[current != 3], current[current != 3], ideal_thresholds(D, 0))
    with pytest.raises(ValueError, match="not PAM4"):
        candidate_eye([0.0, 1.0], [0, 1], [1, 1], ideal_thresholds(D, 0))
    with pytest.raises(ValueError, match="not a number"):
        candidate_eye(np.full(127, np.nan), current, current, ideal_thresholds(D, 0))


# Width and centre

@pytest.mark.parametrize("left, right", [(10e-12, 20e-12), (20e-12, 10e-12)])
def test_edges_of_an_uneven_eye(left, right):
    phases = np.linspace(-30e-12, 30e-12, 7)
    heights = np.where(phases < 0, 100 * (1 + phases / left), 100 * (1 - phases / right))
    low, high = eye_span(phases, heights)
    print(f"edges {low * 1e12:.2f} and {high * 1e12:.2f} ps")
    assert low == pytest.approx(-left)
    assert high == pytest.approx(right)


def test_unbracketed_edge_fails():
    with pytest.raises(ValueError, match="still open at the latest"):
        eye_span([0.0, 1.0, 2.0], [-10.0, 20.0, 5.0])
    with pytest.raises(ValueError, match="still open at the earliest"):
        eye_span([0.0, 1.0, 2.0], [5.0, 20.0, -10.0])
    assert eye_span([0.0, 1.0, 2.0], [-5.0, -1.0, -3.0]) is None


@pytest.mark.parametrize("centre_phase", [3e-12, -3e-12])
def test_scan_width_and_trained_offset(centre_phase):
    # The interpolator steps 2.2 ps a code here, so an assumed 1.95 ps step would miss the offset
    runs = {code: window(record, 0.0, 127) for code, record in scan_of(11, centre_phase).items()}
    result = scan_eye(runs, SENT, ideal_thresholds(D, 0.0), 11)
    print(f"width {result.width_ui:.4f} UI, offset {result.offset:+.3f} codes, codes {result.codes}")
    assert result.codes == [61, 4, 11, 18, 25]
    assert result.width_ui == pytest.approx(0.5, abs=1e-6)
    assert result.offset == pytest.approx(centre_phase / STEP, abs=1e-6)
    assert result.inner_eye_mv == pytest.approx(2 * D - 6 * D / (3 * HALF_WIDTH) * abs(centre_phase))


def test_scan_of_uneven_eye_in_both_orders():
    for left, right in ((12e-12, 18e-12), (18e-12, 12e-12)):
        runs = scan_of(11, 0.0, steps=(-12, -6, 0, 6, 12), left=left, right=right)
        result = scan_eye(runs, SENT, ideal_thresholds(D, 0.0), 11)
        print(f"left {left * 1e12:.0f} ps, right {right * 1e12:.0f} ps: width {result.width_ui:.4f} UI, "
              f"offset {result.offset:+.3f}")
        assert result.width_ui == pytest.approx((left + right) / UI, abs=1e-6)
        assert result.offset == pytest.approx((left - right) / 2 / STEP, abs=1e-6)


def test_scan_across_the_code_wrap():
    runs = scan_of(2, 0.0)
    result = scan_eye(runs, SENT, ideal_thresholds(D, 0.0), 2)
    assert result.codes == [52, 59, 2, 9, 16]
    assert result.width_ui == pytest.approx(0.5, abs=1e-6)


def test_closed_eye_has_no_width():
    runs = scan_of(11, 0.0, h1=40.0)
    result = scan_eye(runs, SENT, ideal_thresholds(D, 0.0), 11)
    assert result.width_ui == 0.0
    assert result.inner_eye_mv < 0


def test_scan_needs_the_trained_code():
    with pytest.raises(ValueError, match="trained code 12"):
        scan_eye(scan_of(11, 0.0), SENT, ideal_thresholds(D, 0.0), 12)


def test_interpolator_reversal_fails():
    runs = scan_of(11, 0.0)
    runs[18], runs[25] = runs[25], runs[18]
    with pytest.raises(ValueError, match="monotonically"):
        scan_eye(runs, SENT, ideal_thresholds(D, 0.0), 11)


def test_gap_in_the_record_fails():
    record = held(0.0)
    keep = np.arange(127) != 60
    broken = Record(record.instants[keep], record.values[keep], record.phases[keep])
    with pytest.raises(ValueError, match="garbled"):
        symbol_eye(broken, SENT, record.instants[0] - 40 * UI, 0.0, ideal_thresholds(D, 0.0))
    with pytest.raises(ValueError, match="127 needed"):
        window(broken, 0.0, 127)


def test_repeat_error():
    record = held(0.0, first=0, count=150, start=0.0)
    start = record.instants[20]
    assert repeat_error(record, start) == pytest.approx(0.0)
    record.values[15] += 7.0
    assert repeat_error(record, start) == pytest.approx(7.0)
    with pytest.raises(ValueError, match="ends before"):
        repeat_error(held(0.0, first=0, count=100, start=0.0), start)


# Waveform input

def write_wrdata(path, rows, header=None):
    header = header or ["time", "v(xrx.ckd_a)", "v(xrx.ckd_b)", "v(xrx.xphase_a.heldp)", "v(xrx.xphase_a.heldn)",
                        "v(xrx.xphase_b.heldp)", "v(xrx.xphase_b.heldn)"]
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def clock_rows():
    # ckd_a rises at 50 ps and ckd_b at 112.5 ps; the held nodes step at 80 ps
    rows = []
    for step in range(80):
        time = step * 2.5e-12
        ckd_a = 0.7 if 18 <= step < 42 else 0.0
        ckd_b = 0.7 if step >= 43 else 0.0
        level = 0.05 if step < 32 else -0.15
        rows.append([time, ckd_a, ckd_b, 0.35 + level / 2, 0.35 - level / 2, 0.35 - level / 2, 0.35 + level / 2])
    return rows


def test_held_record_samples_at_ckd(tmp_path):
    record = held_record(write_wrdata(tmp_path / "lane.txt", clock_rows()), 0.7)
    print(f"instants {record.instants}, values {record.values}")
    assert record.instants == pytest.approx([43.75e-12, 106.25e-12])
    assert record.values == pytest.approx([50.0, 150.0])
    assert list(record.phases) == [0, 1]


def test_missing_or_garbled_waveforms_fail(tmp_path):
    with pytest.raises(ValueError, match="no such waveform file"):
        held_record(tmp_path / "absent.txt", 0.7)
    rows = clock_rows()
    short = write_wrdata(tmp_path / "short.txt", [row[:-1] for row in rows],
                         ["time", "v(xrx.ckd_a)", "v(xrx.ckd_b)", "v(xrx.xphase_a.heldp)", "v(xrx.xphase_a.heldn)",
                          "v(xrx.xphase_b.heldp)"])
    with pytest.raises(ValueError, match="no column"):
        held_record(short, 0.7)
    rows[5][3] = "nan"
    with pytest.raises(ValueError, match="not a finite number"):
        held_record(write_wrdata(tmp_path / "garbled.txt", rows), 0.7)


# Deck pieces

def test_demux_keeps_only_its_input_load():
    cells = (ROOT / "build" / "cells.spice").read_text() if (ROOT / "build" / "cells.spice").exists() else None
    if cells is None:
        pytest.fail("build/cells.spice is missing; run make netlists")
    text = front_end_cells(cells)
    demux = text[text.index(".subckt demux"):text.index(".ends demux")]
    devices = [line.split() for line in demux.splitlines() if line.startswith("N")]
    print(f"{len(devices)} demux devices kept")
    assert 0 < len(devices) < 40
    assert any(device[2] == "ckd" for device in devices)
    assert any("msb" in device[1:5] for device in devices)
    assert text.count(".subckt demux") == 1
    assert ".subckt decode" in text
    with pytest.raises(ValueError, match="no demux"):
        front_end_cells(".subckt other a b\n.ends other\n")


BEHAVIOURAL = ROOT / "tests" / "cases" / "behavioural_cells.spice"
BEHAVIOURAL_CODES = ROOT / "tests" / "cases" / "lane_codes_behavioural.toml"


def run_eye(folder, *extra):
    print(f"running the eye scan on behavioural cells in {folder}", flush=True)
    return subprocess.run([sys.executable, "-m", "ourea.eye", "--corner", "tt", "--cells", str(BEHAVIOURAL),
                           "--codes", str(BEHAVIOURAL_CODES), "--dir", str(folder), "--jobs", "3", *extra],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)


def test_behavioural_front_end_scan(tmp_path):
    done = run_eye(tmp_path, "--pi-codes", "2,8,14,20,26")
    print(done.stdout[-1500:])
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}
    assert 40 < figures["inner_eye_mv"] < 80
    assert 0.3 < figures["inner_eye_ui"] < 0.8
    assert abs(figures["trained_code_offset"]) < 10


def test_missing_channel_fails(tmp_path):
    done = run_eye(tmp_path, "--pi-codes", "8,14", "--channel", str(tmp_path / "absent.sp"))
    assert done.returncode != 0
    assert "absent.sp is missing" in done.stdout + done.stderr


def test_command_fails_on_a_missing_codes_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ourea.eye", "--corner", "tt", "--cells", str(ROOT / "build" / "cells.spice"),
                           "--codes", str(tmp_path / "absent.toml"), "--dir", str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stderr)
    assert done.returncode != 0
    assert "eye:" in done.stderr and "absent.toml" in done.stderr
