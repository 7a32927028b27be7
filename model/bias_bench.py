import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_file import BenchError, read_named_values, signoff_folder  # noqa: E402

# a count LSB at c_hi: calibration counts 256 reference cycles, and c_hi runs near 900 MHz
HIGH_HZ = 900e6
COUNT_CYCLES = 256
SETTLED = 1e-4
OPEN_FRACTION = 1 - math.exp(-1)
# a shift this small leaves no time constant to read
LEAST_SHIFT = 1e-5


def read_trace(path, columns):
    """Time and the named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"unreadable trace {path}: {error}") from None
    if not names or names[0] != "time":
        raise BenchError(f"{path} has no time column")
    missing = [name for name in columns if name not in names]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    if table.shape[0] < 10 or table.shape[1] != len(names):
        raise BenchError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise BenchError(f"{path} holds a value that is not finite or a time that runs back")
    return table[:, 0], {name: table[:, names.index(name)] for name in columns}


def residue(current, final):
    if final == 0 or not math.isfinite(final):
        raise BenchError("the final current is zero")
    return current / final - 1


def settle_time(after, rest, limit=SETTLED):
    """Time after the edge from which abs(rest) stays within limit, interpolated at the last crossing.

    The trace must end within half the limit, or it has not settled inside the run and no time is read.
    """
    if after[-1] <= 0:
        raise BenchError("the trace ends before the edge")
    size = np.abs(rest)
    if size[-1] > limit / 2:
        raise BenchError(f"the residue ends at {rest[-1]:.2e}, not within half of {limit:g}")
    outside = np.nonzero((size > limit) & (after >= 0))[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    fraction = (size[last] - limit) / (size[last] - size[last + 1])
    return float(after[last] + fraction * (after[last + 1] - after[last]))


def residue_at(after, rest, time):
    if not 0 <= time <= after[-1]:
        raise BenchError(f"the trace does not reach {time:.3e} s after the edge")
    return float(np.interp(time, after, rest))


def count_lsb(rest, reference_period):
    return abs(rest) * HIGH_HZ * COUNT_CYCLES * reference_period


def step_figures(after, current, final, wait_time, reference_period):
    rest = residue(current, final)
    at_wait = residue_at(after, rest, wait_time)
    return dict(settle_us=settle_time(after, rest) * 1e6, wait_residue=at_wait,
                wait_lsb=count_lsb(at_wait, reference_period))


def opening_figures(after, current, final):
    """Shift of the unit current across the opening in percent, and the time to 63 % of it."""
    if after[0] >= 0 or after[-1] <= 0:
        raise BenchError("the trace does not straddle the opening")
    before = float(np.interp(0.0, after, current))
    shift = residue(np.array(final), before)
    if abs(shift) < LEAST_SHIFT:
        raise BenchError(f"a shift of {shift:.1e} leaves no time constant to read")
    share = (current - before) / (final - before)
    if abs(share[-1] - 1) > 0.02:
        raise BenchError(f"the trace ends at {100 * share[-1]:.1f} % of the shift, not within 2 % of it")

    # the switch's own edge kicks the line for a few nanoseconds, so the time is read at the last crossing
    short = np.nonzero(share < OPEN_FRACTION)[0]
    last = int(short[-1])
    fraction = (OPEN_FRACTION - share[last]) / (share[last + 1] - share[last])
    tau = after[last] + fraction * (after[last + 1] - after[last])
    if tau <= 0:
        raise BenchError("the shift is complete at the opening edge")
    return dict(shift_pct=100 * float(shift), tau_us=float(tau) * 1e6)


def integer(values, name):
    number = values.get(name)
    if number is None or not math.isfinite(number) or number != round(number) or number < 0:
        raise BenchError(f"bias_runs.txt gives no whole {name}")
    return int(number)


def judge(folder):
    values = read_named_values(os.path.join(folder, "bias_runs.txt"))
    for name in ("reference_period", "edge_time"):
        if not values.get(name, 0) > 0:
            raise BenchError(f"bias_runs.txt gives no {name}")
    period = values["reference_period"]
    wait_cycles = integer(values, "wait_cycles")
    figures = dict(wait_cycles=wait_cycles)

    steps = integer(values, "steps")
    if steps == 0:
        raise BenchError("no trim step was run")
    worst_lsb = worst_settle = None
    for k in range(steps):
        start, end = integer(values, f"step_from_{k}"), integer(values, f"step_to_{k}")
        time, trace = read_trace(os.path.join(folder, f"step_{k}.txt"), ["unit"])
        try:
            step = step_figures(time - values["edge_time"], trace["unit"], values[f"step_final_{k}"],
                                wait_cycles * period, period)
        except (BenchError, KeyError) as error:
            raise BenchError(f"trim step {start} to {end}: {error}") from None
        figures[f"settle_{start}_{end}_us"] = step["settle_us"]
        figures[f"wait_lsb_{start}_{end}"] = step["wait_lsb"]
        worst_lsb = max(step["wait_lsb"], worst_lsb or 0.0)
        worst_settle = max(step["settle_us"], worst_settle or 0.0)
    figures["settle_us"] = worst_settle
    figures["wait_lsb"] = worst_lsb

    openings = integer(values, "openings")
    trims = []
    for k in range(openings):
        trim = integer(values, f"opening_trim_{k}")
        time, trace = read_trace(os.path.join(folder, f"opening_{k}.txt"), ["unit"])
        try:
            opening = opening_figures(time - values["edge_time"], trace["unit"], values[f"opening_final_{k}"])
        except (BenchError, KeyError) as error:
            raise BenchError(f"opening at trim {trim}: {error}") from None
        figures[f"open_shift_t{trim}_pct"] = opening["shift_pct"]
        figures[f"open_tau_t{trim}_us"] = opening["tau_us"]
        trims.append(trim)
    if 63 not in trims:
        raise BenchError("the opening was not run at trim 63")
    figures["open_shift_pct"] = figures["open_shift_t63_pct"]
    figures["open_tau_us"] = figures["open_tau_t63_us"]
    return figures


def main():
    folder = signoff_folder("bias_bench")
    if folder is None:
        return 2
    try:
        figures = judge(folder)
    except BenchError as error:
        print(f"bias_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
