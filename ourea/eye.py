"""Front-end eye bench"""
import argparse
import dataclasses
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ourea import lane, measure, plant, transmitter, waveform

ROOT = lane.ROOT
UI = lane.UI
PERIOD = lane.PERIOD
SETTLE = lane.SETTLE
MARGIN = 3 * UI
LEVELS = (-3, -1, 1, 3)
MAX_JOBS = 5
# The Mueller-Muller lock sits late in the ss eye, which opens about 10 codes before the trained code and closes
# about 5 after it, so the span reaches further on the early side
SPAN = (-12, -6, 0, 4, 8)
DEMUX_INPUTS = ("msb", "lsb", "err", "ckd", "ckdb", "clk2g")
SUPPLIES = ("vdd", "vss")
RECORD = ["v(xrx.ckd_a)", "v(xrx.ckd_b)", "v(xrx.xphase_a.heldp)", "v(xrx.xphase_a.heldn)",
          "v(xrx.xphase_b.heldp)", "v(xrx.xphase_b.heldn)"]


@dataclass
class Record:
    """Differential held node at each candidate decision, both phases in time order."""
    instants: np.ndarray     # s, ckd rise of the phase that decides
    values: np.ndarray       # mV
    phases: np.ndarray       # 0 for phase A, 1 for phase B


@dataclass
class CandidateEye:
    heights: tuple           # mV, sub-eyes (-3, -1), (-1, +1), (+1, +3)
    upper: tuple             # mV, lowest upper-level sample above its threshold
    lower: tuple             # mV, highest lower-level sample below its threshold
    worst: float

    @property
    def margin(self):
        """Smallest distance of any sample from its threshold, negative where a candidate decides wrongly."""
        return min(*self.upper, *self.lower)


@dataclass
class Scan:
    codes: list
    phases: list             # s, sampling phase of each code against the trained code
    eyes: list
    trained: int
    low: float               # s, eye edges on the same phase axis
    high: float
    width_ui: float
    centre_code: float       # codes from the trained code
    offset: float            # trained code less the eye centre, in codes

    @property
    def trained_eye(self):
        return self.eyes[self.codes.index(self.trained)]

    @property
    def inner_eye_mv(self):
        return self.trained_eye.worst


# Measurement

def ideal_thresholds(d, h1):
    """Candidate threshold table [boundary, previous level] in the units of d: B + h1 * a(k-1)."""
    return np.array([[(2 * boundary - 2) * d + h1 * previous for previous in LEVELS] for boundary in range(3)])


def dac_thresholds(nodes):
    """Candidate threshold table in mV from the reference DAC's levels (level{b}{c}p less level{b}{c}n)."""
    table = np.zeros((3, 4))
    for boundary in range(3):
        for index in range(4):
            names = (f"level{boundary}{index}p", f"level{boundary}{index}n")
            missing = [name for name in names if name not in nodes]
            if missing:
                raise ValueError(f"no reference level {' '.join(missing)} in the operating point")
            table[boundary, index] = (nodes[names[0]] - nodes[names[1]]) * 1e3
    return table


