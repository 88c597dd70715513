"""Statistical eye of the lane"""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from ourea import measure, plant, transmitter

UI = plant.UI
LEVELS = np.array([-3, -1, 1, 3])
BIN_MV = 0.05
MARGIN_UI = 0.15
SER_FLOOR = 1e-30


@dataclass
class Eye:
    """Error probabilities of one sampling phase, given a correct previous decision."""
    ser: float
    ordinary: float
    pair: float
    unresolved: float       # chance of a region slicer in its metastable window, taken as a coin toss in ser


def cursors(parameters, codes, offset_ui=0.0, pulse=None):
    """h(n) in mV at the held node for the VGA code in use, sampled offset_ui from the trained phase.

    The main cursor is chosen at the trained phase and kept as the phase moves, so a phase far from the
    centre shows the smaller main cursor it really has. The cursor corrections of the parameters are added
    around the main cursor at every phase, since they follow the sampling clock.
    """
    pulse = np.asarray(parameters.pulse_at(codes.ctle) if pulse is None else pulse, dtype=float)
    step = parameters.pulse_step
    span = len(pulse) * step
    centre = parameters.pi_time[codes.pi]
    count = int(span / UI) + 2
    times = centre + np.arange(count) * UI
    main = int(np.argmax(np.interp(times, np.arange(len(pulse)) * step, pulse, left=0.0, right=0.0)))
    times = times + offset_ui * UI
    samples = np.interp(times, np.arange(len(pulse)) * step, pulse, left=0.0, right=0.0)
    for n, value in parameters.correction().items():
        if 0 <= main + n < len(samples):
            samples[main + n] += value
    gain = parameters.vga_gain[codes.vga]
    return samples * gain, main


def slopes(parameters, codes, offset_ui=0.0, pulse=None):
    """dh(n)/dt in mV per UI at the same instants, for random jitter."""
    half = 0.01
    later, _ = cursors(parameters, codes, offset_ui + half, pulse)
    earlier, _ = cursors(parameters, codes, offset_ui - half, pulse)
    return (later - earlier) / (2 * half)


def isi_distribution(weights, bin_mv=BIN_MV):
    """Distribution of sum(w_n a_n) over independent equiprobable PAM4 symbols, on a grid of bin_mv."""
    weights = [w for w in np.asarray(weights, dtype=float) if abs(w) > 1e-4]
    reach = 3 * sum(abs(w) for w in weights)
    size = int(math.ceil(reach / bin_mv)) + 1
    density = np.zeros(2 * size + 1)
    density[size] = 1.0
    for weight in weights:
        shifted = np.zeros_like(density)
        for level in LEVELS:
            move = int(round(level * weight / bin_mv))
            if move >= 0:
                shifted[move:] += density[:len(density) - move] / 4
            else:
                shifted[:move] += density[-move:] / 4
        density = shifted
    grid = (np.arange(len(density)) - size) * bin_mv
    keep = density > 0
    return grid[keep], density[keep]


def front_end(parameters, codes, linear):
    """Held-node value of a linear sample: compression, then the front-end offset and the VGA offset trim."""
    value = np.asarray(linear, dtype=float)
    if codes.zero:
        value = value * parameters.zero_residual
    if parameters.compression_mv:
        value = parameters.compression_mv * np.tanh(value / parameters.compression_mv)
    if not codes.zero:
        value = value + parameters.front_end_offset_mv + codes.vga_offset * parameters.vga_offset_step_mv
    return value


def shift(parameters, codes, phase, name):
    """Offset of one slicer at the slicer input in mV, its trim included."""
    trim = max(plant.TRIM_RANGE[0], min(plant.TRIM_RANGE[1], codes.trim[(phase, name)]))
    return parameters.slicer_offset_mv.get(f"{phase}_{name}", 0.0) + trim * parameters.trim_step_mv


