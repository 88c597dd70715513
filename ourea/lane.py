"""Lane bench"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ourea import measure, plant, transmitter, waveform

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
PERIOD = 2 * UI
# Cut a whole 1 GHz period of flight time from the channel, so the data keep their phase to every clock of the
# lane. The first symbol then arrives 0.52 ns in, and the clocks have run 0.9 ns past that at SETTLE.
FLIGHT_CUT = 1e-9
SETTLE = 1.4e-9
TAIL = 1.6e-9
SLICERS = ("region0", "region1", "region2", "candidate0", "candidate1", "error")
BUS = [f"{kind}{index}" for kind in ("msb", "lsb", "err") for index in range(4)]

# Blocks of the energy figures, by instance of rx_top and of rx_phase
BLOCKS = {"front_end": ("term", "ctle", "vga"), "bias": ("bias",), "refdac": ("refdac",), "clock": ("ckin", "pi", "ckbuf"),
          "phase_a": ("phase_a",), "phase_b": ("phase_b",)}
PHASE_BLOCKS = {"hold": ("hold",), "region": ("region0", "region1", "region2"), "candidate": ("candidate0", "candidate1"),
                "error": ("error",), "refsel": ("select0", "select1"), "decode": ("decode", "demux")}
SUM_TOLERANCE_PCT = 0.5


def bits(value, width, signed=False):
    """Code bits, LSB first; a signed code is two's complement."""
    low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not low <= value <= high:
        raise ValueError(f"code {value} does not fit {width} {'signed ' if signed else ''}bits")
    return [(value >> i) & 1 for i in range(width)]


def code_levels(codes):
    """Every code pin of rx_top with its logic level, from a plant.Codes.

    The candidate slicers have one trim code each today, so each takes the code of its middle reference pair
    (boundary 0); the other two pairs' codes are not used by the transistor lane.
    """
    if not isinstance(codes, plant.Codes):
        raise TypeError("code_levels takes a plant.Codes; read a codes file with plant.Codes.from_toml")
    pins = {}
    for name, width, signed, value in (("ctle", 3, False, codes.ctle), ("vga", 4, False, codes.vga),
                                       ("vofs", 6, True, codes.vga_offset), ("d", 6, False, codes.d),
                                       ("h", 6, False, codes.h1), ("e", 7, True, codes.error), ("pi", 6, False, codes.pi)):
        for index, bit in enumerate(bits(value, width, signed)):
            pins[f"{name}{index}"] = bit
    pins["zero"] = int(codes.zero)
    for phase in plant.PHASES:
        for slicer in SLICERS:
            source = f"{slicer}_pair1" if slicer.startswith("candidate") else slicer
            for index, bit in enumerate(bits(codes.trim[(phase, source)], 6, signed=True)):
                pins[f"trim_{phase}_{slicer}_{index}"] = bit
    return pins


def top_ports():
    text = (ROOT / "spice" / "rx_top.sp").read_text().replace("\n+", " ")
    match = re.search(r"(?m)^\.subckt rx_top (.*)$", text)
    return match[1].split()


LEVELS = (ROOT / "spice" / "rx_phase.sp", ROOT / "spice" / "rx_top.sp")


def supply_current(*path):
    """Current of the resistor that feeds the instance at path below Xrx, as ngspice names it."""
    *above, instance = path
    return "@r." + ".".join(["xrx", *(f"x{name}" for name in above), f"rsupply_{instance}"]) + "[i]"


def supply_groups():
    """The instance paths of each block and of each part of a phase."""
    groups = {block: [(name,) for name in names] for block, names in BLOCKS.items()}
    for phase in ("phase_a", "phase_b"):
        for part, names in PHASE_BLOCKS.items():
            groups[f"{phase}_{part}"] = [(phase, name) for name in names]
    return groups