def candidate_eye(values, current, previous, thresholds):
    """Inner eye at the candidate slicer inputs, worst of the three sub-eyes.

    Each sample is taken against thresholds[b, a(k-1)], the level of the candidate whose hypothesis is the
    symbol actually sent before, so the tap h1 * a(k-1) comes off every sample. A sub-eye's height is the
    lowest upper-level sample above its threshold plus the lowest margin of the lower level below it.
    """
    values = np.asarray(values, dtype=float)
    current = np.asarray(current)
    previous = np.asarray(previous)
    thresholds = np.asarray(thresholds, dtype=float)
    if not (values.shape == current.shape == previous.shape) or values.ndim != 1:
        raise ValueError(f"samples, levels and previous levels differ in shape "
                         f"({values.shape}, {current.shape}, {previous.shape})")
    if thresholds.shape != (3, 4):
        raise ValueError(f"threshold table has shape {thresholds.shape}, not 3 boundaries by 4 previous levels")
    if not np.all(np.isfinite(values)):
        raise ValueError("a held sample is not a number")
    strange = (set(current.tolist()) | set(previous.tolist())) - set(LEVELS)
    if strange:
        raise ValueError(f"levels {sorted(strange)} are not PAM4 levels {LEVELS}")

    heights, upper, lower = [], [], []
    column = np.searchsorted(LEVELS, previous)
    for boundary, (low, high) in enumerate(zip(LEVELS[:-1], LEVELS[1:])):
        margin = values - thresholds[boundary, column]
        if not np.any(current == high) or not np.any(current == low):
            raise ValueError(f"no sample at level {high if not np.any(current == high) else low:+d}")
        upper.append(float(margin[current == high].min()))
        lower.append(float(-margin[current == low].max()))
        heights.append(upper[-1] + lower[-1])
    return CandidateEye(tuple(heights), tuple(upper), tuple(lower), min(heights))


def window(record, start, count):
    """The first count samples after start."""
    keep = record.instants > start
    instants, values, phases = record.instants[keep], record.values[keep], record.phases[keep]
    if len(instants) < count:
        raise ValueError(f"{len(instants)} held samples after {start * 1e9:.3f} ns, {count} needed")
    return Record(instants[:count], values[:count], phases[:count])


def reference_time(record, sent):
    """t_k - n_k UI averaged over the samples, with symbol n_k from the best alignment to the pattern."""
    offset = measure.align_samples(record.values, sent)
    symbols = np.arange(len(record.values)) + offset
    return float(np.mean(record.instants - symbols * UI))


def phase_a(record):
    """Circular mean of phase A's decision instants, modulo the two-UI clock period."""
    instants = record.instants[record.phases == 0]
    if not len(instants):
        raise ValueError("no phase A decisions in the record")
    angle = np.angle(np.mean(np.exp(2j * np.pi * instants / PERIOD)))
    return float(angle / (2 * np.pi) * PERIOD)


def symbol_eye(record, sent, reference, shift, thresholds):
    """Candidate eye of one run and its sampling phase against the reference run.

    Sample k is given symbol n_k = round((t_k - reference - shift) / UI), so every run looks at the symbols
    that the reference run decides, however far its clock has moved.
    """
    sent = np.asarray(sent)
    symbols = np.rint((record.instants - reference - shift) / UI).astype(int)
    if np.any(np.diff(symbols) != 1):
        raise ValueError("held samples do not fall one to a symbol; the ckd record is garbled")
    eye = candidate_eye(record.values, sent[symbols % len(sent)], sent[(symbols - 1) % len(sent)], thresholds)
    return eye, float(np.mean(record.instants - symbols * UI) - reference)


