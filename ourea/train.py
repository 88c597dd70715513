"""RTL training on the plant"""
import argparse
import csv
import json
import os
import sys
from pathlib import Path

from ourea import plant

ROOT = Path(__file__).resolve().parent.parent
MODULES = ("rx_deser", "rx_regs", "rx_train", "rx_ofscal", "rx_lms", "rx_cdr", "rx_prbs", "rx_logic")
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in MODULES]
TOPLEVEL = "rx_logic"
PERIOD_PS = 1000
DRIVE_PS = 100
SETTINGS = "OUREA_TRAIN"

STAGES = {0: "idle", 1: "offset calibration", 2: "coarse gain", 3: "CDR acquisition", 4: "adaptation",
          5: "PRBS check"}

# Register map
CONTROL = 0x00
STATUS = 0x01
PRBS_ERRORS = 0x02
PRBS_WINDOW = 0x03
TIMEOUT = 0x04
CTLE = 0x09
CDR_START = 0x0A
CDR_GAIN = 0x0B
LOCK_BOUND = 0x0C
LMS_TIMING = 0x0D
ERROR_TARGET = 0x0E
D_TARGET = 0x0F
LEVEL_SCALE = 0x10
CDR_GEAR = 0x11
OVERRIDE = 0x20
CODE = 0x28
LEVEL = 0x30
TRIM_OVERRIDE = 0x40
TRIM_CODE = 0x60
PIN = 1 << 15

# Overridable codes in the order of their registers, with their width and whether they are signed
CODES = (("vga", 4, False), ("vga_offset", 6, True), ("zero", 1, False), ("d", 6, False), ("h1", 6, False),
         ("error", 7, True), ("pi", 6, False), ("cal_sel", 4, False))
TRACE_COLUMNS = ("cycle", "stage", "vga", "vga_offset", "d", "h1", "error", "pi")


def signed(value, bits):
    """Two's complement value of an unsigned field."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def unsigned(value, bits):
    """Field of a signed value, checked against its width."""
    if not -(1 << (bits - 1)) <= value < (1 << (bits - 1)):
        raise ValueError(f"{value} does not fit {bits} signed bits")
    return value & ((1 << bits) - 1)


def trim_codes(bus):
    """The 120-bit trim bus as {(phase, slicer): code}."""
    codes = {}
    for phase_index, phase in enumerate(plant.PHASES):
        for slicer_index, slicer in enumerate(plant.SLICERS):
            field = bus >> (6 * (10 * phase_index + slicer_index))
            codes[(phase, slicer)] = signed(field, 6)
    return codes


def trim_bus(codes):
    """The 120-bit trim bus of {(phase, slicer): code}."""
    bus = 0
    for phase_index, phase in enumerate(plant.PHASES):
        for slicer_index, slicer in enumerate(plant.SLICERS):
            bus |= unsigned(codes[(phase, slicer)], 6) << (6 * (10 * phase_index + slicer_index))
    return bus


def trim_register(phase, slicer):
    """Offset of a slicer's trim within the trim registers."""
    return 10 * plant.PHASES.index(phase) + plant.SLICERS.index(slicer)


def codes_from_ports(values):
    """plant.Codes from the integer values of the code ports."""
    missing = {"ctle", "vga", "vga_offset", "zero", "d", "h1", "error", "pi", "cal_sel", "trim"} - set(values)
    if missing:
        raise ValueError(f"code ports missing: {', '.join(sorted(missing))}")
    return plant.Codes(ctle=values["ctle"], vga=values["vga"], vga_offset=signed(values["vga_offset"], 6),
                       zero=values["zero"], d=values["d"], h1=values["h1"], error=signed(values["error"], 7),
                       pi=values["pi"], cal_sel=values["cal_sel"], trim=trim_codes(values["trim"]))


def describe(codes):
    """One line of the codes that training moves."""
    trims = " ".join(f"{phase}=[{' '.join(str(code) for code in codes.trim_list(phase))}]" for phase in plant.PHASES)
    return (f"ctle {codes.ctle} vga {codes.vga} vga_offset {codes.vga_offset} d {codes.d} h1 {codes.h1} error {codes.error} "
            f"pi {codes.pi} trim {trims}")