def noise_total(parameters, slope_mean, slope_spread):
    """Noise of each decision: slicer-input noise and random jitter through the pulse slope, in mV rms."""
    jitter = parameters.jitter_ui
    return np.sqrt(parameters.noise_mv ** 2 + jitter ** 2 * (slope_mean ** 2 + slope_spread ** 2))


def slot_shares(previous):
    """Share of decisions that the mux takes from candidate slot 0 and from slot 1, after a previous level.

    The mux takes slot 0 when the previous decision was the lower level of its pair. After -3 that is always
    so and after +3 never. A -1 or +1 is the upper level of its pair when the symbol before it was positive
    and the lower one when that was negative, so each slot takes half.
    """
    if previous == LEVELS[0]:
        return 1.0, 0.0
    if previous == LEVELS[-1]:
        return 0.0, 1.0
    return 0.5, 0.5


def symbol_errors(parameters, codes, offset_ui=0.0, pulse=None, hypothesis=0, phase="a"):
    """Error probability of one symbol at a sampling phase, given the previous symbol, and its parts.

    y = h0 a(k) + h1 a(k-1) + x, where x is the rest of the ISI. The region slicers see live_gain times y
    and give the raw level r, a coin toss for each one inside its metastable window. The candidate chosen by
    the mux assumes c = a(k-1) + 2 hypothesis, so its pair is {r, r - 2 sgn(c)} clipped to the levels and its
    threshold is B + h1_trained c, B taken with the candidate slicers' own d step. A decision is wrong when
    the sent level lies outside the pair or the held sample falls on the wrong side of the threshold of the
    slot that the mux takes after c.
    """
    p = parameters
    h, main = cursors(p, codes, offset_ui, pulse)
    dh = slopes(p, codes, offset_ui, pulse)
    h0, h1 = h[main], h[main + 1] if main + 1 < len(h) else 0.0
    rest = np.delete(h, [main, main + 1] if main + 1 < len(h) else [main])
    rest_slope = np.delete(dh, [main, main + 1] if main + 1 < len(h) else [main])
    grid, weight = isi_distribution(rest)
    spread = math.sqrt(np.sum(rest_slope ** 2) * 5.0)
    d = codes.d * p.d_step_mv
    d_candidate = codes.d * p.candidate_d_step_mv
    trained = codes.h1 * p.h1_step_mv
    regions = [(2 * i - 2) * d - shift(p, codes, phase, f"region{i}") for i in range(3)]
    window = p.metastable_mv

    ordinary = pair = unresolved = 0.0
    valid = sum(1 for previous in range(4) if 0 <= previous + hypothesis <= 3) * 4
    for current in range(4):
        for previous in range(4):
            guess = previous + hypothesis
            if not 0 <= guess <= 3:
                continue
            c = LEVELS[guess]
            linear = h0 * LEVELS[current] + h1 * LEVELS[previous] + grid
            value = front_end(p, codes, linear)
            sigma = noise_total(p, dh[main] * LEVELS[current] + dh[main + 1] * LEVELS[previous], spread)

            # Raw level from the three region slicers, each with its own noise and coin toss
            live = value * p.live_gain
            above = [(ndtr((live - threshold - window) / sigma) + ndtr((live - threshold + window) / sigma)) / 2
                     for threshold in regions]
            raw = np.zeros((4, len(grid)))
            for pattern in range(8):
                chance = np.ones(len(grid))
                for i in range(3):
                    chance = chance * (above[i] if pattern >> i & 1 else 1 - above[i])
                raw[bin(pattern).count("1")] += chance
            if window:
                inside = sum(ndtr((live - t + window) / sigma) - ndtr((live - t - window) / sigma) for t in regions)
                unresolved += np.sum(weight * np.minimum(inside, 1.0)) / valid

            # Each raw level gives a pair, decided by the slot that the mux takes after c
            sign = 1 if c > 0 else -1
            shares = slot_shares(c)
            for level in range(4):
                low = min(max(min(level, level - sign), 0), 2)
                if current not in (low, low + 1):
                    pair += np.sum(weight * raw[level]) / valid
                    continue
                wrong = np.zeros(len(grid))
                for slot, share in enumerate(shares):
                    if not share:
                        continue
                    offset = shift(p, codes, phase, f"candidate{slot}_pair{low}")
                    boundary = (2 * low - 2) * d_candidate + trained * c - offset
                    if current == low + 1:
                        missed = ndtr((boundary - value) / sigma)
                    else:
                        missed = ndtr((value - boundary) / sigma)
                    wrong = wrong + share * missed
                ordinary += np.sum(weight * raw[level] * wrong) / valid
    total = min(1.0, ordinary + pair)
    return Eye(max(total, SER_FLOOR), ordinary, pair, unresolved)


