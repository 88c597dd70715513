"""Block runs for the model"""
import argparse
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ourea import plant, transmitter, waveform
from ourea.lane import solver_lines
from ourea.measure import cursor_difference

ROOT = Path(__file__).resolve().parent.parent
UI = plant.UI
PERIOD = plant.PERIOD
BOLTZMANN = 1.380649e-23
VGA_REFERENCE = 8
SLICER_COMMON_MODE = 0.375
TIME_STEP = 1e-12
PULSE_STEP = 1e-12

# Hold run: settle, then two tones through the front end
CLOCK_SETTLE = 1.5e-9
HOLD_SPAN = 1.5e-9
# Two tones, so that the hold fit's instant, gain and memory are told apart (one tone can't)
TONES = ((0.3, 2.3e9), (0.15, 0.9e9))

# Interpolator run: every code in turn in one transient
PI_SETTLE = 2e-9
PI_SPAN = 3 * PERIOD

# Clocked front-end run: both phases on their real clocks, a short PRBS7, through the lane's shortened channel
CLOCKED_SETTLE = 0.6e-9
CLOCKED_SYMBOLS = 36

# Slicer runs
SLICER_EDGE = 10e-12
SLICER_CLOCK_DELAY = 20e-12
SLICER_CYCLES = 4
BISECTIONS = 14
SEARCH_SPAN = 0.08
TRIM_CODES = (-16, 0, 15)
REFERENCE_STEP = 0.05
OVERDRIVES_MV = (0.03, 0.1, 0.3, 1.0, 3.0, 10.0)
APERTURE_SPLITS = (0.2, 0.5, 0.8)
APERTURE_SWING = 0.01
APERTURE_SPAN = 30e-12
APERTURE_BISECTIONS = 8
HISTORY_BISECTIONS = 10
HISTORY_SPAN = 0.004

PROBLEMS = re.compile(r"(?m)^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=).*|.*(?:simulation\(s\) aborted|interrupted due to error"
                      r"|Timestep too small|Unable to open input file|Too (?:few|many) parameters for subcircuit"
                      r"|no such vector|is not available|Cannot alter|unknown parameter).*)$")
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


class BlockRunError(RuntimeError):
    pass


# Running and reading

def simulate(folder, name, text):
    """Run one deck in its own folder and return its log; a run that misses its end marker fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    marker = f"{name}_finished"
    (folder / f"{name}.sp").write_text(text.replace("END_MARKER", marker))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, marker, folder / f"{name}.log", done.returncode)
    return log


def check_log(log, marker, path, returncode=0):
    """Raise on an ngspice error line, a non-zero exit or a missing end marker."""
    problems = PROBLEMS.findall(log)
    if returncode != 0 or problems or not re.search(rf"(?m)^{re.escape(marker)}\s*$", log):
        detail = problems[0].strip() if problems else f"exit code {returncode}, no end marker {marker}"
        raise BlockRunError(f"ngspice failed ({detail}); see {path}")


def figures(log, names, path):
    """The named 'name = value' lines of a log, each present once and finite."""
    found = {}
    for key, value in FIGURE.findall(log):
        found.setdefault(key, []).append(value)
    result = {}
    for name in names:
        values = found.get(name)
        if not values:
            raise BlockRunError(f"{path}: no figure {name}")
        try:
            number = float(values[-1])
        except ValueError:
            raise BlockRunError(f"{path}: figure {name} is {values[-1]!r}, not a number") from None
        if not math.isfinite(number):
            raise BlockRunError(f"{path}: figure {name} is not finite")
        result[name] = number
    return result


def read_table(path, columns):
    """A wrdata file as a dict of arrays, every column present."""
    try:
        waves = waveform.read_wrdata(path, columns)
    except ValueError as error:
        raise BlockRunError(str(error)) from error
    table = {"time": waves.time}
    for column in columns:
        table[column] = waves[column]
    return table


def supply(header):
    """The corner's supply from signoff, else the header's last vdd."""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    values = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not values:
        raise BlockRunError(f"no vdd in {header}")
    return float(values[-1])


def temperature(header):
    """The corner's temperature in degrees C, for kT/C."""
    values = re.findall(r"(?im)^\.temp\s+([0-9.eE+-]+)", Path(header).read_text())
    if not values:
        raise BlockRunError(f"no .temp in {header}")
    return float(values[-1])


# Codes as pin levels

def bits(value, width, signed=False):
    low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not low <= value <= high:
        raise ValueError(f"code {value} does not fit {width} {'signed ' if signed else ''}bits")
    return [(value >> i) & 1 for i in range(width)]


def code_pins(codes, vga=None):
    pins = {}
    fields = (("ctle", 3, False, codes.ctle), ("vga", 4, False, codes.vga if vga is None else vga),
              ("vofs", 6, True, codes.vga_offset), ("d", 6, False, codes.d), ("h", 6, False, codes.h1),
              ("e", 7, True, codes.error), ("pi", 6, False, codes.pi))
    for name, width, signed, value in fields:
        for index, bit in enumerate(bits(value, width, signed)):
            pins[f"{name}{index}"] = bit
    pins["zero"] = int(codes.zero)
    return pins


def code_sources(pins, names):
    return [f"V{name} {name} 0 {{{'vdd' if pins[name] else '0'}}}" for name in names]


def wire_factor(cells):
    """The multiple of cwire on the leaf cells' wire loads, which the loads between cells follow."""
    found = re.findall(r"(?im)^Cwire_\S+\s+\S+\s+\S+\s+\{\s*(?:([0-9.eE+-]+)\s*\*\s*)?cwire\s*\*\s*cscale\s*\}",
                       Path(cells).read_text())
    factors = {float(value or 1) for value in found}
    if len(factors) > 1:
        raise BlockRunError(f"{cells} mixes wire loads of {', '.join(f'{factor:g}' for factor in sorted(factors))} times cwire")
    return factors.pop() if factors else 1.0


def wire_value(factor):
    return "{cwire*cscale}" if factor == 1 else f"{{{factor:g}*cwire*cscale}}"


def wire_loads(nets, cells):
    value = wire_value(wire_factor(cells))
    return [f"Cwire_{net} {net} 0 {value}" for net in nets]


# Deck pieces

FRONT_PINS = [f"ctle{i}" for i in range(3)] + [f"vga{i}" for i in range(4)] + [f"vofs{i}" for i in range(6)] + ["zero"]
DAC_PINS = [f"d{i}" for i in range(6)] + [f"h{i}" for i in range(6)] + [f"e{i}" for i in range(7)]
PI_PINS = [f"pi{i}" for i in range(6)]
LEVELS = ("region0p region0n region1p region1n region2p region2n "
          + " ".join(f"level{b}{c}p level{b}{c}n" for b in range(3) for c in range(4)) + " errorp errorn").split()


def front_end(pins, cells, clocked=False):
    """Termination, CTLE, VGA and bias; the bias outputs of absent blocks go to diode loads as in the sweep bench."""
    lines = ["vdd vdd 0 {vdd}",
             "Xterm rxp rxn vcm vdd 0 term",
             "Xctle rxp rxn ctlep ctlen ctle0 ctle1 ctle2 ib_ctle vdd 0 ctle",
             "Xvga ctlep ctlen vgap vgan vga0 vga1 vga2 vga3 vofs0 vofs1 vofs2 vofs3 vofs4 vofs5 zero ib_vga vdd 0 vga",
             "Xbias ib_ctle ib_vga ib_refdac ib_ckin ib_pi ib_ckbuf vdd 0 bias"]
    loads = ("ib_refdac",) if clocked else ("ib_refdac", "ib_ckin", "ib_pi", "ib_ckbuf")
    for net in loads:
        lines.append(f"N{net} {net} {net} 0 0 nmos_slvt l=20n nfin=3")
    lines += code_sources(pins, FRONT_PINS)
    lines += wire_loads(["vcm", "ctlep", "ctlen", "vgap", "vgan", "ib_ctle", "ib_vga", "ib_refdac", "ib_ckin", "ib_pi", "ib_ckbuf"],
                        cells)
    return lines


def held_loads(tag, inp, inn):
    """Two candidate slicers and the error slicer on a held node, idle, references at the pad common mode."""
    zeros = " ".join(["0"] * 6)
    return [f"Xcandidate0_{tag} {inp} {inn} vcm vcm vcm vcm vcm vcm 0 0 0 0 {zeros} q0_{tag} q0b_{tag} vdd 0 slicer_candidate",
            f"Xcandidate1_{tag} {inp} {inn} vcm vcm vcm vcm vcm vcm 0 0 0 0 {zeros} q1_{tag} q1b_{tag} vdd 0 slicer_candidate",
            f"Xerror_{tag} {inp} {inn} vcm vcm 0 {zeros} qe_{tag} qeb_{tag} vdd 0 slicer"]


