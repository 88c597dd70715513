"""Model, lane and eye benches"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ourea import plant

ROOT = Path(__file__).resolve().parent.parent
TRAINING_SEED = 1
TRACKING_PPM = (200, 400, 800)


def reset_ctle():
    """The CTLE codes the training can end at: the register block's reset code and the codes adaptation may
    raise it to, which the block runs must cover."""
    text = (ROOT / "rtl" / "rx_regs.sv").read_text()
    found = [re.search(rf"{name}\s*=\s*3'd(\d)", text) for name in ("CTLE_RESET", "CTLE_RAISE_RESET")]
    if not all(found):
        sys.exit("bench: no CTLE_RESET or CTLE_RAISE_RESET in rtl/rx_regs.sv")
    reset, raise_limit = (int(match[1]) for match in found)
    return reset, list(range(reset + 1, min(7, reset + raise_limit) + 1))


def reset_error_target():
    """The error code of 3d that coarse gain steps the VGA towards, from the register block's reset value."""
    found = re.search(r"\btarget\s*<=\s*\d+'([hd])([0-9a-fA-F_]+)\s*;", (ROOT / "rtl" / "rx_regs.sv").read_text())
    if not found:
        sys.exit("bench: no reset value of the error target in rtl/rx_regs.sv")
    return int(found[2].replace("_", ""), 16 if found[1] == "h" else 10) & 0x7F


def block_runs(folder, header, cells, corner):
    """Every block figure the plant needs, measured at this corner in this bench's own folder."""
    from ourea import blocks

    ctle, raised = reset_ctle()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"bench: block runs at {corner} with the reset CTLE code {ctle} and the pulse at "
          f"{', '.join(str(code) for code in raised) or 'no other code'}, in {folder}", flush=True)
    parameters = blocks.measure(folder, header, cells, codes=plant.Codes(ctle=ctle), corner=corner, other_ctle=raised)
    parameters.save(folder / "parameters.json")
    print(f"bench: plant parameters in {folder / 'parameters.json'}", flush=True)
    return parameters


def training_run(folder, parameters_path, ppm=0.0):
    """The RTL in Icarus trains on the plant; True when it reaches DONE."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "ourea.train", "--parameters", str(parameters_path), "--out", str(folder / "codes.toml"),
               "--dir", str(folder), "--seed", str(TRAINING_SEED), "--ppm", f"{ppm:g}", "--trace", str(folder / "trace.csv")]
    print("bench: training the RTL on the plant: " + " ".join(command[2:]), flush=True)
    return subprocess.run(command, cwd=ROOT).returncode == 0


def train(folder, parameters_path, parameters):
    """The codes the training ends with, which go to the transistor runs."""
    if not training_run(folder, parameters_path):
        sys.exit(f"bench: training did not reach DONE; see {folder}")
    codes = plant.Codes.from_toml((folder / "codes.toml").read_text())
    print(f"bench: trained codes ctle {codes.ctle}, vga {codes.vga}, vga_offset {codes.vga_offset}, d {codes.d}, "
          f"h1 {codes.h1}, error {codes.error}, pi {codes.pi}", flush=True)
    try:
        return codes, parameters.at_ctle(codes.ctle)
    except ValueError as error:
        sys.exit(f"bench: the training ended at CTLE code {codes.ctle}: {error}")


def tracked_ppm(folder, parameters_path):
    """Largest frequency offset of TRACKING_PPM at which training reaches DONE at both signs, 0 if none. The
    smallest is tried first, because a training that fails runs to its time-out."""
    tracked, tried = 0, []
    for ppm in sorted(TRACKING_PPM):

        # Train at both signs at once, each in its own process
        tried.append(ppm)
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = [pool.submit(training_run, folder / f"ppm{sign * ppm:+d}", parameters_path, sign * ppm) for sign in (1, -1)]
            if not all(run.result() for run in runs):
                break
        tracked = ppm
    print(f"bench: the CDR tracks {tracked} ppm at both signs (tried {', '.join(str(ppm) for ppm in tried)})", flush=True)
    return tracked


def spice_levels(folder, cells):
    """The SPICE levels above the cells, with their wire loads at the same multiple of cwire as the cells'."""
    from ourea import blocks, lane

    factor = blocks.wire_factor(cells)
    if factor == 1:
        return lane.LEVELS
    folder.mkdir(parents=True, exist_ok=True)
    copies = []
    for path in lane.LEVELS:
        text = path.read_text()
        if "{cwire*cscale}" not in text:
            sys.exit(f"bench: {path} has no wire load to scale")
        copy = folder / path.name
        copy.write_text(text.replace("{cwire*cscale}", blocks.wire_value(factor)))
        copies.append(copy)
    print(f"bench: wire loads of {factor:g} times cwire in the cells, and so in {', '.join(str(copy) for copy in copies)}",
          flush=True)
    return tuple(copies)


