import bisect
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import phase_bench  # noqa: E402
from phase_bench import BenchError, COLUMNS, analyze, read_params, read_waves, summarize  # noqa: E402

HALF = 0.6
RAMP = 20e-12
STEP = 5e-12
TAU = 20e-12
DIN = 40e-12
OFFSET = 2 * TAU
SLOTBASE = 8e-9
SLOTLEN = 10e-9
SELECT_TAP = 4
TAPS = 6
NT = 80


class Wave:
    """Piecewise-linear logic waveform built from switching times."""

    def __init__(self, start):
        self.start = start
        self.edges = []

    def switch(self, t, level):
        self.edges.append((t, level))
        return self

    def at(self, t):
        times = getattr(self, "times", None) or [when for when, _ in self.edges]
        k = bisect.bisect_right(times, t + RAMP / 2) - 1
        if k < 0:
            return 2 * HALF * self.start
        when, new = self.edges[k]
        old = self.edges[k - 1][1] if k > 0 else self.start
        if t >= when + RAMP / 2:
            return 2 * HALF * new
        return 2 * HALF * (old + (new - old) * (t - when + RAMP / 2) / RAMP)


def square(period, first_rise, stop, delay=0.0, invert=False):
    wave = Wave(1 if invert else 0)
    t = first_rise
    while t < stop:
        wave.switch(t + delay, 0 if invert else 1)
        wave.switch(t + delay + period / 2, 1 if invert else 0)
        t += period
    return wave


def ckv_level(period, first_rise, t):
    return 1 if (t - first_rise) % period < period / 2 else 0


def build(period, phases, count_error=None):
    """Ideal waveforms of one sweep where the circuit follows the decode contract."""
    first_rise = 1e-9
    release = first_rise + 0.75 * period
    stop = SLOTBASE + len(phases) * SLOTLEN
    rises = [first_rise + k * period for k in range(int(stop / period) + 2)]
    waves = {name: Wave(0) for name in COLUMNS}
    waves["v(ckv)"] = square(period, first_rise, stop)
    waves["v(xret.ckd)"] = square(period, first_rise, stop, delay=30e-12)
    waves["v(xret.ckb)"] = square(period, first_rise, stop, delay=period / 2 + 15e-12)
    waves["v(rst_n)"] = Wave(0).switch(release, 1)
    waves["v(xtdc.n0)"] = Wave(1)
    waves["v(xret.db)"] = Wave(1)
    b0 = Wave(0)
    level = 0
    for rise in rises[1:]:
        if rise > release:
            level = 1 - level
            b0.switch(rise + 80e-12, level)
    waves["v(xvpa.b0)"] = b0
    bits = {f"v(q{i})": Wave(0) for i in range(TAPS)}
    sel_wave = Wave(0)
    counts = {f"v(vq{i})": Wave(0) for i in range(8)}

    for slot, phase in enumerate(phases):
        base = SLOTBASE + slot * SLOTLEN
        rise = min(r for r in rises if r >= base)
        sample = rise + phase * period
        close = sample + OFFSET + DIN
        opened = close - 1.8e-9
        level_n0 = 1 - ckv_level(period, first_rise, opened - DIN)
        waves["v(xtdc.n0)"].switch(opened, level_n0)
        t = rise - 3 * period
        while t < close + 0.1e-9:
            for edge, value in ((t, 0), (t + period / 2, 1)):
                if opened < edge + DIN < close + 0.1e-9:
                    waves["v(xtdc.n0)"].switch(edge + DIN, value)
            t += period
        waves["v(xtdc.n0)"].switch(close + 0.1e-9, 1)
        waves["v(xtdc.p)"].switch(close - 0.3e-9, 1).switch(close, 0)
        waves["v(xret.db)"].switch(close + 50e-12, 0).switch(close + 5e-9, 1)

        word = [ckv_level(period, first_rise, sample - i * TAU) for i in range(TAPS)]
        sel = word[SELECT_TAP]
        edges_before = sum(1 for r in rises if release < r <= sample)
        if sel:
            count = edges_before + 1
            chosen = min(r for r in rises if r > close + 50e-12)
        else:
            count = edges_before + (0 if word[0] else 1)
            chosen = min(r + period / 2 for r in rises if r + period / 2 > close + 50e-12)
        if count_error is not None and count_error[0] == slot:
            count += count_error[1]
        ckr = chosen + 100e-12
        waves["v(ckr)"].switch(ckr, 1).switch(ckr + 4e-9, 0)
        waves["v(xvpa.p)"].switch(ckr + 100e-12, 1).switch(ckr + 200e-12, 0)
        for i in range(TAPS):
            bits[f"v(q{i})"].switch(close + 60e-12, word[i])
        sel_wave.switch(close + 60e-12, sel)
        for i in range(8):
            counts[f"v(vq{i})"].switch(ckr + 300e-12, (count >> i) & 1)

    waves.update(bits)
    waves.update(counts)
    waves["v(sel)"] = sel_wave
    time = [k * STEP for k in range(int(stop / STEP) + 1)]
    return time, waves


