"""Block runs of each bench"""
from ourea import bench, blocks, plant


def test_every_bench_makes_its_own_block_runs(tmp_path, monkeypatch):
    calls = []

    def measure(folder, header, cells, codes=None, corner=None, other_ctle=()):
        calls.append((folder, corner, codes.ctle, tuple(other_ctle)))
        return plant.nominal(ctle=codes.ctle, other_ctle=other_ctle)

    monkeypatch.setattr(blocks, "measure", measure)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt one a b\n.ends one\n")

    # Two benches with the same inputs each run the blocks in their own folder
    for name in ("lane", "model"):
        bench.block_runs(tmp_path / name / "blocks", header, cells, "tt")
        print(f"{name}: {len(calls)} block runs so far")
    assert [call[0] for call in calls] == [tmp_path / "lane" / "blocks", tmp_path / "model" / "blocks"]
    for name in ("lane", "model"):
        assert plant.Parameters.load(tmp_path / name / "blocks" / "parameters.json").corner == "nominal"
    assert not (tmp_path / "shared").exists()
    reset, raised = bench.reset_ctle()
    assert calls[0][2:] == (reset, tuple(raised))