def ser_curve(parameters, codes, offsets=None, pulse=None):
    """SER against the sampling phase (the bathtub), both phases averaged."""
    offsets = np.linspace(-0.5, 0.5, 41) if offsets is None else np.asarray(offsets)
    curve = []
    for offset in offsets:
        curve.append(np.mean([symbol_errors(parameters, codes, offset, pulse, phase=phase).ser for phase in plant.PHASES]))
    return offsets, np.array(curve)


def ser(parameters, codes, margin=MARGIN_UI, pulse=None):
    """Worst SER within margin UI either side of the trained phase."""
    offsets = np.linspace(-margin, margin, 13)
    _, curve = ser_curve(parameters, codes, offsets, pulse)
    return float(curve.max())


def ser_13db(parameters_13db, codes, margin=MARGIN_UI):
    """The same on the 13 dB channel's parameters."""
    return ser(parameters_13db, codes, margin)


def propagation(parameters, codes, offset_ui=0.0, pulse=None):
    """Chance that an error at k-1 gives an error at k through the candidate choice.

    The wrong previous decision is one level off in either direction, each taken as equally likely.
    """
    chances = []
    for hypothesis in (-1, 1):
        for phase in plant.PHASES:
            chances.append(symbol_errors(parameters, codes, offset_ui, pulse, hypothesis, phase).ser)
    return float(np.mean(chances))


def burst_lengths(probability, longest=8):
    """Burst-length distribution when each error carries on with the given chance: P(L = n) = (1 - q) q^(n - 1)."""
    n = np.arange(1, longest + 1)
    return (1 - probability) * probability ** (n - 1)


def count_bursts(sent, decided):
    """Runs of consecutive symbol errors, as {length: count}, in a pair of level sequences."""
    sent = np.asarray(sent)
    decided = np.asarray(decided)
    if sent.shape != decided.shape:
        raise ValueError(f"sent and decided differ in length ({sent.shape} and {decided.shape})")
    counts = {}
    run = 0
    for wrong in (sent != decided).tolist() + [False]:
        if wrong:
            run += 1
        elif run:
            counts[run] = counts.get(run, 0) + 1
            run = 0
    return counts


def pair_failures(parameters, codes, ratios=(0.2, 0.25, 0.3, 0.35, 0.4, 0.45)):
    """Pair failures against ordinary errors with the first post-cursor set to ratio times d and h1 trained to it."""
    rows = []
    h, main = cursors(parameters, codes)
    gain = parameters.vga_gain[codes.vga]
    pulse = np.asarray(parameters.pulse_at(codes.ctle), dtype=float)
    step = parameters.pulse_step
    centre = parameters.pi_time[codes.pi] + (main + 1) * UI
    for ratio in ratios:
        # Add a triangle one UI wide at the first post-cursor, so that h(1) becomes ratio h(0)
        wanted = ratio * h[main] / gain
        present = h[main + 1] / gain
        times = np.arange(len(pulse)) * step
        bump = np.clip(1 - np.abs(times - centre) / UI, 0, None) * (wanted - present)
        changed = pulse + bump
        trial = plant.Codes(**{**codes.__dict__, "h1": int(round(ratio * h[main] / parameters.h1_step_mv))})
        both = [symbol_errors(parameters, trial, 0.0, changed, phase=phase) for phase in plant.PHASES]
        rows.append((ratio, float(np.mean([eye.pair for eye in both])), float(np.mean([eye.ordinary for eye in both]))))
    return rows