def region_loads(tag):
    """Three idle region slicers on the live node."""
    zeros = " ".join(["0"] * 6)
    return [f"Xregion{i}_{tag} vgap vgan vcm vcm 0 {zeros} t{i}_{tag} t{i}b_{tag} vdd 0 slicer" for i in range(3)]


def header_lines(title, header, cells, *includes):
    return [f"* {title}", f".include {Path(header).resolve()}", f".include {Path(cells).resolve()}",
            *(f".include {Path(path).resolve()}" for path in includes), ""]


def start_nodes(folder, header, cells, static):
    """Operating point of the static front end, for a uic start of a run that has no operating point of its own."""
    lines = header_lines("static nodes", header, cells) + static
    lines += [".control", "op", "print all", "echo END_MARKER", ".endc", ".end", ""]
    log = simulate(folder, "start", "\n".join(lines))
    found = dict(re.findall(r"(?m)^(\S+) = (\S+)$", log))
    nodes = {}
    for name, value in found.items():
        if "#" in name or name in ("vdd", "rxp", "rxn", "ib_ckin", "ib_pi", "ib_ckbuf") or name in FRONT_PINS:
            continue
        try:
            nodes[name] = float(value)
        except ValueError:
            continue
    if "vcm" not in nodes or "vgap" not in nodes:
        raise BlockRunError(f"{folder}: the static operating point has no vcm or vgap")
    return nodes


def initial_lines(nodes):
    return [f".ic v({name})={value:.6f}" for name, value in sorted(nodes.items())]


# Front end pulse

def single_symbol(path):
    """A +1 symbol at time 0 from the bench transmitter, back to rest one UI later."""
    level = transmitter.SWING / 2 / 3
    edge = transmitter.EDGE
    points = [(0.0, 0.0), (edge, level), (UI, level), (UI + edge, 0.0)]
    lines = [f"* bench transmitter: one +1 symbol, {edge * 1e12:g} ps edges"]
    lines.append("Vtxp txp 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")")
    lines.append("Vtxn txn 0 PWL(" + " ".join(f"{t:.6g} {-v:.6g}" for t, v in points) + ")")
    Path(path).write_text("\n".join(lines) + "\n")


def channel_delay(channel):
    match = re.search(r"delay=([0-9.eE+-]+)", Path(channel).read_text())
    if not match:
        raise BlockRunError(f"{channel}: no delay in its header")
    return float(match[1])


def pulse_run(folder, header, cells, pins, channel):
    """Pad to held node of one +1 symbol through the channel, the held node tracking, loaded as in a phase."""
    folder = Path(folder)
    static = front_end(pins, cells) + ["Xhold_a vgap vgan vdd 0 heldp heldn vdd 0 th", "Xhold_b vgap vgan vdd 0 heldbp heldbn vdd 0 th"]
    static += wire_loads(["heldp", "heldn", "heldbp", "heldbn"], cells)
    nodes = start_nodes(folder, header, cells, static)
    common_mode = nodes["vcm"]
    delay = channel_delay(channel)
    stop = delay + 4.0e-9
    single_symbol(folder / "transmitter.sp")
    lines = header_lines("front end pulse", header, cells, channel, folder / "transmitter.sp")
    lines += ["Rtxp txp linep 50", "Rtxn txn linen 50", f"Xchannel linep linen farp farn {Path(channel).stem}",
              "Ccouplep farp chargep 100n", "Ccouplen farn chargen 100n",
              f"Vchargep chargep rxp {-common_mode:.6f}", f"Vchargen chargen rxn {-common_mode:.6f}", ""]
    lines += static + held_loads("a", "heldp", "heldn") + held_loads("b", "heldbp", "heldbn") + region_loads("a") + region_loads("b")
    lines += initial_lines(nodes)
    saved = "v(heldp) v(heldn) v(vgap) v(vgan)"
    lines += [*solver_lines(cells), f".tran {TIME_STEP:.3e} {stop:.4e} 0 {TIME_STEP:.3e} uic", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", f"save {saved}", "run", f"wrdata pulse.txt {saved}", "echo END_MARKER", ".endc", ".end", ""]
    simulate(folder, "pulse", "\n".join(lines))
    table = read_table(folder / "pulse.txt", ["v(heldp)", "v(heldn)", "v(vgap)", "v(vgan)"])
    return pulse_from(table, delay, stop)


def pulse_from(table, delay, stop):
    """Uniform pulse in mV from time 0, the level before the channel's delay taken as the baseline."""
    time = table["time"]
    if time[-1] < stop * 0.999:
        raise BlockRunError(f"pulse run ended at {time[-1]:.4e} s, before {stop:.4e} s")
    grid = np.arange(0.0, stop, PULSE_STEP)
    result = {}
    for name, (positive, negative) in (("held", ("v(heldp)", "v(heldn)")), ("live", ("v(vgap)", "v(vgan)"))):
        wave = (table[positive] - table[negative]) * 1e3
        quiet = (time > delay - 300e-12) & (time < delay - 50e-12)
        if quiet.sum() < 10:
            raise BlockRunError("pulse run has too few points before the channel delay for a baseline")
        baseline = float(np.mean(wave[quiet]))
        drift = float(np.ptp(wave[quiet]))
        if drift > 1.0:
            raise BlockRunError(f"{name} node still moves by {drift:.2f} mV before the pulse arrives")
        pulse = np.interp(grid, time, wave) - baseline
        pulse[grid < delay - 50e-12] = 0.0
        result[name] = pulse
    held = result["held"]
    peak = float(held.max())
    if peak < 5.0 or abs(held[-200:]).max() > 0.02 * peak:
        raise BlockRunError(f"pulse peak {peak:.2f} mV or its tail ({abs(held[-200:]).max():.2f} mV) is implausible")
    last = int(np.nonzero(np.abs(held) > 2e-3 * peak)[0][-1])
    end = min(len(held), last + int(4 * UI / PULSE_STEP))
    result["held"] = held[:end]
    result["live"] = result["live"][:end]
    return result


def pulse_shape(pulse, step):
    """Rise time from 10 to 90 % of the peak and width at half the peak of a pulse sampled every step, in s."""
    pulse = np.asarray(pulse, dtype=float)
    top = int(np.argmax(pulse))
    peak = pulse[top]
    if top == 0 or top == len(pulse) - 1 or peak <= 0:
        raise BlockRunError("pulse has no peak inside its record")

    # Interpolate each level on the rising and the falling side of the peak
    def rising(level):
        before = np.flatnonzero(pulse[:top + 1] < level)
        if not len(before):
            raise BlockRunError("pulse starts above 10 % of its peak")
        below = before[-1]
        return (below + (level - pulse[below]) / (pulse[below + 1] - pulse[below])) * step

    def falling(level):
        after = top + np.flatnonzero(pulse[top:] < level)
        if not len(after):
            raise BlockRunError("pulse does not fall below half its peak inside its record")
        below = after[0]
        return (below - 1 + (pulse[below - 1] - level) / (pulse[below - 1] - pulse[below])) * step

    return rising(0.9 * peak) - rising(0.1 * peak), falling(0.5 * peak) - rising(0.5 * peak)


# Front end DC, gain codes, offset, zero switch and noise

def front_dc_run(folder, header, cells, pins, vdd):
    folder = Path(folder)
    lines = header_lines("front end transfer, codes and noise", header, cells)
    lines += [".options sparse", "Vsource sourcep sourcen dc 0 ac 1", "Rsourcep sourcep rxp 50", "Rsourcen sourcen rxn 50"]
    # Leave the idle slicers off both nodes: their latches send every operating point into gmin and source
    # stepping, and without their gate load the noise bandwidth can only be wider
    lines += front_end(pins, cells) + ["Xhold_a vgap vgan vdd 0 heldp heldn vdd 0 th", "Xhold_b vgap vgan vdd 0 heldbp heldbn vdd 0 th"]
    lines += wire_loads(["heldp", "heldn", "heldbp", "heldbn"], cells)
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "op",
               "let offset = v(heldp) - v(heldn)", "echo front_offset_v = $&offset",
               "dc vsource -0.8 0.8 0.02", "let transfer = v(heldp) - v(heldn)", "wrdata transfer.txt transfer", "destroy all"]

    # Gain of every VGA code about zero input
    for code in range(16):
        for bit, level in enumerate(bits(code, 4)):
            control.append(f"alter vvga{bit} dc = {vdd * level}")
        control += ["dc vsource -0.02 0.02 0.04", "let out = v(heldp) - v(heldn)",
                    "let gain = (out[1] - out[0]) / 0.04", f"echo vga_gain{code} = $&gain", "destroy all"]
    for bit, level in enumerate(bits(VGA_REFERENCE, 4)):
        control.append(f"alter vvga{bit} dc = {vdd * level}")

    # Offset trim at two codes, then the zero switch against a pad level
    for name, code in (("low", -16), ("high", 15)):
        for bit, level in enumerate(bits(code, 6, signed=True)):
            control.append(f"alter vvofs{bit} dc = {vdd * level}")
        control += ["op", "let out = v(heldp) - v(heldn)", f"echo vofs_{name}_v = $&out", "destroy all"]
    for bit in range(6):
        control.append(f"alter vvofs{bit} dc = 0")
    for state, level in (("open", 0), ("shut", vdd)):
        control.append(f"alter vzero dc = {level}")
        for point in (0.0, 0.2):
            control += [f"alter vsource dc = {point}", "op", "let out = v(heldp) - v(heldn)",
                        f"echo zero_{state}_{int(point * 10)} = $&out", "destroy all"]
    control += ["alter vzero dc = 0", "alter vsource dc = 0"]

    # Noise at the held node, integrated
    control += ["noise v(heldp, heldn) vsource dec 20 1meg 100g", "setplot noise2", "let total = onoise_total",
                "echo front_noise_v = $&total", "echo END_MARKER", ".endc", ".end", ""]
    log = simulate(folder, "front_dc", "\n".join(lines + control))
    names = (["front_offset_v", "vofs_low_v", "vofs_high_v", "front_noise_v"] + [f"vga_gain{code}" for code in range(16)]
             + [f"zero_{state}_{point}" for state in ("open", "shut") for point in (0, 2)])
    result = figures(log, names, folder / "front_dc.log")
    data = np.loadtxt(folder / "transfer.txt", skiprows=1)
    if data.ndim != 2 or data.shape[0] < 20:
        raise BlockRunError(f"{folder / 'transfer.txt'}: the transfer sweep is short")
    result["transfer"] = data
    return result


