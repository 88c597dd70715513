"""Training harness helpers"""
from pathlib import Path

import pytest

from ourea import plant, train

CASES = Path(__file__).resolve().parent / "cases"


def test_signed_fields():
    assert train.signed(0b111111, 6) == -1
    assert train.signed(0b100000, 6) == -32
    assert train.signed(0b011111, 6) == 31
    assert train.signed(0x5E, 7) == -34
    assert train.unsigned(-34, 7) == 0x5E
    assert train.unsigned(-1, 6) == 0x3F


def test_unsigned_rejects_values_out_of_range():
    with pytest.raises(ValueError):
        train.unsigned(32, 6)
    with pytest.raises(ValueError):
        train.unsigned(-33, 6)


def test_trim_bus_places_each_slicer():
    # One slicer at a time, so a swapped phase, slicer order or field width shows
    for phase in plant.PHASES:
        for index, slicer in enumerate(plant.SLICERS):
            codes = {(p, s): 0 for p in plant.PHASES for s in plant.SLICERS}
            codes[(phase, slicer)] = -3
            bus = train.trim_bus(codes)
            offset = 6 * (10 * plant.PHASES.index(phase) + index)
            assert bus == 0b111101 << offset
            assert train.trim_codes(bus) == codes


def test_trim_register_order():
    assert train.trim_register("a", "region0") == 0
    assert train.trim_register("a", "candidate1_pair2") == 9
    assert train.trim_register("b", "region1") == 11


def test_codes_from_ports_sign_extends():
    trims = {(p, s): 0 for p in plant.PHASES for s in plant.SLICERS}
    trims[("b", "error")] = 5
    ports = {"ctle": 5, "vga": 9, "vga_offset": 0b111000, "zero": 0, "d": 24, "h1": 4, "error": 0b1011110,
             "pi": 63, "cal_sel": 0, "trim": train.trim_bus(trims)}
    codes = train.codes_from_ports(ports)
    assert (codes.vga, codes.vga_offset, codes.d, codes.h1, codes.error, codes.pi) == (9, -8, 24, 4, -34, 63)
    assert codes.trim[("b", "error")] == 5 and codes.trim[("a", "error")] == 0


def test_codes_from_ports_needs_every_port():
    with pytest.raises(ValueError, match="trim"):
        train.codes_from_ports({"ctle": 5, "vga": 8, "vga_offset": 0, "zero": 0, "d": 25, "h1": 0, "error": 34,
                                "pi": 16, "cal_sel": 0})


def test_read_trace():
    rows = train.read_trace(CASES / "trace_short.csv")
    assert [row["cycle"] for row in rows] == [0, 8, 16, 24, 32]
    assert rows[-1]["vga_offset"] == -1 and rows[-1]["pi"] == 18 and rows[2]["stage"] == 2


@pytest.mark.parametrize("name", ["trace_missing_column.csv", "trace_garbled.csv", "trace_repeated_cycle.csv",
                                  "trace_header_only.csv", "no_such_trace.csv"])
def test_read_trace_rejects_bad_files(name):
    with pytest.raises(ValueError):
        train.read_trace(CASES / name)
