"""Lane measurements"""
from dataclasses import dataclass

import numpy as np

GRAY = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
LEVELS = (-3, -1, 1, 3)


@dataclass
class Symbols:
    """Decided symbols of one bus, with the bits that sat inside the guard band."""

    symbols: list
    unresolved: list


@dataclass
class Alignment:
    offset: int
    errors: int
    compared: int
    positions: list
    bursts: list


@dataclass
class Comparison:
    errors: int
    compared: int
    offset: int
    positions: list
    bursts: list


@dataclass
class InnerEye:
    heights: tuple
    worst: float


@dataclass
class Cursors:
    """Least-squares cursors of held samples on the symbols around each one."""

    values: dict             # n: h(n), the weight of a(k - n) in sample k
    constant: float
    residual_rms: float
    offset: int              # sample k follows sent[(k + offset) % len(sent)]
    count: int

    def largest_difference(self, other):
        """Largest |h(n) - h'(n)| over the cursors both fits hold."""
        shared = sorted(set(self.values) & set(other.values))
        if not shared:
            raise ValueError("the two fits share no cursor")
        return max(abs(self.values[n] - other.values[n]) for n in shared)


def _pair(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise ValueError(f"time and wave differ in shape ({time.shape} and {wave.shape})")
    if len(time) < 2:
        raise ValueError("a wave needs at least 2 samples")
    return time, wave


def crossings(time, wave, level, rising=True):
    """Times t where wave(t) = level, going up (rising) or down.

    Between samples i and i+1 that lie on either side of the level,
    t = t[i] + (level - w[i]) * (t[i+1] - t[i]) / (w[i+1] - w[i]).
    A sample exactly at the level counts as above it.
    """
    time, wave = _pair(time, wave)
    above = wave >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def bus_symbols(waves, clock, msb, lsb, threshold, delay, start=0.0, symbol_period=125e-12, guard=0.07):
    """Symbols of a demux bus, read at each clock rise after start.

    For a clock rise at t_e, bit j is v(net_j)(t_e + delay) > threshold, and symbol j
    (j = 0 the oldest of the n in a word) is placed at t_e - (n - 1 - j) * symbol_period.
    The Gray pair (msb, lsb) gives the level: 00 -3, 01 -1, 11 +1, 10 +3.
    A bit within guard volts of the threshold is unresolved: its symbol gets level None
    and the bit is listed as (time, net, voltage) in the result's unresolved list.
    The default guard of 0.07 V is 10 percent of a 0.7 V swing.
    """
    if len(msb) != len(lsb) or not msb:
        raise ValueError(f"bus widths differ or are zero (msb {len(msb)}, lsb {len(lsb)})")
    if guard < 0:
        raise ValueError(f"guard band {guard} is negative")
    time = waves.time
    edges = crossings(time, waves[clock], threshold, rising=True)
    edges = edges[(edges > start) & (edges + delay <= time[-1])]
    width = len(msb)

    # Sample every net at every edge
    nets = {name: np.interp(edges + delay, time, waves[name]) for name in (*msb, *lsb)}

    # Decode each word
    symbols = []
    unresolved = []
    for index, edge in enumerate(edges):
        for j in range(width):
            moment = float(edge - (width - 1 - j) * symbol_period)
            bits = []
            for name in (msb[j], lsb[j]):
                voltage = float(nets[name][index])
                if abs(voltage - threshold) < guard:
                    unresolved.append((moment, name, voltage))
                    bits.append(None)
                else:
                    bits.append(int(voltage > threshold))
            level = None if None in bits else GRAY[tuple(bits)]
            symbols.append((moment, level))
    return Symbols(symbols, unresolved)


def merge(*streams):
    """Symbols of every phase, (time, level) in order of time."""
    merged = []
    for stream in streams:
        merged.extend(getattr(stream, "symbols", stream))
    return sorted(merged, key=lambda symbol: symbol[0])


def _levels(sequence):
    sequence = getattr(sequence, "symbols", sequence)
    values = [item[1] if isinstance(item, tuple) else item for item in sequence]
    return np.array([np.nan if value is None else value for value in values], dtype=float)


def _bursts(positions):
    bursts = []
    for position in positions:
        if bursts and bursts[-1][0] + bursts[-1][1] == position:
            bursts[-1][1] += 1
        else:
            bursts.append([position, 1])
    return [tuple(burst) for burst in bursts]


def align(received, sent, minimum=64):
    """Cyclic offset of the periodic sent pattern that best matches the received symbols.

    Received symbol n is compared with sent[(n + offset) mod P]; the offset with the
    fewest mismatches wins, and of equal counts the lowest. An unresolved symbol (None)
    is a mismatch. Bursts are runs of consecutive errors, as (start, length), single
    errors included. Received items are levels or (time, level) pairs.
    """
    levels = _levels(received)
    pattern = np.asarray(sent, dtype=float)
    if len(levels) < minimum:
        raise ValueError(f"{len(levels)} received symbols, at least {minimum} needed to align")
    if len(pattern) == 0:
        raise ValueError("sent pattern is empty")

    # Count mismatches at every offset
    steps = np.arange(len(levels))
    table = pattern[(steps[None, :] + np.arange(len(pattern))[:, None]) % len(pattern)]
    mismatches = table != levels[None, :]
    counts = mismatches.sum(axis=1)
    offset = int(np.argmin(counts))

    positions = [int(position) for position in np.flatnonzero(mismatches[offset])]
    return Alignment(offset, int(counts[offset]), len(levels), positions, _bursts(positions))


def compare(received, sent, skip, count, minimum=64):
    """Errors among count received symbols after the first skip, at the best alignment.

    The alignment is found on everything after skip. compared = min(count, N - skip),
    so it falls short of count when the run ended early. Positions index the received
    sequence, and offset refers to received symbol 0.
    """
    if skip < 0 or count < 0:
        raise ValueError(f"skip {skip} and count {count} must not be negative")
    tail = _levels(received)[skip:]
    found = align(tail, sent, minimum)
    compared = min(count, len(tail))
    positions = [position + skip for position in found.positions if position < compared]
    offset = (found.offset - skip) % len(sent)
    return Comparison(len(positions), compared, offset, positions, _bursts(positions))


def inner_eye(samples, levels):
    """Inner eye heights at one sampling phase.

    For the pairs (-3, -1), (-1, +1) and (+1, +3) the height is
    min(samples sent at the upper level) - max(samples sent at the lower level),
    and worst is the smallest of the three.
    """
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels)
    if samples.shape != levels.shape:
        raise ValueError(f"samples and levels differ in shape ({samples.shape} and {levels.shape})")
    strange = set(levels.tolist()) - set(LEVELS)
    if strange:
        raise ValueError(f"levels {sorted(strange)} are not PAM4 levels {LEVELS}")
    for level in LEVELS:
        if not np.any(levels == level):
            raise ValueError(f"no sample at level {level:+d}")
    heights = tuple(float(samples[levels == upper].min() - samples[levels == lower].max())
                    for lower, upper in zip(LEVELS[:-1], LEVELS[1:]))
    return InnerEye(heights, min(heights))