def cursor_error(held_mv, parameters, codes):
    """Largest cursor of the lane's held samples less the model's, each fitted on the symbols around it."""
    from ourea import measure, model, transmitter

    sent = transmitter.pattern()
    model_values, _ = model.held_samples(parameters, codes)
    lane_fit = measure.fit_cursors(held_mv, sent)
    model_fit = measure.fit_cursors(model_values, sent)
    difference = measure.cursor_difference(held_mv, model_values, sent)
    print("bench: cursors fitted to the held samples, lane and model (mV): " + ", ".join(
        f"h({n}) {lane_fit.values[n]:+.2f} and {model_fit.values[n]:+.2f}" for n in sorted(lane_fit.values))
          + f"; the lane less the model leaves {difference.residual_rms:.2f} mV rms", flush=True)
    return max(abs(value) for value in difference.values.values())


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Block runs, model and training, then the lane or the eye on transistors.")
    sys.path.insert(0, str(ROOT / "scripts"))
    import corner

    parser.add_argument("bench", choices=("model", "lane", "eye"))
    corner.signoff_arguments(parser)
    parser.add_argument("--channel", default=str(ROOT / "build" / "channel" / "channel_10db.sp"))
    args = parser.parse_args()
    folder = corner.run_folder(args, args.bench)
    vdd = float(os.environ.get("SIGNOFF_VDD") or corner.corners()[args.corner]["vdd"])

    parameters = block_runs(folder / "blocks", args.header, args.cells, args.corner)
    codes, parameters = train(folder / "train", folder / "blocks" / "parameters.json", parameters)

    from ourea import model

    if args.bench == "model":
        figures = model.bench_figures(folder / "model", parameters, codes, args.header, args.cells)
        figures["cdr_tracked_ppm"] = tracked_ppm(folder / "tracking", folder / "blocks" / "parameters.json")
        report(figures)
    elif args.bench == "lane":
        from ourea import lane

        predicted = model.inner_eye_127(parameters, codes)
        figures = lane.run(folder / "lane", args.header, args.cells, args.channel, codes, args.corner, vdd,
                           h1_mv=codes.h1 * parameters.h1_step_mv, spice_levels=spice_levels(folder / "levels", args.cells))
        measured = figures.pop("held_inner_eye_mv")
        print(f"bench: inner eye at the candidates' inputs {measured:.2f} mV on transistors, {predicted:.2f} mV "
              "from the model", flush=True)
        figures["model_error_pct"] = 100 * abs(predicted - measured) / abs(measured)
        figures["cursor_error_mv"] = cursor_error(figures.pop("held_samples_mv"), parameters, codes)
        report(figures)
    else:
        from ourea import eye

        try:
            report(eye.bench_figures(folder / "eye", args.header, args.cells, args.channel, codes, vdd,
                                     spice_levels=spice_levels(folder / "levels", args.cells)))
        except (OSError, ValueError, RuntimeError) as error:
            sys.exit(f"bench: eye: {error}")


if __name__ == "__main__":
    main()
