# Block-run measurements
import math
from pathlib import Path

import numpy as np
import pytest

from ourea import blocks, plant

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


# Logs

def test_finished_log_gives_its_figures():
    log = (CASES / "blocks_finished.log").read_text()
    blocks.check_log(log, "refdac_finished", "blocks_finished.log")
    values = blocks.figures(log, ["region0_a", "region2_a", "error_a"], "blocks_finished.log")
    print(values)
    assert values["region2_a"] == pytest.approx(0.057602)
    assert values["error_a"] == pytest.approx(-0.10308)


@pytest.mark.parametrize("name", ["blocks_aborted.log", "blocks_truncated.log"])
def test_failed_run_is_refused(name):
    print(f"checking {name}")
    with pytest.raises(blocks.BlockRunError, match="ngspice failed"):
        blocks.check_log((CASES / name).read_text(), "refdac_finished", name)


def test_garbled_figures_are_refused():
    log = (CASES / "blocks_garbled.log").read_text()
    blocks.check_log(log, "refdac_finished", "blocks_garbled.log")
    for name, message in (("region2_a", "not finite"), ("spread_a", "not a number"), ("error_a", "no figure")):
        print(f"reading {name}")
        with pytest.raises(blocks.BlockRunError, match=message):
            blocks.figures(log, [name], "blocks_garbled.log")


def test_missing_waveform_file_is_refused(tmp_path):
    with pytest.raises(blocks.BlockRunError, match="no such waveform file"):
        blocks.read_table(tmp_path / "absent.txt", ["v(heldp)"])


# Crossings

def test_crossing_finds_each_edge_direction():
    time = np.linspace(0, 100e-12, 1001)
    wave = np.where(time < 50e-12, time / 50e-12, 2 - time / 50e-12) * VDD
    rise = blocks.crossing(time, wave, VDD / 2, True, 0, 100e-12)
    fall = blocks.crossing(time, wave, VDD / 2, False, 0, 100e-12)
    print(rise, fall)
    assert rise == pytest.approx(25e-12, abs=1e-15)
    assert fall == pytest.approx(75e-12, abs=1e-15)
    assert blocks.crossing(time, wave, VDD / 2, True, 30e-12, 100e-12) is None


# Pulse

def pulse_table(delay, baseline_v, drift_v=0.0):
    time = np.arange(0, delay + 1.5e-9, 0.5e-12)
    peak = delay + 200e-12
    pulse = 0.05 * np.exp(-0.5 * ((time - peak) / 20e-12) ** 2)
    ramp = drift_v * np.clip((time - (delay - 300e-12)) / 250e-12, 0, 1)
    held = pulse + baseline_v + ramp
    return {"time": time, "v(heldp)": 0.4 + held / 2, "v(heldn)": 0.4 - held / 2,
            "v(vgap)": 0.4 + 1.02 * held / 2, "v(vgan)": 0.4 - 1.02 * held / 2}


def test_pulse_loses_its_baseline_and_keeps_its_time():
    delay = 1.0e-9
    result = blocks.pulse_from(pulse_table(delay, 0.002), delay, delay + 1.4e-9)
    held = result["held"]
    peak = int(np.argmax(held))
    print(f"peak {held[peak]:.3f} mV at {peak * blocks.PULSE_STEP * 1e12:.1f} ps")
    assert held[peak] == pytest.approx(50.0, abs=0.01)
    assert peak * blocks.PULSE_STEP == pytest.approx(delay + 200e-12, abs=1e-12)
    assert not np.any(held[:int((delay - 60e-12) / blocks.PULSE_STEP)])
    assert result["live"].max() / held.max() == pytest.approx(1.02, abs=1e-3)


def test_pulse_that_moves_before_arrival_is_refused():
    delay = 1.0e-9
    with pytest.raises(blocks.BlockRunError, match="still moves"):
        blocks.pulse_from(pulse_table(delay, 0.0, drift_v=0.003), delay, delay + 1.4e-9)


# Compression