def eye_width(phases, heights, ui):
    """Eye width in UI, the span of phase over which the worst inner eye height stays above zero.

    The span is the contiguous one around the best phase (the first of equal heights).
    Each edge lies where the height crosses zero, interpolated linearly between phases.
    An edge that does not close within the sweep is taken at the sweep's end, so the
    sweep must reach past both edges for a true width.
    """
    if ui <= 0:
        raise ValueError(f"UI {ui} must be positive")
    span = open_span(phases, heights)
    if span is None:
        return 0.0
    low, high, _ = span
    return float((high - low) / ui)


def open_span(phases, heights):
    """Edges of the open span around the best phase, and whether each was closed within the sweep.

    Each edge lies where the height crosses zero, interpolated linearly between phases; an edge that no phase
    closes is taken at the sweep's end. None when no phase is open.
    """
    phases, heights = _pair(phases, heights)
    if np.any(np.diff(phases) <= 0):
        raise ValueError("phases must increase")
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return None

    # Walk out to each closed phase
    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < len(heights) - 1 and heights[right + 1] > 0:
        right += 1

    # Interpolate the zero crossings
    low = phases[left]
    if left > 0:
        low = phases[left - 1] + (phases[left] - phases[left - 1]) * (
            -heights[left - 1] / (heights[left] - heights[left - 1]))
    high = phases[right]
    if right < len(heights) - 1:
        high = phases[right] + (phases[right + 1] - phases[right]) * (
            heights[right] / (heights[right] - heights[right + 1]))
    return float(low), float(high), (left > 0, right < len(heights) - 1)


