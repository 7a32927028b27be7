"""Fit the real-number DCO and TDC models from the dco and tdc bench figures of one corner.

    python3 model/fit_models.py CORNER FOLDER [FOLDER ...] [--out models/fit_CORNER.svh] [--netlist extracted]

Each FOLDER is a signoff run folder (build/signoff/...). The figures are read from
FOLDER/spec/dco/CORNER/run.log and FOLDER/spec/tdc/CORNER/run.log, whichever folder holds them.
"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
DCO_NAMES = ["trim", "tilt", "c_lo", "c_mid", "c_hi", "medium_step_mhz", "fine_step_mhz", "step_lo_mhz",
             "step_hi_mhz"] + [f"f_code{code}" for code in range(17)]
TDC_NAMES = ["stage_ps", "span_ps"]

# the decode's worst CKV duty, not a fitted figure
TEST_DUTY = 0.45

# benches/dco.sp prints a line for each run of its trim and tilt search
SEARCH_PASS = re.compile(r"^search pass (\S+) stage (\S+) trim (\S+) tilt (\S+) step (\S+)\s*$")


class FitError(Exception):
    pass


def read_figures(path, names):
    """The last value printed under each name in a bench log; every name must be there and be a number."""
    values = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise FitError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{path}: no figure for {', '.join(missing)}")
    return values


def trim_steps(path):
    return trim_steps_from_text(path.read_text(), path)


def trim_steps_from_text(text, path="dco log"):
    """The step that each trim pass of dco.sp measured, by trim code, from the bench's search lines."""
    steps = {}
    for line in text.splitlines():
        if not line.startswith("search pass"):
            continue
        match = SEARCH_PASS.match(line)
        if not match:
            raise FitError(f"{path}: unreadable search line {line!r}")
        try:
            stage, trim, step = (float(match.group(index)) for index in (2, 3, 5))
        except ValueError as error:
            raise FitError(f"{path}: unreadable search line {line!r}") from error
        if stage != 0:
            continue
        if step <= 0:
            raise FitError(f"{path}: the trim pass at {trim:g} measured a step of {step:g} Hz")
        steps[int(trim)] = step
    if len(steps) < 2:
        raise FitError(f"{path}: fewer than two trim codes measured")
    return steps


def trim_scale(measured, final_trim):
    """Each trim code's step against the final code's, from the codes that the search measured.

    Between measured codes the steps are joined by power laws in the unit current (21 + trim). The search
    measures only a few codes near the answer, so beyond them the step follows the unit current itself, the
    law by which the bench predicts its next code.
    """
    if final_trim not in measured:
        raise FitError(f"no search pass measured the final trim {final_trim}")
    codes = sorted(measured)
    scale = []
    for trim in range(64):
        if trim <= codes[0] or trim >= codes[-1]:
            end = codes[0] if trim <= codes[0] else codes[-1]
            step = measured[end] * (21 + trim) / (21 + end)
        else:
            right = next(index for index, value in enumerate(codes) if value >= trim)
            low, high = codes[right - 1], codes[right]
            exponent = math.log(measured[high] / measured[low]) / math.log((21 + high) / (21 + low))
            step = measured[low] * ((21 + trim) / (21 + low)) ** exponent
        scale.append(step / measured[final_trim])
    return scale


def find_log(folders, bench, corner):
    for folder in folders:
        path = Path(folder) / "spec" / bench / corner / "run.log"
        if path.is_file():
            return path
    raise FitError(f"no {bench} run at {corner} in {', '.join(str(f) for f in folders)}")


def fit(dco, tdc, steps):
    """Model parameters from the figures; codes must rise and the banks must have positive steps."""
    codes = [dco[f"f_code{code}"] * 1e6 for code in range(17)]
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise FitError("coarse frequencies do not rise with the code")
    for name in ("medium_step_mhz", "fine_step_mhz", "step_lo_mhz", "stage_ps"):
        value = dco.get(name, tdc.get(name))
        if value <= 0:
            raise FitError(f"{name} is not positive: {value}")
    if dco["c_mid"] != 6:
        raise FitError(f"c_mid is {dco['c_mid']:g}, the logic calibrates with 6")
    return {
        "codes": codes,
        "medium_step_hz": dco["medium_step_mhz"] * 1e6,
        "fine_step_hz": dco["fine_step_mhz"] * 1e6,
        "trim": int(dco["trim"]),
        "tilt": int(dco["tilt"]),
        "tilt_first": int(dco["c_mid"]),
        "trimmed_step_hz": dco["step_lo_mhz"] * 1e6,
        "stage_s": tdc["stage_ps"] * 1e-12,
        "trim_scale": trim_scale(steps, int(dco["trim"])),
    }


def render(corner, parameters, sources, netlist="schematic"):
    lines = [
        f"// Generated by model/fit_models.py from the dco and tdc bench figures at {corner}",
        f"// ({', '.join(sources)}), {netlist} runs. Not edited by hand.",
        "// The trim scale joins the steps that the bench's trim search measured. The duty is the decode's",
        "// worst case, not a figure of the bench. The statements expect a DCO model named dco and a TDC model",
        "// named tdc.",
    ]
    for code, frequency in enumerate(parameters["codes"]):
        lines.append(f"dco.f_code[{code}] = {frequency:.6e};")
    lines += [
        f"dco.medium_step_hz = {parameters['medium_step_hz']:.6e};",
        f"dco.fine_step_hz = {parameters['fine_step_hz']:.6e};",
        f"dco.trim_fit = {parameters['trim']};",
        f"dco.tilt_fit = {parameters['tilt']};",
        f"dco.tilt_first = {parameters['tilt_first']};",
        f"dco.trimmed_step_hz = {parameters['trimmed_step_hz']:.6e};",
    ]
    lines += [f"dco.trim_scale[{trim}] = {value:.6f};" for trim, value in enumerate(parameters["trim_scale"])]
    lines += [
        f"tdc.stage_s = {parameters['stage_s']:.6e};",
        f"tdc.duty = {TEST_DUTY};",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--out")
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic",
                        help="what the ring and coarse DAC were simulated from")
    args = parser.parse_args(argv)
    try:
        dco_log = find_log(args.folders, "dco", args.corner)
        tdc_log = find_log(args.folders, "tdc", args.corner)
        parameters = fit(read_figures(dco_log, DCO_NAMES), read_figures(tdc_log, TDC_NAMES), trim_steps(dco_log))
    except FitError as error:
        print(f"fit_models: {error}", file=sys.stderr)
        return 1
    sources = [str(path.parent.parent.parent.parent.relative_to(ROOT)) if path.is_relative_to(ROOT)
               else str(path.parent.parent.parent.parent) for path in (dco_log, tdc_log)]
    out = Path(args.out) if args.out else ROOT / "models" / f"fit_{args.corner}.svh"
    out.write_text(render(args.corner, parameters, sources, args.netlist))
    print(f"fit_models: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
