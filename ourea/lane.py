"""Lane bench"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from ourea import measure, transmitter, waveform

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
PERIOD = 2 * UI
SETTLE = 2.4e-9
TAIL = 1.6e-9
SLICERS = ("region0", "region1", "region2", "candidate0", "candidate1", "error")
BUS = [f"{kind}{index}" for kind in ("msb", "lsb", "err") for index in range(4)]


def bits(value, width, signed=False):
    """Code bits, LSB first; a signed code is two's complement."""
    low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not low <= value <= high:
        raise ValueError(f"code {value} does not fit {width} {'signed ' if signed else ''}bits")
    return [(value >> i) & 1 for i in range(width)]


def code_levels(codes):
    """Every code pin of rx_top with its logic level."""
    pins = {}
    for name, width, signed, key in (("ctle", 3, False, "ctle"), ("vga", 4, False, "vga"), ("vofs", 6, True, "vga_offset"),
                                     ("d", 6, False, "d"), ("h", 6, False, "h1"), ("e", 7, True, "error"), ("pi", 6, False, "pi")):
        for index, bit in enumerate(bits(codes[key], width, signed)):
            pins[f"{name}{index}"] = bit
    pins["zero"] = int(codes.get("zero", 0))
    for phase in ("a", "b"):
        trims = codes["trim"][phase]
        if len(trims) != len(SLICERS):
            raise ValueError(f"trim.{phase} needs {len(SLICERS)} codes, one for each of {', '.join(SLICERS)}")
        for slicer, value in zip(SLICERS, trims):
            for index, bit in enumerate(bits(value, 6, signed=True)):
                pins[f"trim_{phase}_{slicer}_{index}"] = bit
    return pins


def top_ports():
    text = (ROOT / "spice" / "rx_top.sp").read_text().replace("\n+", " ")
    match = re.search(r"(?m)^\.subckt rx_top (.*)$", text)
    return match[1].split()


def deck(header, cells, channel, source, codes, stop, clock_delay, common_mode, start, probes=()):
    """The lane deck: transmitter, channel, clocks, codes and the receiver."""
    pins = code_levels(codes)
    ports = top_ports()
    header, cells, channel = (Path(path).resolve() for path in (header, cells, channel))
    lines = ["* ourea-rx lane", f".include {header}", f".include {cells}",
             f".include {ROOT / 'spice' / 'rx_phase.sp'}", f".include {ROOT / 'spice' / 'rx_top.sp'}",
             f".include {channel}", f".include {source}", ""]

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
             "v(xrx.xphase_b.heldp)", "v(xrx.xphase_b.heldn)", *(f"v({probe})" for probe in probes)]
    lines += ["", *(f".ic v({name})={value:.6f}" for name, value in start.items())]
    lines += ["", f".tran 0.5p {stop:.4e} 0 1p uic", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "save " + " ".join(saved), "run", "wrdata lane.txt " + " ".join(saved), "echo lane_finished", ".endc", ".end", ""]
    return "\n".join(lines)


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
    print(f"lane: running ngspice in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "lane.log").write_text(log)

    # ngspice can abort with exit code 0, so the run must reach its own last line
    problems = re.findall(r"(?m)^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=).*|.*(?:simulation\(s\) aborted|interrupted due to error"
                          r"|Timestep too small|Unable to open input file|Too (?:few|many) parameters for subcircuit).*)$", log)
    if done.returncode != 0 or problems or "lane_finished" not in log:
        detail = problems[0] if problems else f"exit code {done.returncode}, no end marker"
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
    start, end = times[0], times[0] + result.compared * UI
    energy = measure.energy_pj_per_bit(waves.time, waves["i(vdd)"], vdd, start, end, 2 * result.compared)
    return result, energy


def main():
    parser = argparse.ArgumentParser(description="Run the receiver lane on a PRBS7 pattern and compare the symbols.")
    sys.path.insert(0, str(ROOT / "scripts"))
    import corner

    corner.signoff_arguments(parser)
    parser.add_argument("--channel", default=str(ROOT / "build" / "channel" / "channel_10db.sp"))
    parser.add_argument("--codes", default=str(ROOT / "benches" / "lane_codes.toml"))
    parser.add_argument("--pi", type=int, help="interpolator code in place of the codes file's")
    parser.add_argument("--clock-delay", type=float, default=0.0, help="bench clock delay in s")
    parser.add_argument("--probe", action="append", default=[], help="another node to save, such as xrx.xphase_a.t0")
    args = parser.parse_args()
    folder = corner.run_folder(args, "lane")
    vdd = corner.corners()[args.corner]["vdd"] if not os.environ.get("SIGNOFF_VDD") else float(os.environ["SIGNOFF_VDD"])

    codes = tomllib.loads(Path(args.codes).read_text())
    if args.pi is not None:
        codes["pi"] = args.pi
    sent = transmitter.pattern()
    stop = SETTLE + len(sent) * UI + TAIL
    count = int(stop / UI) + 2
    levels = [sent[i % len(sent)] for i in range(count)]
    transmitter.write_source(folder / "transmitter.sp", levels)
    print(f"lane: {args.corner}, {len(sent)}-symbol pattern, {stop * 1e9:.2f} ns, codes from {args.codes}", flush=True)
    start = slow_nodes(folder, args.header, args.cells, codes)
    common_mode = start["xrx.vcm"]
    print(f"lane: {len(start)} slow nodes start at their operating point, pad common mode {common_mode:.4f} V", flush=True)
    simulate(folder, deck(args.header, args.cells, args.channel, folder / "transmitter.sp", codes, stop, args.clock_delay,
                          common_mode, start, args.probe))

    result, energy = evaluate(folder, sent, vdd)
    print(f"symbol_errors = {result.errors}")
    print(f"symbols_compared = {result.compared}")
    print(f"energy_pj_per_bit = {energy:.5f}")


if __name__ == "__main__":
    main()
