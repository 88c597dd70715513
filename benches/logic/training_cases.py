"""Training cases around the plant"""
import json
import os
from pathlib import Path

import cocotb

from ourea import plant, train

RESULTS = Path(os.environ.get("LOGIC_RESULTS", "."))
SEED = 1
PPM_SEEDS = range(1, 9)
REFERENCE = {}


def nominal(**changes):
    parameters = plant.nominal(**{key: value for key, value in changes.items() if key in ("loss_db", "ctle")})
    for key, value in changes.items():
        if key not in ("loss_db", "ctle"):
            setattr(parameters, key, value)
    return parameters


def lock_code(parameters):
    """Interpolator code nearest the phase where h1 = h-1 on the noiseless pulse."""
    source = plant.Plant(parameters, seed=SEED)
    best = None
    for code in range(plant.PI_CODES):
        cursors = source.cursors(code)
        if cursors[0] < 0.8 * max(source.cursors(other)[0] for other in range(0, plant.PI_CODES, 4)):
            continue
        gap = abs(cursors[1] - cursors[-1])
        if best is None or gap < best[0]:
            best = (gap, code)
    return best[1]


def report(name, passed, **figures):
    print(f"{name}: {'pass' if passed else 'MISS'} {json.dumps(figures)}", flush=True)
    assert passed, f"{name} missed: {figures}"


async def trained(dut, parameters, ppm=0.0, setup=None, limit=None):
    lane = train.Lane(dut, plant.Plant(parameters, seed=SEED, ppm=ppm))
    await lane.start()
    if setup:
        await setup(lane)
    status = await lane.train(limit or train.default_limit())
    return lane, status


async def restart(lane, parameters, seed=SEED, ppm=0.0):
    """Reset the logic in place and hand it a fresh plant."""
    lane.source = plant.Plant(parameters, seed=seed, ppm=ppm)
    await lane.reset()
    await lane.cycle(2)


async def reference_trims(lane):
    """Trims of an unpinned calibration of the nominal plant, measured once and the lane reset after."""
    if "trims" not in REFERENCE:
        await restart(lane, nominal())
        while lane.status()["stage"] < 2 and not lane.status()["timeout"] and lane.cycles < 20000:
            await lane.cycle()
        REFERENCE["trims"] = lane.codes().trim
        print(f"reference calibration: {train.describe(lane.codes())}", flush=True)
    await restart(lane, nominal())
    return REFERENCE["trims"]


def trim_spread(trims, reference):
    return max(abs(trims[key] - reference[key]) for key in reference)


@cocotb.test()
async def nominal_training(dut):
    """Nominal plant to a clean PRBS31 window."""
    lane, status = await trained(dut, nominal())
    codes = lane.codes()
    report("nominal_training", status["state"] == "DONE" and not status["cal_fail"], state=status["state"],
           cycles=status["cycles"], pi=codes.pi, d=codes.d, h1=codes.h1, vga=codes.vga)


@cocotb.test()
async def calibration_fails(dut):
    """A slicer offset beyond the trim range."""
    parameters = nominal(slicer_offset_mv={"b_region1": 120.0})
    lane, status = await trained(dut, parameters)
    slicer = (await lane.read(train.STATUS) >> 7) & 0x1F
    expected = 1 + train.trim_register("b", "region1")
    report("calibration_fails", status["state"] == "TIMEOUT" and status["stage"] == 1 and status["cal_fail"] == 1
           and slicer == expected, state=status["state"], stage=status["stage"], cal_fail=status["cal_fail"],
           failing_slicer=slicer, expected_slicer=expected)


@cocotb.test()
async def pair_offsets(dut):
    """Three unequal offsets on the pairs of one candidate a phase, each cancelled by that pair's own trim."""
    planted = {("a", "candidate0_pair0"): 14.0, ("a", "candidate0_pair1"): -6.0, ("a", "candidate0_pair2"): 21.0,
               ("b", "candidate1_pair0"): -17.0, ("b", "candidate1_pair1"): 9.0, ("b", "candidate1_pair2"): -2.0}
    parameters = nominal(slicer_offset_mv={f"{phase}_{slicer}": value for (phase, slicer), value in planted.items()})
    lane = train.Lane(dut, plant.Plant(parameters, seed=SEED))
    await lane.start()

    # Run the offset calibration only
    while lane.status()["stage"] < 2 and not lane.status()["timeout"] and lane.cycles < 20000:
        await lane.cycle()
    status = lane.status()
    trims = lane.codes().trim
    left = {f"{phase}_{slicer}": round(value + trims[(phase, slicer)] * parameters.trim_step_mv, 2)
            for (phase, slicer), value in planted.items()}
    codes = {f"{phase}_{slicer}": trims[(phase, slicer)] for phase, slicer in planted}
    print(f"pair_offsets: codes {codes}", flush=True)
    report("pair_offsets", status["stage"] >= 2 and not status["cal_fail"]
           and all(abs(value) <= abs(parameters.trim_step_mv) for value in left.values()),
           stage=status["stage"], cal_fail=status["cal_fail"], residual_mv=left, step_mv=parameters.trim_step_mv)