def eye_span(phases, heights):
    """Edges of the open span around the highest point, each interpolated where the height crosses zero.

    An edge that no scanned point closes raises ValueError, because the width would only be a lower bound.
    """
    phases = np.asarray(phases, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if phases.shape != heights.shape or phases.ndim != 1 or not len(phases):
        raise ValueError(f"phases and heights differ in shape or are empty ({phases.shape} and {heights.shape})")
    if len(phases) == 1:
        span = None if heights[0] <= 0 else (0.0, 0.0, (False, False))
    else:
        span = measure.open_span(phases, heights)
    if span is None:
        return None
    low, high, (closed_low, closed_high) = span
    if not (closed_low and closed_high):
        side = "earliest" if not closed_low else "latest"
        raise ValueError(f"the eye is still open at the {side} code scanned; scan further to bracket its edge")
    return low, high


def code_eyes(runs, sent, thresholds, trained):
    """Candidate eye and sampling phase of every code, in order of phase, with each code counted from the trained one.

    runs maps each interpolator code to its Record. Each code's phase comes from its own ckd edges, so the
    interpolator's measured steps are used and not the nominal one.
    """
    if trained not in runs:
        raise ValueError(f"the trained code {trained} is not among the codes scanned ({sorted(runs)})")
    reference = reference_time(runs[trained], sent)
    start = phase_a(runs[trained])
    results = []
    for code, record in runs.items():
        shift = (phase_a(record) - start + UI) % PERIOD - UI
        eye, phase = symbol_eye(record, sent, reference, shift, thresholds)
        relative = (code - trained + plant.PI_CODES // 2) % plant.PI_CODES - plant.PI_CODES // 2
        results.append((phase, relative, code, eye))
    results.sort(key=lambda item: item[0])
    return [list(column) for column in zip(*results)]


def scan_eye(runs, sent, thresholds, trained):
    """Inner eye height at the trained code, width from the codes scanned, and the trained code's offset."""
    phases, relatives, codes, eyes = code_eyes(runs, sent, thresholds, trained)
    relatives = np.array(relatives, dtype=float)
    if len(relatives) > 1 and not (np.all(np.diff(relatives) > 0) or np.all(np.diff(relatives) < 0)):
        raise ValueError("the sampling phase does not move monotonically with the interpolator code")

    # Width and centre
    span = eye_span(phases, [eye.worst for eye in eyes])
    if span is None:
        return Scan(codes, phases, eyes, trained, float("nan"), float("nan"), 0.0, float("nan"), float("nan"))
    low, high = span
    centre = (low + high) / 2
    centre_code = float(np.interp(centre, phases, relatives))
    return Scan(codes, phases, eyes, trained, low, high, (high - low) / UI, centre_code, -centre_code)


def repeat_error(record, start, count=8):
    """Largest change in mV between each of the last count samples before start and its repeat a pattern later."""
    early = np.flatnonzero(record.instants < start)[-count:]
    if len(early) < count:
        raise ValueError(f"{len(early)} held samples before {start * 1e9:.3f} ns, {count} needed")
    later = record.instants[early] + transmitter.PERIOD * UI
    if later.max() > record.instants[-1] + UI / 4:
        raise ValueError("the record ends before the pattern repeats")
    index = np.clip(np.searchsorted(record.instants, later), 1, len(record.instants) - 1)
    index = np.where(np.abs(record.instants[index - 1] - later) < np.abs(record.instants[index] - later), index - 1, index)
    near = np.abs(record.instants[index] - later) < UI / 4
    if not np.all(near):
        raise ValueError("no held sample one pattern after a settling sample")
    return float(np.abs(record.values[index] - record.values[early]).max())


def held_record(path, vdd):
    """Held samples of both phases at their ckd rises, from a wrdata file."""
    waves = waveform.read_wrdata(path, RECORD)
    instants, values, phases = [], [], []
    for index, phase in enumerate("ab"):
        edges = measure.crossings(waves.time, waves[f"v(xrx.ckd_{phase})"], vdd / 2, rising=True)
        held = (waves[f"v(xrx.xphase_{phase}.heldp)"] - waves[f"v(xrx.xphase_{phase}.heldn)"]) * 1e3
        instants.extend(edges)
        values.extend(measure.samples_at(waves.time, held, edges))
        phases.extend([index] * len(edges))
    order = np.argsort(instants)
    return Record(np.asarray(instants)[order], np.asarray(values)[order], np.asarray(phases)[order])


# Front-end deck

def front_end_cells(text):
    """The cells with the demux cut down to the load its inputs present.

    The demux keeps the devices on its input nets and the inverters that those drive, with the wire loads of
    those nets. A switch gate that is no longer driven is tied on, which gives the larger load.
    """
    match = re.search(r"(?ms)^\.subckt demux ([^\n]*)\n(.*?)^\.ends demux[^\n]*\n?", text)
    if not match:
        raise ValueError("the cells have no demux subcircuit")
    ports = match[1].split()
    missing = [name for name in (*DEMUX_INPUTS, *SUPPLIES) if name not in ports]
    if missing:
        raise ValueError(f"the demux has no port {' '.join(missing)}")
    body = match[2].replace("\n+", " ").splitlines()
    devices = [line.split() for line in body if line[:1].upper() == "N"]

    # Devices on the inputs, then the inverters they drive
    inputs = set(DEMUX_INPUTS)
    first = [device for device in devices if inputs & set(device[1:5])]
    driven = {net for device in first for net in (device[1], device[3])} - inputs - set(SUPPLIES)
    second = [device for device in devices if device not in first and device[2] in driven and device[3] in SUPPLIES]
    kept = first + second
    nets = inputs | set(SUPPLIES) | {net for device in kept for net in (device[1], device[3])}

    lines = [f".subckt demux {match[1]}", "* load of the demux inputs only"]
    for device in kept:
        gate = device[2]
        if gate not in nets:
            gate = "vdd" if device[5].lower().startswith("nmos") else "vss"
        lines.append(" ".join([device[0], device[1], gate, *device[3:]]))
    lines += [line for line in body if re.match(r"(?i)^Cwire_\S+\s+(\S+)\s", line)
              and re.match(r"(?i)^Cwire_\S+\s+(\S+)\s", line)[1] in nets]
    lines += [f"Rtie_{port} {port} vss 1meg" for port in ports if port not in inputs and port not in SUPPLIES]
    lines.append(".ends demux")
    return text[:match.start()] + "\n".join(lines) + "\n" + text[match.end():]


def run_code(folder, header, cells, channel, source, codes, stop, common_mode, start, spice_levels=lane.LEVELS):
    """One interpolator code on the front end; returns the wrdata path and the CPU seconds of ngspice."""
    folder.mkdir(parents=True, exist_ok=True)
    text = lane.deck(header, cells, channel, source, codes, stop, 0.0, common_mode, start, spice_levels=spice_levels)
    before = os.times()
    try:
        lane.simulate(folder, text)
    except SystemExit as error:
        raise RuntimeError(str(error)) from None
    after = os.times()
    return folder / "lane.txt", (after.children_user - before.children_user) + (after.children_system - before.children_system)


def scan(folder, header, cells, channel, codes, pi_codes, vdd, jobs=MAX_JOBS, spice_levels=lane.LEVELS):
    """Run the front end at each interpolator code and measure its eye."""
    folder = Path(folder)
    if not 1 <= jobs <= MAX_JOBS:
        raise ValueError(f"{jobs} parallel runs asked for, 1 to {MAX_JOBS} allowed")
    if codes.pi not in pi_codes:
        raise ValueError(f"the trained code {codes.pi} is not among the codes to scan ({pi_codes})")

    # Cells, pattern and slow nodes, shared by every code
    cells_text = Path(cells).read_text()
    front = folder / "front_end_cells.spice"
    front.write_text(front_end_cells(cells_text))
    sent = transmitter.pattern()
    stop = SETTLE + len(sent) * UI + MARGIN
    channel = lane.short_channel(channel, folder)
    source = folder / "transmitter.sp"
    transmitter.write_source(source, [sent[i % len(sent)] for i in range(int(stop / UI) + 2)])
    start = lane.slow_nodes(folder, header, front, codes)
    thresholds = dac_thresholds(start)
    print("eye: candidate thresholds from the reference DAC, mV: " + "; ".join(
        " ".join(f"{value:+.1f}" for value in row) for row in thresholds), flush=True)

    # Front-end runs, one single-thread ngspice each
    print(f"eye: {len(pi_codes)} front-end runs of {stop * 1e9:.2f} ns, {jobs} at once, in {folder}", flush=True)
    runs, seconds = {}, {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_code, folder / f"code{code:02d}", header, front, channel, source,
                               dataclasses.replace(codes, pi=code), stop, start["xrx.vcm"], start, spice_levels): code
                   for code in pi_codes}
        try:
            for future in as_completed(futures):
                code = futures[future]
                path, seconds[code] = future.result()
                record = held_record(path, vdd)
                print(f"eye: code {code} done, {seconds[code]:.0f} CPU s, settling error "
                      f"{repeat_error(record, SETTLE):.2f} mV", flush=True)
                runs[code] = window(record, SETTLE, len(sent))
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # Eye of each code in order of phase
    phases, _, scanned, eyes = code_eyes(runs, sent, thresholds, codes.pi)
    for code, phase, eye in zip(scanned, phases, eyes):
        heights = " ".join(f"{height:6.1f}" for height in eye.heights)
        print(f"eye: code {code:2d}, phase {phase * 1e12:+6.1f} ps, sub-eyes {heights} mV, worst {eye.worst:6.1f} mV, "
              f"threshold margin {eye.margin:6.1f} mV", flush=True)
    return scan_eye(runs, sent, thresholds, codes.pi), seconds


def bench_figures(folder, header, cells, channel, codes, vdd, pi_codes=None, jobs=MAX_JOBS, spice_levels=lane.LEVELS):
    """Scan the trained code and the codes around it, print progress, and return the bench's figures."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    if pi_codes is None:
        pi_codes = [(codes.pi + step) % plant.PI_CODES for step in SPAN]
    if any(not 0 <= code < plant.PI_CODES for code in pi_codes) or len(set(pi_codes)) != len(pi_codes):
        raise ValueError(f"interpolator codes {pi_codes} must be distinct and from 0 to {plant.PI_CODES - 1}")
    result, seconds = scan(folder, header, cells, channel, codes, pi_codes, vdd, jobs, spice_levels)

    print(f"eye: {np.mean(list(seconds.values())):.0f} CPU s a run on average", flush=True)
    if result.width_ui == 0:
        print("eye: the inner eye is closed at every code scanned", flush=True)
    else:
        print(f"eye: open from {result.low * 1e12:+.1f} to {result.high * 1e12:+.1f} ps, centre at "
              f"{result.centre_code:+.2f} codes from the trained code", flush=True)
    print(f"eye: smallest threshold margin at the trained code {result.trained_eye.margin:.1f} mV", flush=True)
    figures = {"inner_eye_mv": result.inner_eye_mv, "inner_eye_ui": result.width_ui}
    if result.width_ui:
        figures["trained_code_offset"] = result.offset
    return figures


def main():
    parser = argparse.ArgumentParser(description="Scan the front end's inner eye over interpolator codes.")
    sys.path.insert(0, str(ROOT / "scripts"))
    import corner

    corner.signoff_arguments(parser)
    parser.add_argument("--channel", default=str(ROOT / "build" / "channel" / "channel_10db.sp"))
    parser.add_argument("--codes", required=True, help="codes file, as the training writes it")
    parser.add_argument("--pi-codes", help="interpolator codes to run, comma separated, or all; "
                                           "default the trained code and four around it")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help="parallel single-thread runs")
    args = parser.parse_args()
    folder = corner.run_folder(args, "eye")
    vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else corner.corners()[args.corner]["vdd"]

    try:
        codes = plant.Codes.from_toml(Path(args.codes).read_text())
        if args.pi_codes == "all":
            pi_codes = list(range(plant.PI_CODES))
        elif args.pi_codes:
            pi_codes = [int(value) for value in args.pi_codes.split(",")]
        else:
            pi_codes = None
        print(f"eye: {args.corner}, codes from {args.codes}, trained interpolator code {codes.pi}", flush=True)
        figures = bench_figures(folder, args.header, args.cells, args.channel, codes, vdd, pi_codes, args.jobs)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"eye: {error}")
    print(f"inner_eye_mv = {figures['inner_eye_mv']:.2f}")
    print(f"inner_eye_ui = {figures['inner_eye_ui']:.4f}")
    if "trained_code_offset" in figures:
        print(f"trained_code_offset = {figures['trained_code_offset']:.2f}")


if __name__ == "__main__":
    main()
