"""Symbol-rate plant"""
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from ourea import channel

UI = 62.5e-12
PERIOD = 2 * UI
PI_CODES = 64
SYMBOLS_PER_CYCLE = 16
TRIM_RANGE = (-32, 31)
CORRECTED_CURSORS = (-1, 0, 1, 2, 3)

# Slicers of one phase, in the order of the trim bus and of cal_sel (cal_sel = 1 + index; 0 is off)
SLICERS = ("region0", "region1", "region2", "error",
           "candidate0_pair0", "candidate0_pair1", "candidate0_pair2",
           "candidate1_pair0", "candidate1_pair1", "candidate1_pair2")
PHASES = ("a", "b")


@dataclass
class Codes:
    """Every code that the logic drives into the analog path."""
    ctle: int = 5
    vga: int = 8
    vga_offset: int = 0
    zero: int = 0
    d: int = 25
    h1: int = 0
    error: int = 34
    pi: int = 16
    cal_sel: int = 0
    trim: dict = field(default_factory=lambda: {(phase, slicer): 0 for phase in PHASES for slicer in SLICERS})

    def trim_list(self, phase):
        return [self.trim[(phase, slicer)] for slicer in SLICERS]

    def to_toml(self, title="Lane codes"):
        lines = [f"# {title}", ""]
        lines += [f"{name} = {getattr(self, name)}" for name in ("ctle", "vga", "vga_offset", "zero", "d", "h1", "error", "pi")]
        lines += ["", "# slicer trims by phase, in the order " + " ".join(SLICERS), "[trim]"]
        lines += [f"{phase} = [{', '.join(str(value) for value in self.trim_list(phase))}]" for phase in PHASES]
        return "\n".join(lines) + "\n"

    @classmethod
    def from_toml(cls, text):
        import tomllib
        table = tomllib.loads(text)
        trims = table.pop("trim", {})
        unknown = set(table) - {"ctle", "vga", "vga_offset", "zero", "d", "h1", "error", "pi", "cal_sel"}
        if unknown:
            raise ValueError(f"unknown codes: {', '.join(sorted(unknown))}")
        codes = cls(**table)
        for phase in PHASES:
            values = trims.get(phase)
            if values is None or len(values) != len(SLICERS):
                raise ValueError(f"trim.{phase} needs {len(SLICERS)} codes, in the order {' '.join(SLICERS)}")
            for slicer, value in zip(SLICERS, values):
                codes.trim[(phase, slicer)] = int(value)
        return codes


