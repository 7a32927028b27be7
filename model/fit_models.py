"""Fit the real-number DCO and TDC models from the dco and tdc bench figures of one corner.

    python3 model/fit_models.py CORNER FOLDER [FOLDER ...] [--out models/fit_CORNER.svh] [--netlist extracted]

Each FOLDER is a signoff run folder (signoff sim ... --out FOLDER). The figures are read from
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

# trim legs always on in spice/bias.sp, so the unit current goes as FIXED_UNITS + trim
FIXED_UNITS = 15
TRIM_CODES = 64
TILT_CODES = 16

# benches/dco.sp prints one line for each trim code read at c_lo and each tilt code read at c_hi
TRIM_PASS = re.compile(r"^trim pass trim (\S+) f (\S+) f_up (\S+) step (\S+)\s*$")
TILT_PASS = re.compile(r"^tilt pass tilt (\S+) trim (\S+) f (\S+) f_up (\S+) step (\S+)\s*$")

# printed with six digits, so step and f_up - f differ by rounding alone
PRINT_TOLERANCE = 2e-5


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


def whole(text):
    value = float(text)
    if value != int(value):
        raise ValueError(text)
    return int(value)


def read_passes(text, path="dco log"):
    """Trim and tilt passes of the bench by code, each as (f, f_up, step) in Hz, and the tilt passes' trim."""
    trims = {}
    tilts = {}
    tilt_trims = set()
    for line in text.splitlines():
        if line.startswith("trim pass"):
            match = TRIM_PASS.match(line)
            table, codes = trims, TRIM_CODES
        elif line.startswith("tilt pass"):
            match = TILT_PASS.match(line)
            table, codes = tilts, TILT_CODES
        else:
            continue
        if not match:
            raise FitError(f"{path}: unreadable pass line {line!r}")
        fields = match.groups()
        try:
            code = whole(fields[0])
            if table is tilts:
                tilt_trims.add(whole(fields[1]))
            f, f_up, step = (float(field) for field in fields[-3:])
        except ValueError as error:
            raise FitError(f"{path}: unreadable pass line {line!r}") from error
        if not 0 <= code < codes:
            raise FitError(f"{path}: pass code {code} out of range in {line!r}")
        if code in table:
            raise FitError(f"{path}: code {code} passed twice")
        if not (f > 0 and step > 0 and abs(f_up - f - step) <= PRINT_TOLERANCE * f_up):
            raise FitError(f"{path}: pass line {line!r} holds no rising step")
        table[code] = (f, f_up, step)
    return trims, tilts, tilt_trims


def scale_table(steps, final, codes, between):
    """Each code's step against the final code's. A code between two measured ones takes its step from
    between(steps, code, low, high); nothing is extrapolated, so both end codes must have been measured."""
    for end in (0, codes - 1, final):
        if end not in steps:
            raise FitError(f"no pass measured code {end}")
    table = []
    for code in range(codes):
        if code in steps:
            step = steps[code]
        else:
            low = max(value for value in steps if value < code)
            high = min(value for value in steps if value > code)
            step = between(steps, code, low, high)
        table.append(step / steps[final])
    return table


def power_between(steps, code, low, high):
    """A power law in the unit current, FIXED_UNITS + trim, through the two neighbours."""
    exponent = math.log(steps[high] / steps[low]) / math.log((FIXED_UNITS + high) / (FIXED_UNITS + low))
    return steps[low] * ((FIXED_UNITS + code) / (FIXED_UNITS + low)) ** exponent


def linear_between(steps, code, low, high):
    """A straight line through the two neighbours, as the tilt line's current is linear in its code."""
    return steps[low] + (code - low) / (high - low) * (steps[high] - steps[low])


def trim_scale(steps, final_trim):
    return scale_table(steps, final_trim, TRIM_CODES, power_between)


def tilt_scale(steps, final_tilt):
    return scale_table(steps, final_tilt, TILT_CODES, linear_between)


def frequency_departure(passes, scale, final):
    """The largest relative departure, and its code, of the scaled frequency at the final code from the
    frequency that each pass read, as a measure of how far one scale serves both step and frequency."""
    base = passes[final][0]
    worst, worst_code = 0.0, final
    for code, (f, _, _) in sorted(passes.items()):
        departure = scale[code] * base / f - 1
        if abs(departure) > abs(worst):
            worst, worst_code = departure, code
    return worst, worst_code


def find_log(folders, bench, corner):
    for folder in folders:
        path = Path(folder) / "spec" / bench / corner / "run.log"
        if path.is_file():
            return path
    raise FitError(f"no {bench} run at {corner} in {', '.join(str(f) for f in folders)}")