def held_samples(parameters, codes, pattern=None, offset_ui=0.0):
    """Noiseless held samples of a periodic pattern at the trained phase, and the levels under the main cursor."""
    levels = np.array(transmitter.pattern() if pattern is None else pattern)
    h, main = cursors(parameters, codes, offset_ui)
    period = len(levels)
    linear = np.zeros(period)
    for n, weight in enumerate(h):
        linear += weight * np.roll(levels, n - main)
    return front_end(parameters, codes, linear), levels


def inner_eye_127(parameters, codes, offset_ui=0.0):
    """Worst inner eye of the 127-symbol PRBS7 at the candidates' input, the trained h1 subtracted."""
    held, levels = held_samples(parameters, codes, offset_ui=offset_ui)
    trained = codes.h1 * parameters.h1_step_mv
    candidate = held - trained * np.roll(levels, 1)
    return measure.inner_eye(candidate, levels).worst


def development_codes(parameters, base=None):
    """Codes for development: the interpolator code where a Mueller-Muller lock settles (h(1) = h(-1)), and d,
    h1 and the error level from the cursors there."""
    codes = plant.Codes(**(base or plant.Codes(ctle=parameters.ctle)).__dict__)
    rows = []
    for code in range(plant.PI_CODES):
        codes.pi = code
        h, main = cursors(parameters, codes)
        rows.append((code, h[main], h[main + 1] - h[main - 1], h[main + 1]))
    tallest = max(row[1] for row in rows)
    code, main, _, post = min((row for row in rows if row[1] >= 0.8 * tallest), key=lambda row: abs(row[2]))
    codes.pi = code
    codes.d = max(1, min(63, int(round(main / parameters.d_step_mv))))
    codes.h1 = max(0, min(63, int(round(post / parameters.h1_step_mv))))
    codes.error = int(round(3 * codes.d * parameters.d_step_mv / parameters.error_step_mv))
    return codes


def level_split_mv(parameters, codes, h, main):
    """d as the LMS sets it: the middle of the compressed inner and outer levels, per unit of d (mV)."""
    inner, outer = front_end(parameters, codes, [h[main], 3 * h[main]])
    return (inner + outer) / 4, inner, outer


def split_code(parameters, codes, h, main):
    """The d code nearest the level split, within the DAC's range."""
    split, _, _ = level_split_mv(parameters, codes, h, main)
    return max(1, min(63, int(round(split / parameters.d_step_mv))))


def phase_scan(parameters, base, floor=0.7):
    """model.ser around every interpolator code whose main cursor is at least floor of the tallest, with d, h1 and
    the error level set from the cursors there: the best that any sampling phase can give at these CTLE and VGA
    codes. d splits the compressed inner and outer levels, as the LMS sets it."""
    rows = []
    for code in range(plant.PI_CODES):
        codes = plant.Codes(**{**base.__dict__, "pi": code})
        h, main = cursors(parameters, codes)
        rows.append((code, codes, h, main))
    tallest = max(h[main] for _, _, h, main in rows)
    scan = []
    for code, codes, h, main in rows:
        if h[main] < floor * tallest:
            continue
        codes.d = split_code(parameters, codes, h, main)
        codes.h1 = max(0, min(63, int(round(h[main + 1] / parameters.h1_step_mv))))
        codes.error = int(round(3 * codes.d * parameters.d_step_mv / parameters.error_step_mv))
        scan.append((code, float(h[main - 1]), float(h[main]), float(h[main + 1]), ser(parameters, codes)))
    return scan


