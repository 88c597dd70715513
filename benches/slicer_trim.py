#!/usr/bin/env python3
"""Slicer offset after trim"""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELL = "slicer"
SEEDS = tuple(range(1, 21))
TRIM_BITS = 6
COMMON_MODE = 0.375
SPAN = 0.15
BISECTIONS = 10
PERIOD = 125e-12
CLOCK_RISE = 20e-12
DECISION_DELAY = 115e-12
TIME_STEP = 0.5e-12
END_MARKER = "slicer_trim_finished"

# Read the decision of the fourth clock cycle, because the first one after the operating point lies up
# to 3 mV away from the clocked steady state while the tail and trim nodes settle
CYCLES = 4

# The bench's own decisions run at 1 ps, where codes and residuals follow those at 0.5 ps to within a
# bisection step on every seed but one that sat on its threshold. The block runs keep TIME_STEP.
FRESH_TIME_STEP = 1e-12

# A continued run, one transient a seed that pauses at each decision, is kept for checks only. It does not
# measure what fresh decisions do, because the slicer keeps deciding as it did before while its input
# lies within a millivolt or two of the threshold.
CONTINUED_TIME_STEP = 2e-12
SETTLE_CYCLES = 2
STEP_CYCLES = 1

# Declare every control vector before the first analysis, because a vector first made afterwards
# belongs to that analysis and is lost when its plot is destroyed
STATE = ("code", "word", "bit", "level", "input", "lower", "upper", "step", "offset", "found", "weight", "decision",
         "decisionhigh", "decisions", "next", "now")

PROBLEMS = re.compile(r"(?m)^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=).*|.*(?:simulation\(s\) aborted|interrupted due to error"
                      r"|Timestep too small|Unable to open input file|Too (?:few|many) parameters for subcircuit"
                      r"|no such vector|no such variable|is not available|Cannot alter|unknown parameter).*)$")


class SimulationError(RuntimeError):
    pass


def subcircuit(text, name):
    """The lines of one subcircuit, with continuation lines joined."""
    lines = text.replace("\r\n", "\n").replace("\n+", " ").split("\n")
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise ValueError(f"no subcircuit {name} in the netlist")


def mismatch(lines, name, sigma, seed):
    """Copy a subcircuit under a new name with a seeded threshold shift on every device.

    BSIM-CMG adds DELVTRAND to the gate drive after the sign of the device type is applied (VTH holds
    -devsign*DELVTRAND), so a positive value lowers the threshold magnitude of NMOS and PMOS alike.
    """
    devices = [index for index, line in enumerate(lines) if line.strip()[:1].lower() == "n"]
    shifts = np.random.default_rng(seed).normal(0.0, sigma, len(devices))
    copy = list(lines)
    words = copy[0].split()
    copy[0] = " ".join([words[0], name, *words[2:]])
    for index, shift in zip(devices, shifts):
        if re.search(r"(?i)\bdelvtrand\s*=", copy[index]):
            raise ValueError(f"device already has a threshold shift: {copy[index].split()[0]}")
        copy[index] = f"{copy[index].rstrip()} delvtrand={shift:.6e}"
    return copy, shifts


def supply(header):
    """The corner's supply from signoff, else from the header's last vdd."""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    values = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not values:
        raise ValueError(f"no vdd in {header}")
    return float(values[-1])


def set_code(vdd, indent="  "):
    """Control lines that drive the trim bits from the signed vector code."""
    return [f"{indent}let word = code + {1 << TRIM_BITS} * (code lt 0)",
            f"{indent}let bit = 0",
            f"{indent}while bit lt {TRIM_BITS}",
            f"{indent}  let level = {vdd} * (word - 2 * floor(word / 2))",
            f"{indent}  let word = floor(word / 2)",
            f"{indent}  alter vtrim$&bit dc = $&level",
            f"{indent}  let bit = bit + 1",
            f"{indent}end"]


@dataclass(frozen=True)
class Method:
    """How a seed's decisions are run: each from its own operating point, or as one continued transient."""
    continued: bool = False
    time_step: float = FRESH_TIME_STEP
    settle_cycles: int = SETTLE_CYCLES
    step_cycles: int = STEP_CYCLES


