import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_file import BenchError, read_named_values, signoff_folder  # noqa: E402
from phase_decode import decode, wrap_count  # noqa: E402

FREQUENCIES = ("450e6", "900e6")
SLIP_LIMIT = 0.1
READ_BEFORE = 0.6e-9

# crossings the sweep straddles, by the deck's number: the bus that must change and its levels before and after
CROSSINGS = {0: ("tap0", 0, 1), 1: ("tap0", 1, 0), 2: ("sel", 0, 1), 3: ("sel", 1, 0)}
PARAMS = ("tau", "din", "dclose", "slotbase", "slotlen", "slots", "taps", "seltap", "nt", "half")
COLUMNS = ["v(ckv)", "v(fref)", "v(fref_d)", "v(xtdc.n0)", "v(xtdc.n1)", "v(xtdc.n5)", "v(xtdc.p)", "v(sel)", "v(ckr)",
           "v(rst_n)", "v(xret.ckd)", "v(xret.ckb)", "v(xret.db)", "v(xvpa.p)", "v(xvpa.b0)"]
COLUMNS += [f"v(q{i})" for i in range(6)] + [f"v(vq{i})" for i in range(8)]


def read_params(path):
    params = read_named_values(path, skip_bare=True)
    for name in PARAMS:
        if name not in params or not math.isfinite(params[name]):
            raise BenchError(f"{path} lacks {name}")
    if params["tau"] <= 0 or params["slots"] < 1 or params["taps"] < 1 or params["nt"] <= params["taps"]:
        raise BenchError(f"{path} holds impossible values")
    for slot in range(int(params["slots"])):
        if params.get(f"edge{slot}") not in CROSSINGS:
            raise BenchError(f"{path} names no crossing for point {slot}")
    return params


def read_waves(path):
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise BenchError(f"{path} has no vector names")
        index = {name.lower(): k for k, name in enumerate(header)}
        missing = [name for name in COLUMNS if name not in index]
        if missing:
            raise BenchError(f"{path} lacks {', '.join(missing)}")
        rows = []
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise BenchError(f"{path} has a short row")
            try:
                rows.append([float(x) for x in fields])
            except ValueError:
                raise BenchError(f"{path} has an unreadable row")
    if len(rows) < 100:
        raise BenchError(f"{path} holds too few points")
    time = [row[0] for row in rows]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise BenchError(f"{path} has time running backwards")
    waves = {"time": time}
    for name in COLUMNS:
        k = index[name]
        waves[name] = [row[k] for row in rows]
    return waves


def crossings(time, values, level, rising):
    out = []
    for k in range(1, len(values)):
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            out.append(time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1]))
    return out


def value_at(time, values, t):
    lo, hi = 0, len(time) - 1
    if not time[0] <= t <= time[hi]:
        raise BenchError(f"time {t:.4e} outside the run")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= t:
            lo = mid
        else:
            hi = mid
    span = time[hi] - time[lo]
    return values[lo] + (values[hi] - values[lo]) * (t - time[lo]) / span


def level_at(waves, name, t, half):
    return 1 if value_at(waves["time"], waves[name], t) > half else 0


def in_window(edges, start, stop):
    return [t for t in edges if start <= t < stop]


def nearest_margin(edges, t):
    before = [e for e in edges if e <= t]
    after = [e for e in edges if e > t]
    if not before or not after:
        raise BenchError("no clock edge on one side of the retimed data")
    return min(t - before[-1], after[0] - t)


def high_fraction(starts, ends, period):
    """Mean share of the period from each start edge to the next end edge."""
    spans = []
    for start in starts:
        following = [e for e in ends if e > start]
        if following and following[0] - start < period:
            spans.append(following[0] - start)
    if not spans:
        raise BenchError("no complete high phase")
    return sum(spans) / len(spans) / period


def follow_delays(causes, effects, longest=150e-12):
    """Mean delay from each cause to an effect that follows within longest."""
    delays = []
    for effect in effects:
        before = [c for c in causes if 0 < effect - c < longest]
        if before:
            delays.append(effect - before[-1])
    if not delays:
        raise BenchError("no tap 0 edge follows ckv")
    return sum(delays) / len(delays)