def assumptions(parameters):
    """The noise and jitter the model assumes, and where they come from."""
    notes = parameters.notes or {}
    return (f"noise {parameters.noise_mv:.3f} mV rms at the slicer input, from {notes.get('noise', 'no stated source')}; "
            f"random jitter {parameters.jitter_ui:.5f} UI rms, from {notes.get('jitter', 'no stated source')}")


def eye_image(parameters, codes, offsets, voltages):
    """Probability density of the candidate input over phase and voltage, the trained h1 subtracted."""
    image = np.zeros((len(voltages), len(offsets)))
    trained = codes.h1 * parameters.h1_step_mv
    step = voltages[1] - voltages[0]
    for column, offset in enumerate(offsets):
        h, main = cursors(parameters, codes, offset)
        dh = slopes(parameters, codes, offset)
        rest = np.delete(h, [main, main + 1])
        grid, weight = isi_distribution(rest, bin_mv=0.25)
        spread = math.sqrt(np.sum(np.delete(dh, [main, main + 1]) ** 2) * 5.0)
        for current in LEVELS:
            for previous in LEVELS:
                value = front_end(parameters, codes, h[main] * current + h[main + 1] * previous + grid) - trained * previous
                sigma = float(noise_total(parameters, dh[main] * current + dh[main + 1] * previous, spread))
                density = np.zeros(len(voltages))
                for centre, chance in zip(value, weight):
                    density += chance * np.exp(-0.5 * ((voltages - centre) / sigma) ** 2)
                image[:, column] += density / (sigma * math.sqrt(2 * math.pi)) * step / 16
    return image