@cocotb.test()
async def channel_beyond_reach(dut):
    """A 20 dB channel ends in a flagged time-out of the PRBS check."""
    async def setup(lane):
        await lane.write(train.TIMEOUT + 4, 2000)
    lane, status = await trained(dut, nominal(loss_db=20.0), setup=setup)
    errors = await lane.read(train.PRBS_ERRORS)
    locked = (await lane.read(train.STATUS) >> 6) & 1
    report("channel_beyond_reach", status["state"] == "TIMEOUT" and status["stage"] == 5 and errors != 0,
           state=status["state"], stage=status["stage"], cycles=status["cycles"], prbs_locked=locked,
           prbs_errors=errors)


async def offset_case(dut, name, offset_mv):
    parameters = nominal(front_end_offset_mv=offset_mv)
    lane, status = await trained(dut, parameters)
    codes = lane.codes()
    residual = offset_mv + codes.vga_offset * parameters.vga_offset_step_mv
    report(name, status["state"] == "DONE" and abs(residual) <= 2 * parameters.vga_offset_step_mv,
           state=status["state"], vga_offset=codes.vga_offset, residual_mv=round(residual, 2))


@cocotb.test()
async def offset_positive(dut):
    """A +20 mV front-end offset trimmed out by the VGA offset."""
    await offset_case(dut, "offset_positive", 20.0)


@cocotb.test()
async def offset_negative(dut):
    """A -20 mV front-end offset trimmed out by the VGA offset."""
    await offset_case(dut, "offset_negative", -20.0)


@cocotb.test()
async def lock_holds(dut):
    """With h-1 > 0 and the LMS running 1e5 cycles, the interpolator stays within one code of h1 = h-1."""
    parameters = nominal()
    target = lock_code(parameters)
    cursors = plant.Plant(parameters).cursors(target)
    lane, status = await trained(dut, parameters)
    codes = []
    for block in range(100):
        for _ in range(1000):
            codes.append(lane.codes().pi)
            await lane.cycle()
        if block % 20 == 19:
            print(f"lock_holds: {len(codes)} cycles, interpolator {min(codes)} to {max(codes)}", flush=True)
    distance = max(min((code - target) % plant.PI_CODES, (target - code) % plant.PI_CODES) for code in codes)
    report("lock_holds", status["state"] == "DONE" and cursors[-1] > 0 and distance <= 1, state=status["state"],
           target=target, h_minus1=round(cursors[-1], 2), low=min(codes), high=max(codes), cycles=len(codes))


async def ppm_case(dut, name, ppm):
    lane = train.Lane(dut, plant.Plant(nominal(), seed=PPM_SEEDS[0], ppm=ppm))
    await lane.start()
    outcomes = []
    for seed in PPM_SEEDS:
        if seed != PPM_SEEDS[0]:
            await restart(lane, nominal(), seed=seed, ppm=ppm)
        status = await lane.train(train.default_limit(), report=lambda line: None)
        outcomes.append({"seed": seed, "ppm": ppm, "state": status["state"], "stage": status["stage"],
                         "cycles": status["cycles"], "acquisition_cycles": status["stage_cycles"].get(3, 0)})
        print(f"{name}: seed {seed} at {ppm:+g} ppm: {status['state']} in stage {status['stage']} after "
              f"{status['cycles']} cycles, {outcomes[-1]['acquisition_cycles']} in acquisition", flush=True)

    # Record every seed, since a seed that misses is listed apart from the failures
    (RESULTS / f"{name}.json").write_text(json.dumps(outcomes))
    ended = all(outcome["state"] in ("DONE", "TIMEOUT") for outcome in outcomes)
    report(name, ended, done=sum(outcome["state"] == "DONE" for outcome in outcomes), seeds=len(outcomes),
           misses=[outcome["seed"] for outcome in outcomes if outcome["state"] != "DONE"])