def sample(time, waves):
    out = {"time": time}
    for name in COLUMNS:
        wave = waves[name]
        wave.times = [when for when, _ in wave.edges]
        out[name] = [wave.at(t) for t in time]
    return out


def params(slots, edges=None):
    edges = edges or [0] * slots
    out = dict(tau=TAU, din=DIN, dclose=2e-9, slotbase=SLOTBASE, slotlen=SLOTLEN, slots=slots,
               taps=TAPS, seltap=SELECT_TAP, nt=NT, half=HALF)
    out.update({f"edge{k}": edge for k, edge in enumerate(edges)})
    return out


PHASES = [0.99, 0.01, 0.49, 0.51, 0.1, 0.62]

# tap 4 sees an edge 4 TAU = 0.072 of a 900 MHz period after tap 0
CROSS_PHASES = [0.99, 0.01, 0.49, 0.51, 0.06, 0.085, 0.56, 0.585]
CROSS_EDGES = [0, 0, 1, 1, 2, 2, 3, 3]


@pytest.fixture(scope="module")
def clean():
    time, waves = build(1 / 900e6, PHASES)
    return sample(time, waves)


def test_contract_circuit_has_no_slips(clean):
    run = analyze(clean, params(len(PHASES)))
    errors = [row["error"] for row in run["results"]]
    assert len(errors) == len(PHASES)
    assert max(abs(e) for e in errors) < 0.05
    assert all(row["matched"] for row in run["results"])
    assert run["duty_ckv"] == pytest.approx(0.5, abs=0.01)
    summary = summarize({"900e6": run})
    assert summary["slips"] == 0
    assert summary["vpa_margin_ps"] == pytest.approx(220, abs=3)


@pytest.mark.parametrize("error", [1, -1])
def test_count_off_by_one_is_a_slip(error):
    time, waves = build(1 / 900e6, PHASES, count_error=(1, error))
    run = analyze(sample(time, waves), params(len(PHASES)))
    assert run["results"][1]["error"] == pytest.approx(error, abs=0.05)
    assert summarize({"900e6": run})["slips"] == 1


def test_retimer_margin_is_the_distance_to_the_nearer_clock_edge():
    assert phase_bench.nearest_margin([0.0, 10.0, 20.0], 13.0) == pytest.approx(3.0)
    assert phase_bench.nearest_margin([0.0, 10.0, 20.0], 17.0) == pytest.approx(3.0)
    with pytest.raises(BenchError):
        phase_bench.nearest_margin([0.0, 10.0], 12.0)


def rows(margins):
    return {"results": [dict(edge=0, tap0=0, sel=0, error=0.0, matched=True, ckr_pulses=1, retimer_margin=m,
                             vpa_margin=2 * m) for m in margins]}


@pytest.mark.parametrize("first, second", [([3e-12, 1e-12], [2e-12]), ([2e-12], [1e-12, 3e-12])])
def test_summary_takes_the_worst_margin_in_either_order(first, second):
    summary = summarize({"450e6": rows(first), "900e6": rows(second)})
    assert summary["retimer_margin_ps"] == pytest.approx(1.0)
    assert summary["vpa_margin_ps"] == pytest.approx(2.0)
    summary = summarize({"450e6": rows(second), "900e6": rows(first)})
    assert summary["retimer_margin_ps"] == pytest.approx(1.0)