def plot_bathtub(path, curves, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for label, (offsets, curve) in curves.items():
        axes.semilogy(offsets, np.clip(curve, 1e-20, 1), label=label)
    axes.axhline(1e-6, color="grey", linestyle="--", linewidth=0.8)
    for edge in (-MARGIN_UI, MARGIN_UI):
        axes.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("sampling phase from the trained code (UI)")
    axes.set_ylabel("estimated SER")
    axes.set_ylim(1e-20, 1)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def plot_eye(path, parameters, codes, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    offsets = np.linspace(-0.5, 0.5, 61)
    h, main = cursors(parameters, codes)
    reach = 3 * h[main] * 1.6
    voltages = np.linspace(-reach, reach, 241)
    image = eye_image(parameters, codes, offsets, voltages)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    shown = np.log10(np.clip(image, 1e-12, None))
    mesh = axes.pcolormesh(offsets, voltages, shown, shading="auto", cmap="viridis", vmin=-12, vmax=0)
    figure.colorbar(mesh, ax=axes, label="log10 probability per bin")
    axes.set_xlabel("sampling phase from the trained code (UI)")
    axes.set_ylabel("candidate input, trained h1 removed (mV)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def report(parameters, codes, parameters_13db=None, codes_13db=None, out=print):
    """Print the model's figures, with the noise and jitter it assumes."""
    out(f"model: {parameters.corner}, {parameters.source}", flush=True)
    out(f"model: assumes {assumptions(parameters)}", flush=True)
    h, main = cursors(parameters, codes)
    out(f"model: codes pi {codes.pi}, d {codes.d}, h1 {codes.h1}, vga {codes.vga}; cursors h(-1) {h[main - 1]:.2f}, "
        f"h(0) {h[main]:.2f}, h(1) {h[main + 1]:.2f} mV", flush=True)
    figures = {}
    figures["ser"] = ser(parameters, codes)
    centre = [symbol_errors(parameters, codes, phase=phase) for phase in plant.PHASES]
    out(f"model: at the trained phase ordinary {np.mean([e.ordinary for e in centre]):.3e}, pair {np.mean([e.pair for e in centre]):.3e}, "
        f"unresolved region latches {np.mean([e.unresolved for e in centre]):.3e} (metastable window +-{parameters.metastable_mv:.3g} mV, decided as a coin toss)", flush=True)
    carry = propagation(parameters, codes)
    out(f"model: an error carries on to the next symbol with chance {carry:.3e}; bursts of 1, 2, 3: "
        + ", ".join(f"{value:.3e}" for value in burst_lengths(carry, 3)), flush=True)
    for ratio, pair, ordinary in pair_failures(parameters, codes):
        out(f"model: h1 = {ratio:.2f} d: pair failures {pair:.3e}, ordinary errors {ordinary:.3e}", flush=True)
    figures["inner_eye_127_mv"] = inner_eye_127(parameters, codes)
    if parameters_13db is not None:
        out(f"model: 13 dB channel, {assumptions(parameters_13db)}", flush=True)
        figures["ser_13db"] = ser_13db(parameters_13db, codes_13db or codes)
    return figures


def bench_figures(folder, parameters, codes, header, cells, out=print):
    """The model bench's figures at the trained codes, with the 13 dB channel's pulse run at the same corner."""
    from ourea import blocks

    other = blocks.channel_parameters(folder, header, cells, parameters)
    other.save(Path(folder) / "parameters_13db.json")
    other_codes = development_codes(other, codes)
    out(f"model: the 13 dB channel takes codes from its own cursors (pi {other_codes.pi}, d {other_codes.d}, "
        f"h1 {other_codes.h1}), because the training runs on the 10 dB channel", flush=True)
    return report(parameters, codes, other, other_codes, out)


def main():
    parser = argparse.ArgumentParser(description="Statistical eye, SER and bursts from the block runs' parameters.")
    parser.add_argument("--params", required=True, help="parameters JSON of the 10 dB channel")
    parser.add_argument("--params-13db", help="parameters JSON of the 13 dB channel")
    parser.add_argument("--codes", help="codes file; development codes at the Mueller-Muller lock otherwise")
    parser.add_argument("--bathtub", help="bathtub PNG to write")
    parser.add_argument("--eye", help="eye PNG to write")
    parser.add_argument("--phase-scan", action="store_true",
                        help="also print model.ser around every interpolator code, d and h1 set from its cursors")
    args = parser.parse_args()
    try:
        parameters = plant.Parameters.load(args.params)
        codes = plant.Codes.from_toml(Path(args.codes).read_text()) if args.codes else development_codes(parameters)
        if not args.codes:
            print("model: development codes, the interpolator code where h(1) = h(-1)", flush=True)
        other = plant.Parameters.load(args.params_13db) if args.params_13db else None
        other_codes = development_codes(other, codes) if other is not None else None
        figures = report(parameters, codes, other, other_codes)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"model: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)
    if args.phase_scan:
        scan = phase_scan(parameters, codes)
        for code, before, main, after, value in scan:
            print(f"model: phase scan code {code:2d}: h(-1) {before:6.2f}, h(0) {main:6.2f}, h(1) {after:6.2f} mV, "
                  f"SER within {MARGIN_UI} UI {value:.2e}", flush=True)
        best = min(scan, key=lambda row: row[-1])
        print(f"model: phase scan best code {best[0]}, SER {best[-1]:.2e}", flush=True)
    if args.bathtub:
        curves = {"10 dB": ser_curve(parameters, codes)}
        if other is not None:
            curves["13 dB"] = ser_curve(other, other_codes)
        plot_bathtub(args.bathtub, curves, f"{parameters.corner}: model bathtub, noise {parameters.noise_mv:.2f} mV, "
                     f"jitter {parameters.jitter_ui:.4f} UI rms")
        print(f"model: wrote {args.bathtub}", flush=True)
    if args.eye:
        plot_eye(args.eye, parameters, codes, f"{parameters.corner}: model eye at the candidate input, 10 dB channel")
        print(f"model: wrote {args.eye}", flush=True)


if __name__ == "__main__":
    main()
