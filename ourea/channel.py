"""Channel model"""
import os

# Keep BLAS on one thread, since eight jobs share the machine
for _variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

import argparse
import re
import sys
import tempfile
import time
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq
from skrf.vectorFitting import VectorFitting

# Line per metre
# Typical of a 100 um FR-4 stripline (effective permittivity 4, loss tangent 0.02 at 8 GHz), standing in
# for package and board together. The skin term carries an equal reactance and the dielectric follows a
# wideband Debye (Djordjevic-Sarkar) law, because a flat tan delta and a bare sqrt(f) resistance are not
# causal and the vector fit cannot follow them.
RESISTANCE_DC = 10.0          # ohm/m
RESISTANCE_SKIN = 1.5e-3      # ohm/(m sqrt(Hz)), at 8 GHz 134 ohm/m
INDUCTANCE = 333.6e-9         # H/m
CAPACITANCE = 133.4e-12       # F/m at 8 GHz, 50 ohm with the inductance
LOSS_TANGENT = 0.02
DEBYE_LOW = 1e4               # rad/s
DEBYE_HIGH = 1e12             # rad/s

PAD_CAPACITANCE = 150e-15
IMPEDANCE = 50.0
NYQUIST = 8e9
CHANNELS = (10.0, 13.0)

# Fit set-up
FIT_REAL_POLES = 4
FIT_COMPLEX_POLES = 16
PASSIVITY_LIMIT = 1.001
FIT_FREQUENCIES = np.concatenate([[0.0], np.logspace(6, 9, 31)[:-1], np.linspace(1e9, 40e9, 391)])


class ChannelFileError(ValueError):
    pass


@dataclass
class ChannelFile:
    path: Path
    name: str
    ports: list
    loss_db: float
    length: float
    delay: float
    text: str


def default_frequency():
    return skrf.Frequency(10, 40000, 4000, "MHz")


def _debye(omega):
    return np.log10((DEBYE_HIGH + 1j * omega) / (DEBYE_LOW + 1j * omega)) / np.log10(DEBYE_HIGH / DEBYE_LOW)


def permittivity(frequencies):
    """Relative permittivity, scaled to a real part of 1 at 8 GHz."""
    reference = _debye(2 * np.pi * NYQUIST)
    spread = -LOSS_TANGENT / reference.imag
    return 1 - spread * reference.real + spread * _debye(2 * np.pi * np.asarray(frequencies, dtype=float))


def lossless_delay(length):
    """Delay of the line's front, the limit at infinite frequency."""
    high = permittivity(np.array([1e18]))[0].real
    return length * np.sqrt(INDUCTANCE * CAPACITANCE * high)


def line_s(frequencies, length, pad_in=True, pad_out=True):
    """S-parameters (n, 2, 2) of one line in 50 ohm, with its pads."""
    frequencies = np.asarray(frequencies, dtype=float)

    # Avoid the singular characteristic impedance at DC
    frequencies = np.where(frequencies <= 0, 1.0, frequencies)
    omega = 2 * np.pi * frequencies

    # Distributed line
    series = RESISTANCE_DC + RESISTANCE_SKIN * np.sqrt(frequencies) * (1 + 1j) + 1j * omega * INDUCTANCE
    shunt = 1j * omega * CAPACITANCE * permittivity(frequencies)
    gamma = np.sqrt(series * shunt)
    impedance = np.sqrt(series / shunt)
    a = np.cosh(gamma * length)
    b = impedance * np.sinh(gamma * length)
    c = np.sinh(gamma * length) / impedance
    d = a.copy()

    # Pads to ground
    pad = 1j * omega * PAD_CAPACITANCE
    if pad_in:
        c, d = c + pad * a, d + pad * b
    if pad_out:
        a, c = a + b * pad, c + d * pad

    return _abcd_to_s(a, b, c, d)


def _abcd_to_s(a, b, c, d):
    z0 = IMPEDANCE
    denominator = a + b / z0 + c * z0 + d
    s = np.empty((len(a), 2, 2), dtype=complex)
    s[:, 0, 0] = (a + b / z0 - c * z0 - d) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) / denominator
    s[:, 1, 0] = 2 / denominator
    s[:, 1, 1] = (-a + b / z0 - c * z0 + d) / denominator
    return s


def _s_to_abcd(s):
    z0 = IMPEDANCE
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return a, b, c, d