@cocotb.test()
async def ppm_positive(dut):
    """Seeds 1 to 8 at +200 ppm, each ending in DONE or a flagged time-out."""
    await ppm_case(dut, "ppm_positive", 200.0)


@cocotb.test()
async def ppm_negative(dut):
    """Seeds 1 to 8 at -200 ppm, each ending in DONE or a flagged time-out."""
    await ppm_case(dut, "ppm_negative", -200.0)


async def pinned_case(dut, name, code, value, skipped=None):
    async def setup(lane):
        await lane.pin(code, value)
    lane, status = await trained(dut, nominal(), setup=setup)
    held = getattr(lane.codes(), code)
    spent = status["stage_cycles"].get(skipped, 0) if skipped else 0

    # A skipped stage lasts its start cycle and the cycle that moves on
    report(name, status["state"] == "DONE" and held == value and spent <= 2, state=status["state"],
           stage=status["stage"], cycles=status["cycles"], skipped_stage_cycles=spent, **{code: held})


@cocotb.test()
async def pinned_interpolator(dut):
    """Interpolator pinned off the detector's zero: acquisition is skipped."""
    await pinned_case(dut, "pinned_interpolator", "pi", 21, skipped=3)


@cocotb.test()
async def pinned_gain(dut):
    """VGA pinned two codes high: coarse gain is skipped and adaptation ends on d and h1."""
    await pinned_case(dut, "pinned_gain", "vga", 10, skipped=2)


@cocotb.test()
async def pinned_tap(dut):
    """h1 pinned: calibration trims as in an unpinned run, and adaptation ends on d alone."""
    lane = train.Lane(dut, plant.Plant(nominal(), seed=SEED))
    await lane.start()
    reference = await reference_trims(lane)
    await lane.pin("h1", 4)
    status = await lane.train(train.default_limit())
    codes = lane.codes()
    spread = trim_spread(codes.trim, reference)
    report("pinned_tap", status["state"] == "DONE" and codes.h1 == 4 and spread <= 1, state=status["state"],
           stage=status["stage"], cycles=status["cycles"], h1=codes.h1, d=codes.d, trim_spread=spread)


async def pinned_calibration(dut, name, code, value):
    """Pin one reference code: calibration forces its own zero references, so the trims stay within one code of an
    unpinned run, and training ends in DONE."""
    lane = train.Lane(dut, plant.Plant(nominal(), seed=SEED))
    await lane.start()
    reference = await reference_trims(lane)
    await restart(lane, nominal())
    await lane.pin(code, value)
    status = await lane.train(train.default_limit())
    spread = trim_spread(lane.codes().trim, reference)
    report(name, status["state"] == "DONE" and spread <= 1, state=status["state"], stage=status["stage"],
           cal_fail=status["cal_fail"], cycles=status["cycles"], trim_spread=spread)


@cocotb.test()
async def calibration_pinned_d(dut):
    """d pinned at its reset code 25, which would put region0 beyond its trim range during calibration."""
    await pinned_calibration(dut, "calibration_pinned_d", "d", 25)


@cocotb.test()
async def calibration_pinned_tap(dut):
    """h1 pinned at 16, which the candidate trims would otherwise absorb."""
    await pinned_calibration(dut, "calibration_pinned_tap", "h1", 16)


@cocotb.test()
async def register_ranges(dut):
    """Fields written beyond their ranges: ERROR_TARGET 64 clamps to 63 and keeps R0 positive, and a d window
    that reaches past code 63 does not wrap and drive the VGA down."""
    lane = train.Lane(dut, plant.Plant(nominal(), seed=SEED))
    await lane.start()

    # Write the fields while idle, since training loads them at its start
    await lane.write(train.CONTROL, 0)
    await lane.write(train.ERROR_TARGET, 0x0340)
    await lane.write(train.D_TARGET, 0x0F3A)
    target = await lane.read(train.ERROR_TARGET)
    window = await lane.read(train.D_TARGET)
    await lane.write(train.CONTROL, 1)

    # Watch the reference through coarse gain and acquisition
    lowest = None
    while lane.status()["stage"] < 4 and not lane.status()["timeout"] and lane.cycles < 20000:
        if lane.status()["stage"] in (2, 3):
            error = lane.codes().error
            lowest = error if lowest is None else min(lowest, error)
        await lane.cycle()
    status = await lane.train(train.default_limit())
    codes = lane.codes()
    report("register_ranges", target == 0x033F and window == 0x0F3A and lowest is not None and lowest > 0
           and codes.vga >= 8 and status["state"] == "DONE", error_target=hex(target), d_target=hex(window),
           lowest_reference=lowest, vga=codes.vga, d=codes.d, state=status["state"], stage=status["stage"])


