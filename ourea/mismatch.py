"""Fixed-seed mismatch lane"""
import argparse
import importlib.util
import json
import math
import os
import re
import resource
import subprocess
import sys
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from ourea import lane, measure, plant, waveform

ROOT = Path(__file__).resolve().parent.parent
TOP = "rx_top"
PHASE_INSTANCES = {"a": "phase_a", "b": "phase_b"}
HELD_SLICERS = ("error", "candidate0", "candidate1")
FRONT_END = ("term", "ctle", "vga", "bias", "refdac")
END_MARKER = "mismatch_finished"
HOLD_START = 10e-12
HOLD_LENGTH = 82.5e-12
HOLD_SAMPLE = 55e-12
HOLD_CYCLES = 5
LEVELS = ["region0", "region1", "region2", *(f"level{b}{c}" for b in range(3) for c in range(4)), "error"]


def _slicer_trim():
    """The slicer trim bench, whose decision and bisection control lines the slicer runs share."""
    spec = importlib.util.spec_from_file_location("slicer_trim", ROOT / "benches" / "slicer_trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


slicer_trim = _slicer_trim()
SimulationError = slicer_trim.SimulationError


# Netlist text

def statements(text):
    """Physical lines grouped by statement, each continuation line with the one it continues."""
    groups = []
    for line in text.replace("\r\n", "\n").rstrip("\n").split("\n"):
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def words(statement):
    return " ".join(line[1:] if line.startswith("+") else line for line in statement).split()


def parse(text, source):
    """A file as a list of items: ("text", statement) outside subcircuits, ("subckt", name, statements) for each."""
    items, block = [], None
    for statement in statements(text):
        tokens = words(statement)
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt":
            if block is not None:
                raise ValueError(f"{source}: subcircuit {tokens[1]} starts inside {block[1]}; nested definitions are not supported")
            block = ["subckt", tokens[1].lower(), [statement]]
        elif keyword == ".ends":
            if block is None:
                raise ValueError(f"{source}: .ends with no subcircuit open")
            block[2].append(statement)
            items.append(tuple(block))
            block = None
        elif block is not None:
            block[2].append(statement)
        else:
            items.append(("text", statement))
    if block is not None:
        raise ValueError(f"{source}: subcircuit {block[1]} has no .ends")
    return items


def instance(statement):
    """Instance name and subcircuit name of an X statement."""
    tokens = words(statement)
    if "=" in tokens[-1]:
        raise ValueError(f"instance {tokens[0]} passes parameters, which the copy does not support")
    return tokens[0][1:].lower(), tokens[-1].lower()


def shifted(block, name, sigma, seed, path, rename):
    """One copy of a subcircuit: new name, renamed instances and a seeded threshold shift on every device.

    BSIM-CMG adds DELVTRAND to the gate drive after the sign of the device type is applied, so a positive value
    lowers the threshold magnitude of NMOS and PMOS alike.
    """
    devices = [index for index, statement in enumerate(block[1:-1], 1) if statement[0].strip()[:1].lower() == "n"]
    random = np.random.default_rng([seed, zlib.crc32(path.encode())])
    shifts = random.normal(0.0, sigma, len(devices))
    copy = [list(statement) for statement in block]
    first = copy[0][0].split()
    copy[0][0] = " ".join([first[0], name, *first[2:]])
    for index, shift in zip(devices, shifts):
        if re.search(r"(?i)\bdelvtrand\s*=", " ".join(copy[index])):
            raise ValueError(f"device {copy[index][0].split()[0]} already has a threshold shift")
        copy[index][-1] = f"{copy[index][-1].rstrip()} delvtrand={shift:.6e}"
    for statement in copy[1:-1]:
        if statement[0].strip()[:1].lower() == "x":
            instance_name, _ = instance(statement)
            head = statement[-1].rstrip().rsplit(None, 1)[0]
            statement[-1] = f"{head} {rename[instance_name]}"
    last = copy[-1][0].split()
    if len(last) > 1:
        copy[-1][0] = f"{last[0]} {name}"
    return copy, shifts


@dataclass
class Netlist:
    """A mismatched lane: the cells file, the levels above it in include order, and each instance's copy."""
    seed: int
    sigma: float
    cells: Path
    levels: list
    copies: dict = field(default_factory=dict)      # instance path, such as phase_a_region0, to copy name
    cell_of: dict = field(default_factory=dict)     # instance path to the cell it copies
    shifts: dict = field(default_factory=dict)      # instance path to its device shifts in V


def uniquify(folder, cells, levels, sigma, seed, top=TOP):
    """Write a copy of the lane in which every instance of every subcircuit has its own devices and shifts.

    Copies are named cell_at_path, the path being the instance names from the top down (slicer_at_phase_a_region0).
    The top keeps its name. A leaf placed exactly once, directly in the top, is also written under its own name
    with the same devices, so that a deck instantiating the leaf alone (the lane's slow-node operating point)
    sees the devices of the lane.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(cells), *(Path(level) for level in levels)]
    files = [parse(path.read_text(), path) for path in sources]
    blocks = {}
    for index, items in enumerate(files):
        for item in items:
            if item[0] == "subckt":
                if item[1] in blocks:
                    raise ValueError(f"subcircuit {item[1]} is defined twice")
                blocks[item[1]] = (index, item[2])
    if top not in blocks:
        raise ValueError(f"no subcircuit {top} in {' '.join(str(path) for path in sources)}")

    netlist = Netlist(seed, sigma, folder / f"cells_seed{seed}.spice",
                      [folder / f"{path.stem}_seed{seed}{path.suffix}" for path in sources[1:]])
    written = {name: [] for name in blocks}
    placed, renames = {}, {}

    # Copy from the top down
    def visit(name, path):
        block = blocks[name][1]
        rename = {}
        for statement in block[1:-1]:
            if statement[0].strip()[:1].lower() != "x":
                continue
            instance_name, cell = instance(statement)
            if cell not in blocks:
                raise ValueError(f"{name}: instance x{instance_name} of {cell}, which no file defines")
            child = f"{path}_{instance_name}" if path else instance_name
            rename[instance_name] = visit(cell, child)
            placed.setdefault(cell, []).append(path == "")
        new = f"{name}_at_{path}" if path else name
        renames[path] = rename
        copy, shifts = shifted(block, new, sigma, seed, path, rename)
        written[name].append(copy)
        if path:
            netlist.copies[path] = new
            netlist.cell_of[path] = name
            netlist.shifts[path] = shifts
        return new

    visit(top, "")
    for cell, at_top in placed.items():
        if blocks[cell][0] == 0 and at_top == [True]:
            path = next(path for path, name in netlist.cell_of.items() if name == cell)
            alias, _ = shifted(blocks[cell][1], cell, sigma, seed, path, renames[path])
            written[cell].append(alias)

    # Write each file with its subcircuits replaced by their copies
    outputs = [netlist.cells, *netlist.levels]
    for index, (items, output) in enumerate(zip(files, outputs)):
        lines = [f"* {sources[index].name} with threshold mismatch, seed {seed}, sigma {sigma * 1000:g} mV", ""]
        for item in items:
            if item[0] == "text":
                lines += item[1]
            else:
                for copy in written[item[1]]:
                    lines += [line for statement in copy for line in statement]
        output.write_text("\n".join(lines) + "\n")
    return netlist


# Slicer offsets

@dataclass
class Point:
    """One bisection: the slicer's threshold at a trim code, with one reference pair enabled on a candidate."""
    key: str            # plant name, such as a_candidate0_pair1
    code: int
    pair: int = None


def slicer_deck(header, netlist, path, points, vdd, input_cm, reference_cm):
    """Transient decisions of one slicer copy, bisecting the input for its threshold at each point."""
    name = netlist.copies[path]
    candidate = netlist.cell_of[path] == "slicer_candidate"
    trims = " ".join(f"trim{bit}" for bit in range(slicer_trim.TRIM_BITS))
    if candidate:
        slicer = f"Xslicer inp inn refp refn refp refn refp refn en0 en1 en2 ck {trims} q qb vdd 0 {name}"
    else:
        slicer = f"Xslicer inp inn refp refn ck {trims} q qb vdd 0 {name}"
    lines = [f"* slicer offset, {path}", f".include {Path(header).resolve()}", f".include {Path(netlist.cells).resolve()}", "",
             "vdd vdd 0 {vdd}",
             f"vcm cm 0 {input_cm:.6f}",
             "vdifference difference 0 0",
             "Einp inp_source cm difference 0 0.5",
             "Einn inn_source cm difference 0 -0.5",
             "Rinp inp_source inp 50",
             "Rinn inn_source inn 50",
             f"vrefp refp_source 0 {reference_cm:.6f}",
             f"vrefn refn_source 0 {reference_cm:.6f}",
             "Rrefp refp_source refp 50",
             "Rrefn refn_source refn 50",
             f"vck ck_source 0 pulse(0 {{vdd}} {slicer_trim.CLOCK_RISE:.3e} 10p 10p "
             f"{slicer_trim.PERIOD / 2 - 10e-12:.4e} {slicer_trim.PERIOD:.4e})",
             "Rck ck_source ck 50",
             *[f"vtrim{bit} trim{bit} 0 0" for bit in range(slicer_trim.TRIM_BITS)],
             *([f"ven{pair} en{pair} 0 0" for pair in range(3)] if candidate else []),
             slicer, "Cq q 0 0.5f", "Cqb qb 0 0.5f", "",
             ".control", "option noinit",
             *[f"let {vector} = 0" for vector in slicer_trim.STATE]]
    for index, point in enumerate(points):
        if candidate:
            lines += [f"alter ven{pair} dc = {vdd if pair == point.pair else 0}" for pair in range(3)]
        lines += [f"let code = {point.code}", *slicer_trim.set_code(vdd, indent=""),
                  *slicer_trim.bisect(f"point{index}", vdd)]
    lines += [f"echo {END_MARKER}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def thresholds(log, count, vdd, beyond=False):
    """Threshold in mV of each bisection in a slicer log, in the order of the points.

    A threshold at the edge of the search span fails, or with beyond set reads as an infinity of its sign.
    """
    decisions = re.findall(r"(?m)^decision (\w+) (\S+) (\S+) (\S+)\s*$", log)
    if len(decisions) != count * slicer_trim.BISECTIONS:
        raise SimulationError(f"{len(decisions)} decisions in the log, {count * slicer_trim.BISECTIONS} expected")
    for tag, code, level, value in decisions:
        if not -0.1 * vdd <= float(value) <= 1.1 * vdd:
            raise SimulationError(f"decision {tag} at code {code} reads {value} V")
    found = {tag: float(value) for tag, _, value in re.findall(r"(?m)^result (\w+) (\S+) (\S+)\s*$", log)}
    edge = 1000 * slicer_trim.SPAN * (1 - 2.0 ** (1 - slicer_trim.BISECTIONS))
    values = []
    for index in range(count):
        if f"point{index}" not in found:
            raise SimulationError(f"the log lacks the result of point {index}")
        value = found[f"point{index}"]
        if abs(value) >= edge and beyond:
            value = math.copysign(math.inf, value)
        elif abs(value) >= edge:
            raise SimulationError(f"point {index} lies at the edge of the {1000 * slicer_trim.SPAN:g} mV search span")
        values.append(value)
    return values


def run_slicer(folder, header, netlist, path, points, vdd, input_cm, reference_cm, beyond=False):
    """Offset in mV at each point, in the plant's sign: the slicer says 1 when value + offset > 0."""
    deck = folder / f"{path}.sp"
    deck.write_text(slicer_deck(header, netlist, path, points, vdd, input_cm, reference_cm))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / f"{path}.log").write_text(log)
    try:
        check(log, done.returncode)
        return [-value for value in thresholds(log, len(points), vdd, beyond)]
    except SimulationError as error:
        raise SimulationError(f"{path}: {error}; see {folder / f'{path}.log'}") from None


def check(log, returncode):
    """Raise when ngspice failed, aborted or did not reach the end of the control block."""
    problems = slicer_trim.PROBLEMS.findall(log)
    if returncode != 0 or problems or not re.search(rf"(?m)^{END_MARKER}\s*$", log):
        detail = problems[0].strip() if problems else f"exit code {returncode}, no end marker"
        raise SimulationError(detail)


def slicer_points(codes=None):
    """Every slicer instance of the lane with its points: region and error once, a candidate once a pair.

    codes maps a plant name to its trim code (zero when not given); a candidate slicer takes the code of
    its middle pair for all three pairs, as the lane does.
    """
    codes = codes or {}
    runs = {}
    for phase, phase_path in PHASE_INSTANCES.items():
        for slicer in lane.SLICERS:
            if slicer.startswith("candidate"):
                code = codes.get(f"{phase}_{slicer}_pair1", 0)
                points = [Point(f"{phase}_{slicer}_pair{pair}", code, pair) for pair in range(3)]
            else:
                points = [Point(f"{phase}_{slicer}", codes.get(f"{phase}_{slicer}", 0))]
            runs[f"{phase_path}_{slicer}"] = points
    return runs


def slicer_offsets(folder, header, netlist, vdd, input_cm, reference_cm, runs, jobs=1, beyond=False):
    """Run every slicer deck; the offsets in mV by plant name and trim code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    offsets = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {path: pool.submit(run_slicer, folder, header, netlist, path, points, vdd, input_cm, reference_cm, beyond)
                   for path, points in runs.items()}
        try:
            for path, future in futures.items():
                for point, value in zip(runs[path], future.result()):
                    offsets[(point.key, point.code)] = value
                    print(f"mismatch: {point.key:20s} trim {point.code:+3d}: offset {value:+7.2f} mV", flush=True)
        except SimulationError:
            for future in futures.values():
                future.cancel()
            raise
    return offsets


# Front end and track-and-hold

def front_end_deck(header, netlist, vdd, ctle, vga, vofs_probe=8):
    """Operating points of the mismatched front end and reference levels, then the T/H of both phases."""
    copies = netlist.copies
    holds = {phase: copies[f"{path}_hold"] for phase, path in PHASE_INSTANCES.items()}
    dac = " ".join([f"d{i}" for i in range(6)] + [f"h{i}" for i in range(6)] + [f"e{i}" for i in range(7)])
    levels = " ".join(f"{level}p {level}n" for level in LEVELS)
    lines = [f"* front-end offset, seed {netlist.seed}", f".include {Path(header).resolve()}",
             f".include {Path(netlist.cells).resolve()}", "", "vdd vdd 0 {vdd}",
             f"Xterm rxp rxn vcm vdd 0 {copies['term']}",
             f"Xctle rxp rxn ctlep ctlen ctle0 ctle1 ctle2 ib_ctle vdd 0 {copies['ctle']}",
             "Xvga ctlep ctlen vgap vgan vga0 vga1 vga2 vga3 vofs0 vofs1 vofs2 vofs3 vofs4 vofs5 zero ib_vga vdd 0 "
             f"{copies['vga']}",
             f"Xbias ib_ctle ib_vga ib_refdac ib_ckin ib_pi ib_ckbuf vdd 0 {copies['bias']}",
             f"Xrefdac {dac} ib_refdac {levels} vdd 0 {copies['refdac']}"]
    lines += [f"v{name} {name} 0 0" for name in dac.split()]
    lines += [f"vctle{bit} ctle{bit} 0 {vdd * ((ctle >> bit) & 1)}" for bit in range(3)]
    lines += [f"vvga{bit} vga{bit} 0 {vdd * ((vga >> bit) & 1)}" for bit in range(4)]
    lines += [f"vvofs{bit} vofs{bit} 0 0" for bit in range(6)] + ["vzero zero 0 0", ""]

    # Hold clocks one UI apart, as the two phases run
    for index, (phase, model) in enumerate(holds.items()):
        start = HOLD_START + index * lane.UI
        width = HOLD_LENGTH - 10e-12
        lines += [f"vtrk_{phase} trk_{phase}_source 0 pulse({vdd} 0 {start:.4e} 10p 10p {width:.4e} {lane.PERIOD:.4e})",
                  f"vtrkb_{phase} trkb_{phase}_source 0 pulse(0 {vdd} {start:.4e} 10p 10p {width:.4e} {lane.PERIOD:.4e})",
                  f"Rtrk_{phase} trk_{phase}_source trk_{phase} 50", f"Rtrkb_{phase} trkb_{phase}_source trkb_{phase} 50",
                  f"Xhold_{phase} vgap vgan trk_{phase} trkb_{phase} held{phase}p held{phase}n vdd 0 {model}"]

    # One operating point a line of results
    reference = " + ".join(f"v({level}p) + v({level}n)" for level in LEVELS)
    report = ["let out = 1000 * (v(vgap) - v(vgan))", "let common = (v(vgap) + v(vgan)) / 2",
              f"let reference = ({reference}) / {2 * len(LEVELS)}"]

    def point(tag):
        return ["op", *report, f"echo op {tag} $&out $&common $&reference",
                *[f"echo level {tag} {level} $&v({level}p) $&v({level}n)" for level in LEVELS], "destroy $curplot"]

    lines += ["", ".control", "option noinit", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "let out = 0", "let common = 0", "let reference = 0"]
    lines += point("reference")
    for code in range(16):
        lines += [f"alter vvga{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(4)] + point(f"vga{code}")
    lines += [f"alter vvga{bit} dc = {vdd * ((vga >> bit) & 1)}" for bit in range(4)]
    for bit in range(6):
        lines.append(f"alter vvofs{bit} dc = {vdd * (((vofs_probe + 64) % 64 >> bit) & 1)}")
    lines += point("vofs")
    lines += [f"alter vvofs{bit} dc = 0" for bit in range(6)]
    lines += [f"alter vzero dc = {vdd}", *point("zero"), "alter vzero dc = 0"]
    stop = HOLD_CYCLES * lane.PERIOD
    lines += [f"tran 0.5p {stop:.4e}",
              "wrdata hold.txt v(vgap) v(vgan) " + " ".join(f"v(held{phase}p) v(held{phase}n)" for phase in holds),
              f"echo {END_MARKER}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class FrontEnd:
    offset_mv: float                  # VGA output, plant sign, at the reference codes
    input_cm: float
    reference_cm: float
    by_vga_code: list
    vofs_step_mv: float               # output change per VGA offset code, signed
    zero_mv: float                    # output with the zero switch on
    hold_mv: dict                     # held minus live of each phase's T/H, in the hold
    levels_mv: dict                   # p minus n of each reference level at zero codes


def front_end(folder, header, netlist, vdd, ctle, vga, vofs_probe=8):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "front_end.sp").write_text(front_end_deck(header, netlist, vdd, ctle, vga, vofs_probe))
    done = subprocess.run(["ngspice", "-b", "front_end.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "front_end.log").write_text(log)
    try:
        check(log, done.returncode)
        return front_end_results(log, folder / "hold.txt", vga, vofs_probe)
    except (SimulationError, ValueError) as error:
        raise SimulationError(f"front end: {error}; see {folder / 'front_end.log'}") from None


def front_end_results(log, hold_path, vga, vofs_probe):
    points = {tag: [float(value) for value in values] for tag, *values in re.findall(r"(?m)^op (\w+) (\S+) (\S+) (\S+)\s*$", log)}
    expected = ["reference", *(f"vga{code}" for code in range(16)), "vofs", "zero"]
    missing = [tag for tag in expected if tag not in points]
    if missing:
        raise SimulationError(f"no operating point for {' '.join(missing)}")
    levels = {level: 1000 * (float(p) - float(n)) for level, p, n in
              re.findall(r"(?m)^level reference (\w+) (\S+) (\S+)\s*$", log)}
    if set(levels) != set(LEVELS):
        raise SimulationError("the log lacks a reference level")
    offset, input_cm, reference_cm = points["reference"]
    if abs(points[f"vga{vga}"][0] - offset) > 1e-6:
        raise SimulationError("the reference operating point differs from its own VGA code's")

    # Hold: the held difference against the static live difference, late in each hold
    names = ["v(vgap)", "v(vgan)", *(f"v(held{phase}{side})" for phase in PHASE_INSTANCES for side in "pn")]
    waves = waveform.read_wrdata(hold_path, names)
    hold = {}
    for index, phase in enumerate(PHASE_INSTANCES):
        instants = [HOLD_START + index * lane.UI + cycle * lane.PERIOD + HOLD_SAMPLE for cycle in range(2, HOLD_CYCLES - 1)]
        held = waves[f"v(held{phase}p)"] - waves[f"v(held{phase}n)"]
        hold[phase] = float(np.mean(measure.samples_at(waves.time, held, instants))) * 1000 - offset
    return FrontEnd(offset_mv=offset, input_cm=input_cm, reference_cm=reference_cm,
                    by_vga_code=[points[f"vga{code}"][0] for code in range(16)],
                    vofs_step_mv=(points["vofs"][0] - offset) / vofs_probe, zero_mv=points["zero"][0],
                    hold_mv=hold, levels_mv=levels)


# Offsets of one seed

@dataclass
class Offsets:
    """Every offset of the lane at one seed, in mV at the slicer inputs, in the plant's sign."""
    corner: str
    seed: int
    sigma: float
    front_end_mv: float
    slicer_mv: dict                  # the slicer alone, by plant name
    hold_mv: dict                    # the T/H of each phase, seen by its held slicers
    reference_mv: dict               # the zero-code reference level each slicer compares with
    trim_check: dict = field(default_factory=dict)
    front_end: dict = field(default_factory=dict)

    def plant_offsets(self):
        """Offset of each plant slicer: its own, its reference level's and, on the held node, its T/H's."""
        total = {}
        for key, value in self.slicer_mv.items():
            phase, name = key.split("_", 1)
            held = name.split("_")[0] in HELD_SLICERS
            total[key] = value + self.reference_mv[key] + (self.hold_mv[phase] if held else 0.0)
        return total

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))