FRESH = Method()
CONTINUED = Method(continued=True, time_step=CONTINUED_TIME_STEP)


def decide(tag, vdd, indent="  ", time_step=TIME_STEP, timed=False):
    """Control lines for one clocked decision into the vector decision, echoed for the log."""
    decision_time = CLOCK_RISE + (CYCLES - 1) * PERIOD + DECISION_DELAY
    echo = f"{indent}echo decision {tag} $&code $&input $&decision"
    return [f"{indent}tran {time_step:.3e} {decision_time:.4e}",
            f"{indent}let decision = v(q)[length(v(q)) - 1]",
            *([f"{indent}let now = time[length(time) - 1]", f"{echo} $&now"] if timed else [echo]),
            f"{indent}let decisionhigh = decision gt {vdd / 2}",
            f"{indent}destroy $curplot"]


def schedule(method):
    """(tag, clock cycles run on before it) for each decision of a continued run, in order.

    A decision that follows a trim code change gets the settling cycles, because the change comes 10 ps
    before a clock edge and the trim weights' bias settles over more than one cycle. A decision that
    follows only an input step gets the step cycles.
    """
    plan = [("untrimmed", method.step_cycles)] * BISECTIONS
    plan += [("search", method.settle_cycles)] * TRIM_BITS
    plan += [("trimmed", method.settle_cycles)] + [("trimmed", method.step_cycles)] * (BISECTIONS - 1)
    plan[0] = ("untrimmed", 0)
    return plan


def decision_times(method):
    """Planned time of each decision, the first after the cycles of a fresh start."""
    now = CLOCK_RISE + (CYCLES - 1) * PERIOD + DECISION_DELAY
    times = []
    for _, cycles in schedule(method):
        now += cycles * PERIOD if method.continued else 0
        times.append(now)
    return times


def continue_decision(tag, vdd, method, indent="  "):
    """Control lines that run the seed's transient on to its next planned decision and read it.

    The transient pauses on the first time point after the planned time, because ngspice misses a stop at
    an exact time that falls between two of the clock's breakpoints.
    """
    times = decision_times(method)
    return [f"{indent}let next = plan[decisions]",
            f"{indent}if decisions gt 0",
            f"{indent}  delete all",
            f"{indent}  stop when time > $&next",
            f"{indent}  resume",
            f"{indent}else",
            f"{indent}  stop when time > $&next",
            f"{indent}  tran {method.time_step:.3e} {times[-1] + PERIOD / 4:.5e}",
            f"{indent}end",
            f"{indent}let decisions = decisions + 1",
            f"{indent}let decision = v(q)[length(v(q)) - 1]",
            f"{indent}let now = time[length(time) - 1]",
            f"{indent}echo decision {tag} $&code $&input $&decision $&now",
            f"{indent}let decisionhigh = decision gt {vdd / 2}"]


def read_decision(tag, vdd, method):
    if method.continued:
        return continue_decision(tag, vdd, method)
    return decide(tag, vdd, time_step=method.time_step, timed=True)


def bisect(tag, vdd, decision=None):
    """Control lines that bisect the input for the decision threshold at the present code."""
    return [f"let lower = {-SPAN}", f"let upper = {SPAN}", "let step = 0",
            f"while step lt {BISECTIONS}",
            "  let input = (lower + upper) / 2",
            "  alter vdifference dc = $&input",
            *(decision or decide(tag, vdd)),
            "  if decisionhigh",
            "    let upper = input",
            "  else",
            "    let lower = input",
            "  end",
            "  let step = step + 1",
            "end",
            "let offset = 1000 * (lower + upper) / 2",
            f"echo result {tag} $&code $&offset"]


def search(vdd, decision=None):
    """Control lines for the calibration search: successive approximation on the offset-binary code at zero input."""
    half = 1 << (TRIM_BITS - 1)
    return ["alter vdifference dc = 0", "let input = 0", "let found = 0", f"let weight = {half}",
            "while weight ge 1",
            f"  let code = found + weight - {half}",
            *set_code(vdd),
            *(decision or decide("search", vdd)),
            "  if decisionhigh",
            "    let found = found + weight",
            "  end",
            "  let weight = weight / 2",
            "end",
            f"let code = found - {half}"]


