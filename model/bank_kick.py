"""Phase that the ring loses when a bank word crosses its major carry, from the dco bench's carry records."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.bench_file import BenchError, read_named_values, signoff_folder  # noqa: E402
from model.measure import MeasureError, crossings, time_average  # noqa: E402

# the deck's order of updates in each carry record
CARRIES = ("fine_up", "fine_down", "medium_up", "medium_down")
COLUMNS = ("ring_a3", "bias_pf", "supply")
UPDATES_FILE = "kick_updates.txt"
LEAST_EDGES = 10

# the deck that signoff runs in the folder, and its model sections for a mismatch sample
DECK_FILE = "run.sp"
MISMATCH_SECTION = re.compile(r"^\s*\.lib\s+\S+\s+mos_\w+_mismatch\s*$", re.IGNORECASE | re.MULTILINE)


class KickError(ValueError):
    """A carry record that can't be judged."""


def read_updates(path):
    """settle_lines and, for each coarse code with a carry record, its four update instants in deck order."""
    try:
        values = read_named_values(path)
    except BenchError as error:
        raise KickError(str(error)) from None
    for name in ("settle_lines", "carry_codes"):
        if name not in values or not math.isfinite(values[name]):
            raise KickError(f"{path} lacks {name}")
    settle = values["settle_lines"]
    if settle <= 0:
        raise KickError(f"{path}: settle_lines is {settle:g} s")
    count = values["carry_codes"]
    if count != int(count) or count < 1:
        raise KickError(f"{path} holds {count:g} carry records")

    records = {}
    for index in range(int(count)):
        code = values.get(f"carry_code{index}", math.nan)
        if not math.isfinite(code) or code != int(code) or not 0 <= code <= 16:
            raise KickError(f"{path} names no coarse code for carry record {index}")
        code = int(code)
        if code in records:
            raise KickError(f"{path} holds coarse code {code} twice")
        instants = []
        for carry in CARRIES:
            name = f"{carry}_code{code}"
            if name not in values or not math.isfinite(values[name]):
                raise KickError(f"{path} lacks {name}")
            instants.append(values[name])
        if any(b <= a for a, b in zip(instants, instants[1:])):
            raise KickError(f"{path}: the updates at coarse code {code} are out of order")
        records[code] = instants
    return settle, records


def read_record(path):
    """Time, ring node, pf line and vdda (supply) from the deck's wrdata file, which names its vectors first."""
    path = Path(path)
    if not path.is_file():
        raise KickError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise KickError(f"{path} holds too few rows")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in header[1:]]
    if missing:
        raise KickError(f"{path} lacks {', '.join(missing)}")
    if any(len(row) != len(header) for row in lines[1:]):
        raise KickError(f"{path} has a short or long row")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise KickError(f"{path} has an unreadable row") from None
    if not np.all(np.isfinite(table)):
        raise KickError(f"{path}: nan or inf in the data")
    t = table[:, 0]
    if np.any(np.diff(t) <= 0):
        raise KickError(f"{path}: time does not increase")
    return tuple([t] + [table[:, header.index(name)] for name in COLUMNS])


def window_mean(t, v, start, stop):
    """Time average of a sampled waveform over [start, stop], linear between samples."""
    try:
        return time_average(t, v, start, stop)
    except MeasureError as error:
        raise KickError(str(error)) from None


def line_at(edges, index, start, stop, instant):
    """Straight line of edge index against time through the edges in [start, stop], as (phase at instant,
    frequency)."""
    inside = (edges >= start) & (edges <= stop)
    if np.count_nonzero(inside) < LEAST_EDGES:
        raise KickError(f"{np.count_nonzero(inside)} ring edges from {start:.6g} to {stop:.6g} s, "
                        f"fewer than {LEAST_EDGES}")
    slope, intercept = np.polyfit(edges[inside] - instant, index[inside], 1)
    return intercept, slope


