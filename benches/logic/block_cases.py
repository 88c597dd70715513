"""Register, checker and reset cases"""
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from ourea import plant, train

RESULTS = Path(os.environ.get("LOGIC_RESULTS", "."))
OUTPUTS = ("reg_rdata", "ctle", "vga", "vga_offset", "zero", "d", "h1", "error", "pi", "cal_sel", "trim", "done",
           "timeout", "cal_fail", "stage")

# Reset values of the read-write registers
DEFAULTS = {train.CONTROL: 0x0001, train.PRBS_WINDOW: 512, train.TIMEOUT: 8000, train.TIMEOUT + 1: 1000,
            train.TIMEOUT + 2: 4000, train.TIMEOUT + 3: 16000, train.TIMEOUT + 4: 8000, train.CTLE: 0x0212,
            train.CDR_START: 16, train.CDR_GAIN: 0x81F5, train.LOCK_BOUND: 32, train.LMS_TIMING: 0x0833,
            train.ERROR_TARGET: 0x0322, train.D_TARGET: 0x0319, train.LEVEL_SCALE: 0x6733, train.CDR_GEAR: 0x0CA3}

# Writes beyond a field's range and what reads back
CLAMPED = ((train.CONTROL, 0xFFFC, 0x0000), (train.PRBS_WINDOW, 0, 1), (train.LMS_TIMING, 0xC033, 0x0133),
           (train.ERROR_TARGET, 0x0340, 0x033F), (train.ERROR_TARGET, 0xFF7F, 0x0F3F),
           (train.D_TARGET, 0xFFFF, 0x0F3F), (train.CDR_GEAR, 0xFFFF, 0x0FFF), (train.CDR_START, 0xFFFF, 0x003F),
           (train.LOCK_BOUND, 0xFFFF, 0x01FF))


def report(name, passed, **figures):
    print(f"{name}: {'pass' if passed else 'MISS'} {json.dumps(figures)}", flush=True)
    assert passed, f"{name} missed: {figures}"


class Quiet:
    """A bus that carries nothing."""

    def cycle(self, codes):
        word = {name: 0 for name in ("a_msb", "a_lsb", "a_err", "b_msb", "b_lsb", "b_err")}
        return [word, word]


class Pattern:
    """PRBS words on the bus, with chosen data bits inverted."""

    def __init__(self, seven=False):
        self.seven = seven
        self.state = 0x7F if seven else 0x7FFFFFFF
        self.flips = {}
        self.count = 0

    def bits(self, count):
        if not self.seven:
            bits, self.state = plant.prbs31(count, self.state)
            return [int(bit) for bit in bits]
        bits = []
        for _ in range(count):
            bit = ((self.state >> 6) ^ (self.state >> 5)) & 1
            self.state = ((self.state << 1) | bit) & 0x7F
            bits.append(bit)
        return bits

    def cycle(self, codes):
        bits = self.bits(32)
        for index in self.flips.pop(self.count, ()):
            bits[index] ^= 1
        self.count += 1
        words = []
        for tick in range(2):
            word = {}
            for phase_index, phase in enumerate(plant.PHASES):
                for kind, offset in (("msb", 0), ("lsb", 1)):
                    value = 0
                    for i in range(4):
                        symbol = 8 * tick + 2 * i + phase_index
                        value |= bits[2 * symbol + offset] << i
                    word[f"{phase}_{kind}"] = value
                word[f"{phase}_err"] = 0
            words.append(word)
        return words


def unknown_bits(dut):
    count = 0
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        count += sum(character in "xzuw-" for character in text)
    return count


