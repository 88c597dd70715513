# Slicer trim bench
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import slicer_trim  # noqa: E402

HEADER = ".temp 25\n.param vdd=0.7\n.param rscale=1 cscale=1 cwire=0.15f vt_sigma=0.01\n"
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# Subcircuit copy

def test_subcircuit_joins_continuation_lines():
    lines = slicer_trim.subcircuit((CASES / "slicer_trim_cells.spice").read_text(), "slicer")
    print("\n".join(lines))
    assert lines[0].split()[-4:] == ["q", "qb", "vdd", "vss"]
    assert lines[-1] == ".ends slicer"
    assert any(line.startswith("Ntail") and line.endswith("nfin=16") for line in lines)
    assert not any(line.startswith("Nup") for line in lines)


def test_missing_subcircuit_is_named():
    with pytest.raises(ValueError, match="no subcircuit slicer"):
        slicer_trim.subcircuit(".subckt buffer a y vdd vss\n.ends buffer\n", "slicer")


def test_every_device_gets_one_shift():
    lines = slicer_trim.subcircuit((CASES / "slicer_trim_cells.spice").read_text(), "slicer")
    copy, shifts = slicer_trim.mismatch(lines, "slicer_seed3", 0.01, 3)
    print("\n".join(copy))
    devices = [line for line in copy if line[:1] in "Nn"]
    assert copy[0].split()[1] == "slicer_seed3"
    assert len(devices) == len(shifts) == 4
    assert all(len(re.findall(r"delvtrand=", line)) == 1 for line in devices)
    assert not any("delvtrand" in line for line in copy if line[:1] not in "Nn")
    values = [float(line.split("delvtrand=")[1]) for line in devices]
    assert np.allclose(values, shifts, rtol=1e-5)


def test_shifts_repeat_for_a_seed():
    lines = [".subckt cell a vss"] + [f"N{index} a a vss vss nmos_lvt l=20n nfin=1" for index in range(2000)] + [".ends cell"]
    first = slicer_trim.mismatch(lines, "copy", 0.01, 7)[1]
    again = slicer_trim.mismatch(lines, "copy", 0.01, 7)[1]
    other = slicer_trim.mismatch(lines, "copy", 0.01, 8)[1]
    print(f"standard deviation {np.std(first) * 1000:.3f} mV over {len(first)} devices")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.std(first) == pytest.approx(0.01, rel=0.05)
    assert abs(np.mean(first)) < 0.001


def test_shift_already_present_is_refused():
    lines = [".subckt cell a vss", "N1 a a vss vss nmos_lvt l=20n nfin=1 delvtrand=0.01", ".ends cell"]
    with pytest.raises(ValueError, match="already"):
        slicer_trim.mismatch(lines, "copy", 0.01, 1)


# Log checks

@pytest.mark.parametrize("case, method, residual_mv", [("slicer_trim_finished.log", slicer_trim.FRESH, -5.71),
                                                        ("slicer_trim_continued.log", slicer_trim.CONTINUED, -6.01)])
def test_finished_log_gives_the_results(case, method, residual_mv):
    log = (CASES / case).read_text()
    slicer_trim.check(log, 0)
    untrimmed, code, residual = slicer_trim.results(log, 0.7, method)
    print(f"untrimmed {untrimmed} mV, code {code}, residual {residual} mV")
    assert code == -1
    assert untrimmed == pytest.approx(8.35, abs=0.01)
    assert residual == pytest.approx(residual_mv, abs=0.01)


def test_logs_of_the_other_method_are_refused():
    fresh = (CASES / "slicer_trim_finished.log").read_text()
    continued = (CASES / "slicer_trim_continued.log").read_text()
    with pytest.raises(slicer_trim.SimulationError, match="was read at"):
        slicer_trim.results(fresh, 0.7, slicer_trim.CONTINUED)
    with pytest.raises(slicer_trim.SimulationError, match="was read at"):
        slicer_trim.results(continued, 0.7)


@pytest.mark.parametrize("case, message", [("slicer_trim_truncated.log", "no end marker"),
                                           ("slicer_trim_aborted.log", "Timestep too small")])
def test_failed_log_is_caught_with_exit_code_zero(case, message):
    with pytest.raises(slicer_trim.SimulationError, match=message):
        slicer_trim.check((CASES / case).read_text(), 0)


def test_nonzero_exit_code_is_caught():
    with pytest.raises(slicer_trim.SimulationError, match="exit code 1"):
        slicer_trim.check(f"{slicer_trim.END_MARKER}\n", 1)


def test_missing_decision_is_caught():
    log = (CASES / "slicer_trim_finished.log").read_text()
    first = re.search(r"(?m)^decision .*\n", log)
    with pytest.raises(slicer_trim.SimulationError, match="decisions in the log"):
        slicer_trim.results(log[:first.start()] + log[first.end():], 0.7)


def test_decision_off_the_rails_is_caught():
    log = re.sub(r"(?m)^(decision search \S+ \S+) \S+ (\S+)$", r"\1 3.5 \2", (CASES / "slicer_trim_finished.log").read_text(),
                 count=1)
    with pytest.raises(slicer_trim.SimulationError, match="reads 3.5 V"):
        slicer_trim.results(log, 0.7)


@pytest.mark.parametrize("moment", ["3.3852e-09", "3.6352e-09", "4.54125e-09"])
def test_continued_decision_read_at_the_wrong_time_is_refused(moment):
    log = re.sub(r"(?m)^(decision trimmed \S+ -0.075 \S+) \S+$", rf"\1 {moment}",
                 (CASES / "slicer_trim_continued.log").read_text(), count=1)
    print(f"second residual decision read at {moment} s")
    with pytest.raises(slicer_trim.SimulationError, match="was read at"):
        slicer_trim.results(log, 0.7, slicer_trim.CONTINUED)