@pytest.mark.parametrize("limit", [120.0, 400.0])
def test_compression_recovers_a_known_tanh(limit):
    pad = np.linspace(-0.4, 0.4, 81)
    out = limit / 1e3 * np.tanh(0.6 * pad / (limit / 1e3)) + 0.003
    found, slope, rms = blocks.compression(np.column_stack([2 * pad, out]))
    print(f"limit {limit} found {found:.1f} mV, small-signal {slope:.3f}, residual {rms:.3f} mV")
    assert found == pytest.approx(limit, rel=0.02)
    assert slope == pytest.approx(600.0 * (1 - (0.6 * 0.02 / (limit / 1e3)) ** 2 / 3), rel=0.01)


# Clock path

def hold_table(shift, pedestal_mv, phase=30e-12, gain=1.0, memory=0.0):
    step = 0.25e-12
    time = np.arange(0, blocks.CLOCK_SETTLE + blocks.HOLD_SPAN, step)

    def square(delay, edge=4e-12):
        position = (time - phase - delay) % plant.PERIOD
        up = np.clip(position / edge, 0, 1)
        down = np.clip((position - plant.PERIOD / 2) / edge, 0, 1)
        return VDD * (up - down)

    ck = square(0.0)
    trk = VDD - square(10.5e-12)
    ckd = square(47e-12)
    output = 0.3 * np.sin(2 * np.pi * 8e9 * (time - phase + 20e-12))
    tracked = 100.0 * np.sin(2 * np.pi * 2.3e9 * time) + 50.0 * np.sin(2 * np.pi * 0.9e9 * time)

    # Hold gain times the tracked value at each hold start plus the shift, with memory of the last hold
    falls = np.flatnonzero((trk[:-1] >= VDD / 2) & (trk[1:] < VDD / 2))
    holds = time[falls] + (trk[falls] - VDD / 2) / (trk[falls] - trk[falls + 1]) * step
    samples, previous = [], 0.0
    for hold in holds:
        previous = gain * np.interp(hold + shift, time, tracked) + memory * previous + pedestal_mv
        samples.append(previous)
    held = tracked.copy()
    last = np.searchsorted(holds, time) - 1
    inside = last >= 0
    held[inside] = np.array(samples)[last[inside]]
    return {"time": time, "v(trk_a)": trk, "v(ck_a)": ck, "v(ckd_a)": ckd, "v(heldp)": 0.4 + held / 2e3,
            "v(heldn)": 0.4 - held / 2e3, "v(trackp)": 0.4 + tracked / 2e3, "v(trackn)": 0.4 - tracked / 2e3,
            "v(pip)": 0.5 + output / 2, "v(pin)": 0.5 - output / 2}


CROSSINGS = 260e-12 + np.arange(plant.PI_CODES) * plant.PERIOD / plant.PI_CODES


@pytest.mark.parametrize("shift, gain, memory", [(-6e-12, 1.0, 0.0), (3e-12, 1.0, 0.0), (-2e-12, 0.915, 0.072)])
def test_clock_figures_give_the_sampling_instant(shift, gain, memory):
    result = blocks.clock_figures(CROSSINGS, hold_table(shift, 0.4, gain=gain, memory=memory), 11, VDD)
    print({key: value for key, value in result.items() if key != "pi_time"})
    assert result["hold_offset_ps"] == pytest.approx(shift * 1e12, abs=0.1)
    assert result["pedestal_mv"] == pytest.approx(0.4, abs=0.05)
    assert result["hold_gain"] == pytest.approx(gain, abs=0.005)
    assert result["hold_memory"] == pytest.approx(memory, abs=0.005)
    assert result["ckbuf_delay_ps"] == pytest.approx(32.5, abs=0.05)
    assert result["ckd_delay_ps"] == pytest.approx(47.0, abs=0.05)
    assert result["ck_to_hold_ps"] == pytest.approx(10.5, abs=0.05)
    assert result["max_step_ps"] == pytest.approx(plant.PERIOD / plant.PI_CODES * 1e12, abs=0.02)
    assert result["pi_slew_v_per_ps"] == pytest.approx(0.3 * 2 * np.pi * 8e9 * 1e-12, rel=0.01)
    for code in (0, 17, 63):
        expected = (CROSSINGS[code] + 32.5e-12 + shift) % plant.PERIOD
        assert result["pi_time"][code] == pytest.approx(expected, abs=0.1e-12)