def read_trace(path):
    """Rows of a trace CSV as dicts of ints, checked for its columns and a rising cycle count."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"trace {path} is unreadable: {error}") from error
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or tuple(reader.fieldnames) != TRACE_COLUMNS:
        raise ValueError(f"trace {path} needs the columns {','.join(TRACE_COLUMNS)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        try:
            values = {name: int(row[name]) for name in TRACE_COLUMNS}
        except (TypeError, ValueError) as error:
            raise ValueError(f"trace {path} line {number} is not a row of integers") from error
        if rows and values["cycle"] <= rows[-1]["cycle"]:
            raise ValueError(f"trace {path} line {number} does not advance the cycle count")
        rows.append(values)
    if not rows:
        raise ValueError(f"trace {path} has no rows")
    return rows


class Lane:
    """rx_logic in the simulator around a source of bus words, one 1 GHz cycle a call."""

    def __init__(self, dut, source, trace=None, trace_every=8):
        self.dut = dut
        self.source = source
        self.trace = trace
        self.trace_every = trace_every
        self.cycles = 0
        self.handles = {}
        self.driven = {}

    async def start(self, reset_cycles=4):
        from cocotb.clock import Clock
        from cocotb.triggers import RisingEdge, Timer
        dut = self.dut
        for name in ("a_msb", "a_lsb", "a_err", "b_msb", "b_lsb", "b_err", "reg_addr", "reg_wdata", "reg_write"):
            self.handle(name).value = 0
            self.driven[name] = 0
        dut.rst_n.value = 0
        Clock(dut.clk, PERIOD_PS, unit="ps").start()
        await RisingEdge(dut.clk)
        await Timer(DRIVE_PS, unit="ps")
        for _ in range(reset_cycles):
            await self.idle()
        dut.rst_n.value = 1

        # Wait out the reset synchroniser before the first register access
        await self.cycle(2)

    async def reset(self, cycles=4):
        """Hold reset for some cycles while the source keeps running."""
        self.dut.rst_n.value = 0
        await self.cycle(cycles)
        self.dut.rst_n.value = 1

    async def idle(self):
        from cocotb.triggers import Timer
        await Timer(PERIOD_PS, unit="ps")

    def handle(self, name):
        if name not in self.handles:
            self.handles[name] = getattr(self.dut, name)
        return self.handles[name]

    def value(self, name):
        value = self.handle(name).value
        return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)

    def codes(self):
        names = ("ctle", "vga", "vga_offset", "zero", "d", "h1", "error", "pi", "cal_sel", "trim")
        return codes_from_ports({name: self.value(name) for name in names})

    def status(self):
        return {"stage": self.value("stage"), "done": self.value("done"), "timeout": self.value("timeout"),
                "cal_fail": self.value("cal_fail")}

    def drive(self, word):
        for name, value in word.items():
            if self.driven.get(name) != value:
                self.handle(name).value = value
                self.driven[name] = value

    async def cycle(self, count=1):
        """Run whole cycles from 100 ps after a rising edge: tick 0 for the falling edge, tick 1 for the rising."""
        from cocotb.triggers import Timer
        for _ in range(count):
            codes = self.codes()
            words = self.source.cycle(codes)
            self.drive(words[0])
            if self.trace is not None and self.cycles % self.trace_every == 0:
                self.record(codes)
            await Timer(PERIOD_PS // 2, unit="ps")
            self.drive(words[1])
            await Timer(PERIOD_PS // 2, unit="ps")
            self.cycles += 1

    def record(self, codes):
        self.trace.append((self.cycles, self.value("stage"), codes.vga, codes.vga_offset, codes.d, codes.h1,
                           codes.error, codes.pi))

    async def write(self, address, value):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value & 0xFFFF
        self.dut.reg_write.value = 1
        await self.cycle()
        self.dut.reg_write.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await self.cycle()
        return self.value("reg_rdata")

    async def final_codes(self):
        """The codes for the lane, with the error reference at R0 rather than at its present slot."""
        upper = signed(await self.read(LEVEL), 16)
        lower = signed(await self.read(LEVEL + 1), 16)
        codes = self.codes()
        codes.error = (upper + lower + 1) >> 1
        codes.cal_sel = 0
        return codes

    async def pin(self, name, value):
        """Pin one code by its override register."""
        index, (_, bits, is_signed) = next((i, code) for i, code in enumerate(CODES) if code[0] == name)
        field = unsigned(value, bits) if is_signed else value
        await self.write(OVERRIDE + index, PIN | field)

    async def train(self, limit, report=print):
        """Run until DONE or TIMEOUT or the cycle limit, reporting each stage's end."""
        stage = None
        start = self.cycles
        spent = {}
        while True:
            status = self.status()
            spent[status["stage"]] = spent.get(status["stage"], 0) + 1
            if status["stage"] != stage:
                if stage:
                    report(f"cycle {self.cycles - start:6d}: stage {stage} ({STAGES[stage]}) ended: "
                           f"{describe(self.codes())}")
                stage = status["stage"]
            if status["done"] or status["timeout"]:
                break
            if self.cycles - start >= limit:
                break
            await self.cycle()
        status = self.status()
        status["cycles"] = self.cycles - start
        status["stage_cycles"] = spent
        status["state"] = "DONE" if status["done"] else "TIMEOUT" if status["timeout"] else "UNFINISHED"
        report(f"cycle {status['cycles']:6d}: {status['state']} in stage {status['stage']} "
               f"({STAGES.get(status['stage'], '?')}), cal_fail {status['cal_fail']}")
        return status