def split_supplies(folder, levels):
    """Copies of the SPICE levels in folder, in which each instance inside a subcircuit takes vdd through its own
    resistor, Rsupply_NAME for instance XNAME, on the net supply_NAME.

    The resistor is 1 uohm, which drops a few nanovolts at the lane's currents. A 0 V source in its place would
    add a branch current to ngspice's convergence test, and with one the lane stopped on a timestep too small
    within its first 0.2 ns at tt.
    """
    copies, fed = [], {}
    for level in levels:
        statements, subcircuit = [], None
        for line in Path(level).read_text().splitlines():
            if line.startswith("+") and statements:
                statements[-1].append(line)
            else:
                statements.append([line])

        # Rewire each instance's vdd pin
        lines = []
        for statement in statements:
            words = statement[0].split()
            keyword = words[0].lower() if words else ""
            if keyword == ".subckt":
                subcircuit = words[1].lower()
                fed[subcircuit] = set()
            elif keyword.startswith(".ends"):
                subcircuit = None
            elif subcircuit and keyword.startswith("x"):
                name = keyword[1:]
                rewired = [re.sub(r"(?i)(?<=\s)vdd(?=\s|$)", f"supply_{name}", line) for line in statement]
                if rewired != statement:
                    lines.append(f"Rsupply_{name} vdd supply_{name} 1u")
                    fed[subcircuit].add(name)
                    statement = rewired
            lines += statement
        copy = Path(folder) / Path(level).name
        copy.write_text("\n".join(lines) + "\n")
        copies.append(copy)

    # Every instance with a supply must belong to a block, and every block's instance must exist
    for subcircuit, names in fed.items():
        expected = BLOCKS if subcircuit == "rx_top" else PHASE_BLOCKS
        wanted = {name for group in expected.values() for name in group}
        if names != wanted:
            raise ValueError(f"{subcircuit}: instances fed from vdd ({' '.join(sorted(names))}) differ from those of "
                             f"the energy blocks ({' '.join(sorted(wanted))})")
    return tuple(copies)


def deck(header, cells, channel, source, codes, stop, clock_delay, common_mode, start, probes=(), spice_levels=LEVELS,
         currents=()):
    """The lane deck: transmitter, channel, clocks, codes and the receiver, with spice_levels above the cells.
    currents are device currents to save beside the probes, such as @r.xrx.rsupply_ctle[i]."""
    pins = code_levels(codes)
    ports = top_ports()
    header, cells, channel = (Path(path).resolve() for path in (header, cells, channel))
    lines = ["* ourea-rx lane", f".include {header}", f".include {cells}",
             *(f".include {Path(level).resolve()}" for level in spice_levels), f".include {channel}", f".include {source}", ""]

    # Transmitter, channel and coupling
    # The coupling capacitors sit at the receiver end, so the pads take their common mode from the termination
    # and not through the fitted channel's approximate DC path. A source in series with each holds its starting
    # charge, because the lane starts without an operating point.
    lines += ["Rtxp txp linep 50", "Rtxn txn linen 50",
              f"Xchannel linep linen farp farn {Path(channel).stem}",
              "Ccouplep farp chargep 100n", "Ccouplen farn chargen 100n",
              f"Vchargep chargep rxp {-common_mode:.6f}", f"Vchargen chargen rxn {-common_mode:.6f}", ""]

    # Quadrature clocks through 50 ohm
    for name, delay, high in (("ckip", 0, True), ("ckin", 0, False), ("ckqp", UI / 2, True), ("ckqn", UI / 2, False)):
        first, second = (0.3, 0.6) if high else (0.6, 0.3)
        lines.append(f"V{name} {name}_source 0 PULSE({first} {second} {clock_delay + delay:.4e} 15p 15p 47.5p 125p)")
        lines.append(f"R{name} {name}_source {name} 50")
    lines.append("")

    # Codes
    for pin, bit in pins.items():
        lines.append(f"V{pin} {pin} 0 {{{'vdd' if bit else '0'}}}")
    lines += ["vdd vdd 0 {vdd}", ""]

    missing = [port for port in ports if port not in pins and port not in ("rxp", "rxn", "ckip", "ckin", "ckqp", "ckqn", "vdd", "vss")
               and not re.fullmatch(r"[ab]_(msb|lsb|err)\d|clk2g_[ab]|clk1g", port)]
    if missing:
        raise ValueError(f"rx_top ports with no code: {', '.join(missing)}")
    lines.append("Xrx " + " ".join("0" if port == "vss" else port for port in ports) + " rx_top")
    for port in ports:
        if re.fullmatch(r"[ab]_(msb|lsb|err)\d|clk2g_[ab]|clk1g", port):
            lines.append(f"Cload_{port} {port} 0 1f")
    saved = [f"v({phase}_{name})" for phase in "ab" for name in BUS] + ["v(clk2g_a)", "v(clk2g_b)", "v(clk1g)", "i(vdd)",
             "v(xrx.vgap)", "v(xrx.vgan)", "v(xrx.ck_a)", "v(xrx.xphase_a.heldp)", "v(xrx.xphase_a.heldn)",
             "v(xrx.xphase_b.heldp)", "v(xrx.xphase_b.heldn)", "v(xrx.ckd_a)", "v(xrx.ckd_b)",
             *(f"v({probe})" for probe in probes), *currents]
    lines += ["", *(f".ic v({name})={value:.6f}" for name, value in start.items())]
    # A 1.5 ps largest step moves the held node by at most 0.39 mV at tt (Lane run time, Runs)
    lines += ["", *solver_lines(cells), f".tran 0.5p {stop:.4e} 0 1.5p uic", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=12", "save " + " ".join(saved), *progress_lines(stop),
              "wrdata lane.txt " + " ".join(saved), "echo lane_finished", ".endc", ".end", ""]
    return "\n".join(lines)