@dataclass
class Parameters:
    """What the plant needs of one corner: made by the model from block runs, or by nominal()."""
    corner: str
    source: str
    pulse_step: float                  # s between samples of pulse_mv
    pulse_mv: list                     # held node, one symbol of level +1 launched at time 0, at vga_reference
    pi_time: list                      # s, phase A's sampling instant at each interpolator code, modulo 2 UI
    ctle: int                          # CTLE code the pulse was taken at
    vga_reference: int
    vga_gain: list                     # relative gain of each VGA code, 1 at vga_reference
    vga_offset_step_mv: float
    zero_residual: float               # share of the signal left with the zero switch on
    compression_mv: float              # tanh limit of the front end at the slicers, 0 for linear
    d_step_mv: float                   # d step at the region and error slicers' thresholds
    candidate_d_step_mv: float         # d step at the candidate slicers' thresholds
    h1_step_mv: float                  # at the candidate slicers' thresholds
    error_step_mv: float
    trim_step_mv: float                # input-referred shift of one trim code, signed: negative on the slicer cell
    noise_mv: float                    # rms at the slicer input, each decision
    jitter_ui: float                   # rms, each sample
    live_gain: float = 1.0             # live node over held node, for the region slicers
    metastable_mv: float = 0.0         # region slicer overdrive below which its decision is a coin toss
    front_end_offset_mv: float = 0.0
    slicer_offset_mv: dict = field(default_factory=dict)   # "a_region0" and so on, mV at the slicer input
    notes: dict = field(default_factory=dict)              # where the noise and jitter come from
    other_pulses_mv: dict = field(default_factory=dict)    # pulses at other CTLE codes, keyed by the code as text
    cursor_correction_mv: dict = field(default_factory=dict)  # n as text: added to h(n) at vga_reference, from a
                                                              # run with both phases clocked against the pulse

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        try:
            table = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ValueError(f"plant parameters {path} are unreadable: {error}") from error
        unknown = set(table) - set(cls.__dataclass_fields__)
        if unknown:
            raise ValueError(f"plant parameters {path} have unknown entries: {', '.join(sorted(unknown))}")
        try:
            parameters = cls(**table)
        except TypeError as error:
            raise ValueError(f"plant parameters {path} are incomplete: {error}") from error
        parameters.check()
        return parameters

    def check(self):
        if len(self.pi_time) != PI_CODES:
            raise ValueError(f"pi_time has {len(self.pi_time)} codes, not {PI_CODES}")
        if len(self.vga_gain) != 16:
            raise ValueError(f"vga_gain has {len(self.vga_gain)} codes, not 16")
        if len(self.pulse_mv) < 8 or not all(math.isfinite(value) for value in self.pulse_mv):
            raise ValueError("pulse_mv is too short or holds a value that is not a number")
        for name in ("pulse_step", "d_step_mv", "candidate_d_step_mv", "error_step_mv"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not value > 0:
                raise ValueError(f"{name} must be positive")
        if not self.trim_step_mv:
            raise ValueError("trim_step_mv must not be zero")
        for key, value in self.cursor_correction_mv.items():
            if str(key) not in {str(n) for n in CORRECTED_CURSORS} or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ValueError(f"cursor correction {key}: {value!r} is not a finite value of a cursor "
                                 f"{CORRECTED_CURSORS[0]} to {CORRECTED_CURSORS[-1]}")
        for code, pulse in self.other_pulses_mv.items():
            if not str(code).isdigit() or len(pulse) < 8 or not all(math.isfinite(value) for value in pulse):
                raise ValueError(f"the pulse at CTLE code {code} is too short or holds a value that is not a number")

    def correction(self):
        """Cursor corrections as {n: mV at vga_reference}."""
        return {int(key): float(value) for key, value in self.cursor_correction_mv.items()}

    def ctle_codes(self):
        """CTLE codes with a pulse, or None for a plant whose CTLE is fixed."""
        return sorted({self.ctle, *(int(code) for code in self.other_pulses_mv)}) if self.other_pulses_mv else None

    def pulse_at(self, code):
        """Pulse at a CTLE code; a plant with one pulse keeps it whatever the code."""
        if code == self.ctle or not self.other_pulses_mv:
            return self.pulse_mv
        if str(code) not in self.other_pulses_mv:
            raise ValueError(f"no pulse at CTLE code {code}: the block runs measured codes "
                             f"{', '.join(str(value) for value in self.ctle_codes())}")
        return self.other_pulses_mv[str(code)]

    def at_ctle(self, code):
        """The same corner with the pulse of another CTLE code in pulse_mv."""
        if code == self.ctle:
            return self
        pulses = {str(self.ctle): self.pulse_mv, **self.other_pulses_mv}
        pulse = self.pulse_at(code)
        pulses.pop(str(code), None)
        return Parameters(**{**self.__dict__, "pulse_mv": pulse, "ctle": code, "other_pulses_mv": pulses})


def ctle_transfer(frequencies, code):
    """Nominal CTLE: one zero and two poles, boost of 1.8 dB a code at 8 GHz."""
    s = 2j * np.pi * np.asarray(frequencies)
    boost = 10 ** (1.8 * code / 20)
    zero = 2 * np.pi * 8e9 / max(boost - 1, 1e-3) if code else None
    second = 2 * np.pi * 30e9
    if zero is None:
        return 1 / (1 + s / second)
    first = zero * boost
    return (1 + s / zero) / ((1 + s / first) * (1 + s / second))


def nominal_pulse(loss_db, ctle_code, step=0.5e-12, span=12e-9):
    """Pulse of one +1 symbol (133 mV at a matched load) through the channel and the nominal CTLE, in V."""
    count = int(round(span / step))
    frequencies = np.fft.rfftfreq(count, step)
    transfer = np.zeros(len(frequencies), dtype=complex)
    band = frequencies <= 100e9
    transfer[band] = channel.line_s(frequencies[band], channel.solve_length(loss_db))[:, 1, 0]
    transfer = transfer * ctle_transfer(frequencies, ctle_code)
    edge = 15e-12
    spectrum = 0.8 / 3 * UI * np.sinc(frequencies * UI) * np.sinc(frequencies * edge)
    spectrum = spectrum * np.exp(-2j * np.pi * frequencies * (edge / 2 + UI / 2))
    return np.fft.irfft(transfer * spectrum / 2, count) / step


def nominal(loss_db=10.0, ctle=5, cursor_mv=50.0, lock_code=20, noise_mv=1.5, jitter_ui=0.01, other_ctle=()):
    """The plant's nominal equations: the scikit-rf channel, a one-zero CTLE and the plan's code steps.

    The front-end gain puts the 10 dB channel's main cursor at cursor_mv with the VGA at code 8, whatever
    channel is asked for, so a longer channel arrives smaller as well as more smeared. The d and h1 steps keep
    the reference DAC's own ratio to the 4.4 mV error step (1.84 and 0.91 mV), which the logic's level scales
    assume; the plan's round 2 and 1 mV would leave every learned d 8 percent off. With other_ctle the plant
    follows the CTLE code the logic drives among ctle and those codes; without, it keeps the pulse at ctle.
    """
    step = 0.5e-12
    reference = nominal_pulse(10.0, 5, step)
    gain = cursor_mv / 1e3 / reference.max()

    # Trim each tail once it has died away
    def shaped(code):
        pulse = nominal_pulse(loss_db, code, step) * gain * 1e3
        last = np.nonzero(np.abs(pulse) > 1e-3 * np.abs(pulse).max())[0][-1]
        return [float(value) for value in pulse[:last + int(4 * UI / step)]]

    pulse = shaped(ctle)
    others = {str(code): shaped(code) for code in other_ctle if code != ctle}
    peak = float(np.argmax(reference) * step)
    pi_step = PERIOD / PI_CODES
    pi_time = [float((peak + (code - lock_code) * pi_step) % PERIOD) for code in range(PI_CODES)]
    return Parameters(
        corner="nominal", source=f"nominal equations, {loss_db:g} dB channel, CTLE code {ctle}",
        pulse_step=step, pulse_mv=pulse, pi_time=pi_time, ctle=ctle,
        vga_reference=8, vga_gain=[float(10 ** (0.44 * (code - 8) / 20)) for code in range(16)],
        vga_offset_step_mv=2.44, zero_residual=0.055, compression_mv=0.0, d_step_mv=1.84, candidate_d_step_mv=1.84,
        h1_step_mv=0.91, error_step_mv=4.4, trim_step_mv=-2.5, noise_mv=noise_mv, jitter_ui=jitter_ui,
        notes={"noise": "assumed in the nominal equations", "jitter": "assumed in the nominal equations"},
        other_pulses_mv=others)


def prbs31(count, state=0x7FFFFFFF):
    """PRBS31 bits (x^31 + x^28 + 1) and the next state, each new feedback bit sent."""
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | bit) & 0x7FFFFFFF
        bits[index] = bit
    return bits, state