@cocotb.test()
async def negative_tap(dut):
    """A plant whose h1 is negative at the pulse peak: the clock recovery settles early of the peak, where h1 = h-1
    near zero, the unsigned h1 code follows the h1 there within one code without wrapping below zero, and the lane
    trains to DONE."""
    parameters = nominal(ctle=7)
    source = plant.Plant(parameters)
    peak = max(range(plant.PI_CODES), key=lambda code: source.cursors(code)[0])
    target = lock_code(parameters)
    lane, status = await trained(dut, parameters)
    codes = lane.codes()
    cursors = source.cursors(codes.pi)
    unit = plant.PI_CODES // 2
    distance = min((codes.pi - target) % unit, (target - codes.pi) % unit)
    expected_h1 = max(0, round(cursors[1] / parameters.h1_step_mv))
    report("negative_tap", source.cursors(peak)[1] < 0 and abs(codes.h1 - expected_h1) <= 1 and status["state"] == "DONE"
           and distance <= 1,
           state=status["state"], stage=status["stage"], h1=codes.h1, pi=codes.pi, lock_code=target,
           h1_at_peak_mv=round(source.cursors(peak)[1], 2), h1_mv=round(cursors[1], 2),
           h_minus1_mv=round(cursors[-1], 2))


@cocotb.test()
async def gain_short(dut):
    """A front end short of gain at VGA code 15: coarse gain lowers the reference, and adaptation, ending short of d
    at code 15, raises the CTLE one code and adapts again.

    The CTLE register is written one code below the nominal equations' code 5, so that the raised code is the
    one they equalise the channel for; the plant also carries the reset code's pulse for the cycles before."""
    parameters = plant.nominal(ctle=4, other_ctle=(2, 5), cursor_mv=32.0)
    lane = train.Lane(dut, plant.Plant(parameters, seed=SEED))
    await lane.start()
    await lane.write(train.CTLE, 1 << 4 | 4)

    # Follow coarse gain to its end
    reference = ctle = None
    while lane.status()["stage"] < 3 and not lane.status()["timeout"] and lane.cycles < 20000:
        if lane.status()["stage"] == 2:
            reference, ctle = lane.codes().error, lane.codes().ctle
        await lane.cycle()
    target = await lane.read(train.ERROR_TARGET) & 0x7F
    status = await lane.train(train.default_limit())
    codes = lane.codes()
    report("gain_short", status["state"] == "DONE" and codes.vga == 15 and codes.ctle == 5 and ctle == 4
           and reference is not None and reference < target, state=status["state"], stage=status["stage"],
           gain_end_reference=reference, error_target=target, gain_ctle=ctle, ctle=codes.ctle, vga=codes.vga,
           d=codes.d, pi=codes.pi)


@cocotb.test()
async def reset_midway(dut):
    """Reset in adaptation, then a full training from stage 1."""
    parameters = nominal()
    lane = train.Lane(dut, plant.Plant(parameters, seed=SEED))
    await lane.start()
    while lane.status()["stage"] < 4:
        await lane.cycle()
    dut.rst_n.value = 0
    await lane.cycle(2)
    held = lane.status()
    codes = lane.codes()
    in_reset = held["stage"] == 0 and codes.pi == 16 and codes.vga == 8 and codes.d == 25 and codes.error == 34
    dut.rst_n.value = 1
    stages = []
    while not (lane.status()["done"] or lane.status()["timeout"]) and len(stages) < train.default_limit():
        stages.append(lane.status()["stage"])
        await lane.cycle()
    restarted = 1 in stages and stages.index(1) < stages.index(5) if 5 in stages else False
    status = lane.status()
    report("reset_midway", in_reset and restarted and status["done"] == 1, in_reset=in_reset,
           restarted=restarted, done=status["done"], stage=status["stage"], cycles=len(stages))