def compression(sweep):
    """Fit out = c tanh(g x / c) + offset to the held node against the pad, and return c in mV and g."""
    pad = sweep[:, 0] / 2
    out = sweep[:, -1] * 1e3
    offset = float(np.interp(0.0, pad, out))
    out = out - offset
    small = np.abs(pad) <= 0.02
    slope = float(np.polyfit(pad[small], out[small], 1)[0])
    best = None
    for limit in np.geomspace(20.0, 5000.0, 600):
        error = float(np.sum((limit * np.tanh(slope * pad / limit) - out) ** 2))
        if best is None or error < best[0]:
            best = (error, limit)
    rms = math.sqrt(best[0] / len(pad))
    return best[1], slope, rms


# Reference DAC

def refdac_run(folder, header, cells, vdd):
    folder = Path(folder)
    lines = header_lines("reference levels", header, cells)
    lines += ["vdd vdd 0 {vdd}", "Xbias ib_ctle ib_vga ib_refdac ib_ckin ib_pi ib_ckbuf vdd 0 bias",
              f"Xrefdac {' '.join(DAC_PINS)} ib_refdac {' '.join(LEVELS)} vdd 0 refdac"]
    for net in ("ib_ctle", "ib_vga", "ib_ckin", "ib_pi", "ib_ckbuf"):
        lines.append(f"N{net} {net} {net} 0 0 nmos_slvt l=20n nfin=3")
    lines += [f"V{pin} {pin} 0 0" for pin in DAC_PINS] + wire_loads(LEVELS + ["ib_refdac"], cells)
    control = [".control"]
    for tag, (d, h1, error) in (("a", (16, 8, -24)), ("b", (40, 40, 24))):
        values = bits(d, 6) + bits(h1, 6) + bits(error, 7, signed=True)
        control += [f"alter v{pin} dc = {vdd * level}" for pin, level in zip(DAC_PINS, values)]
        control += ["op", "let region0 = v(region0p) - v(region0n)", "let region2 = v(region2p) - v(region2n)",
                    "let spread = v(level13p) - v(level13n) - v(level10p) + v(level10n)", "let error = v(errorp) - v(errorn)",
                    f"echo region0_{tag} = $&region0", f"echo region2_{tag} = $&region2",
                    f"echo spread_{tag} = $&spread", f"echo error_{tag} = $&error", "destroy all"]
    control += ["echo END_MARKER", ".endc", ".end", ""]
    log = simulate(folder, "refdac", "\n".join(lines + control))
    values = figures(log, [f"{name}_{tag}" for name in ("region0", "region2", "spread", "error") for tag in "ab"], folder / "refdac.log")
    d_step = (values["region2_b"] - values["region2_a"]) / (2 * 24) * 1e3
    d_step_low = (values["region0_a"] - values["region0_b"]) / (2 * 24) * 1e3
    h1_step = (values["spread_b"] - values["spread_a"]) / (6 * 32) * 1e3
    error_step = (values["error_b"] - values["error_a"]) / 48 * 1e3
    if min(d_step, d_step_low, h1_step, error_step) <= 0:
        raise BlockRunError(f"reference steps have a wrong sign: d {d_step:.3f} and {d_step_low:.3f}, h1 {h1_step:.3f}, "
                            f"error {error_step:.3f} mV")
    return {"d_step_mv": (d_step + d_step_low) / 2, "h1_step_mv": h1_step, "error_step_mv": error_step}


# Clock path, interpolator curve and the held node's sampling instant

def clock_lines(pins, cells):
    """Bench clocks, ckin, pi and ckbuf at the code in use, with phase A's and B's T/H on their hold clocks."""
    lines = []

    # Bench clocks through 50 ohm, ckip rising at 0 as in the lane
    for name, delay, high in (("ckip", 0, True), ("ckin", 0, False), ("ckqp", UI / 2, True), ("ckqn", UI / 2, False)):
        first, second = (0.3, 0.6) if high else (0.6, 0.3)
        lines += [f"V{name} {name}_source 0 PULSE({first} {second} {delay:.4e} 15p 15p 47.5p 125p)", f"R{name} {name}_source {name} 50"]
    lines += code_sources(pins, PI_PINS)
    lines += ["Xckin ckip ckin ckqp ckqn ib_ckin clock_ip clock_in clock_qp clock_qn vdd 0 ckin",
              f"Xpi clock_ip clock_in clock_qp clock_qn {' '.join(PI_PINS)} ib_pi pip pin vdd 0 pi",
              "Xckbuf pip pin ib_ckbuf ck_a ck_b ckd_a ckdb_a ckd_b ckdb_b trk_a trkb_a trk_b trkb_b clk2g_a clk2g_b clk1g vdd 0 ckbuf",
              "Xhold_a vgap vgan trk_a trkb_a heldp heldn vdd 0 th", "Xhold_b vgap vgan trk_b trkb_b heldbp heldbn vdd 0 th"]

    # Loads of the clock outputs that drive no cell here, as in the held-skew review bench
    lines += ["Cck_a ck_a 0 4.5f", "Cck_b ck_b 0 4.5f", "Cckd_a ckd_a 0 12.5f", "Cckd_b ckd_b 0 12.5f", "Cckdb_a ckdb_a 0 8f",
              "Cckdb_b ckdb_b 0 8f", "Cclk2g_a clk2g_a 0 6f", "Cclk2g_b clk2g_b 0 6f", "Cclk1g clk1g 0 2f"]
    lines += wire_loads(["heldp", "heldn", "heldbp", "heldbn", "clock_ip", "clock_in", "clock_qp", "clock_qn", "pip", "pin",
                         "ck_a", "ck_b", "ckd_a", "ckd_b", "trk_a", "trkb_a", "trk_b", "trkb_b"], cells)
    return lines