def reference_offsets(levels_mv):
    """The zero-code reference offset each slicer sees, in the plant's sign.

    A candidate slicer compares with one of three levels at each boundary, picked from its previous-symbol
    hypothesis, so it takes their mean.
    """
    reference = {}
    for phase in PHASE_INSTANCES:
        for index in range(3):
            reference[f"{phase}_region{index}"] = -levels_mv[f"region{index}"]
        reference[f"{phase}_error"] = -levels_mv["error"]
        for candidate in range(2):
            for pair in range(3):
                choices = [levels_mv[f"level{pair}{candidate + step}"] for step in range(3)]
                reference[f"{phase}_candidate{candidate}_pair{pair}"] = -float(np.mean(choices))
    return reference


def measure_offsets(folder, header, netlist, corner, vdd, ctle, vga, jobs=1, trim_probe=8):
    """The front end by operating points, then every slicer by transient bisection, at code 0."""
    folder = Path(folder)
    print(f"mismatch: front end and T/H at ctle {ctle}, vga {vga}", flush=True)
    found = front_end(folder / "front_end", header, netlist, vdd, ctle, vga)
    print(f"mismatch: front end {found.offset_mv:+.2f} mV at the VGA output, common mode {found.input_cm:.4f} V, "
          f"reference common mode {found.reference_cm:.4f} V", flush=True)
    print("mismatch: front end by VGA code " + " ".join(f"{value:+.1f}" for value in found.by_vga_code) + " mV", flush=True)
    print(f"mismatch: VGA offset trim {found.vofs_step_mv:+.3f} mV a code; {found.zero_mv:+.2f} mV left with the zero switch on",
          flush=True)
    print("mismatch: T/H held minus live " + ", ".join(f"{phase} {value:+.2f} mV" for phase, value in found.hold_mv.items()),
          flush=True)
    print("mismatch: reference levels at zero codes " + " ".join(f"{level} {value:+.2f}" for level, value in found.levels_mv.items())
          + " mV", flush=True)

    # Slicers at code 0, and the trim's sign on one of them
    runs = slicer_points()
    runs["phase_a_region0"] = runs["phase_a_region0"] + [Point("a_region0", -trim_probe), Point("a_region0", trim_probe)]
    measured = slicer_offsets(folder / "slicers", header, netlist, vdd, found.input_cm, found.reference_cm, runs, jobs)
    slicers = {f"{phase}_{slicer}": measured[(f"{phase}_{slicer}", 0)] for phase in PHASE_INSTANCES for slicer in plant.SLICERS}
    trim_check = {"slicer": "a_region0", "codes": [-trim_probe, 0, trim_probe],
                  "offset_mv": [measured[("a_region0", code)] for code in (-trim_probe, 0, trim_probe)]}
    step = (trim_check["offset_mv"][2] - trim_check["offset_mv"][0]) / (2 * trim_probe)
    trim_check["step_mv"] = step
    print(f"mismatch: a_region0 trim {step:+.3f} mV a code between codes {-trim_probe} and {trim_probe}, plant sign", flush=True)
    return Offsets(corner=corner, seed=netlist.seed, sigma=netlist.sigma, front_end_mv=found.offset_mv, slicer_mv=slicers,
                   hold_mv=found.hold_mv, reference_mv=reference_offsets(found.levels_mv), trim_check=trim_check,
                   front_end=asdict(found))