def true_phase(rises, t):
    """Rising edges counted since reset plus the fraction of the current period."""
    count = sum(1 for r in rises if r <= t)
    if count == 0 or count >= len(rises):
        raise BenchError("sample outside the counted edges")
    last, following = rises[count - 1], rises[count]
    return count + (t - last) / (following - last)


def tap_word(waves, close, offset, tau, din, count, half):
    """CKV level at tap 0 for count taps, read back from the n0 waveform (n0 is ckv inverted)."""
    return [1 - level_at(waves, "v(xtdc.n0)", close - offset - i * tau, half) for i in range(count)]


def analyze(waves, params):
    time = waves["time"]
    half = params["half"]
    tau = params["tau"]
    taps = int(params["taps"])
    nt = int(params["nt"])
    seltap = int(params["seltap"])

    release = crossings(time, waves["v(rst_n)"], half, True)
    if len(release) != 1:
        raise BenchError("reset is not released exactly once")
    rises = [t for t in crossings(time, waves["v(ckv)"], half, True) if t > release[0]]
    falls = [t for t in crossings(time, waves["v(ckv)"], half, False) if t > release[0]]
    if len(rises) < 10 or len(falls) < 10:
        raise BenchError("ckv does not run")
    periods = [b - a for a, b in zip(rises, rises[1:])]
    period = sum(periods) / len(periods)
    duty_ckv = high_fraction(rises, falls, period)

    # tap 0 toggles only while the gate is open; the gate makes edges of its own,
    # so the tap's duty is taken from the delays of the edges that follow ckv
    n0_falls = crossings(time, waves["v(xtdc.n0)"], half, False)
    n0_rises = crossings(time, waves["v(xtdc.n0)"], half, True)
    rise_delay = follow_delays(rises, n0_falls)
    fall_delay = follow_delays(falls, n0_rises)
    duty_tap = duty_ckv + (fall_delay - rise_delay) / period

    period_stages = period / tau
    high_stages = duty_tap * period_stages
    closes = crossings(time, waves["v(xtdc.p)"], half, False)
    ckr_rises = crossings(time, waves["v(ckr)"], half, True)
    data_falls = crossings(time, waves["v(xret.db)"], half, False)
    ckd = crossings(time, waves["v(xret.ckd)"], half, True)
    ckb = crossings(time, waves["v(xret.ckb)"], half, True)
    sample_closes = crossings(time, waves["v(xvpa.p)"], half, False)
    count_edges = sorted(crossings(time, waves["v(xvpa.b0)"], half, True)
                         + crossings(time, waves["v(xvpa.b0)"], half, False))

    # one sampling pulse a point; the buses are read just before the next pulse opens the latches
    closes = [t for t in closes if t > release[0]]
    slots = int(params["slots"])
    if len(closes) != slots:
        raise BenchError(f"{len(closes)} sampling pulses for {slots} points")
    reads = [t - READ_BEFORE for t in closes[1:]] + [time[-1] - 0.1e-9]

    results = []
    for slot, (close, read) in enumerate(zip(closes, reads)):
        if read <= close:
            raise BenchError(f"slot {slot}: no time to read the buses")

        simulated = [level_at(waves, f"v(q{i})", read, half) for i in range(taps)]
        sel = level_at(waves, "v(sel)", read, half)
        count = sum(level_at(waves, f"v(vq{i})", read, half) << i for i in range(8))

        # the sampling instant sits a little before the closing edge; take the
        # offset at which the n0 record reproduces the simulated taps
        matches = [k * tau / 20 for k in range(0, 121)
                   if tap_word(waves, close, k * tau / 20, tau, params["din"], taps, half) == simulated]
        offset = matches[len(matches) // 2] if matches else 2 * tau
        word = simulated + tap_word(waves, close, offset, tau, params["din"], nt, half)[taps:]

        phi_v, eps = decode(word, count, sel, period_stages, high_stages)
        phi_true = true_phase(rises, close - offset - params["din"])
        error = wrap_count(phi_v - phi_true)

        data = in_window(data_falls, close - 0.5 * period, close + period)
        if len(data) != 1:
            raise BenchError(f"slot {slot}: retimer data edge not found")
        retimer_margin = nearest_margin(ckd if sel else ckb, data[0])

        ckr = in_window(ckr_rises, close - 0.5 * period, read)
        sample = in_window(sample_closes, close - 0.5 * period, read)
        vpa_margin = nearest_margin(count_edges, sample[0]) if len(sample) == 1 else float("nan")

        results.append(dict(slot=slot, edge=int(params[f"edge{slot}"]), error=error, eps=eps, sel=sel, tap0=word[0], seltap=word[seltap],
                            matched=bool(matches), ckr_pulses=len(ckr), retimer_margin=retimer_margin,
                            vpa_margin=vpa_margin))
    return dict(results=results, duty_ckv=duty_ckv, duty_tap=duty_tap, period=period)


def missed_crossings(results):
    """Crossings whose first point does not hold the level before it and whose last the level after."""
    missed = 0
    for edge, (bus, before, after) in CROSSINGS.items():
        rows = [row for row in results if row["edge"] == edge]
        if len(rows) < 2 or rows[0][bus] != before or rows[-1][bus] != after:
            missed += 1
    return missed


def summarize(runs):
    slips = 0
    points = 0
    unmatched = 0
    bad_ckr = 0
    retimer = []
    vpa = []
    for run in runs.values():
        for row in run["results"]:
            if not math.isfinite(row["error"]):
                raise BenchError("a phase error is not a number")
            points += 1
            bad = (abs(row["error"]) > SLIP_LIMIT or not row["matched"] or row["ckr_pulses"] != 1
                   or not math.isfinite(row["vpa_margin"]))
            slips += 1 if bad else 0
            unmatched += 0 if row["matched"] else 1
            bad_ckr += 0 if row["ckr_pulses"] == 1 else 1
            retimer.append(row["retimer_margin"])
            if math.isfinite(row["vpa_margin"]):
                vpa.append(row["vpa_margin"])
    if not retimer or not vpa:
        raise BenchError("no margins measured")
    missed = sum(missed_crossings(run["results"]) for run in runs.values())
    return dict(slips=slips, points=points, unmatched=unmatched, bad_ckr=bad_ckr, missed=missed,
                retimer_margin_ps=min(retimer) * 1e12, vpa_margin_ps=min(vpa) * 1e12,
                worst_error_ui=max(abs(row["error"]) for run in runs.values() for row in run["results"]))


def main():
    folder = signoff_folder("phase_bench")
    if folder is None:
        return 2
    try:
        runs = {}
        for frequency in FREQUENCIES:
            params = read_params(os.path.join(folder, f"phase_params_{frequency}.txt"))
            waves = read_waves(os.path.join(folder, f"phase_{frequency}.txt"))
            runs[frequency] = analyze(waves, params)
        summary = summarize(runs)
    except (BenchError, ValueError) as error:
        print(f"phase_bench: {error}", file=sys.stderr)
        return 1

    print(f"slips = {summary['slips']}")
    print(f"points = {summary['points']}")
    print(f"worst_error_ui = {summary['worst_error_ui']:.4f}")
    print(f"retimer_margin_ps = {summary['retimer_margin_ps']:.1f}")
    print(f"vpa_margin_ps = {summary['vpa_margin_ps']:.1f}")
    print(f"tap_mismatches = {summary['unmatched']}")
    print(f"missed_crossings = {summary['missed']}")
    for frequency, run in runs.items():
        mhz = int(float(frequency) / 1e6)
        print(f"duty_ckv_{mhz}_pct = {100 * run['duty_ckv']:.2f}")
        print(f"duty_tap0_{mhz}_pct = {100 * run['duty_tap']:.2f}")

    # a sweep that stays on one side of a crossing has not tested it
    if summary["missed"]:
        print(f"phase_bench: {summary['missed']} crossings have no point on one side", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
