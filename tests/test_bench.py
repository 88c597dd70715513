"""Block runs of each bench"""
import numpy as np
import pytest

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


def test_cursor_error_is_the_largest_cursor_difference():
    from ourea import model, transmitter

    parameters = plant.nominal(ctle=2, noise_mv=0.0, jitter_ui=0.0)
    codes = model.development_codes(parameters)
    values, _ = model.held_samples(parameters, codes)
    sent = np.asarray(transmitter.pattern(), dtype=float)

    # Add -1.5 mV of h1 and +0.7 mV of h2 to the model's own samples, rotated as a lane record would be
    lane = values - 1.5 * np.roll(sent, 1) + 0.7 * np.roll(sent, 2)
    error = bench.cursor_error(np.roll(lane, -40), parameters, codes)
    print(f"cursor error {error:.3f} mV")
    assert error == pytest.approx(1.5, abs=0.01)
    lane = values + 0.7 * np.roll(sent, 1) - 1.5 * np.roll(sent, 2)
    assert bench.cursor_error(np.roll(lane, -40), parameters, codes) == pytest.approx(1.5, abs=0.01)