def load(parameters, offsets):
    """A copy of the plant parameters with this seed's offsets in them."""
    table = asdict(parameters)
    table["front_end_offset_mv"] = offsets.front_end_mv
    table["slicer_offset_mv"] = offsets.plant_offsets()
    missing = [f"{phase}_{slicer}" for phase in plant.PHASES for slicer in plant.SLICERS
               if f"{phase}_{slicer}" not in table["slicer_offset_mv"]]
    if missing:
        raise ValueError(f"no offset for {' '.join(missing)}")
    table["notes"] = dict(table["notes"], offsets=(
        f"mismatch seed {offsets.seed} at {offsets.corner}, sigma {offsets.sigma * 1000:g} mV on every device: "
        "slicers by transient bisection on transistors, with their zero-code reference level and, on the held "
        "node, their T/H; front end by operating point"))
    loaded = plant.Parameters(**table)
    loaded.check()
    return loaded


# Command line

class Timer:
    """CPU time of this process and its ngspice children, step by step."""

    def __init__(self):
        self.steps = []
        self.last = self._now()

    @staticmethod
    def _now():
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def step(self, name):
        now = self._now()
        self.steps.append((name, now - self.last))
        self.last = now
        print(f"mismatch: {name} took {self.steps[-1][1]:.1f} CPU s", flush=True)


