"""Waveform file reader"""
from pathlib import Path

import numpy as np
import pytest

from ourea.waveform import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_ngspice_file():
    waves = read_wrdata(CASES / "waveform_rc.txt", ["v(out)"])
    print(f"read {len(waves.time)} rows of {' '.join(waves.names)}")
    assert waves.names == ["time", "v(in)", "v(out)", "i(vin)"]
    assert len(waves.time) == 65
    assert waves.time[0] == 0.0
    assert waves.time[-1] == pytest.approx(60e-12)
    assert np.all(np.diff(waves.time) > 0)

    # Check a row against the file
    row = int(np.argmin(abs(waves.time - 1.036e-11)))
    assert waves.time[row] == pytest.approx(1.036e-11)
    assert waves["v(in)"][row] == pytest.approx(1.68e-2)
    assert waves["v(out)"][row] == pytest.approx(6.6974903e-05)
    assert waves["i(vin)"][row] == pytest.approx(-1.6733025e-05)


def test_names_ignore_case():
    waves = read_wrdata(CASES / "waveform_rc.txt")
    assert waves["V(OUT)"] is waves["v(out)"]
    assert "I(Vin)" in waves
    assert "v(missing)" not in waves


@pytest.mark.parametrize("name, message", [
    ("waveform_absent.txt", "no such waveform file"),
    ("waveform_empty.txt", "empty waveform file"),
    ("waveform_blank.txt", "empty waveform file"),
    ("waveform_no_time.txt", "no time column"),
    ("waveform_repeated.txt", "header repeats time"),
    ("waveform_header_only.txt", "0 data rows, at least 2 needed"),
    ("waveform_one_row.txt", "1 data rows, at least 2 needed"),
    ("waveform_short_row.txt", "line 22 has 3 fields, the header has 4"),
    ("waveform_bad_number.txt", "line 22 has '6.69749O3e-05', not a finite number"),
    ("waveform_nan.txt", "line 22 has 'nan', not a finite number"),
    ("waveform_time_back.txt", "time falls at line 22"),
])
def test_bad_file_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(ValueError) as caught:
        read_wrdata(CASES / name)
    print(f"  {caught.value}")
    assert name in str(caught.value)
    assert message in str(caught.value)


def test_absent_name_fails():
    with pytest.raises(ValueError, match=r"waveform_rc\.txt: no column v\(lost\)"):
        read_wrdata(CASES / "waveform_rc.txt", ["v(out)", "v(lost)"])
    waves = read_wrdata(CASES / "waveform_rc.txt")
    with pytest.raises(ValueError, match=r"waveform_rc\.txt: no column 'v\(lost\)'"):
        waves["v(lost)"]


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.txt"
    noise = np.random.default_rng(7).integers(0, 256, 400, dtype=np.uint8).tobytes()
    path.write_bytes(b" time v(a)\n" + noise)
    with pytest.raises(ValueError, match=r"binary.txt: line 2 has (.*not a finite number|\d+ fields)"):
        read_wrdata(path)
    path.write_bytes(noise)
    with pytest.raises(ValueError, match="binary.txt: line 1 has no time column"):
        read_wrdata(path)


def test_repeated_time_keeps_its_last_row(tmp_path):
    waves = read_wrdata(CASES / "waveform_time_repeat.txt")
    print(f"read {len(waves.time)} distinct times from a file with one repeated row")
    assert len(waves.time) == 25
    assert np.all(np.diff(waves.time) > 0)

    # Give the repeated instant two different rows, as two points 1 fs apart print at 7 digits
    lines = (CASES / "waveform_time_repeat.txt").read_text().splitlines()
    lines[21] = " 1.0360000e-11  1.7000000e-02  7.0000000e-05 -1.7000000e-05 "
    path = tmp_path / "repeat_differs.txt"
    path.write_text("\n".join(lines) + "\n")
    waves = read_wrdata(path)
    row = int(np.argmin(abs(waves.time - 1.036e-11)))
    print(f"  at {waves.time[row]:.4e} s v(in) is {waves['v(in)'][row]:.4e}, the later row's")
    assert len(waves.time) == 25
    assert waves["v(in)"][row] == pytest.approx(1.7e-2)
    assert waves["v(in)"][row - 1] == pytest.approx(5.6e-3)


def test_only_one_distinct_time_fails(tmp_path):
    path = tmp_path / "one_time.txt"
    path.write_text(" time v(a)\n 1e-12 0.1\n 1e-12 0.2\n")
    with pytest.raises(ValueError, match="one_time.txt: 1 distinct times, at least 2 needed"):
        read_wrdata(path)