def interpolator_run(folder, header, cells, vdd):
    """Output crossing of ckin and pi at every code, the codes stepped in turn through one transient.

    Each crossing is the first rise 250 ps or more into the clock period in which its code is set, as in the pi
    bench. ckbuf is left out, and the hold run takes its delay at the code in use.
    """
    folder = Path(folder)
    lines = header_lines("interpolator output at every code", header, cells)
    lines += ["vdd vdd 0 {vdd}", "Xbias ib_ctle ib_vga ib_refdac ib_ckin ib_pi ib_ckbuf vdd 0 bias"]
    for net in ("ib_ctle", "ib_vga", "ib_refdac", "ib_ckbuf"):
        lines.append(f"N{net} {net} {net} 0 0 nmos_slvt l=20n nfin=3")
    for name, delay, high in (("ckip", 0, True), ("ckin", 0, False), ("ckqp", UI / 2, True), ("ckqn", UI / 2, False)):
        first, second = (0.3, 0.6) if high else (0.6, 0.3)
        lines += [f"V{name} {name}_source 0 PULSE({first} {second} {delay:.4e} 15p 15p 47.5p 125p)", f"R{name} {name}_source {name} 50"]

    # Hold code 0 for PI_SETTLE, then step the code every PI_SPAN, 5 to 15 ps into a clock period. The window
    # tap of the retimed cell (5 fF and 50 kOhm) settles over about 2 ns, so a run from an operating point reads
    # crossings up to 0.6 ps early at ss. Only the first code pays for the operating point.
    starts = [PI_SETTLE + code * PI_SPAN for code in range(plant.PI_CODES)]
    for bit in range(6):
        levels = [bits(code, 6)[bit] for code in range(plant.PI_CODES)]
        points = [f"0 {vdd * levels[0]}"]
        for code in range(1, plant.PI_CODES):
            if levels[code] != levels[code - 1]:
                points += [f"{starts[code] + 5e-12:.6e} {vdd * levels[code - 1]}", f"{starts[code] + 15e-12:.6e} {vdd * levels[code]}"]
        lines.append(f"Vpi{bit} pi{bit} 0 PWL({' '.join(points)})")
    lines += ["Xckin ckip ckin ckqp ckqn ib_ckin clock_ip clock_in clock_qp clock_qn vdd 0 ckin",
              f"Xpi clock_ip clock_in clock_qp clock_qn {' '.join(PI_PINS)} ib_pi pip pin vdd 0 pi",
              "Cloadp pip 0 2f", "Cloadn pin 0 2f"]
    lines += wire_loads(["clock_ip", "clock_in", "clock_qp", "clock_qn", "pip", "pin", "ib_ckin", "ib_pi"], cells)
    # A largest step of 1 ps moves no crossing by more than 0.01 ps from a run at 0.5 ps at ss, in half the CPU time
    control = [*solver_lines(cells), ".control", "save v(pip) v(pin)", f"tran 0.5p {starts[-1] + PI_SPAN:.6e} 0 1p",
               "let output = v(pip) - v(pin)"]
    for code, start in enumerate(starts):
        control += ["let crossing = -1", f"meas tran crossing when output=0 rise=1 td={start + 250e-12:.6e}",
                    f"let crossing = crossing - {start:.6e}", f"echo crossing{code} = $&crossing"]
    control += ["echo END_MARKER", ".endc", ".end", ""]
    log = simulate(folder, "interpolator", "\n".join(lines + control))
    values = figures(log, [f"crossing{code}" for code in range(plant.PI_CODES)], folder / "interpolator.log")
    crossings = np.array([values[f"crossing{code}"] for code in range(plant.PI_CODES)])
    if np.any(crossings < 250e-12) or np.any(crossings > 400e-12):
        bad = [code for code, value in enumerate(crossings) if not 250e-12 <= value <= 400e-12]
        raise BlockRunError(f"interpolator run: no output crossing after 250 ps at codes {bad}")
    return crossings


def hold_run(folder, header, cells, pins, vdd):
    """The whole clock path at the code in use, the held node against a tracking copy, two tones through the front end."""
    folder = Path(folder)
    static = front_end(pins, cells) + ["Xtrack vgap vgan vdd 0 trackp trackn vdd 0 th"]
    nodes = start_nodes(folder, header, cells, static)
    stop = CLOCK_SETTLE + HOLD_SPAN
    lines = header_lines("held against tracked node", header, cells)
    (first, first_hz), (second, second_hz) = TONES
    lines += [f"Vfirst sourcep sourcem SIN(0 {first} {first_hz:.4g})", f"Vsecond sourcem sourcen SIN(0 {second} {second_hz:.4g})",
              "Rsourcep sourcep rxp 50", "Rsourcen sourcen rxn 50"]
    lines += front_end(pins, cells, clocked=True) + ["Xtrack vgap vgan vdd 0 trackp trackn vdd 0 th"] + \
        wire_loads(["trackp", "trackn"], cells)
    lines += clock_lines(pins, cells)
    lines += held_loads("a", "heldp", "heldn") + held_loads("t", "trackp", "trackn")
    lines += initial_lines(nodes)
    saved = "v(trk_a) v(ck_a) v(ckd_a) v(pip) v(pin) v(heldp) v(heldn) v(trackp) v(trackn)"
    lines += [*solver_lines(cells), f".tran {TIME_STEP:.3e} {stop:.4e} 0 {TIME_STEP:.3e} uic", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=12", f"save {saved}", "run", f"wrdata hold.txt {saved}", "echo END_MARKER",
              ".endc", ".end", ""]
    simulate(folder, "hold", "\n".join(lines))
    return read_table(folder / "hold.txt", saved.split())


def crossing(time, wave, level, rising, start, stop):
    """First crossing of level inside [start, stop), linearly interpolated, or None."""
    inside = np.flatnonzero((time >= start) & (time < stop))
    if len(inside) < 2:
        return None

    # Take one sample past the window, so that a crossing just before its end is seen
    inside = np.append(inside, min(inside[-1] + 1, len(time) - 1))
    t, w = time[inside], wave[inside]
    above = w >= level
    found = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    for i in found:
        moment = float(t[i] + (level - w[i]) * (t[i + 1] - t[i]) / (w[i + 1] - w[i]))
        if start <= moment < stop:
            return moment
    return None


def clock_figures(crossings, table, code, vdd):
    """Phase A's sampling instant at every code: interpolator crossing, ckbuf delay to the hold start, T/H offset."""
    time = table["time"]
    half = vdd / 2
    output = table["v(pip)"] - table["v(pin)"]
    delays, ckd_delays, hold_delays, slews, tracking = [], [], [], [], []
    start = CLOCK_SETTLE
    while start < time[-1] - PERIOD - 30e-12:
        hold = crossing(time, table["v(trk_a)"], half, False, start, start + PERIOD)
        if hold is None:
            raise BlockRunError(f"hold run: no hold start between {start * 1e9:.3f} and {(start + PERIOD) * 1e9:.3f} ns")
        track = crossing(time, table["v(trk_a)"], half, True, hold - PERIOD, hold)
        if track is not None:
            tracking.append(hold - track)
        edge = crossing(time, output, 0.0, True, hold - PERIOD, hold)
        ck = crossing(time, table["v(ck_a)"], half, True, hold - PERIOD, hold)
        ckd = crossing(time, table["v(ckd_a)"], half, True, ck, ck + PERIOD) if ck is not None else None
        if edge is None or ckd is None:
            raise BlockRunError(f"hold run: no interpolator, ck_a or ckd_a edge before the hold start at {hold * 1e9:.3f} ns")
        delays.append(hold - edge)
        hold_delays.append(hold - ck)
        ckd_delays.append(ckd - ck)
        step = 0.5e-12
        slews.append(float((np.interp(edge + step, time, output) - np.interp(edge - step, time, output)) / (2 * step)))
        start = hold + PERIOD / 2
    if not tracking:
        raise BlockRunError("hold run: trk_a never rises before a hold start, so the tracking time is unknown")
    if np.ptp(delays) > 0.5e-12:
        raise BlockRunError(f"hold run: ckbuf delay varies by {np.ptp(delays) * 1e12:.2f} ps over the run; it has not settled")
    fit = hold_offset(table, vdd)
    shift = fit["shift"]
    delay = float(np.median(delays))
    instants = (np.asarray(crossings) + delay + shift) % PERIOD
    steps = np.diff(np.unwrap(instants / PERIOD * 2 * np.pi)) / (2 * np.pi) * PERIOD
    return {"pi_time": [float(value) for value in instants], "ckbuf_delay_ps": delay * 1e12, "hold_offset_ps": shift * 1e12,
            "pedestal_mv": fit["pedestal"], "fit_residual_mv": fit["residual"], "hold_gain": fit["gain"],
            "hold_memory": fit["memory"], "ckd_delay_ps": float(np.median(ckd_delays)) * 1e12,
            "ck_to_hold_ps": float(np.median(hold_delays)) * 1e12, "max_step_ps": float(np.max(np.abs(steps))) * 1e12,
            "pi_slew_v_per_ps": float(np.mean(slews)) * 1e-12, "code": code,
            "tracking_ps": float(np.median(tracking)) * 1e12}