def test_missing_ckr_is_a_slip():
    run = rows([1e-12, 1e-12])
    run["results"][0]["ckr_pulses"] = 0
    assert summarize({"900e6": run})["slips"] == 1


def write_folder(folder, time, waves, slots, edges=None):
    for frequency in phase_bench.FREQUENCIES:
        with open(os.path.join(folder, f"phase_params_{frequency}.txt"), "w") as handle:
            for name, value in params(slots, edges).items():
                handle.write(f"{name}                 =  {value:e}\n")
        with open(os.path.join(folder, f"phase_{frequency}.txt"), "w") as handle:
            handle.write(" ".join(["time"] + COLUMNS) + "\n")
            for k, t in enumerate(time):
                handle.write(" ".join(f"{x:.9e}" for x in [t] + [waves[n][k] for n in COLUMNS]) + "\n")


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "phase_bench.py")],
                          capture_output=True, text=True, env=env)


@pytest.fixture(scope="module")
def crossing():
    time, waves = build(1 / 900e6, CROSS_PHASES)
    return sample(time, waves)


@pytest.fixture(scope="module")
def folder(tmp_path_factory, crossing):
    path = tmp_path_factory.mktemp("phase")
    write_folder(str(path), crossing["time"], crossing, len(CROSS_PHASES), CROSS_EDGES)
    return path


def test_script_prints_figures(folder):
    result = run_main(folder)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["slips"] == "0"
    assert figures["points"] == str(2 * len(CROSS_PHASES))
    assert figures["missed_crossings"] == "0"
    assert math.isclose(float(figures["duty_ckv_900_pct"]), 50, abs_tol=1)


def test_every_crossing_is_straddled(crossing):
    run = analyze(crossing, params(len(CROSS_PHASES), CROSS_EDGES))
    assert [row["tap0"] for row in run["results"][:4]] == [0, 1, 1, 0]
    assert [row["sel"] for row in run["results"][4:]] == [0, 1, 1, 0]
    assert phase_bench.missed_crossings(run["results"]) == 0
    assert summarize({"900e6": run})["missed"] == 0


@pytest.mark.parametrize("phases, missed", [
    ([0.99, 0.01, 0.49, 0.51, 0.04, 0.06, 0.56, 0.585], 1),
    ([0.99, 0.01, 0.49, 0.51, 0.085, 0.06, 0.56, 0.585], 1),
    ([0.01, 0.99, 0.51, 0.49, 0.06, 0.085, 0.585, 0.56], 3),
    ([0.99, 0.01, 0.49, 0.51, 0.06, 0.085, 0.585, 0.6], 1),
    ([0.98, 0.99, 0.49, 0.51, 0.06, 0.085, 0.56, 0.585], 1),
    ([0.01, 0.02, 0.49, 0.51, 0.06, 0.085, 0.56, 0.585], 1),
    ([0.01, 0.02, 0.49, 0.51, 0.04, 0.06, 0.56, 0.585], 2),
])
def test_a_crossing_with_points_on_one_side_or_swapped_is_missed(phases, missed):
    time, waves = build(1 / 900e6, phases)
    run = analyze(sample(time, waves), params(len(phases), CROSS_EDGES))
    assert phase_bench.missed_crossings(run["results"]) == missed


def test_a_crossing_without_points_is_missed():
    rows = [dict(edge=0, tap0=0, sel=0), dict(edge=0, tap0=1, sel=0), dict(edge=1, tap0=1, sel=1),
            dict(edge=1, tap0=0, sel=1), dict(edge=2, tap0=1, sel=0), dict(edge=2, tap0=1, sel=1)]
    assert phase_bench.missed_crossings(rows) == 1


def test_script_fails_on_a_missed_crossing(tmp_path):
    phases = [0.99, 0.01, 0.49, 0.51, 0.04, 0.06, 0.56, 0.585]
    time, waves = build(1 / 900e6, phases)
    waves = sample(time, waves)
    write_folder(str(tmp_path), waves["time"], waves, len(phases), CROSS_EDGES)
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "missed_crossings = 2" in result.stdout