def test_fresh_decision_cut_short_is_refused():
    log = re.sub(r"(?m)^(decision search \S+ \S+ \S+) \S+$", r"\1 3.85e-10", (CASES / "slicer_trim_finished.log").read_text(),
                 count=1)
    with pytest.raises(slicer_trim.SimulationError, match="was read at 3.85000e-10 s"):
        slicer_trim.results(log, 0.7)


def test_decision_of_another_phase_is_refused():
    log = re.sub(r"(?m)^decision search ", "decision trimmed ", (CASES / "slicer_trim_finished.log").read_text(), count=1)
    with pytest.raises(slicer_trim.SimulationError, match="decision trimmed where search was planned"):
        slicer_trim.results(log, 0.7)


# Continued schedule

def test_continued_schedule_settles_after_code_changes():
    method = slicer_trim.Method(continued=True, time_step=2e-12, settle_cycles=2, step_cycles=1)
    plan = slicer_trim.schedule(method)
    times = slicer_trim.decision_times(method)
    first = slicer_trim.CLOCK_RISE + (slicer_trim.CYCLES - 1) * slicer_trim.PERIOD + slicer_trim.DECISION_DELAY
    print(" ".join(f"{tag}:{cycles}" for tag, cycles in plan))
    assert [tag for tag, _ in plan] == ["untrimmed"] * 10 + ["search"] * 6 + ["trimmed"] * 10
    assert [cycles for _, cycles in plan] == [0] + [1] * 9 + [2] * 6 + [2] + [1] * 9
    assert times[0] == pytest.approx(first)
    assert np.allclose(np.diff(times) / slicer_trim.PERIOD, [cycles for _, cycles in plan[1:]])
    assert times[-1] == pytest.approx(first + 32 * slicer_trim.PERIOD)


def test_fresh_decisions_all_read_at_the_end_of_their_run():
    times = slicer_trim.decision_times(slicer_trim.FRESH)
    assert len(times) == 2 * slicer_trim.BISECTIONS + slicer_trim.TRIM_BITS
    assert set(times) == {slicer_trim.CLOCK_RISE + (slicer_trim.CYCLES - 1) * slicer_trim.PERIOD + slicer_trim.DECISION_DELAY}


def test_continued_deck_pauses_at_the_planned_times():
    lines = [".subckt slicer_seed1 inp inn refp refn ck trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss", ".ends slicer_seed1"]
    text = slicer_trim.deck("header.spice", "cells.spice", lines, "slicer_seed1", 0.7, slicer_trim.CONTINUED)
    plan = re.search(r"(?m)^compose plan values (.*)$", text).group(1).split()
    runs = re.findall(r"(?m)^\s*tran (\S+) (\S+)$", text)
    print(f"{len(plan)} planned times, transients {runs}")
    assert np.allclose([float(value) for value in plan], slicer_trim.decision_times(slicer_trim.CONTINUED), rtol=1e-5)
    assert len(runs) == 3 and all(float(step) == slicer_trim.CONTINUED_TIME_STEP for step, _ in runs)
    assert all(float(stop) > float(plan[-1]) for _, stop in runs)
    assert text.count("resume") == 3 and "destroy" not in text


# Control logic in ngspice

@needs_ngspice
def test_trim_bits_follow_twos_complement(tmp_path):
    codes = (-32, -17, -1, 0, 1, 21, 31)
    control = [".control", *[f"let {vector} = 0" for vector in slicer_trim.STATE]]
    for code in codes:
        control += [f"let code = {code}", *slicer_trim.set_code(0.7, indent=""), "op",
                    "echo bits $&code " + " ".join(f"$&v(trim{bit})" for bit in range(6)), "destroy $curplot"]
    lines = ["* trim bits", *[f"vtrim{bit} trim{bit} 0 0\nRtrim{bit} trim{bit} 0 1k" for bit in range(6)],
             *control, f"echo {slicer_trim.END_MARKER}", ".endc", ".end"]
    (tmp_path / "bits.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "bits.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    slicer_trim.check(log, done.returncode)
    rows = re.findall(r"(?m)^bits (\S+) (.*)$", log)
    assert len(rows) == len(codes)
    for code, levels in rows:
        expected = [0.7 * (((int(float(code)) + 64) % 64 >> bit) & 1) for bit in range(6)]
        print(f"code {code}: {levels}")
        assert np.allclose([float(level) for level in levels.split()], expected, atol=1e-6)


@needs_ngspice
@pytest.mark.parametrize("method", [slicer_trim.FRESH, slicer_trim.CONTINUED], ids=["fresh", "continued"])
def test_search_on_a_behavioural_slicer(tmp_path, method):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    cells = CASES / "slicer_trim_behavioural.spice"
    print("running the trim search on a slicer with a 7.3 mV offset and 2.5 mV steps")
    untrimmed, code, residual = slicer_trim.run_seed(tmp_path, header, cells, cells.read_text(), 0.7, 0.01, 1, method)
    print(f"untrimmed {untrimmed} mV, code {code}, residual {residual} mV")
    resolution = 1000 * slicer_trim.SPAN / 2 ** slicer_trim.BISECTIONS
    assert untrimmed == pytest.approx(7.3, abs=resolution)
    assert code == -3
    assert residual == pytest.approx(-0.2, abs=resolution)