@cocotb.test()
async def reset_unknowns(dut):
    """Every output bit known while reset is held and after its release."""
    from cocotb.clock import Clock
    for name in ("a_msb", "a_lsb", "a_err", "b_msb", "b_lsb", "b_err", "reg_addr", "reg_wdata", "reg_write"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    Clock(dut.clk, train.PERIOD_PS, unit="ps").start()
    await Timer(3 * train.PERIOD_PS + train.DRIVE_PS, unit="ps")
    during = unknown_bits(dut)

    # Step on the bare clock, since the lane reads its ports as integers and an unknown bit would stop it
    dut.rst_n.value = 1
    await Timer(8 * train.PERIOD_PS, unit="ps")
    after = unknown_bits(dut)
    (RESULTS / "reset_unknowns.json").write_text(json.dumps({"during": during, "after": after}))
    report("reset_unknowns", during + after == 0, during=during, after=after)


@cocotb.test()
async def registers(dut):
    """Reset values, write and read back, overrides on the ports and read-only status."""
    lane = train.Lane(dut, Quiet())
    await lane.start()
    await lane.write(train.CONTROL, 0)
    misses = []

    # Check the reset values
    for address, value in DEFAULTS.items():
        if address == train.CONTROL:
            continue
        read = await lane.read(address)
        if read != value:
            misses.append(f"reset {address:#04x} reads {read:#06x}, not {value:#06x}")

    # Write and read back two patterns
    for pattern in (0x5A5A, 0xA5A5):
        for address in list(DEFAULTS)[1:]:
            await lane.write(address, pattern)
        for address, width in ((train.PRBS_WINDOW, 0xFFFF), (train.TIMEOUT + 2, 0xFFFF), (train.CTLE, 0x77),
                               (train.CDR_START, 0x3F), (train.LOCK_BOUND, 0x1FF), (train.ERROR_TARGET, 0x0F7F)):
            read = await lane.read(address)

            # The CTLE register also reads back the code in use, its base with nothing added while idle
            expected = pattern & width | ((pattern & 0x7) << 8 if address == train.CTLE else 0)
            if address == train.ERROR_TARGET and pattern & 0x40:
                expected = pattern & 0x0F00 | 0x3F
            if read != expected:
                misses.append(f"{address:#04x} reads {read:#06x} after {pattern:#06x}")
    ctle = lane.value("ctle")
    if ctle != 0xA5A5 & 0x7:
        misses.append(f"ctle port {ctle} after a write of {0xA5A5 & 0x7}")

    # Pin every code and see it on its port
    for index, (name, bits, is_signed) in enumerate(train.CODES):
        value = -5 if is_signed else (1 << bits) - 2 if bits > 1 else 1
        await lane.pin(name, value)
        await lane.cycle()
        port = getattr(lane.codes(), name)
        read = await lane.read(train.CODE + index)
        field = train.unsigned(value, bits) if is_signed else value
        if port != value or read != field:
            misses.append(f"{name} pinned at {value} shows {port} on its port and {read} in its register")
    for phase in plant.PHASES:
        for slicer in plant.SLICERS:
            offset = train.trim_register(phase, slicer)
            value = offset - 10
            await lane.write(train.TRIM_OVERRIDE + offset, train.PIN | train.unsigned(value, 6))
    await lane.cycle()
    trims = lane.codes().trim
    for phase in plant.PHASES:
        for slicer in plant.SLICERS:
            offset = train.trim_register(phase, slicer)
            read = train.signed(await lane.read(train.TRIM_CODE + offset), 6)
            if trims[(phase, slicer)] != offset - 10 or read != offset - 10:
                misses.append(f"trim {phase} {slicer} shows {trims[(phase, slicer)]} and reads {read}")

    # Clamp writes beyond each field's range
    for address, value, expected in CLAMPED:
        await lane.write(address, value)
        read = await lane.read(address)
        if read != expected:
            misses.append(f"{address:#04x} reads {read:#06x} after {value:#06x}, not {expected:#06x}")

    # Status ignores writes
    before = await lane.read(train.STATUS)
    await lane.write(train.STATUS, 0xFFFF)
    after = await lane.read(train.STATUS)
    if before != after:
        misses.append(f"status changed from {before:#06x} to {after:#06x} on a write")
    report("registers", not misses, misses=misses[:6], count=len(misses))


async def pin_all(lane):
    """Pin every code, so that training goes straight to the PRBS check."""
    for slicer in range(20):
        await lane.write(train.TRIM_OVERRIDE + slicer, train.PIN)
    for code, value in (("vga", 8), ("pi", 16), ("d", 25), ("h1", 0)):
        await lane.pin(code, value)


async def checker_case(dut, name, seven):
    source = Pattern(seven=seven)
    lane = train.Lane(dut, source)
    await lane.start()
    await lane.write(train.CONTROL, 0)

    await pin_all(lane)
    await lane.write(train.PRBS_WINDOW, 64)
    await lane.write(train.CONTROL, 0x0003 if seven else 0x0001)
    while not (await lane.read(train.STATUS)) & 0x40:
        if source.count > 200:
            break

    # Plant single errors and a burst inside the first window
    planted = {source.count + 4: [3], source.count + 9: [0, 31], source.count + 20: [17],
               source.count + 30: list(range(5, 17))}
    source.flips.update({cycle: list(bits) for cycle, bits in planted.items()})
    expected = sum(len(bits) for bits in planted.values())
    first = None
    for _ in range(400):
        errors = await lane.read(train.PRBS_ERRORS)
        if errors:
            first = errors
            break
    status = await lane.train(600)
    report(name, first == expected and status["state"] == "DONE", counted=first, planted=expected,
           state=status["state"])


@cocotb.test()
async def checker_prbs31(dut):
    """The PRBS31 checker counts planted errors and a burst exactly, then passes a clean window."""
    await checker_case(dut, "checker_prbs31", seven=False)


@cocotb.test()
async def checker_prbs7(dut):
    """The PRBS7 checker counts planted errors and a burst exactly, then passes a clean window."""
    await checker_case(dut, "checker_prbs7", seven=True)


@cocotb.test()
async def window_shrunk(dut):
    """PRBS_WINDOW written to 64 at word 100 of a 512-word window: the window closes and training ends in DONE."""
    source = Pattern()
    lane = train.Lane(dut, source)
    await lane.start()
    await lane.write(train.CONTROL, 0)

    await pin_all(lane)
    await lane.write(train.TIMEOUT + 4, 2000)
    await lane.write(train.CONTROL, 1)

    # Shrink the window once the checker has counted 100 words
    words = 0
    while words < 100 and source.count < 1000:
        await lane.cycle()
        words = int(dut.prbs.words.value) if int(dut.prbs.locked.value) else 0
    await lane.write(train.PRBS_WINDOW, 64)
    status = await lane.train(3000)
    errors = await lane.read(train.PRBS_ERRORS)
    report("window_shrunk", words == 100 and status["state"] == "DONE", word_at_write=words, state=status["state"],
           stage=status["stage"], cycles=status["cycles"], prbs_errors=errors)