def agrees(a, b, tolerance=1e-3):
    return abs(a - b) <= tolerance * abs(b)


def fit(dco, tdc, passes):
    """Model parameters from the figures; codes must rise, the banks must have positive steps, and the passes
    at the final codes must be the readings that the figures rest on."""
    codes = [dco[f"f_code{code}"] * 1e6 for code in range(17)]
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise FitError("coarse frequencies do not rise with the code")
    for name in ("medium_step_mhz", "fine_step_mhz", "step_lo_mhz", "step_hi_mhz", "stage_ps"):
        value = dco.get(name, tdc.get(name))
        if value <= 0:
            raise FitError(f"{name} is not positive: {value}")
    if dco["c_mid"] != 6:
        raise FitError(f"c_mid is {dco['c_mid']:g}, the logic calibrates with 6")
    trims, tilts, tilt_trims = passes
    trim, tilt = int(dco["trim"]), int(dco["tilt"])
    if tilt_trims != {trim}:
        raise FitError(f"tilt passes at trim {sorted(tilt_trims)}, not at the final trim {trim}")
    trim_table = trim_scale({code: value[2] for code, value in trims.items()}, trim)
    tilt_table = tilt_scale({code: value[2] for code, value in tilts.items()}, tilt)
    if not agrees(trims[trim][2], dco["step_lo_mhz"] * 1e6):
        raise FitError(f"the trim pass at {trim} reads {trims[trim][2]:g} Hz, step_lo_mhz {dco['step_lo_mhz']:g}")
    if not agrees(tilts[tilt][2], dco["step_hi_mhz"] * 1e6):
        raise FitError(f"the tilt pass at {tilt} reads {tilts[tilt][2]:g} Hz, step_hi_mhz {dco['step_hi_mhz']:g}")
    return {
        "codes": codes,
        "medium_step_hz": dco["medium_step_mhz"] * 1e6,
        "fine_step_hz": dco["fine_step_mhz"] * 1e6,
        "trim": trim,
        "tilt": tilt,
        "tilt_first": int(dco["c_mid"]),
        "trimmed_step_hz": dco["step_lo_mhz"] * 1e6,
        "stage_s": tdc["stage_ps"] * 1e-12,
        "trim_scale": trim_table,
        "tilt_scale": tilt_table,
        "trim_codes": sorted(trims),
        "tilt_codes": sorted(tilts),
        "frequency_departure": frequency_departure(trims, trim_table, trim),
    }


def render(corner, parameters, sources, netlist="schematic"):
    departure, departure_code = parameters["frequency_departure"]
    trims = ", ".join(str(code) for code in parameters["trim_codes"])
    tilts = ", ".join(str(code) for code in parameters["tilt_codes"])
    lines = [
        f"// Generated by model/fit_models.py from the dco and tdc bench figures at {corner}",
        f"// ({', '.join(sources)}), ring and coarse DAC {netlist}. Not edited by hand.",
        f"// The codes come from the coarse sweep at trim {parameters['trim']} and tilt {parameters['tilt']}, "
        "and the medium and fine steps",
        "// from the bank readings at c_mid. The trim scale is the step at c_lo read at trims "
        f"{trims},",
        f"// joined by power laws in {FIXED_UNITS} + trim. The tilt scale is the step at c_hi read at tilts "
        f"{tilts}, joined linearly.",
        f"// The scaled frequency at c_lo departs from the one read by {100 * departure:+.2f} % at trim "
        f"{departure_code}, its largest.",
        "// The duty is the decode's worst case, not a figure of the bench. The statements expect a DCO model",
        "// named dco and a TDC model named tdc.",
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
    lines += [f"dco.tilt_scale[{tilt}] = {value:.6f};" for tilt, value in enumerate(parameters["tilt_scale"])]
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
        parameters = fit(read_figures(dco_log, DCO_NAMES), read_figures(tdc_log, TDC_NAMES),
                         read_passes(dco_log.read_text(), dco_log))
    except FitError as error:
        print(f"fit_models: {error}", file=sys.stderr)
        return 1
    sources = [str(path.parent.parent.parent.parent.relative_to(ROOT)) if path.is_relative_to(ROOT)
               else str(path.parent.parent.parent.parent) for path in (dco_log, tdc_log)]
    out = Path(args.out) if args.out else ROOT / "models" / f"fit_{args.corner}.svh"
    out.write_text(render(args.corner, parameters, sources, args.netlist))
    departure, code = parameters["frequency_departure"]
    print(f"fit_models: wrote {out}; trim scale {parameters['trim_scale'][0]:.4f} at 0, "
          f"{parameters['trim_scale'][-1]:.4f} at 63; frequency at c_lo {100 * departure:+.2f} % at trim {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