def fitted_s(fitted, frequencies, delay):
    """S-parameters of the written model: pad, delay line, then the fitted block."""
    frequencies = np.asarray(frequencies, dtype=float)
    omega = 2 * np.pi * frequencies
    block = np.empty((len(frequencies), 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            block[:, i, j] = fitted.get_model_response(i, j, frequencies)
    a, b, c, d = _s_to_abcd(block)

    # Lossless 50 ohm delay ahead of the block
    cosine, sine = np.cos(omega * delay), np.sin(omega * delay)
    a, b, c, d = (cosine * a + 1j * IMPEDANCE * sine * c, cosine * b + 1j * IMPEDANCE * sine * d,
                  1j * sine / IMPEDANCE * a + cosine * c, 1j * sine / IMPEDANCE * b + cosine * d)

    # Pad ahead of both
    pad = 1j * omega * PAD_CAPACITANCE
    c, d = c + pad * a, d + pad * b
    return _abcd_to_s(a, b, c, d)


def loss_at(length, frequency=NYQUIST):
    return -20 * np.log10(abs(line_s([frequency], length)[0, 1, 0]))


def solve_length(loss_db):
    """Line length in metres for this loss at 8 GHz."""
    if not 1.0 <= loss_db <= 40.0:
        raise ValueError(f"loss {loss_db} dB at 8 GHz is outside 1 to 40 dB")
    return brentq(lambda length: loss_at(length) - loss_db, 1e-4, 2.0, xtol=1e-12)


def channel_name(loss_db):
    return f"channel_{loss_db:g}db".replace(".", "p")


def network(loss_db, frequency=None):
    """Single-ended line with pads in 50 ohm; SDD21 of the pair in 100 ohm is its S21."""
    if frequency is None:
        frequency = default_frequency()
    length = solve_length(loss_db)
    return skrf.Network(frequency=frequency, s=line_s(frequency.f, length), z0=IMPEDANCE,
                        name=channel_name(loss_db))


def pulse_response(loss_db, width=62.5e-12, edge=15e-12, amplitude=1.0, start=100e-12, step=0.25e-12,
                   span=20e-9):
    """Load voltage of one trapezoid pulse from a matched source of this open-circuit amplitude.

    Width is at half height and edges run 0 to 100 percent, the rise starting at start.
    """
    count = int(round(span / step))
    frequencies = np.fft.rfftfreq(count, step)
    length = solve_length(loss_db)

    # Keep the line above 100 GHz at zero, where cosh overflows and nothing passes
    transfer = np.zeros(len(frequencies), dtype=complex)
    band = frequencies <= 100e9
    transfer[band] = line_s(frequencies[band], length)[:, 1, 0]

    # Trapezoid spectrum, centred at its middle
    centre = start + edge / 2 + width / 2
    spectrum = amplitude * width * np.sinc(frequencies * width) * np.sinc(frequencies * edge)
    spectrum = spectrum * np.exp(-2j * np.pi * frequencies * centre)

    # Matched source halves the open-circuit voltage
    response = np.fft.irfft(transfer * spectrum / 2, count) / step
    return np.arange(count) * step, response


def _fit(loss_db, length, delay):
    frequency = skrf.Frequency.from_f(FIT_FREQUENCIES, unit="Hz")
    omega = 2 * np.pi * FIT_FREQUENCIES

    # Take the delay out towards the transmitter side
    s = line_s(FIT_FREQUENCIES, length, pad_in=False)
    s[:, 1, 0] *= np.exp(1j * omega * delay)
    s[:, 0, 1] *= np.exp(1j * omega * delay)
    s[:, 0, 0] *= np.exp(2j * omega * delay)
    fitted = VectorFitting(skrf.Network(frequency=frequency, s=s, z0=IMPEDANCE))

    # Fit with the DC point as data, since pinning DC on the constant term costs 0.03 dB at 8 GHz
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitted.vector_fit(n_poles_real=FIT_REAL_POLES, n_poles_cmplx=FIT_COMPLEX_POLES,
                          init_pole_spacing="lin", enforce_dc=False)

    # Check passivity up to 1 THz
    # The scikit-rf enforcement wrecks this fit, so a gain of 1e-4 above one out of band is accepted instead.
    probe = np.concatenate([[0.0], np.logspace(6, 12, 601)])
    block = np.empty((len(probe), 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            block[:, i, j] = fitted.get_model_response(i, j, probe)
    gain = np.linalg.svd(block, compute_uv=False)[:, 0].max()
    if gain > PASSIVITY_LIMIT:
        raise RuntimeError(f"fit of the {loss_db:g} dB channel has gain {gain:.4f} above one")
    return fitted


_STATE_ELEMENT = re.compile(r"^(Cx|Rp|Gx|Fx|Gp|Gr)(\d+)_\S*\s")


def _rescale_states(text, poles):
    """Scale the fitted state networks to 1 pF nodes and states near the port voltage.

    As written, each state holds a 1 F capacitor beside a resistor of 1/|Re p|. That is under 1e-12 ohm for
    the fastest poles, which ngspice raises to 1e-12 ohm with only a warning, moving the pole.
    """
    node = 1e-12
    lines = []
    for line in text.splitlines():
        match = _STATE_ELEMENT.match(line)
        if match:
            kind = match.group(1)
            state = abs(poles[int(match.group(2)) - 1])
            factor = {"Cx": node, "Rp": 1 / node, "Gp": node, "Gx": node * state, "Fx": node * state,
                      "Gr": 1 / state}[kind]
            head, value = line.rsplit(None, 1)
            line = f"{head} {float(value) * factor:.12g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_spice(loss_db, path, verbose=False):
    """Write the channel subcircuit (inp inn outp outn) and return the fitted loss at 8 GHz."""
    def report(message):
        if verbose:
            print(message, flush=True)

    path = Path(path)
    name = channel_name(loss_db)
    length = solve_length(loss_db)
    delay = lossless_delay(length)
    dc_loss = loss_at(length, 0.0)
    report(f"{name}: length {length * 1e3:.2f} mm, delay {delay * 1e12:.1f} ps, DC loss {dc_loss:.3f} dB")

    # Fit the line with its receiver-side pad
    began = time.monotonic()
    fitted = _fit(loss_db, length, delay)
    errors = [fitted.get_rms_error(i, j) for i in range(2) for j in range(2)]
    real = int(np.sum(fitted.poles.imag == 0))
    report(f"{name}: fitted {real} real poles and {len(fitted.poles) - real} complex pairs "
           f"in {time.monotonic() - began:.1f} s, "
           f"RMS error S11 {errors[0]:.1e} S21 {errors[2]:.1e} S22 {errors[3]:.1e}")

    # Check the model at 8 GHz
    fitted_loss = -20 * np.log10(abs(fitted_s(fitted, [NYQUIST], delay)[0, 1, 0]))
    report(f"{name}: loss at 8 GHz {loss_at(length):.4f} dB, model {fitted_loss:.4f} dB")

    # Write the fitted block to a scratch file
    with tempfile.TemporaryDirectory() as scratch:
        block = Path(scratch) / "line.sp"
        fitted.write_spice_subcircuit_s(str(block), fitted_model_name=f"{name}_line")
        block_text = _rescale_states(block.read_text(), fitted.poles)

    top = f"""* {name}: differential channel of {loss_db:g} dB at 8 GHz
* channel loss_db={loss_db:.6g} length={length:.9g} delay={delay:.9g} dc_loss_db={dc_loss:.6g}
.subckt {name} inp inn outp outn

* Transmitter-side pads
Cpadp inp 0 {PAD_CAPACITANCE:.6g}
Cpadn inn 0 {PAD_CAPACITANCE:.6g}

* Line delays
* The delay goes on the transmitter side, where the source is matched, so the fitted block keeps the
* receiver-side reflection with no delay in it. That pad stays out of the fit because its reflection
* would have to return before the delay.
Tp inp 0 delayp 0 Z0={IMPEDANCE:g} TD={delay:.9g} rel=10
Tn inn 0 delayn 0 Z0={IMPEDANCE:g} TD={delay:.9g} rel=10

* Lossy lines with receiver-side pads
Xp delayp outp {name}_line
Xn delayn outn {name}_line
.ends {name}

"""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(top + block_text)
    report(f"{name}: wrote {path}")
    return fitted_loss


_HEADER = re.compile(r"^\*\s*channel\s+loss_db=(\S+)\s+length=(\S+)\s+delay=(\S+)\s+dc_loss_db=(\S+)\s*$",
                     re.MULTILINE)
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?([a-zA-Z]*)$")


def read_spice_channel(path):
    """Read and check a written channel file, raising ChannelFileError with the reason."""
    path = Path(path)
    hint = "write it with python3 -m ourea.channel --loss-db N --out FILE"
    if not path.is_file():
        raise ChannelFileError(f"channel file {path} is missing; {hint}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ChannelFileError(f"channel file {path} is garbled: not text; {hint}") from None
    if not text.strip():
        raise ChannelFileError(f"channel file {path} is empty; {hint}")

    def garbled(reason):
        return ChannelFileError(f"channel file {path} is garbled: {reason}; {hint}")

    # Header figures
    header = _HEADER.search(text)
    if not header:
        raise garbled("no '* channel loss_db=... length=... delay=...' header line")
    try:
        loss_db, length, delay, _ = (float(value) for value in header.groups())
    except ValueError:
        raise garbled("unreadable numbers in the header line") from None

    # Subcircuits, balanced and complete
    names = []
    ports = {}
    open_name = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if open_name or len(words) < 3:
                raise garbled(f"bad .subckt at line {number}")
            open_name = words[1]
            names.append(open_name)
            ports[open_name] = words[2:]
        elif keyword == ".ends":
            if not open_name:
                raise garbled(f".ends without .subckt at line {number}")
            open_name = None
        elif keyword[0] in "rcltgfvx" and open_name:
            value = words[-1].split("=")[-1] if keyword[0] == "t" else words[-1]
            if keyword[0] != "x" and len(words) < 4:
                raise garbled(f"short element line {number}")
            if keyword[0] in "rclgf" and not _NUMBER.match(value):
                raise garbled(f"bad value '{value}' at line {number}")
        else:
            raise garbled(f"unexpected line {number}: {line[:40]!r}")
    if open_name:
        raise garbled(f"subcircuit {open_name} has no .ends (truncated?)")
    top = [name for name in names if name.startswith("channel_") and not name.endswith("_line")]
    if len(top) != 1 or f"{top[0]}_line" not in names:
        raise garbled("expected one channel subcircuit and its _line block")
    if len(ports[top[0]]) != 4:
        raise garbled(f"{top[0]} has {len(ports[top[0]])} ports, not 4 (inp inn outp outn)")
    if not re.search(r"(?im)^T\w*\s.*\bTD=", text):
        raise garbled("no delay line (T element)")
    return ChannelFile(path, top[0], ports[top[0]], loss_db, length, delay, text)



def shortened(path, out, cut):
    """A copy of a written channel with cut seconds less of line delay, for runs that would only wait through the
    flight time. Cut whole clock periods, so that the data keep their phase to the clocks."""
    channel = read_spice_channel(path)
    if not 0 < cut < channel.delay:
        raise ChannelFileError(f"channel file {path}: a cut of {cut:.4g} s does not fit its {channel.delay:.4g} s of delay")
    old, new = f"{channel.delay:.9g}", f"{channel.delay - cut:.9g}"
    if channel.text.count(f"TD={old} ") != 2 or channel.text.count(f"delay={old} ") != 1:
        raise ChannelFileError(f"channel file {path}: its two delay lines and header do not all give {old} s")
    text = channel.text.replace(f"TD={old} ", f"TD={new} ").replace(f"delay={old} ", f"delay={new} ")
    Path(out).write_text(text)
    return Path(out)

def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = default_frequency()
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for loss_db in CHANNELS:
        length = solve_length(loss_db)
        loss = -20 * np.log10(abs(line_s(frequency.f, length)[:, 1, 0]))
        axes.plot(frequency.f / 1e9, loss, label=f"{loss_db:g} dB channel ({length * 1e3:.0f} mm)")
        axes.plot([NYQUIST / 1e9], [loss_db], "ko", markersize=4)
    axes.axvline(NYQUIST / 1e9, color="gray", linestyle="--", linewidth=0.8)
    axes.text(NYQUIST / 1e9 + 0.5, 2, "8 GHz", color="gray")
    axes.set_xlim(0, 40)
    axes.set_ylim(0, None)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("loss, SDD21 (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the channel subcircuit or its loss plot")
    parser.add_argument("--loss-db", type=float, help="loss at 8 GHz")
    parser.add_argument("--out", help="subcircuit file to write")
    parser.add_argument("--plot", help="PNG of both channels' loss")
    args = parser.parse_args(argv)
    if args.plot:
        print(f"plotting {', '.join(f'{loss:g} dB' for loss in CHANNELS)} channels", flush=True)
        plot(args.plot)
        print(f"wrote {args.plot} ({Path(args.plot).stat().st_size // 1024} kB)", flush=True)
    if args.out or args.loss_db is not None:
        if args.out is None or args.loss_db is None:
            parser.error("--loss-db and --out go together")
        write_spice(args.loss_db, args.out, verbose=True)
    if not (args.plot or args.out):
        parser.error("give --loss-db with --out, or --plot")
    return 0


if __name__ == "__main__":
    sys.exit(main())