def hold_offset(table, vdd):
    """Offset from the hold start at which the held value follows the tracked node, fitted over every hold with the
    T/H's gain, its memory of its own previous held value and its pedestal.

    A T/H that tracks too briefly to settle holds gain x(t) + memory y(k-1) + pedestal, with gain + memory near 1;
    the clocked run carries both terms into the plant, so the fit only has to find the instant.
    """
    time = table["time"]
    held = (table["v(heldp)"] - table["v(heldn)"]) * 1e3
    tracked = (table["v(trackp)"] - table["v(trackn)"]) * 1e3
    holds = []
    start = CLOCK_SETTLE
    while True:
        hold = crossing(time, table["v(trk_a)"], vdd / 2, False, start, time[-1] - 30e-12)
        if hold is None:
            break
        holds.append(hold)
        start = hold + PERIOD / 2
    if len(holds) < 8:
        raise BlockRunError(f"hold run: {len(holds)} hold starts after the settling time, at least 8 needed")
    holds = np.array(holds)
    values = np.interp(holds + 20e-12, time, held)
    best = None
    for shift in np.arange(-25e-12, 15e-12, 0.05e-12):
        estimate = np.interp(holds[1:] + shift, time, tracked)
        terms = np.column_stack([estimate, values[:-1], np.ones(len(estimate))])
        (gain, memory, pedestal), *_ = np.linalg.lstsq(terms, values[1:], rcond=None)
        residual = float(np.sqrt(np.mean((terms @ (gain, memory, pedestal) - values[1:]) ** 2)))
        if best is None or residual < best["residual"]:
            best = {"residual": residual, "shift": float(shift), "gain": float(gain), "memory": float(memory),
                    "pedestal": float(pedestal)}
    if best["residual"] > 2.0:
        raise BlockRunError(f"hold run: held values miss the tracked node by {best['residual']:.2f} mV rms at the best "
                            "offset, gain and memory")
    if not 0.5 < best["gain"] < 1.1 or abs(best["memory"]) > 0.5:
        raise BlockRunError(f"hold run: the held values follow the tracked node with gain {best['gain']:.3f} and memory "
                            f"{best['memory']:.3f} of the previous hold, not a sampler")
    return best


def clock_noise_run(folder, header, cells, pins, vdd):
    """Noise of ckin and the interpolator output with the bench clocks held at their crossing."""
    folder = Path(folder)
    lines = header_lines("clock path noise at the crossing", header, cells)
    lines += [".options sparse", "vdd vdd 0 {vdd}", "Xbias ib_ctle ib_vga ib_refdac ib_ckin ib_pi ib_ckbuf vdd 0 bias"]
    for net in ("ib_ctle", "ib_vga", "ib_refdac", "ib_ckbuf"):
        lines.append(f"N{net} {net} {net} 0 0 nmos_slvt l=20n nfin=3")
    lines += ["Vcross cross 0 dc 0.45 ac 1"]
    for name in ("ckip", "ckin", "ckqp", "ckqn"):
        lines.append(f"R{name} cross {name} 50")
    lines += ["Xckin ckip ckin ckqp ckqn ib_ckin clock_ip clock_in clock_qp clock_qn vdd 0 ckin",
              f"Xpi clock_ip clock_in clock_qp clock_qn {' '.join(PI_PINS)} ib_pi pip pin vdd 0 pi",
              "Cloadp pip 0 2f", "Cloadn pin 0 2f"]
    lines += code_sources(pins, PI_PINS) + wire_loads(["clock_ip", "clock_in", "clock_qp", "clock_qn", "pip", "pin"], cells)
    lines += [".control", "op", "noise v(pip, pin) vcross dec 20 1meg 100g", "setplot noise2", "let total = onoise_total",
              "echo clock_noise_v = $&total", "echo END_MARKER", ".endc", ".end", ""]
    log = simulate(folder, "clock_noise", "\n".join(lines))
    return figures(log, ["clock_noise_v"], folder / "clock_noise.log")["clock_noise_v"]


# Slicers

def slicer_clock(tag, vdd):
    return [f"Vck_{tag} ck_{tag}_source 0 PULSE(0 {vdd} {SLICER_CLOCK_DELAY:.3e} {SLICER_EDGE:.3e} {SLICER_EDGE:.3e} "
            f"{PERIOD / 2 - SLICER_EDGE:.4e} {PERIOD:.4e})", f"Rck_{tag} ck_{tag}_source ck_{tag} 50"]


def trim_nets(code):
    return " ".join("vdd" if bit else "0" for bit in bits(code, 6, signed=True))


def dc_input(tag, value, reference=0.0):
    cm = SLICER_COMMON_MODE
    return [f"Vinp_{tag} inp_{tag}_source 0 {cm + value / 2:.7f}", f"Rinp_{tag} inp_{tag}_source inp_{tag} 50",
            f"Vinn_{tag} inn_{tag}_source 0 {cm - value / 2:.7f}", f"Rinn_{tag} inn_{tag}_source inn_{tag} 50",
            f"Vrefp_{tag} refp_{tag} 0 {cm + reference / 2:.7f}", f"Vrefn_{tag} refn_{tag} 0 {cm - reference / 2:.7f}"]


def threshold_instances(vdd):
    """Every slicer whose threshold is bisected: region slicer trims, the reference path, the candidate pairs."""
    instances = {}
    for code in TRIM_CODES:
        tag = f"trim{code + 32}"
        instances[tag] = (0.0, lambda value, tag=tag, code=code: dc_input(tag, value) + slicer_clock(tag, vdd) + [
            f"X{tag} inp_{tag} inn_{tag} refp_{tag} refn_{tag} ck_{tag} {trim_nets(code)} q_{tag} qb_{tag} vdd 0 slicer"])
    instances["reference"] = (REFERENCE_STEP, lambda value: dc_input("reference", value, REFERENCE_STEP) + slicer_clock("reference", vdd) + [
        f"Xreference inp_reference inn_reference refp_reference refn_reference ck_reference {trim_nets(0)} q_reference qb_reference vdd 0 slicer"])
    for pair in range(3):
        tag = f"pair{pair}"
        enables = " ".join("vdd" if index == pair else "0" for index in range(3))
        instances[tag] = (0.0, lambda value, tag=tag, enables=enables: dc_input(tag, value) + slicer_clock(tag, vdd) + [
            f"X{tag} inp_{tag} inn_{tag} " + " ".join(f"refp_{tag} refn_{tag}" for _ in range(3))
            + f" {enables} ck_{tag} {trim_nets(0)} q_{tag} qb_{tag} vdd 0 slicer_candidate"])
    tag = "pair1reference"
    instances[tag] = (REFERENCE_STEP, lambda value: dc_input(tag, value, REFERENCE_STEP) + slicer_clock(tag, vdd) + [
        f"X{tag} inp_{tag} inn_{tag} " + " ".join(f"refp_{tag} refn_{tag}" for _ in range(3))
        + f" 0 vdd 0 ck_{tag} {trim_nets(0)} q_{tag} qb_{tag} vdd 0 slicer_candidate"])
    return instances


def decide_lines(tags, vdd):
    stop = SLICER_CLOCK_DELAY + (SLICER_CYCLES - 1) * PERIOD + 100e-12

    # Start each latch on one side, because the symmetric point defeats the operating point
    lines = [f".nodeset v(q_{tag})=0 v(qb_{tag})={vdd}" for tag in tags]
    lines += [f".tran 0.5p {stop:.4e}", ".control", "run"]
    for tag in tags:
        lines += [f"let decision = v(q_{tag})[length(v(q_{tag})) - 1]", f"echo decision_{tag} = $&decision"]
    return lines + ["echo END_MARKER", ".endc", ".end", ""]


def bisect(folder, name, build, steps, span, vdd, rising_high=True, undecided_ends=False):
    """Bisect one slicer deck's free value for the flip of its decision, one single-instance transient a step.

    Each instance runs alone, because the operating point of several latches together fails. With undecided_ends,
    a step that leaves the slicer undecided ends the search there, since the value is then within the slicer's
    metastable window of the flip.
    """
    low, high = -span, span
    for step in range(steps):
        middle = (low + high) / 2
        lines = header_lines(f"slicer {name}, step {step}", header_of(folder), cells_of(folder)) + ["vdd vdd 0 {vdd}",
                 f"Vcm vcm 0 {SLICER_COMMON_MODE}"]
        log = simulate(folder, name, "\n".join(lines + build(middle) + decide_lines([name], vdd)))
        level = figures(log, [f"decision_{name}"], folder / f"{name}.log")[f"decision_{name}"]
        if 0.2 * vdd < level < 0.8 * vdd:
            if undecided_ends:
                return middle
            raise BlockRunError(f"slicer {name} is undecided ({level:.3f} V) at step {step}")
        if (level > vdd / 2) == rising_high:
            high = middle
        else:
            low = middle
    if low <= -span * 0.999 or high >= span * 0.999:
        raise BlockRunError(f"slicer {name}: the flip lies outside +-{span:g} of the search")
    return (low + high) / 2


def header_of(folder):
    return Path(folder) / "header.spice"


def cells_of(folder):
    return Path(folder) / "cells.spice"