def default_limit():
    """Cycles that cover every stage's reset time-out."""
    return 8000 + 1000 + 4000 + 16000 + 8000 + 1000


def write_trace(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TRACE_COLUMNS)
        writer.writerows(rows)


try:
    import cocotb
except ImportError:
    cocotb = None

if cocotb is not None:
    @cocotb.test()
    async def train_on_plant(dut):
        """Train rx_logic around the plant of one Parameters file."""
        settings = json.loads(os.environ[SETTINGS])
        parameters = plant.Parameters.load(settings["parameters"])
        source = plant.Plant(parameters, seed=settings["seed"], ppm=settings["ppm"])
        trace = [] if settings.get("trace") else None
        lane = Lane(dut, source, trace=trace)
        await lane.start()
        status = await lane.train(settings["limit"])
        codes = await lane.final_codes()
        status["codes"] = codes.to_toml(f"Codes trained on {parameters.source}, seed {settings['seed']}, "
                                        f"{settings['ppm']:g} ppm")
        if trace is not None:
            lane.record(codes)
            write_trace(settings["trace"], trace)
        Path(settings["result"]).write_text(json.dumps(status))


def build(folder):
    """Compile the RTL for Icarus once into folder/sim_build."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_dir=Path(folder) / "sim_build", always=True,
                 timescale=("1ps", "1ps"), log_file=Path(folder) / "build.log")
    return runner


def simulate(runner, folder, module, testcase=None, environment=None, seed=1):
    """Run cocotb tests of a module on the built RTL; return (tests, failed)."""
    from cocotb_tools.runner import get_results
    folder = Path(folder)
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    environment = {"PYTHONPATH": path, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", **(environment or {})}
    results = folder / f"{module.split('.')[-1]}.xml"
    results.unlink(missing_ok=True)
    runner.test(test_module=module, hdl_toplevel=TOPLEVEL, testcase=testcase, test_dir=folder,
                build_dir=folder / "sim_build", extra_env=environment, results_xml=str(results), seed=seed)
    if not results.exists():
        raise RuntimeError(f"the simulation of {module} wrote no results")
    return get_results(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train rx_logic in Icarus around the symbol-rate plant.")
    parser.add_argument("--parameters", required=True, help="plant Parameters JSON")
    parser.add_argument("--out", required=True, help="codes TOML to write")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--ppm", type=float, default=0.0)
    parser.add_argument("--trace", help="trace CSV of the codes against cycles")
    parser.add_argument("--limit", type=int, default=default_limit(), help="cycles before giving up")
    arguments = parser.parse_args(argv)

    # Check the plant before building anything
    try:
        parameters = plant.Parameters.load(arguments.parameters)
    except ValueError as error:
        print(f"train: {error}", file=sys.stderr)
        return 2
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "train_result.json"
    result.unlink(missing_ok=True)
    print(f"train: {parameters.source}, seed {arguments.seed}, {arguments.ppm:g} ppm, in {folder}", flush=True)

    runner = build(folder)
    settings = {"parameters": str(Path(arguments.parameters).resolve()), "seed": arguments.seed,
                "ppm": arguments.ppm, "limit": arguments.limit, "result": str(result),
                "trace": str(Path(arguments.trace).resolve()) if arguments.trace else None}
    tests, failed = simulate(runner, folder, "ourea.train", "train_on_plant", {SETTINGS: json.dumps(settings)})
    if failed or not result.exists():
        print("train: the training simulation failed", file=sys.stderr)
        return 1
    status = json.loads(result.read_text())
    Path(arguments.out).write_text(status["codes"])
    codes = plant.Codes.from_toml(status["codes"])
    print(f"train: {status['state']} after {status['cycles']} cycles")
    print(f"train: ctle {codes.ctle} h1 {codes.h1} d {codes.d} vga {codes.vga} pi {codes.pi}")
    print(f"train: codes written to {arguments.out}")
    return 0 if status["state"] == "DONE" else 1


if __name__ == "__main__":
    sys.exit(main())