def test_unsettled_clock_path_is_refused():
    table = hold_table(0.0, 0.0)
    late = table["time"] > blocks.CLOCK_SETTLE + 1e-9
    table["v(trk_a)"] = np.where(late, np.roll(table["v(trk_a)"], 8), table["v(trk_a)"])
    with pytest.raises(blocks.BlockRunError, match="not settled"):
        blocks.clock_figures(CROSSINGS, table, 11, VDD)


def test_held_values_off_the_tracked_node_are_refused():
    table = hold_table(0.0, 0.0)
    table["v(heldp)"] = table["v(heldp)"] + 0.01 * np.sin(2 * np.pi * 0.9e9 * table["time"])
    with pytest.raises(blocks.BlockRunError, match="miss the tracked node"):
        blocks.clock_figures(CROSSINGS, table, 11, VDD)


# Slicer timing

def timing_tables(tau, enable_tau, capacitance):
    tables = []
    edge = blocks.SLICER_CLOCK_DELAY + (blocks.SLICER_CYCLES - 1) * plant.PERIOD
    for index, overdrive in enumerate(blocks.OVERDRIVES_MV):
        time = np.arange(0, edge + plant.PERIOD, 0.25e-12)
        ck_time = edge + 5e-12
        ramp = lambda at: VDD * np.clip((time - at) / 10e-12 + 0.5, 0, 1)
        table = {"time": time, f"v(ck_over{index})": ramp(ck_time),
                 f"v(q_over{index})": ramp(ck_time + 20e-12 - tau * math.log(overdrive)),
                 f"v(en0_over{index})": VDD - ramp(ck_time + 35e-12 - enable_tau * math.log(overdrive)),
                 f"v(en1_over{index})": np.full(len(time), VDD), f"v(en2_over{index})": np.zeros(len(time))}
        if index == len(blocks.OVERDRIVES_MV) - 1:
            rate = 5e9
            summing = VDD - rate * np.clip(time - ck_time, 0, None)
            table[f"v(xover{index}.sump)"] = summing
            table[f"v(xover{index}.sumn)"] = summing
            table[f"i(vmeter_over{index})"] = np.where(time >= ck_time, 2 * rate * capacitance, 0.0) + 1e-6
        tables.append(table)
    return tables


@pytest.mark.parametrize("tau, enable_tau", [(3e-12, 4e-12), (5e-12, 2.5e-12)])
def test_timing_run_recovers_regeneration_and_capacitance(tau, enable_tau):
    result = blocks.timing_figures(timing_tables(tau, enable_tau, 4e-15), VDD)
    print(result)
    assert result["regeneration_ps"] == pytest.approx(tau * 1e12, rel=0.01)
    assert result["enable_tau_ps"] == pytest.approx(enable_tau * 1e12, rel=0.01)
    assert result["enable_intercept_ps"] == pytest.approx(35.0, abs=0.2)
    assert result["integrating_ff"] == pytest.approx(4.0, rel=0.02)


def test_slicer_that_never_resolves_is_refused():
    tables = timing_tables(3e-12, 4e-12, 4e-15)
    tables[2]["v(q_over2)"] = np.zeros(len(tables[2]["time"]))
    with pytest.raises(blocks.BlockRunError, match="never resolved"):
        blocks.timing_figures(tables, VDD)


# Codes

def test_code_pins_are_lsb_first_and_signed():
    codes = plant.Codes(ctle=5, vga=8, vga_offset=-3, d=25, h1=1, error=-34, pi=33)
    pins = blocks.code_pins(codes)
    assert [pins[f"ctle{i}"] for i in range(3)] == [1, 0, 1]
    assert [pins[f"vofs{i}"] for i in range(6)] == [1, 0, 1, 1, 1, 1]
    assert [pins[f"e{i}"] for i in range(7)] == [0, 1, 1, 1, 1, 0, 1]
    assert [pins[f"pi{i}"] for i in range(6)] == [1, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError, match="does not fit"):
        blocks.code_pins(plant.Codes(d=64))


# Corner header

def test_header_gives_supply_and_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    header = tmp_path / "header.spice"
    header.write_text(".include models.pm\n.temp 105\n.param vdd=0.665\n.param rscale=1.2\n")
    assert blocks.supply(header) == pytest.approx(0.665)
    assert blocks.temperature(header) == pytest.approx(105.0)