def test_params_without_a_crossing_fail(tmp_path):
    entries = params(2, [0, 0])
    del entries["edge1"]
    (tmp_path / "phase_params.txt").write_text("".join(f"{k} = {v}\n" for k, v in entries.items()))
    with pytest.raises(BenchError):
        read_params(str(tmp_path / "phase_params.txt"))
    entries["edge1"] = 5
    (tmp_path / "phase_params.txt").write_text("".join(f"{k} = {v}\n" for k, v in entries.items()))
    with pytest.raises(BenchError):
        read_params(str(tmp_path / "phase_params.txt"))


def test_garbled_row_fails(folder, tmp_path):
    for name in os.listdir(folder):
        with open(os.path.join(folder, name)) as source, open(tmp_path / name, "w") as target:
            target.write(source.read())
    with open(tmp_path / "phase_900e6.txt", "a") as handle:
        handle.write("1.0e-7 0.3\n")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "slips" not in result.stdout


def test_missing_file_fails(folder, tmp_path):
    for name in os.listdir(folder):
        if name != "phase_450e6.txt":
            with open(os.path.join(folder, name)) as source, open(tmp_path / name, "w") as target:
                target.write(source.read())
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "slips" not in result.stdout


def test_params_without_a_value_fail(tmp_path):
    (tmp_path / "phase_params.txt").write_text("tau = 2e-11\nhalf = 0.6\n")
    with pytest.raises(BenchError):
        read_params(str(tmp_path / "phase_params.txt"))


def test_waves_without_names_fail(tmp_path):
    (tmp_path / "w.txt").write_text("0 1 2\n")
    with pytest.raises(BenchError):
        read_waves(str(tmp_path / "w.txt"))


def test_stuck_tap_gives_slips():
    time, waves = build(1 / 900e6, PHASES)
    waves["v(q3)"] = Wave(0)
    run = analyze(sample(time, waves), params(len(PHASES)))
    stuck_high = [row["slot"] for row in run["results"] if not row["matched"]]
    assert stuck_high == [2, 3, 4]
    assert summarize({"900e6": run})["slips"] == 3


def errors(values):
    return {"results": [dict(edge=0, tap0=0, sel=0, error=e, matched=True, ckr_pulses=1, retimer_margin=1e-12,
                             vpa_margin=1e-12) for e in values]}


@pytest.mark.parametrize("error, slips", [(0.06, 0), (-0.06, 0), (0.12, 1), (-0.12, 1)])
def test_slip_is_judged_at_a_tenth_of_a_period(error, slips):
    assert summarize({"900e6": errors([0.0, error])})["slips"] == slips


def test_unmatched_point_is_a_slip():
    run = errors([0.0, 0.0])
    run["results"][1]["matched"] = False
    summary = summarize({"900e6": run})
    assert summary["slips"] == 1
    assert summary["unmatched"] == 1


@pytest.mark.parametrize("first, second", [([0.03, -0.07], [0.05]), ([0.05], [-0.07, 0.03])])
def test_worst_error_is_the_largest_magnitude_in_either_order(first, second):
    assert summarize({"450e6": errors(first), "900e6": errors(second)})["worst_error_ui"] == pytest.approx(0.07)
    assert summarize({"450e6": errors(second), "900e6": errors(first)})["worst_error_ui"] == pytest.approx(0.07)


def test_unmeasured_error_fails():
    with pytest.raises(BenchError):
        summarize({"900e6": errors([0.0, float("nan")])})


def test_points_follow_the_sampling_pulses_not_a_slot_grid(clean):
    moved = dict(params(len(PHASES)), slotbase=3e-9, slotlen=4.1e-9)
    run = analyze(clean, moved)
    assert [row["slot"] for row in run["results"]] == list(range(len(PHASES)))
    assert max(abs(row["error"]) for row in run["results"]) < 0.05


def test_extra_sampling_pulse_fails():
    time, waves = build(1 / 900e6, PHASES)
    extra = SLOTBASE + 2 * SLOTLEN + 7e-9
    edges = sorted(waves["v(xtdc.p)"].edges + [(extra - 0.3e-9, 1), (extra, 0)])
    waves["v(xtdc.p)"].edges = edges
    with pytest.raises(BenchError):
        analyze(sample(time, waves), params(len(PHASES)))


def test_missing_sampling_pulse_fails(clean):
    with pytest.raises(BenchError):
        analyze(clean, params(len(PHASES) + 1))