def deck(header, netlist, copy, name, vdd, method=FRESH):
    """One seed: untrimmed offset, trim search, residual offset."""
    trims = " ".join(f"trim{bit}" for bit in range(TRIM_BITS))
    lines = [f"* slicer trim run, {name}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", "",
             *copy, "",
             "* supplies, clock and input",
             "vdd vdd 0 {vdd}",
             f"vcm cm 0 {COMMON_MODE}",
             "vdifference difference 0 0",
             "Einp inp cm difference 0 0.5",
             "Einn inn cm difference 0 -0.5",
             f"vrefp refp 0 {COMMON_MODE}",
             f"vrefn refn 0 {COMMON_MODE}",
             f"vck ck 0 pulse(0 {{vdd}} {CLOCK_RISE:.3e} 10p 10p {PERIOD / 2 - 10e-12:.4e} {PERIOD:.4e})",
             *[f"vtrim{bit} trim{bit} 0 0" for bit in range(TRIM_BITS)],
             f"Xslicer inp inn refp refn ck {trims} q qb vdd 0 {name}",
             "Cq q 0 0.5f", "Cqb qb 0 0.5f", "",
             ".control",
             "option noinit",
             *[f"let {vector} = 0" for vector in STATE],
             *(["compose plan values " + " ".join(f"{moment:.5e}" for moment in decision_times(method))]
               if method.continued else []),
             *set_code(vdd, indent=""),
             *bisect("untrimmed", vdd, read_decision("untrimmed", vdd, method)),
             *search(vdd, read_decision("search", vdd, method)),
             *set_code(vdd, indent=""),
             *bisect("trimmed", vdd, read_decision("trimmed", vdd, method)),
             f"echo {END_MARKER}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check(log, returncode):
    """Raise when ngspice failed, aborted or did not reach the end of the control block."""
    problems = PROBLEMS.findall(log)
    if returncode != 0 or problems or not re.search(rf"(?m)^{END_MARKER}\s*$", log):
        detail = problems[0].strip() if problems else f"exit code {returncode}, no end marker"
        raise SimulationError(detail)


def results(log, vdd, method=FRESH):
    """Untrimmed offset, trim code and residual offset from one seed's log."""
    decisions = re.findall(r"(?m)^decision (\w+) (\S+) (\S+) (\S+) (\S+)\s*$", log)
    plan = schedule(method)
    if len(decisions) != len(plan):
        raise SimulationError(f"{len(decisions)} decisions in the log, {len(plan)} expected")
    for (tag, code, level, value, moment), (planned, _), planned_time in zip(decisions, plan, decision_times(method)):
        if tag != planned:
            raise SimulationError(f"decision {tag} where {planned} was planned")
        if not -0.1 * vdd <= float(value) <= 1.1 * vdd:
            raise SimulationError(f"decision {tag} at code {code} reads {value} V")

        # A continued transient that ran on to its end without pausing would repeat its last decision
        if not -1e-15 <= float(moment) - planned_time <= 2 * method.time_step:
            raise SimulationError(f"decision {tag} at code {code} was read at {float(moment):.5e} s, "
                                  f"not {planned_time:.5e} s")
    found = dict((tag, (float(code), float(offset))) for tag, code, offset in
                 re.findall(r"(?m)^result (\w+) (\S+) (\S+)\s*$", log))
    if set(found) != {"untrimmed", "trimmed"}:
        raise SimulationError("the log lacks an offset result")
    code = found["trimmed"][0]
    if code != round(code) or not -(1 << (TRIM_BITS - 1)) <= code < 1 << (TRIM_BITS - 1):
        raise SimulationError(f"trim code {code} is not a {TRIM_BITS}-bit signed code")
    return found["untrimmed"][1], int(round(code)), found["trimmed"][1]


def run_seed(folder, header, netlist, text, vdd, sigma, seed, method=FRESH):
    copy, shifts = mismatch(subcircuit(text, CELL), f"{CELL}_seed{seed}", sigma, seed)
    path = folder / f"seed{seed}.sp"
    path.write_text(deck(header, netlist, copy, f"{CELL}_seed{seed}", vdd, method))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / f"seed{seed}.log").write_text(log)
    try:
        check(log, done.returncode)
        return results(log, vdd, method)
    except SimulationError as error:
        raise SimulationError(f"seed {seed}: {error}; see {folder / f'seed{seed}.log'}") from None


