"""Block runs shared between benches"""
from ourea import bench, blocks, plant


def test_block_runs_are_made_once_for_the_same_inputs(tmp_path, monkeypatch):
    calls = []

    def measure(folder, header, cells, codes=None, corner=None, other_ctle=()):
        calls.append((corner, codes.ctle, tuple(other_ctle)))
        return plant.nominal(ctle=codes.ctle, other_ctle=other_ctle)

    monkeypatch.setattr(bench, "SHARED", tmp_path / "shared")
    monkeypatch.setattr(blocks, "measure", measure)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt one a b\n.ends one\n")

    first = bench.block_runs(tmp_path / "lane", header, cells, "tt")
    second = bench.block_runs(tmp_path / "model", header, cells, "tt")
    assert len(calls) == 1
    assert second.pulse_mv == first.pulse_mv
    assert (tmp_path / "model" / "parameters.json").is_file()

    # Another corner or other cells make their own runs
    bench.block_runs(tmp_path / "ss", header, cells, "ss")
    cells.write_text(".subckt one a b\nR1 a b 1k\n.ends one\n")
    bench.block_runs(tmp_path / "changed", header, cells, "tt")
    assert [call[0] for call in calls] == ["tt", "ss", "tt"]
    reset, raised = bench.reset_ctle()
    assert calls[0][1:] == (reset, tuple(raised))