def test_header_without_temperature_or_supply_is_refused(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    header = tmp_path / "header.spice"
    header.write_text(".include models.pm\n.param rscale=1.2\n")
    with pytest.raises(blocks.BlockRunError, match="no .temp"):
        blocks.temperature(header)
    with pytest.raises(blocks.BlockRunError, match="no vdd"):
        blocks.supply(header)


def test_trained_guess_takes_the_lowest_vga_code_that_reaches_the_error_target():
    from ourea import model

    parameters = plant.nominal(ctle=2, noise_mv=0.0, jitter_ui=0.0)
    outer = []
    for vga in range(16):
        codes = model.development_codes(parameters, plant.Codes(ctle=2, vga=vga))
        h, main = model.cursors(parameters, codes)
        outer.append(3 * h[main])
    for wanted in (5, 11):
        target = (outer[wanted - 1] + outer[wanted]) / 2 / parameters.error_step_mv
        guess = blocks.trained_guess(parameters, target)
        print(f"error target {target:.2f} codes: VGA {guess.vga}, interpolator {guess.pi}, d {guess.d}")
        assert guess.vga == wanted
        assert guess.d == round(outer[wanted] * 2 / 3 / 2 / parameters.d_step_mv)
    assert blocks.trained_guess(parameters, 10 * outer[15] / parameters.error_step_mv).vga == 15


@pytest.mark.parametrize("flip", [-1.3e-3, 0.7e-3])
def test_bisect_finds_a_known_flip_and_ends_in_an_undecided_window(flip, tmp_path, monkeypatch):
    """A fake slicer that decides high above flip, and stays undecided within 20 uV of it."""
    calls = []

    def simulate(folder, name, text):
        value = float(text.split("VALUE=")[1].split()[0])
        calls.append(value)
        level = 0.35 if abs(value - flip) < 20e-6 else (VDD if value > flip else 0.0)
        return f"decision_{name} = {level}\n"

    monkeypatch.setattr(blocks, "simulate", simulate)
    blocks.prepare(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n")
    found = blocks.bisect(tmp_path, "fake", lambda value: [f"* VALUE={value:.9f}"], 14, 0.004, VDD, undecided_ends=True)
    print(f"flip {flip * 1e3:+.3f} mV found at {found * 1e3:+.4f} mV after {len(calls)} steps")
    assert found == pytest.approx(flip, abs=25e-6)
    assert len(calls) < 14
    with pytest.raises(blocks.BlockRunError, match="undecided"):
        blocks.bisect(tmp_path, "fake", lambda value: [f"* VALUE={value:.9f}"], 14, 0.004, VDD)


@pytest.mark.parametrize("first, second, codes", [(4, 6, 2), (6, 4, 2), (63, 1, 2), (0, 32, 0), (45, 11, 2), (0, 16, 16)])
def test_phase_distance_takes_the_short_way_round_one_ui(first, second, codes):
    print(f"codes {first} and {second}: {blocks.phase_distance(first, second)} apart")
    assert blocks.phase_distance(first, second) == codes


def test_clocked_run_refuses_corrected_parameters(tmp_path):
    parameters = plant.nominal()
    parameters.cursor_correction_mv = {"0": 1.0}
    print("a clocked run asked to compare with a corrected pulse")
    with pytest.raises(ValueError, match="no corrections"):
        blocks.clocked_run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", parameters, plant.Codes())


def test_pulse_shape_of_a_triangle():
    # Rise 40 ps to the peak and fall 60 ps back, sampled every picosecond
    step = 1e-12
    pulse = np.concatenate([np.zeros(20), np.linspace(0.0, 10.0, 41), np.linspace(10.0, 0.0, 61)[1:], np.zeros(20)])
    rise, width = blocks.pulse_shape(pulse, step)
    assert rise == pytest.approx(0.8 * 40e-12, abs=1e-15)
    assert width == pytest.approx(0.5 * (40e-12 + 60e-12), abs=1e-15)


def test_pulse_shape_refuses_a_pulse_cut_at_its_peak():
    with pytest.raises(blocks.BlockRunError):
        blocks.pulse_shape(np.linspace(0.0, 10.0, 50), 1e-12)



def test_pulse_shape_refuses_a_pulse_that_starts_high():
    with pytest.raises(blocks.BlockRunError):
        blocks.pulse_shape(np.concatenate([np.linspace(5.0, 10.0, 20), np.linspace(10.0, 0.0, 40)]), 1e-12)