def main():
    parser = argparse.ArgumentParser(description="Trim the slicer at fixed mismatch seeds and report the worst residual offset.")
    sys.path.insert(0, str(ROOT / "scripts"))
    import corner

    corner.signoff_arguments(parser)
    parser.add_argument("--sigma", type=float, default=float(os.environ.get("SIGNOFF_VT_SIGMA", "0.010")),
                        help="threshold sigma in V")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="ngspice runs at once")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS), help="mismatch seeds, for checks only")
    parser.add_argument("--continued", action="store_true",
                        help="run each seed as one transient that pauses at every decision, for checks only")
    parser.add_argument("--time-step", type=float, help="largest time step in s, for checks only "
                        f"(default {FRESH_TIME_STEP:g}, continued {CONTINUED_TIME_STEP:g})")
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES,
                        help="clock cycles after a trim code change in a continued run")
    parser.add_argument("--step-cycles", type=int, default=STEP_CYCLES,
                        help="clock cycles after an input step in a continued run")
    args = parser.parse_args()
    default = CONTINUED if args.continued else FRESH
    method = Method(continued=args.continued, time_step=args.time_step or default.time_step,
                    settle_cycles=args.settle_cycles, step_cycles=args.step_cycles)
    folder = corner.run_folder(args, "slicer_trim")
    vdd = supply(args.header)
    text = Path(args.cells).read_text()
    if method.continued:
        described = (f"continued runs, {method.settle_cycles} cycles after a code change and {method.step_cycles} "
                     f"after an input step at {method.time_step * 1e12:g} ps steps")
    else:
        described = f"each decision from its own operating point, {CYCLES} cycles at {method.time_step * 1e12:g} ps steps"
    print(f"slicer_trim: {args.corner}, {vdd} V, sigma {args.sigma * 1000:g} mV, {len(args.seeds)} seeds, {described}, "
          f"in {folder}", flush=True)

    # Run the seeds
    begun, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    untrimmed_offsets, residuals = [], []
    edge = 1000 * SPAN * (1 - 2.0 ** (1 - BISECTIONS))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = [pool.submit(run_seed, folder, args.header, args.cells, text, vdd, args.sigma, seed, method)
                for seed in args.seeds]
        try:
            for seed, run in zip(args.seeds, runs):
                untrimmed, code, residual = run.result()
                untrimmed_offsets.append(untrimmed)
                residuals.append(residual)
                note = ", beyond the search span" if max(abs(untrimmed), abs(residual)) >= edge else ""
                print(f"slicer_trim: seed {seed:2d}: untrimmed {untrimmed:+8.2f} mV, code {code:+3d}, "
                      f"residual {residual:+7.2f} mV{note}", flush=True)
        except (SimulationError, ValueError) as error:
            for run in runs:
                run.cancel()
            sys.exit(f"slicer_trim: {error}")

    # Report the spread, the worst seed and the cost
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    worst = max(range(len(args.seeds)), key=lambda index: abs(residuals[index]))
    print(f"slicer_trim: untrimmed from {min(untrimmed_offsets):+.2f} to {max(untrimmed_offsets):+.2f} mV, "
          f"standard deviation {np.std(untrimmed_offsets):.2f} mV", flush=True)
    print(f"slicer_trim: worst residual at seed {args.seeds[worst]}, {len(args.seeds)} seeds in "
          f"{time.monotonic() - begun:.0f} s, ngspice {cpu:.0f} CPU s", flush=True)
    print(f"offset_after_trim_mv = {abs(residuals[worst]):.3f}")
    print(f"seeds = {len(residuals)}")


if __name__ == "__main__":
    main()