def sigma_of(corner_name):
    import corner
    if os.environ.get("SIGNOFF_VT_SIGMA"):
        return float(os.environ["SIGNOFF_VT_SIGMA"])
    return float(corner.corners()[corner_name]["params"]["vt_sigma"])


def vdd_of(corner_name):
    import corner
    return float(os.environ.get("SIGNOFF_VDD") or corner.corners()[corner_name]["vdd"])


def prepare(args, bench):
    sys.path.insert(0, str(ROOT / "scripts"))
    import corner

    if not args.cells:
        args.cells = str(ROOT / "build" / "cells.spice")
    folder = corner.run_folder(args, bench)
    sigma = args.sigma if args.sigma is not None else sigma_of(args.corner)
    print(f"mismatch: {args.corner}, seed {args.seed}, sigma {sigma * 1000:g} mV, cells {args.cells}, in {folder}", flush=True)
    netlist = uniquify(folder / "netlist", args.cells, lane.LEVELS, sigma, args.seed)
    devices = sum(len(shifts) for shifts in netlist.shifts.values())
    print(f"mismatch: {len(netlist.copies)} instances, {devices} devices shifted, in {netlist.cells}", flush=True)
    return folder, netlist


def print_offsets(offsets):
    total = offsets.plant_offsets()
    print("mismatch: offsets in mV at the slicer inputs (plant sign: a positive offset makes the slicer say 1 more often)",
          flush=True)
    print(f"mismatch: {'slicer':20s} {'own':>8s} {'reference':>10s} {'T/H':>8s} {'total':>8s}", flush=True)
    for key, value in total.items():
        phase, name = key.split("_", 1)
        hold = offsets.hold_mv[phase] if name.split("_")[0] in HELD_SLICERS else 0.0
        print(f"mismatch: {key:20s} {offsets.slicer_mv[key]:+8.2f} {offsets.reference_mv[key]:+10.2f} {hold:+8.2f} "
              f"{value:+8.2f}", flush=True)
    print(f"mismatch: front end {offsets.front_end_mv:+.2f} mV", flush=True)