def prepare(folder, header, cells):
    """Point the slicer folder's own header and cells files at the corner's, so that every small deck names them alike."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_of(folder).write_text(f"* corner header\n.include {Path(header).resolve()}\n")
    cells_of(folder).write_text(f"* leaf cells\n.include {Path(cells).resolve()}\n")


def threshold_run(folder, header, cells, vdd):
    folder = Path(folder)
    prepare(folder, header, cells)
    result = {}
    for tag, (_, build) in threshold_instances(vdd).items():
        steps = BISECTIONS if tag == "trim32" else BISECTIONS - 4 if tag.endswith("reference") else BISECTIONS - 5
        result[tag] = bisect(folder, tag, build, steps, SEARCH_SPAN, vdd)
    return result


def timing_instance(tag, overdrive, threshold, vdd, metered=False):
    """A region slicer that flips to a small overdrive at its fourth clock, driving a refsel and a candidate's enables."""
    lines = []
    switch = SLICER_CLOCK_DELAY + (SLICER_CYCLES - 1) * PERIOD - 40e-12
    cm = SLICER_COMMON_MODE
    before = threshold - 0.01
    after = threshold + overdrive
    for side, sign in (("p", 1), ("n", -1)):
        lines += [f"Vin{side}_{tag} in{side}_{tag}_source 0 PWL(0 {cm + sign * before / 2:.8f} {switch:.4e} {cm + sign * before / 2:.8f} "
                  f"{switch + 15e-12:.4e} {cm + sign * after / 2:.8f})", f"Rin{side}_{tag} in{side}_{tag}_source in{side}_{tag} 50"]
    lines += slicer_clock(tag, vdd)
    ground = f"vss_{tag}" if metered else "0"
    lines += [f"X{tag} inp_{tag} inn_{tag} vcm vcm ck_{tag} {trim_nets(0)} q_{tag} qb_{tag} vdd {ground} slicer",
              f"Xselect_{tag} " + " ".join(["vcm"] * 18) + f" vdd 0 0 0 vdd vdd vdd 0 vdd q_{tag} 0 "
              f"rp0_{tag} rn0_{tag} rp1_{tag} rn1_{tag} rp2_{tag} rn2_{tag} en0_{tag} en1_{tag} en2_{tag} vdd 0 refsel",
              f"Xload_{tag} vcm vcm rp0_{tag} rn0_{tag} rp1_{tag} rn1_{tag} rp2_{tag} rn2_{tag} en0_{tag} en1_{tag} en2_{tag} "
              f"0 {trim_nets(0)} ql_{tag} qlb_{tag} vdd 0 slicer_candidate"]
    if metered:
        lines.append(f"Vmeter_{tag} vss_{tag} 0 0")
    return lines


def aperture_instance(tag, split, threshold, start, vdd):
    """A region slicer whose input steps from below to above its threshold near the fourth clock edge."""
    edge = SLICER_CLOCK_DELAY + (SLICER_CYCLES - 1) * PERIOD + SLICER_EDGE / 2
    below = threshold - APERTURE_SWING * split * 2
    above = threshold + APERTURE_SWING * (1 - split) * 2
    step = edge + start
    cm = SLICER_COMMON_MODE
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        lines += [f"Vin{side}_{tag} in{side}_{tag}_source 0 PWL(0 {cm + sign * below / 2:.8f} {step - 1e-12:.5e} "
                  f"{cm + sign * below / 2:.8f} {step + 1e-12:.5e} {cm + sign * above / 2:.8f})",
                  f"Rin{side}_{tag} in{side}_{tag}_source in{side}_{tag} 50"]
    lines += slicer_clock(tag, vdd)
    lines.append(f"X{tag} inp_{tag} inn_{tag} vcm vcm ck_{tag} {trim_nets(0)} q_{tag} qb_{tag} vdd 0 slicer")
    return lines


def timing_run(folder, header, cells, vdd, threshold):
    """Regeneration, enable delay and integrating capacitance at small overdrives; the aperture by bisection of a step time."""
    folder = Path(folder)
    prepare(folder, header, cells)
    common = ["vdd vdd 0 {vdd}", f"Vcm vcm 0 {SLICER_COMMON_MODE}"]
    stop = SLICER_CLOCK_DELAY + SLICER_CYCLES * PERIOD

    # Take the threshold after the runs' own history of low decisions, which a slicer with a little memory of its
    # last decisions moves by more than the smallest overdrive
    shift = bisect(folder, "history", lambda value: timing_instance("history", value, threshold, vdd), HISTORY_BISECTIONS,
                   HISTORY_SPAN, vdd, undecided_ends=True)
    threshold = threshold + shift
    tables = []
    for index, overdrive in enumerate(OVERDRIVES_MV):
        tag = f"over{index}"
        metered = index == len(OVERDRIVES_MV) - 1
        saved = [f"v(ck_{tag})", f"v(q_{tag})"] + [f"v(en{i}_{tag})" for i in range(3)]
        if metered:
            saved += [f"v(x{tag}.sump)", f"v(x{tag}.sumn)", f"i(vmeter_{tag})"]
        lines = header_lines(f"region slicer timing, {overdrive:g} mV", header_of(folder), cells_of(folder)) + common
        lines += timing_instance(tag, overdrive * 1e-3, threshold, vdd, metered)
        lines += [f".nodeset v(q_{tag})=0 v(qb_{tag})={vdd}", f".tran 0.25p {stop:.4e} 0 0.25p", ".control",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "save " + " ".join(saved), "run",
                  f"wrdata {tag}.txt " + " ".join(saved), "echo END_MARKER", ".endc", ".end", ""]
        simulate(folder, tag, "\n".join(lines))
        tables.append(read_table(folder / f"{tag}.txt", saved))
    result = timing_figures(tables, vdd)
    result["history_shift_mv"] = shift * 1e3

    # Bisect each step time for its share of the decision; a later step leaves the lower level in charge
    instants = []
    for index, split in enumerate(APERTURE_SPLITS):
        tag = f"aperture{index}"
        build = (lambda start, tag=tag, split=split: aperture_instance(tag, split, threshold, start, vdd))
        instants.append(bisect(folder, tag, build, APERTURE_BISECTIONS, APERTURE_SPAN, vdd, rising_high=False))
    result["sampling_instant_ps"] = instants[1] * 1e12
    result["aperture_ps"] = abs(instants[0] - instants[2]) * 1e12
    return result


def timing_figures(tables, vdd):
    half = vdd / 2
    edge_time = SLICER_CLOCK_DELAY + (SLICER_CYCLES - 1) * PERIOD
    q_delays, enable_delays = [], []
    for index, table in enumerate(tables):
        tag = f"over{index}"
        time = table["time"]
        ck = crossing(time, table[f"v(ck_{tag})"], half, True, edge_time - 20e-12, edge_time + 40e-12)
        if ck is None:
            raise BlockRunError(f"timing run {tag}: no fourth clock edge")
        q = crossing(time, table[f"v(q_{tag})"], half, True, ck, ck + PERIOD)
        changes = []
        for pin in range(3):
            wave = table[f"v(en{pin}_{tag})"]
            before = float(np.interp(ck, time, wave))
            found = crossing(time, wave, half, before < half, ck, ck + PERIOD)
            if found is not None:
                changes.append(found)
        if q is None or not changes:
            raise BlockRunError(f"timing run {tag}: the slicer or its enables never resolved within a clock period")
        q_delays.append(q - ck)
        enable_delays.append(max(changes) - ck)

    # Regeneration: delay = a - tau ln(overdrive), fitted from 0.03 to 3 mV
    overdrive = np.array(OVERDRIVES_MV)
    chosen = (overdrive >= 0.03) & (overdrive <= 3.0)
    slope, intercept = np.polyfit(np.log(overdrive[chosen]), np.array(q_delays)[chosen], 1)
    enable_slope, enable_intercept = np.polyfit(np.log(overdrive[chosen]), np.array(enable_delays)[chosen], 1)
    if slope >= 0 or enable_slope >= 0:
        raise BlockRunError("timing run: the slicer does not slow down at smaller overdrives")

    # Integrating capacitance from the charge the tail draws while the summing nodes fall by 0.15 V
    table = tables[-1]
    last = f"over{len(tables) - 1}"
    time = table["time"]
    common = (table[f"v(x{last}.sump)"] + table[f"v(x{last}.sumn)"]) / 2
    current = np.abs(table[f"i(vmeter_{last})"])
    quiet = (time > ck - 30e-12) & (time < ck - 15e-12)
    start = ck - 15e-12
    level = float(np.interp(start, time, common))
    end = crossing(time, common, level - 0.15, False, start, ck + PERIOD / 2)
    if end is None or not quiet.any():
        raise BlockRunError(f"timing run {last}: the summing nodes never fell by 0.15 V")
    inside = (time >= start) & (time <= end)
    charge = float(np.trapezoid(current[inside] - np.mean(current[quiet]), time[inside]))
    capacitance = charge / 2 / (level - float(np.interp(end, time, common)))
    return {"regeneration_ps": -slope * 1e12, "delay_intercept_ps": intercept * 1e12,
            "enable_tau_ps": -enable_slope * 1e12, "enable_intercept_ps": enable_intercept * 1e12,
            "q_delays_ps": [value * 1e12 for value in q_delays], "enable_delays_ps": [value * 1e12 for value in enable_delays],
            "integrating_ff": capacitance * 1e15}