def progress_lines(stop, parts=10):
    """Run the transient in parts, echoing the time reached after each. The sign-off .spiceinit sets norefvalue,
    which silences ngspice's own progress lines, and unsetting it in the deck does not turn them back on."""
    lines = []
    for part in range(1, parts):
        reached = stop * part / parts
        lines += [f"stop when time > {reached:.4e}", "run" if part == 1 else "resume", f"echo lane_progress {reached:.4e}",
                  "delete all"]
    return lines + ["resume"]


def solver_lines(cells):
    """KLU for transistor cells: the same solution as the default solver, with less time factoring. ngspice runs
    out of memory under KLU on behavioural sources and switches, so cells that hold any keep the default."""
    behavioural = re.search(r"(?mi)^\s*[abs]\S*\s", Path(cells).read_text())
    return [] if behavioural else [".options klu"]


def slow_nodes(folder, header, cells, codes):
    """Operating point of the termination, bias, front end and reference levels, which settle in nanoseconds.

    The lane starts from these node voltages (uic), because the whole lane's latches and dividers give its
    operating point many solutions, which ngspice fails to find.
    """
    pins = code_levels(codes)
    levels = "region0p region0n region1p region1n region2p region2n " + " ".join(
        f"level{b}{c}p level{b}{c}n" for b in range(3) for c in range(4)) + " errorp errorn"
    dac = " ".join([f"d{i}" for i in range(6)] + [f"h{i}" for i in range(6)] + [f"e{i}" for i in range(7)])
    lines = ["* slow nodes of the lane", f".include {Path(header).resolve()}", f".include {Path(cells).resolve()}",
             "vdd vdd 0 {vdd}", "Xterm rxp rxn vcm vdd 0 term",
             "Xctle rxp rxn ctlep ctlen ctle0 ctle1 ctle2 ib_ctle vdd 0 ctle",
             "Xvga ctlep ctlen vgap vgan vga0 vga1 vga2 vga3 vofs0 vofs1 vofs2 vofs3 vofs4 vofs5 zero ib_vga vdd 0 vga",
             "Xbias ib_ctle ib_vga ib_refdac ib_ckin ib_pi ib_ckbuf vdd 0 bias",
             f"Xrefdac {dac} ib_refdac {levels} vdd 0 refdac"]
    lines += [f"V{pin} {pin} 0 {{{'vdd' if bit else '0'}}}" for pin, bit in pins.items() if not pin.startswith("trim")]
    lines += [".control", "op", "print all", ".endc", ".end", ""]
    (folder / "slow_nodes.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "slow_nodes.sp"], cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"(?m)^(\S+) = (\S+)$", done.stdout))
    if done.returncode != 0 or "vcm" not in found:
        sys.exit(f"lane: the operating point of the reference levels failed; see {folder / 'slow_nodes.sp'}")

    # Name each node as the lane does: global level nets as they are, the rest inside rx_top
    nodes = {}
    for name, value in found.items():
        if "#" in name or name in pins or name in ("vdd", "rxp", "rxn", "ib_ckin", "ib_pi", "ib_ckbuf"):
            continue
        nodes[name if name in levels.split() else f"xrx.{name}"] = float(value)
    return nodes


def simulate(folder, text):
    (folder / "lane.sp").write_text(text)
    stop = re.search(r"(?m)^\.tran\s+\S+\s+(\S+)", text)
    stop = float(stop[1]) if stop else None
    print(f"lane: running ngspice in {folder}", flush=True)
    # Line-buffer ngspice's output, which it would otherwise hold back until the run ends
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "lane.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))

    # Report each part of the run as the deck echoes it
    chunks, pending = [], b""
    for chunk in iter(lambda: process.stdout.read1(4096), b""):
        chunks.append(chunk)
        pending += chunk
        *lines, pending = re.split(rb"[\r\n]", pending)
        for line in lines:
            if stop and (found := re.match(rb"lane_progress (\S+)", line)):
                print(f"lane: {float(found[1]) * 1e9:.2f} of {stop * 1e9:.2f} ns simulated", flush=True)
    returncode = process.wait()
    log = b"".join(chunks).decode(errors="replace")
    (folder / "lane.log").write_text(log)

    # ngspice can abort with exit code 0, so the run must reach its own last line
    problems = re.findall(r"(?m)^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=).*|.*(?:simulation\(s\) aborted|interrupted due to error"
                          r"|Timestep too small|Unable to open input file|Too (?:few|many) parameters for subcircuit).*)$", log)
    if returncode != 0 or problems or "lane_finished" not in log:
        detail = problems[0] if problems else f"exit code {returncode}, no end marker"
        sys.exit(f"lane: ngspice failed ({detail}); see {folder / 'lane.log'}")


def evaluate(folder, sent, vdd):
    waves = waveform.read_wrdata(folder / "lane.txt")
    streams = []
    for phase in "ab":
        streams.append(measure.bus_symbols(waves, f"v(clk2g_{phase})", [f"v({phase}_msb{i})" for i in range(4)],
                                           [f"v({phase}_lsb{i})" for i in range(4)], threshold=vdd / 2, delay=150e-12,
                                           symbol_period=PERIOD, start=0.0))
    unresolved = sum(len(stream.unresolved) for stream in streams)
    print(f"lane: {unresolved} bus bits sampled too near the threshold; a compared symbol with one counts as an error", flush=True)
    received = measure.merge(*streams)
    settled = [level for time, level in received if time > SETTLE]
    result = measure.compare(settled, sent, skip=0, count=len(sent))
    print(f"lane: offset {result.offset}, {result.errors} errors in {result.compared}, at {result.positions[:20]}", flush=True)
    times = [time for time, _ in received if time > SETTLE][:result.compared]
    return waves, result, energies(waves, vdd, times[0], result.compared)


def energies(waves, vdd, start, symbols):
    """Energy per bit in pJ over the symbols from start: the whole supply as "total", then each block and each
    part of a phase. A supply current missing from waves raises ValueError."""
    end, bits = start + symbols * UI, 2 * symbols
    found = {"total": measure.energy_pj_per_bit(waves.time, waves["i(vdd)"], vdd, start, end, bits)}
    for group, paths in supply_groups().items():
        charge = sum(measure.charge(waves.time, waves[supply_current(*path)], start, end) for path in paths)
        found[group] = vdd * charge / bits * 1e12
    return found


def sum_error_pct(energy):
    """The blocks' sum less the total, in % of the total. Each phase's parts must also add up to the phase, within
    the same share of the total. A difference beyond SUM_TOLERANCE_PCT raises ValueError."""
    checks = [("the blocks", [energy[block] for block in BLOCKS], "the total", energy["total"])]
    for phase in ("phase_a", "phase_b"):
        checks.append((f"the parts of {phase}", [energy[f"{phase}_{part}"] for part in PHASE_BLOCKS], phase, energy[phase]))
    errors = []
    for label, parts, whole_label, whole in checks:
        error = 100 * (sum(parts) - whole) / energy["total"]
        if abs(error) > SUM_TOLERANCE_PCT:
            raise ValueError(f"{label} sum to {sum(parts):.5g} pJ/bit and {whole_label} is {whole:.5g} pJ/bit, "
                             f"{error:+.3f} % of the total apart, beyond {SUM_TOLERANCE_PCT} %")
        errors.append(error)
    return errors[0]


def held_samples(waves, vdd):
    """Differential held node of each phase at its ckd rise, merged in time order, after the settling time."""
    instants, values = [], []
    for phase in "ab":
        edges = measure.crossings(waves.time, waves[f"v(xrx.ckd_{phase})"], vdd / 2, rising=True)
        edges = edges[(edges > SETTLE) & (edges < waves.time[-1] - TAIL / 2)]
        held = waves[f"v(xrx.xphase_{phase}.heldp)"] - waves[f"v(xrx.xphase_{phase}.heldn)"]
        instants.extend(edges)
        values.extend(measure.samples_at(waves.time, held, edges))
    order = np.argsort(instants)
    return np.asarray(values)[order]


def bus_timing(waves, vdd):
    """Earliest and latest change of the 2 GHz bus after an edge of the 1 GHz logic clock, in s."""
    clock = waves["v(clk1g)"]
    edges = np.sort(np.concatenate([measure.crossings(waves.time, clock, vdd / 2, rising=True),
                                    measure.crossings(waves.time, clock, vdd / 2, rising=False)]))
    changes = []
    for phase in "ab":
        for name in BUS:
            wave = waves[f"v({phase}_{name})"]
            for rising in (True, False):
                found = measure.crossings(waves.time, wave, vdd / 2, rising=rising)
                changes.extend(found[found > SETTLE])
    return measure.change_window(changes, edges, 0.5e-9)


def short_channel(channel, folder):
    """The channel with FLIGHT_CUT less delay, written into the run's folder. A missing or garbled channel raises
    ChannelFileError, a ValueError."""
    from ourea.channel import shortened

    return shortened(channel, Path(folder) / Path(channel).name, FLIGHT_CUT)


def run(folder, header, cells, channel, codes, corner, vdd, h1_mv=None, clock_delay=0.0, probes=(), spice_levels=LEVELS):
    """The lane at one corner with these codes: figures, and the held-node samples for the model's agreement."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sent = transmitter.pattern()
    stop = SETTLE + len(sent) * UI + TAIL
    count = int(stop / UI) + 2
    levels = [sent[i % len(sent)] for i in range(count)]
    transmitter.write_source(folder / "transmitter.sp", levels)
    print(f"lane: {corner}, {len(sent)}-symbol pattern, {stop * 1e9:.2f} ns, interpolator code {codes.pi}", flush=True)
    try:
        channel = short_channel(channel, folder)
    except ValueError as error:
        sys.exit(f"lane: {error}")
    start = slow_nodes(folder, header, cells, codes)
    common_mode = start["xrx.vcm"]
    print(f"lane: {len(start)} slow nodes start at their operating point, pad common mode {common_mode:.4f} V", flush=True)

    # Feed every block through its own resistor to measure its energy
    try:
        spice_levels = split_supplies(folder, spice_levels)
    except ValueError as error:
        sys.exit(f"lane: {error}")
    currents = [supply_current(*path) for paths in supply_groups().values() for path in paths]
    simulate(folder, deck(header, cells, channel, folder / "transmitter.sp", codes, stop, clock_delay,
                          common_mode, start, probes, spice_levels, currents))

    try:
        waves, result, energy = evaluate(folder, sent, vdd)
        error_pct = sum_error_pct(energy)
    except ValueError as error:
        sys.exit(f"lane: {error}")
    print("lane: energy by block in pJ/bit, logic excluded: " + ", ".join(
        f"{block} {energy[block]:.4g}" for block in BLOCKS) + f"; their sum is {error_pct:+.3f} % off the total", flush=True)
    figures = {"symbol_errors": result.errors, "symbols_compared": result.compared, "energy_pj_per_bit": energy.pop("total")}
    figures.update({f"energy_{group}_pj_per_bit": value for group, value in energy.items()})
    figures["energy_block_sum_error_pct"] = error_pct
    earliest, latest = bus_timing(waves, vdd)
    figures["bus_change_earliest_ps"] = earliest * 1e12
    figures["bus_change_latest_ps"] = latest * 1e12
    if h1_mv is not None:
        held = held_samples(waves, vdd) * 1e3
        eye = measure.held_inner_eye(held, sent, h1_mv)
        print("lane: held-node inner eyes at the candidates' instant " + ", ".join(f"{height:.1f}" for height in eye.heights)
              + " mV", flush=True)
        figures["held_inner_eye_mv"] = eye.worst
        figures["held_samples_mv"] = held
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the receiver lane on a PRBS7 pattern and compare the symbols.")
    sys.path.insert(0, str(ROOT / "scripts"))
    import corner

    corner.signoff_arguments(parser)
    parser.add_argument("--channel", default=str(ROOT / "build" / "channel" / "channel_10db.sp"))
    parser.add_argument("--codes", required=True, help="codes file, as the training writes it")
    parser.add_argument("--pi", type=int, help="interpolator code in place of the codes file's")
    parser.add_argument("--h1-step-mv", type=float, help="h1 code step, to measure the held-node eye with the tap")
    parser.add_argument("--clock-delay", type=float, default=0.0, help="bench clock delay in s")
    parser.add_argument("--probe", action="append", default=[], help="another node to save, such as xrx.xphase_a.t0")
    args = parser.parse_args()
    folder = corner.run_folder(args, "lane")
    vdd = corner.corners()[args.corner]["vdd"] if not os.environ.get("SIGNOFF_VDD") else float(os.environ["SIGNOFF_VDD"])

    codes = plant.Codes.from_toml(Path(args.codes).read_text())
    if args.pi is not None:
        codes.pi = args.pi
    print(f"lane: codes from {args.codes}", flush=True)
    h1_mv = None if args.h1_step_mv is None else codes.h1 * args.h1_step_mv
    figures = run(folder, args.header, args.cells, args.channel, codes, args.corner, vdd, h1_mv, args.clock_delay, args.probe)
    figures.pop("held_samples_mv", None)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