def command_netlist(args):
    prepare(args, "mismatch")


def command_offsets(args):
    parameters = plant.Parameters.load(args.parameters)
    timer = Timer()
    folder, netlist = prepare(args, "mismatch")
    offsets = measure_offsets(folder / "offsets", args.header, netlist, args.corner, vdd_of(args.corner),
                              parameters.ctle, parameters.vga_reference, args.jobs)
    offsets.save(folder / "offsets.json")
    print_offsets(offsets)
    load(parameters, offsets).save(args.out)
    print(f"mismatch: plant parameters with the offsets in {args.out}", flush=True)
    timer.step("offsets")


def command_lane(args):
    from ourea import bench

    timer = Timer()
    folder, netlist = prepare(args, "lane_mismatch")
    vdd = vdd_of(args.corner)
    timer.step("netlist")

    # Block runs on the nominal cells, or a parameters file given
    if args.parameters:
        parameters = plant.Parameters.load(args.parameters)
        print(f"mismatch: plant parameters from {args.parameters}, not from block runs", flush=True)
    else:
        try:
            parameters = bench.block_runs(folder / "blocks", args.header, args.cells, args.corner)
        except Exception as error:
            sys.exit(f"mismatch: the block runs failed ({type(error).__name__}: {error}); "
                     "give --parameters to use a parameters file")
        timer.step("block runs")

    # Offsets on transistors, into the plant
    offsets = measure_offsets(folder / "offsets", args.header, netlist, args.corner, vdd, parameters.ctle,
                              parameters.vga_reference, args.jobs)
    offsets.save(folder / "offsets.json")
    print_offsets(offsets)
    loaded = load(parameters, offsets)
    loaded.save(folder / "parameters.json")
    timer.step("offsets")

    # Training on the plant, or a codes file given
    if args.codes:
        codes = plant.Codes.from_toml(Path(args.codes).read_text())
        print(f"mismatch: codes from {args.codes}, not from training on this plant", flush=True)
    else:
        codes, loaded = bench.train(folder / "train", folder / "parameters.json", loaded)
    print(f"mismatch: VGA offset code {codes.vga_offset} ({codes.vga_offset * loaded.vga_offset_step_mv:+.2f} mV on the plant)",
          flush=True)
    print(f"mismatch: front end {offsets.front_end['by_vga_code'][codes.vga]:+.2f} mV on transistors at the trained VGA "
          f"code {codes.vga}, {offsets.front_end_mv:+.2f} mV in the plant", flush=True)
    for phase in plant.PHASES:
        print(f"mismatch: trims {phase} " + " ".join(f"{slicer} {codes.trim[(phase, slicer)]:+d}" for slicer in plant.SLICERS),
              flush=True)
    timer.step("codes" if args.codes else "training")

    # Residual offsets at the trained trims, slicer alone, against the plant's own figure
    trims = {f"{phase}_{slicer}": codes.trim[(phase, slicer)] for phase in plant.PHASES for slicer in plant.SLICERS}
    runs = slicer_points(trims)
    residual = slicer_offsets(folder / "residual", args.header, netlist, vdd, offsets.front_end["input_cm"],
                              offsets.front_end["reference_cm"], runs, args.jobs, beyond=True)
    for (key, code), value in residual.items():
        predicted = offsets.slicer_mv[key] + code * loaded.trim_step_mv
        print(f"mismatch: {key:20s} trim {code:+3d}: {value:+7.2f} mV on transistors, {predicted:+7.2f} mV on the plant",
              flush=True)
    timer.step("residual offsets")

    # The lane on transistors
    figures = lane.run(folder / "lane", args.header, netlist.cells, args.channel, codes, args.corner, vdd,
                       h1_mv=codes.h1 * loaded.h1_step_mv, spice_levels=netlist.levels)
    timer.step("lane")
    for name, seconds in timer.steps:
        print(f"mismatch: CPU time of {name}: {seconds:.0f} s", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Whole-lane threshold mismatch at one seed: netlist, offsets, lane.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("netlist", "write the mismatched netlist"),
                       ("offsets", "measure the offsets and load them into plant parameters"),
                       ("lane", "offsets, training on the plant and the lane on transistors")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
        command.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
        command.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
        command.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
        command.add_argument("--seed", type=int, required=True)
        command.add_argument("--sigma", type=float, help="threshold sigma in V, else the corner's vt_sigma")
        command.add_argument("--jobs", type=int, default=1, choices=(1, 2, 3), help="ngspice runs at once")
        if name == "offsets":
            command.add_argument("--parameters", required=True, help="plant parameters to load the offsets into")
            command.add_argument("--out", required=True)
        if name == "lane":
            command.add_argument("--parameters", help="plant parameters in place of the block runs")
            command.add_argument("--codes", help="codes file in place of the training")
            command.add_argument("--channel", default=str(ROOT / "build" / "channel" / "channel_10db.sp"))
    args = parser.parse_args()
    try:
        {"netlist": command_netlist, "offsets": command_offsets, "lane": command_lane}[args.command](args)
    except (SimulationError, ValueError) as error:
        sys.exit(f"mismatch: {error}")


if __name__ == "__main__":
    main()