def charge(time, current, start, stop):
    """Integral of current over [start, stop] in C, trapezoidal, with both ends interpolated."""
    time, current = _pair(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4e} to {stop:.4e} s lies outside the run "
                         f"({time[0]:.4e} to {time[-1]:.4e} s) or is empty")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    flow = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (flow[1:] + flow[:-1]) * np.diff(span)))


def energy_pj_per_bit(time, current, vdd, start, stop, bits):
    """Supply energy per bit in pJ, E = -vdd * integral of i(vdd) dt over [start, stop], over bits.

    ngspice gives a voltage source's current as flowing into its positive node, so a
    supply that delivers power shows a negative current and the sign is turned here.
    A window that takes in no energy raises ValueError, because it means a wrong net or sign.
    """
    if bits <= 0:
        raise ValueError(f"bit count {bits} must be positive")
    energy = -vdd * charge(time, current, start, stop)
    if energy <= 0:
        raise ValueError(f"supply takes in {energy:.4e} J over the window, not delivers it; "
                         "pass the source current i(vdd) of the supply")
    return energy / bits * 1e12


def samples_at(time, wave, instants):
    """wave at each instant, interpolated linearly; an instant outside the record raises ValueError."""
    time, wave = _pair(time, wave)
    instants = np.asarray(instants, dtype=float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError(f"instants from {instants.min():.4e} to {instants.max():.4e} s fall outside the record")
    return np.interp(instants, time, wave)


def align_samples(values, sent):
    """Offset o of the cyclic pattern sent under which values[k] best follows sent[(k + o) % len(sent)]."""
    values = np.asarray(values, dtype=float)
    sent = np.asarray(sent, dtype=float)
    if len(values) < len(sent):
        raise ValueError(f"{len(values)} samples are fewer than one period of {len(sent)} symbols")
    score = [float(values @ sent[(np.arange(len(values)) + offset) % len(sent)]) for offset in range(len(sent))]
    return int(np.argmax(score))


def held_inner_eye(values, sent, h1):
    """Inner eye at the candidate slicers' inputs, each sample less the tap h1 * a(k-1) its candidate subtracts.

    values are the held samples in symbol order, sent the cyclic pattern, h1 in the units of values.
    """
    values = np.asarray(values, dtype=float)
    offset = align_samples(values, sent)
    index = (np.arange(len(values)) + offset) % len(sent)
    current = np.asarray(sent)[index]
    previous = np.asarray(sent)[index - 1]
    corrected = values[1:] - h1 * previous[1:]
    return inner_eye(corrected, current[1:])


def change_window(times, edges, half_period):
    """Earliest and latest change after the last clock edge of either polarity, in s.

    edges holds the clock's rising and falling edges; a change before the first edge is left out.
    """
    times = np.sort(np.asarray(times, dtype=float))
    edges = np.sort(np.asarray(edges, dtype=float))
    if len(edges) < 2:
        raise ValueError("fewer than two clock edges")
    if half_period <= 0:
        raise ValueError(f"half period {half_period} must be positive")
    times = times[(times >= edges[0]) & (times < edges[-1])]
    if not len(times):
        raise ValueError("no change between the clock's first and last edge")
    last = edges[np.searchsorted(edges, times, side="right") - 1]
    delay = times - last
    return float(delay.min()), float(delay.max())


def _symbol_matrix(sent, index, taps):
    """Columns a(k - n) for each tap n at pattern positions index, and a constant."""
    return np.stack([sent[(index - n) % len(sent)] for n in taps] + [np.ones(len(index))], axis=1)


def fit_cursors(values, sent, pre=1, post=3, minimum=32):
    """Fit held samples on a(k + pre) to a(k - post) of the cyclic pattern sent and a constant.

    The samples are aligned to the pattern by their correlation with it, so a record shorter than one period
    serves as long as it holds at least minimum samples. A record that does not follow the pattern (main cursor
    not the largest, or a residual as large as the main cursor) raises ValueError.
    """
    values = np.asarray(values, dtype=float)
    sent = np.asarray(sent, dtype=float)
    taps = list(range(-pre, post + 1))
    if values.ndim != 1:
        raise ValueError(f"samples must be one sequence, not of shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a held sample is not a number")
    if len(values) < max(minimum, 4 * (len(taps) + 1)):
        raise ValueError(f"{len(values)} samples are too few to fit {len(taps)} cursors; at least "
                         f"{max(minimum, 4 * (len(taps) + 1))} needed")
    if len(sent) < len(taps) + 1 or set(sent.tolist()) - set(LEVELS):
        raise ValueError("the sent pattern must hold PAM4 levels only, and more of them than the cursors")

    # Align on the correlation with the pattern
    steps = np.arange(len(values))
    centred = values - values.mean()
    score = [float(centred @ sent[(steps + offset) % len(sent)]) for offset in range(len(sent))]
    offset = int(np.argmax(score))

    # Least squares on the neighbouring symbols
    matrix = _symbol_matrix(sent, steps + offset, taps)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError(f"the pattern under {len(values)} samples does not separate {len(taps)} cursors")
    residual = float(np.sqrt(np.mean((values - matrix @ solution) ** 2)))
    cursors = {n: float(value) for n, value in zip(taps, solution[:-1])}
    main = cursors[0]
    if main <= max(abs(value) for n, value in cursors.items() if n) or residual >= main:
        raise ValueError(f"the samples do not follow the pattern (main cursor {main:.3g}, residual {residual:.3g} rms)")
    return Cursors(cursors, float(solution[-1]), residual, offset, len(values))


def cursor_difference(values, reference, sent, pre=1, post=3, minimum=32):
    """Cursors of held samples less a reference, fitted at the samples' own alignment to the pattern.

    reference holds one period of samples, reference[i] under sent[i]. Fitting the difference keeps what both
    share, such as the front end's compression, out of the cursors.
    """
    reference = np.asarray(reference, dtype=float)
    if reference.shape != (len(sent),) or not np.all(np.isfinite(reference)):
        raise ValueError(f"the reference must hold one finite sample for each of the {len(sent)} pattern symbols")
    own = fit_cursors(values, sent, pre, post, minimum)
    index = np.arange(len(values)) + own.offset
    difference = np.asarray(values, dtype=float) - reference[index % len(sent)]
    taps = list(own.values)
    matrix = _symbol_matrix(np.asarray(sent, dtype=float), index, taps)
    solution = np.linalg.lstsq(matrix, difference, rcond=None)[0]
    residual = float(np.sqrt(np.mean((difference - matrix @ solution) ** 2)))
    return Cursors({n: float(value) for n, value in zip(taps, solution[:-1])}, float(solution[-1]), residual,
                   own.offset, len(values))