GRAY_LEVEL = np.array([[-3, -1], [3, 1]])      # [msb][lsb]


class Plant:
    """The lane at symbol rate: codes in, the 2 GHz bus words of both phases out, one 1 GHz cycle a call.

    Receiver sample n of a cycle is taken at phi + n UI; even samples belong to phase A and odd ones to
    phase B. phi follows the interpolator code (unwrapped across code 63 to 0) and the frequency offset.
    """

    def __init__(self, parameters, seed=1, ppm=0.0, pattern="prbs31"):
        parameters.check()
        self.parameters = parameters
        self.random = np.random.default_rng(seed)
        self.ppm = ppm
        self.pattern = pattern
        self.pulse = np.asarray(parameters.pulse_mv, dtype=float)
        self.ctle = parameters.ctle
        longest = max([len(parameters.pulse_mv)] + [len(pulse) for pulse in parameters.other_pulses_mv.values()])
        self.taps = int(longest * parameters.pulse_step / UI) + 2
        self.state = 0x7FFFFFFF
        self.sent = np.zeros(0, dtype=np.int8)      # levels sent, -3..3
        self.first = -self.taps                      # index of sent[0]
        self.sent = np.ones(self.taps, dtype=np.int8)
        self.phi = None
        self.code = None
        self.drift = 0.0
        self.sample = 0                              # receiver samples taken so far
        self.previous = {"a": (1, 2), "b": (1, 2)}  # last decision and the pair low index, per phase
        self._shift_key = None
        self.log = []                                # (sent levels under the main cursor, decided levels) a cycle

    # Transmitter
    def _extend(self, last):
        need = last - (self.first + len(self.sent)) + 1
        if need <= 0:
            return
        if self.pattern == "prbs31":
            bits, self.state = prbs31(2 * need, self.state)
            levels = GRAY_LEVEL[bits[0::2], bits[1::2]]
        elif self.pattern == "prbs7":
            from ourea import transmitter
            period = np.array(transmitter.pattern(), dtype=np.int8)
            start = self.first + len(self.sent)
            levels = period[np.arange(start, start + need) % len(period)]
        else:
            raise ValueError(f"unknown pattern {self.pattern}")
        self.sent = np.concatenate([self.sent, levels.astype(np.int8)])

    def _phase(self, code):
        times = self.parameters.pi_time
        if self.phi is None:
            self.phi = times[code]
        elif code != self.code:
            move = (times[code] - times[self.code]) % PERIOD
            self.phi += move - PERIOD if move > UI else move
        self.code = code
        return self.phi + self.drift

    def cursors(self, code, span=(-1, 0, 1)):
        """Noiseless h(n) at this interpolator code, main cursor the largest, in mV at the held node."""
        time = self.parameters.pi_time[code]
        sample = np.array([self._at(time + k * UI) for k in range(-80, 80)])
        main = int(np.argmax(sample))
        for n, value in self.parameters.correction().items():
            sample[main + n] += value
        return {n: float(sample[main + n]) if 0 <= main + n < len(sample) else 0.0 for n in span}

    def _at(self, time):
        index = time / self.parameters.pulse_step
        if index < 0 or index >= len(self.pulse) - 1:
            return 0.0
        low = int(index)
        return float(self.pulse[low] + (index - low) * (self.pulse[low + 1] - self.pulse[low]))

    # One cycle
    def cycle(self, codes):
        p = self.parameters
        if codes.ctle != self.ctle:
            self.pulse = np.asarray(p.pulse_at(codes.ctle), dtype=float)
            self.ctle = codes.ctle
        phi = self._phase(codes.pi)
        count = SYMBOLS_PER_CYCLE
        times = phi + (self.sample + np.arange(count)) * UI
        if p.jitter_ui:
            times = times + self.random.normal(0.0, p.jitter_ui * UI, count)

        # Sum the symbols inside the pulse's span
        newest = np.floor(times / UI).astype(int)
        self._extend(int(newest.max()))
        offsets = (newest[:, None] - np.arange(self.taps)[None, :])
        delays = times[:, None] - offsets * UI
        index = delays / p.pulse_step
        low = np.clip(index.astype(int), 0, len(self.pulse) - 2)
        fraction = index - low
        weight = self.pulse[low] + fraction * (self.pulse[low + 1] - self.pulse[low])
        weight[(index < 0) | (index >= len(self.pulse) - 1)] = 0.0
        levels = self.sent[np.clip(offsets - self.first, 0, None)].astype(float)
        signal = (weight * levels).sum(axis=1)
        main = offsets[np.arange(count), np.argmax(weight, axis=1)]

        # Cursor corrections of the sampled front end, on the symbols around the main cursor
        correction = p.correction()
        if correction:
            self._extend(int(main.max()) + max(0, -min(correction)))
            for n, value in correction.items():
                signal = signal + value * self.sent[main - n - self.first]

        # Front end
        gain = p.vga_gain[codes.vga] * (p.zero_residual if codes.zero else 1.0)
        held = signal * gain
        if p.compression_mv:
            held = p.compression_mv * np.tanh(held / p.compression_mv)
        if not codes.zero:
            held = held + p.front_end_offset_mv + codes.vga_offset * p.vga_offset_step_mv

        decided, words = self._decide(codes, held)
        self.log.append((self.sent[main - self.first].astype(int), decided))
        self.sample += count
        self.drift += self.ppm * 1e-6 * count * UI
        return words

    def _shift(self, key, codes):
        if self._shift_key != key:
            p = self.parameters
            shift = np.zeros((2, len(SLICERS)))
            for phase_index, phase in enumerate(PHASES):
                for slicer_index, slicer in enumerate(SLICERS):
                    trim = max(TRIM_RANGE[0], min(TRIM_RANGE[1], codes.trim[(phase, slicer)]))
                    shift[phase_index, slicer_index] = (p.slicer_offset_mv.get(f"{phase}_{slicer}", 0.0)
                                                        + trim * p.trim_step_mv)
            self._shift_key, self._shift_value = key, shift
        return self._shift_value

    def _decide(self, codes, held):
        """Region slicers, the two candidates of the unrolled tap, the mux and the error slicer."""
        p = self.parameters
        count = len(held)
        d = codes.d * p.d_step_mv
        d_candidate = codes.d * p.candidate_d_step_mv
        h1 = codes.h1 * p.h1_step_mv
        error_level = codes.error * p.error_step_mv
        selected = SLICERS.index(SLICERS[codes.cal_sel - 1]) if 1 <= codes.cal_sel <= len(SLICERS) else None

        # Offset and trim of every slicer, and one noise draw for each decision
        shift = self._shift(tuple(codes.trim.values()), codes)
        noise = self.random.normal(0.0, p.noise_mv, (count, 6)) if p.noise_mv else np.zeros((count, 6))
        phase_of = np.arange(count) % 2
        shift = shift[phase_of]

        # Raw level on the live node
        live = held * p.live_gain
        region_margin = live[:, None] + shift[:, :3] + noise[:, :3] - (2 * np.arange(3) - 2) * d
        region = region_margin > 0
        if p.metastable_mv:
            undecided = np.abs(region_margin) < p.metastable_mv
            region = np.where(undecided, self.random.integers(0, 2, region.shape).astype(bool), region)
        raw = region.sum(axis=1)

        # Both slots for every candidate level c, each with its own pair
        levels = np.arange(4)
        sign = np.where(levels >= 2, 1, -1)
        pair_low = np.clip(np.minimum(raw[:, None], raw[:, None] - sign[None, :]), 0, 2)
        threshold = (2 * pair_low - 2) * d_candidate + (2 * levels - 3)[None, :] * h1
        candidate = np.empty((count, 4, 2), dtype=bool)
        for slot in range(2):
            slicer = 4 + 3 * slot + pair_low
            offset = np.take_along_axis(shift, slicer, axis=1)
            candidate[:, :, slot] = held[:, None] + offset + noise[:, 3 + slot, None] - threshold > 0

        # Mux chain, each phase selected by the other's last decision
        decision = np.empty(count, dtype=int)
        pair_list, candidate_list = pair_low.tolist(), candidate.tolist()
        lows = np.empty(count, dtype=int)
        previous = [self.previous["a"], self.previous["b"]]
        for n in range(count):
            last, low = previous[1 - n % 2]
            chosen = 0 if last == low else 1
            level = low + chosen
            pair = pair_list[n][level]
            value = pair + candidate_list[n][level][chosen]
            previous[n % 2] = (value, pair)
            decision[n] = value
            lows[n] = low
        self.previous = {"a": previous[0], "b": previous[1]}

        # Error bit, or the slicer under calibration
        if selected is None or selected == 3:
            err = held + shift[:, 3] + noise[:, 5] - error_level > 0
        elif selected < 3:
            err = live + shift[:, selected] + noise[:, 5] - (2 * selected - 2) * d > 0
        else:
            slot, pair = divmod(selected - 4, 3)
            level = 2 * (lows + slot) - 3
            err = held + shift[:, selected] + noise[:, 5] - ((2 * pair - 2) * d_candidate + level * h1) > 0

        # Two 2 GHz ticks, four symbols a phase each, index 3 the newest
        msb = (decision >= 2).astype(int)
        lsb = ((decision == 1) | (decision == 2)).astype(int)
        err = err.astype(int)
        weights = 1 << np.arange(4)
        words = []
        for tick in range(2):
            word = {}
            for phase_index, phase in enumerate(PHASES):
                picked = slice(8 * tick + phase_index, 8 * tick + 8, 2)
                for kind, values in (("msb", msb), ("lsb", lsb), ("err", err)):
                    word[f"{phase}_{kind}"] = int(values[picked] @ weights)
            words.append(word)
        return 2 * decision - 3, words