# All runs at one corner

def measure(folder, header, cells, codes=None, corner=None, workers=3, log=print, other_ctle=()):
    """Every block run at one corner, and the plant parameters they give for the 10 dB channel, with the pulse
    at each CTLE code of other_ctle as well, and the cursor corrections of a clocked front-end run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = codes or plant.Codes()
    vdd = supply(header)
    kelvin = temperature(header) + 273.15
    pins = code_pins(codes, vga=VGA_REFERENCE)
    channel = channel_path(10)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    jobs = {
        "pulse_10db": lambda: pulse_run(folder / "pulse_10db", header, cells, pins, channel),
        "hold": lambda: hold_run(folder / "hold", header, cells, pins, vdd),
        "interpolator": lambda: interpolator_run(folder / "interpolator", header, cells, vdd),
        "slicer": lambda: slicer_runs(folder / "slicer", header, cells, vdd),
        "front_dc": lambda: front_dc_run(folder / "front_dc", header, cells, pins, vdd),
        "refdac": lambda: refdac_run(folder / "refdac", header, cells, vdd),
        "clock_noise": lambda: clock_noise_run(folder / "clock_noise", header, cells, pins, vdd),
    }
    for code in other_ctle:
        other = code_pins(plant.Codes(**{**codes.__dict__, "ctle": code}), vga=VGA_REFERENCE)
        jobs[f"pulse_10db_ctle{code}"] = lambda other=other, code=code: pulse_run(folder / f"pulse_10db_ctle{code}", header,
                                                                              cells, other, channel)
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        for name, future in futures.items():
            results[name] = future.result()
            log(f"blocks: {name} done", flush=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    results["clock"] = clock_figures(results.pop("interpolator"), results.pop("hold"), codes.pi, vdd)
    rise, width = pulse_shape(results["pulse_10db"]["held"], PULSE_STEP)
    log(f"blocks: {corner or 'this corner'}: held pulse rises in {rise * 1e12:.1f} ps (10 to 90 %) and is "
        f"{width * 1e12:.1f} ps wide at half height; the T/H tracks for {results['clock']['tracking_ps']:.1f} ps and "
        f"keeps {results['clock']['hold_memory'] * 100:+.2f} % of its previous sample", flush=True)
    others = {str(code): [round(float(value), 5) for value in results.pop(f"pulse_10db_ctle{code}")["held"]]
              for code in other_ctle}
    parameters = assemble(results, codes, kelvin, cpu, folder, corner)
    if others:
        parameters.other_pulses_mv = others
        parameters.check()

    # Correct the pulse's cursors by a run with both phases clocked
    from ourea import bench

    log(f"blocks: clocked front end, both phases, {CLOCKED_SYMBOLS} symbols", flush=True)
    error_target = bench.reset_error_target()
    found = clocked_run(folder / "clocked", header, cells, parameters, trained_guess(parameters, error_target))
    runs = [found]
    correct(parameters, found)

    # Run again at the lock that the corrected cursors give, because the corrections follow the sampling phase
    again = trained_guess(parameters, error_target)
    moved = phase_distance(again.pi, found["codes"].pi)
    if moved > 1:
        log(f"blocks: the corrected cursors move the lock by {moved} codes to {again.pi}; clocked front end again",
            flush=True)
        uncorrected = dataclasses.replace(parameters, cursor_correction_mv={})
        found = clocked_run(folder / "clocked_again", header, cells, uncorrected, again)
        runs.append(found)
        correct(parameters, found)
    parameters.notes["cpu_seconds"] = f"{cpu + sum(run['cpu_seconds'] for run in runs):.0f}"
    log("blocks: " + parameters.notes["cursors"], flush=True)
    return parameters


def correct(parameters, found):
    """Take the cursor corrections of a clocked run into the parameters, divided by the VGA gain of its code."""
    difference = found["difference"]
    run = found["codes"]
    gain = parameters.vga_gain[run.vga]
    parameters.cursor_correction_mv = {str(n): round(value / gain, 4) for n, value in difference.values.items()}
    parameters.notes["cursors"] = (
        "corrections " + ", ".join(f"h({n}) {value:+.2f}" for n, value in difference.values.items())
        + f" mV at VGA code {run.vga}, kept divided by its gain {gain:.3f}: the held samples of both phases on their "
        f"real clocks with every slicer firing ({difference.count} samples of PRBS7 through the 10 dB channel at "
        f"interpolator code {run.pi}, d {run.d}), fitted on a(k+1) to a(k-3) less the pulse's samples at the same "
        f"codes, {difference.residual_rms:.2f} mV rms left")
    parameters.check()


def phase_distance(first, second):
    """Interpolator codes between two sampling phases, the short way round one UI: a turn of the interpolator
    spans two UI, and codes half a turn apart sample the same instants with the phases swapped."""
    ui = plant.PI_CODES // 2
    step = (first - second) % ui
    return min(step, ui - step)


def trained_guess(parameters, error_target):
    """The codes the training is expected to end near: the lowest VGA code whose compressed +3 level reaches the
    coarse gain's error target (code 15 if none does), the interpolator code of the Mueller-Muller lock there, and
    d in the middle of the compressed inner and outer levels, as the LMS sets it."""
    from ourea import model

    for vga in range(16):
        codes = model.development_codes(parameters, plant.Codes(ctle=parameters.ctle, vga=vga))
        h, main = model.cursors(parameters, codes)
        _, _, outer = model.level_split_mv(parameters, codes, h, main)
        codes.d = model.split_code(parameters, codes, h, main)
        codes.error = int(round(3 * codes.d * parameters.d_step_mv / parameters.error_step_mv))
        if outer >= error_target * parameters.error_step_mv:
            break
    return codes


def clocked_run(folder, header, cells, parameters, codes):
    """The pad to both phases' held nodes on their real clocks, every slicer firing, a short PRBS7 through the
    10 dB channel, at the given codes.

    Returns the cursors of the held samples less the pulse's own samples at the same codes, which the pulse run
    misses because it holds one T/H in track with the slicers idle. The parameters must carry no corrections.
    """
    from ourea import bench, eye, lane, model

    if parameters.cursor_correction_mv:
        raise ValueError("the clocked run compares with the uncorrected pulse, so its parameters must carry no corrections")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    front = folder / "front_end_cells.spice"
    front.write_text(eye.front_end_cells(Path(cells).read_text()))
    sent = transmitter.pattern()
    stop = CLOCKED_SETTLE + (CLOCKED_SYMBOLS + 3) * UI
    source = folder / "transmitter.sp"
    transmitter.write_source(source, [sent[i % len(sent)] for i in range(int(stop / UI) + 2)])
    start = lane.slow_nodes(folder, header, front, codes)
    levels = bench.spice_levels(folder / "levels", cells)
    try:
        channel = lane.short_channel(channel_path(10), folder)
        path, seconds = eye.run_code(folder / "run", header, front, channel, source, codes, stop, start["xrx.vcm"],
                                     start, levels)
    except (RuntimeError, ValueError) as error:
        raise BlockRunError(str(error)) from None

    # Held samples after the settling time, less the pulse's at the same codes
    record = eye.held_record(path, supply(header))
    values = record.values[(record.instants > CLOCKED_SETTLE) & (record.instants < stop - UI)]
    reference, _ = model.held_samples(parameters, codes)
    try:
        found = cursor_difference(values, reference, sent)
    except ValueError as error:
        raise BlockRunError(f"clocked front end at interpolator code {codes.pi}: {error}") from None
    return {"codes": codes, "difference": found, "cpu_seconds": seconds}


def channel_path(loss_db):
    path = ROOT / "build" / "channel" / f"channel_{loss_db}db.sp"
    if not path.is_file():
        raise BlockRunError(f"no channel netlist {path}; run make channels")
    return path


def channel_parameters(folder, header, cells, parameters, loss_db=13, ctle=None):
    """The same corner's parameters with the pulse of another channel at the VGA reference code, at the parameters'
    CTLE code or at ctle. Only the pulse follows ctle; the gains and corrections stay those of the parameters."""
    ctle = parameters.ctle if ctle is None else ctle
    pins = code_pins(plant.Codes(ctle=ctle), vga=parameters.vga_reference)
    name = f"pulse_{loss_db}db" if ctle == parameters.ctle else f"pulse_{loss_db}db_ctle{ctle}"
    pulse = pulse_run(Path(folder) / name, header, cells, pins, channel_path(loss_db))
    found = with_pulse(parameters, pulse["held"], f"{loss_db} dB channel")
    found.ctle = ctle
    return found


def slicer_runs(folder, header, cells, vdd):
    thresholds = threshold_run(folder, header, cells, vdd)
    timing = timing_run(folder, header, cells, vdd, thresholds["trim32"])
    return {"thresholds": thresholds, **timing}


def assemble(results, codes, kelvin, cpu, folder, corner=None):
    pulse = results["pulse_10db"]
    front = results["front_dc"]
    clock = results["clock"]
    slicer = results["slicer"]
    thresholds = slicer["thresholds"]

    # Gain of every VGA code against the reference
    gains = [front[f"vga_gain{code}"] for code in range(16)]
    reference = gains[VGA_REFERENCE]
    vga_gain = [gain / reference for gain in gains]

    limit, small_gain, fit_rms = compression(front["transfer"])
    zero_residual = (front["zero_shut_2"] - front["zero_shut_0"]) / (front["zero_open_2"] - front["zero_open_0"])
    vga_offset_step = (front["vofs_high_v"] - front["vofs_low_v"]) / 31 * 1e3

    # Trim step from the threshold at the ends of the range and at code 0
    codes_used = np.array(TRIM_CODES, dtype=float)
    levels = np.array([thresholds[f"trim{code + 32}"] for code in TRIM_CODES]) * 1e3
    trim_slope = float(np.polyfit(codes_used, levels, 1)[0])
    if trim_slope == 0:
        raise BlockRunError("slicer trim does not move the threshold")
    polarity = ("a positive trim code raises the threshold, so the plant's input-referred step is negative"
                if trim_slope > 0 else "a positive trim code lowers the threshold, so the plant's input-referred step is positive")
    reference_gain = (thresholds["reference"] - thresholds["trim32"]) / REFERENCE_STEP
    candidate_gain = (thresholds["pair1reference"] - thresholds["pair1"]) / REFERENCE_STEP
    dac = results["refdac"]

    # Noise: front end at the held node plus the slicer's kT/C, which is an upper bound on its own share
    front_noise = front["front_noise_v"] * 1e3
    slicer_noise = math.sqrt(2 * BOLTZMANN * kelvin / (slicer["integrating_ff"] * 1e-15)) * 1e3
    noise = math.hypot(front_noise, slicer_noise)

    # Jitter: ckin and interpolator noise over the output slew at the crossing
    jitter_s = results["clock_noise"] / (clock["pi_slew_v_per_ps"] * 1e12)
    jitter_ui = jitter_s / UI

    # Metastable window: the enable must settle before ckd
    available = clock["ckd_delay_ps"]
    metastable = math.exp((slicer["enable_intercept_ps"] - available) / slicer["enable_tau_ps"])

    live = pulse["live"]
    held = pulse["held"]
    offsets = {}
    for phase in plant.PHASES:
        for name in plant.SLICERS:
            if name.startswith("candidate"):
                offsets[f"{phase}_{name}"] = -thresholds[f"pair{name[-1]}"] * 1e3
            else:
                offsets[f"{phase}_{name}"] = -thresholds["trim32"] * 1e3
    notes = {
        "noise": f"the front end's {front_noise:.3f} mV rms from a .noise run of term, ctle, vga and the tracking T/H "
                 f"(1 MHz to 100 GHz, bench source resistors included) at the held node, with {slicer_noise:.3f} mV rms "
                 f"of kT/C on the slicer's {slicer['integrating_ff']:.2f} fF integrating nodes added in power; the kT/C "
                 "term leaves out the integration gain, so it bounds the slicer's own share from above",
        "jitter": f"ckin and pi noise of {results['clock_noise'] * 1e3:.3f} mV rms (.noise at the clock crossing) over "
                  f"the pi output slew of {clock['pi_slew_v_per_ps'] * 1e3:.2f} mV/ps; ckbuf and the bench clocks "
                  "are taken as noiseless",
        "pulse": "held node of a T/H held in track, loaded as in a phase; phase A samples it at the hold start "
                 f"plus {clock['hold_offset_ps']:.2f} ps (hold run at code {clock['code']}, held value {clock['hold_gain']:.4f} "
                 f"of the tracked node plus {clock['hold_memory']:+.4f} of the previous hold, pedestal "
                 f"{clock['pedestal_mv']:.3f} mV, fit residual {clock['fit_residual_mv']:.3f} mV)",
        "reference_gain": f"region slicer {reference_gain:.4f}, candidate slicer {candidate_gain:.4f} (threshold per "
                          "reference volt), applied to the DAC steps",
        "regeneration": f"tau {slicer['regeneration_ps']:.2f} ps, enable tau {slicer['enable_tau_ps']:.2f} ps, "
                        f"taken {slicer['history_shift_mv']:+.3f} mV from the DC threshold, where the slicer flips after "
                        "three low decisions, "
                        f"ckd {available:.2f} ps after ck",
        "aperture": f"region slicer samples {slicer['sampling_instant_ps']:.2f} ps after its clock crossing, "
                    f"20 to 80 percent width {slicer['aperture_ps']:.2f} ps",
        "compression": f"tanh fit of the DC transfer, {fit_rms:.2f} mV rms residual, small-signal {small_gain:.3f}",
        "interpolator": f"pi_time is the ckin and pi output crossing of each code (the codes stepped in one run) plus the ckbuf delay "
                        f"{clock['ckbuf_delay_ps']:.2f} ps to the hold start at code {clock['code']}; largest step "
                        f"{clock['max_step_ps']:.2f} ps, ck to hold start {clock['ck_to_hold_ps']:.2f} ps",
        "trim": f"{abs(trim_slope):.3f} mV a code from codes {', '.join(str(code) for code in TRIM_CODES)}; {polarity}",
        "cpu_seconds": f"{cpu:.0f}",
    }
    parameters = plant.Parameters(
        corner=corner or folder.name, source=f"block runs at {corner or folder.name} (python3 -m ourea.blocks), 10 dB channel",
        pulse_step=PULSE_STEP, pulse_mv=[round(float(value), 5) for value in held], pi_time=clock["pi_time"],
        ctle=codes.ctle, vga_reference=VGA_REFERENCE, vga_gain=vga_gain, vga_offset_step_mv=vga_offset_step,
        zero_residual=zero_residual, compression_mv=limit, d_step_mv=dac["d_step_mv"] * reference_gain,
        candidate_d_step_mv=dac["d_step_mv"] * candidate_gain, h1_step_mv=dac["h1_step_mv"] * candidate_gain,
        error_step_mv=dac["error_step_mv"] * reference_gain,
        trim_step_mv=-trim_slope, noise_mv=noise, jitter_ui=jitter_ui,
        live_gain=float(live.max() / held.max()), metastable_mv=metastable, front_end_offset_mv=front["front_offset_v"] * 1e3,
        slicer_offset_mv=offsets, notes=notes)
    parameters.check()
    return parameters


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at one corner and write the plant parameters.")
    sys.path.insert(0, str(ROOT / "scripts"))
    import corner

    corner.signoff_arguments(parser)
    parser.add_argument("--codes", help="codes file (TOML) for the CTLE code and the hold run's interpolator code")
    parser.add_argument("--out", required=True, help="parameters JSON to write")
    parser.add_argument("--channel-13db", action="store_true", help="also write the 13 dB channel's, with _13db added to the name")
    parser.add_argument("--workers", type=int, default=3, help="parallel ngspice runs")
    args = parser.parse_args()
    if not args.cells and (ROOT / "build" / "cells.spice").is_file():
        args.cells = str(ROOT / "build" / "cells.spice")
    folder = corner.run_folder(args, "model")
    codes = plant.Codes.from_toml(Path(args.codes).read_text()) if args.codes else plant.Codes()
    print(f"blocks: {args.corner}, run folder {folder}", flush=True)
    try:
        parameters = measure(folder, args.header, args.cells, codes, args.corner, args.workers)
        parameters.save(args.out)
        print(f"blocks: wrote {args.out}, {parameters.notes['cpu_seconds']} CPU s of block runs", flush=True)
        if args.channel_13db:
            other = Path(args.out).with_name(Path(args.out).stem + "_13db.json")
            channel_parameters(folder, args.header, args.cells, parameters).save(other)
            print(f"blocks: wrote {other}", flush=True)
    except (BlockRunError, ValueError) as error:
        sys.exit(f"blocks: {error}")


def with_pulse(parameters, pulse, channel="13 dB channel"):
    """The same corner's parameters with another channel's pulse."""
    source = parameters.source.replace("10 dB channel", channel)
    return plant.Parameters(**{**parameters.__dict__, "pulse_mv": [round(float(value), 5) for value in pulse], "source": source,
                               "other_pulses_mv": {}})


if __name__ == "__main__":
    main()