def carry_kick(t, ring, before, update, after):
    """Phase step in cycles that the ring takes at update, with its settled frequencies before and after.

    Both windows' lines are extrapolated to the update instant. The edges are counted without a break from
    the start of the first window to the end of the second, at one mid-swing level for both.
    """
    t = np.asarray(t, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if not before[0] < before[1] <= update < after[0] < after[1]:
        raise KickError(f"windows {before} and {after} don't bracket the update at {update:.6g} s")
    if not t[0] <= before[0] or not after[1] <= t[-1]:
        raise KickError(f"the update at {update:.6g} s and its windows lie outside the record "
                        f"{t[0]:.6g} to {t[-1]:.6g} s")

    span = (t >= before[0]) & (t <= after[1])
    level = 0.5 * (ring[span].max() + ring[span].min())
    try:
        edges = crossings(t[span], ring[span], level, "rise")
    except MeasureError as error:
        raise KickError(str(error)) from None
    if len(edges) < 2 * LEAST_EDGES:
        raise KickError(f"{len(edges)} ring edges around the update at {update:.6g} s")

    # a lost or doubled edge would pass for a whole cycle of kick
    periods = np.diff(edges)
    typical = np.median(periods)
    if np.any(periods < 0.5 * typical) or np.any(periods > 1.5 * typical):
        raise KickError(f"ring edges around the update at {update:.6g} s are not evenly spaced")

    index = np.arange(len(edges), dtype=float)
    phase_before, f_before = line_at(edges, index, *before, update)
    phase_after, f_after = line_at(edges, index, *after, update)
    return phase_after - phase_before, f_before, f_after


def record_kicks(t, ring, pf, vdda, instants, settle):
    """Kick, frequencies and pf shifts of each update of one carry record. The record starts at the setting
    before the first update and ends with the last window.

    pf's filter capacitor goes to vdda, so pf follows every move of the supply. The shift of pf against vdda
    is the part that a charge put into the filter would leave.
    """
    bounds = [t[0]] + list(instants) + [t[-1]]
    for instant in instants:
        if not t[0] < instant < t[-1]:
            raise KickError(f"update at {instant:.6g} s lies outside the record {t[0]:.6g} to {t[-1]:.6g} s")
    results = {}
    held = pf - vdda
    for number, carry in enumerate(CARRIES):
        previous, update, following = bounds[number:number + 3]
        before = (previous + settle, update)
        after = (update + settle, following)
        if before[0] >= before[1] or after[0] >= after[1]:
            raise KickError(f"the {carry} update at {update:.6g} s leaves no settled window")
        kick, f_before, f_after = carry_kick(t, ring, before, update, after)
        shift = window_mean(t, pf, *after) - window_mean(t, pf, *before)
        held_shift = window_mean(t, held, *after) - window_mean(t, held, *before)
        results[carry] = dict(kick=kick, f_before=f_before, f_after=f_after, pf_shift=shift,
                              pf_vdda_shift=held_shift)
    return results


def worst(kicks):
    """Largest magnitude of a sequence of signed kicks."""
    kicks = [float(kick) for kick in kicks]
    if not kicks:
        raise KickError("no kick to judge")
    if not all(math.isfinite(kick) for kick in kicks):
        raise KickError("a kick is not a number")
    return max(abs(kick) for kick in kicks)


def figures(folder):
    """Every figure of the dco bench's carry records in a run folder, as an ordered dict."""
    folder = Path(folder)
    settle, records = read_updates(folder / UPDATES_FILE)
    found = {}
    by_bank = {"fine": [], "medium": []}
    for code, instants in records.items():
        t, ring, pf, vdda = read_record(folder / f"kick_code{code}.txt")
        for carry, result in record_kicks(t, ring, pf, vdda, instants, settle).items():
            found[f"kick_{carry}_ui_code{code}"] = result["kick"]
            found[f"f_before_{carry}_mhz_code{code}"] = result["f_before"] / 1e6
            found[f"f_after_{carry}_mhz_code{code}"] = result["f_after"] / 1e6
            found[f"pf_shift_{carry}_uv_code{code}"] = result["pf_shift"] * 1e6
            found[f"pf_vdda_shift_{carry}_uv_code{code}"] = result["pf_vdda_shift"] * 1e6
            by_bank[carry.split("_")[0]].append(result["kick"])
    found["kick_fine_ui"] = worst(by_bank["fine"])
    found["kick_medium_ui"] = worst(by_bank["medium"])
    return found


def mismatch_sample(folder):
    """Whether the deck in a run folder takes the kit's mismatch models. A folder without the deck counts as
    a nominal run, which must hold its carry records."""
    deck = Path(folder) / DECK_FILE
    if not deck.is_file():
        return False
    return MISMATCH_SECTION.search(deck.read_text()) is not None


def records_left_out(folder):
    """Whether the deck wrote that it left its carry records out, as it does in a mismatch sample."""
    path = Path(folder) / UPDATES_FILE
    try:
        values = read_named_values(path)
    except BenchError as error:
        raise KickError(str(error)) from None
    count = values.get("carry_codes", math.nan)
    if not math.isfinite(count):
        raise KickError(f"{path} lacks carry_codes")
    return count == 0


def main():
    folder = signoff_folder("bank_kick")
    if folder is None:
        return 2
    try:
        if mismatch_sample(folder) and records_left_out(folder):
            print("bank_kick: mismatch sample, whose deck leaves the carry records out; no kick to judge",
                  file=sys.stderr)
            return 0
        found = figures(folder)
    except KickError as error:
        print(f"bank_kick: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
