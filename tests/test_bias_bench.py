import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from bias_bench import BenchError, count_lsb, judge, opening_figures, settle_time, step_figures  # noqa: E402

PERIOD = 20e-9
EDGE = 200e-9
FINAL = -400e-6
# one count at c_hi: 900 MHz over 256 reference cycles of 20 ns
LSB = 1 / 4608


def step_trace(kick, tau, tail=0.0, run=30e-6, points=3000):
    time = np.concatenate([np.linspace(0, EDGE, 21)[:-1], EDGE + np.linspace(0, run, points)])
    after = np.maximum(time - EDGE, 0)
    rest = np.where(time < EDGE, 0.3, kick * np.exp(-after / tau) + tail)
    return time, FINAL * (1 + rest)


def opening_trace(shift, tau, glitch=0.0, run=300e-6, points=3000):
    before = FINAL / (1 + shift)
    time = np.concatenate([np.linspace(0, EDGE, 21)[:-1], EDGE + np.linspace(0, run, points)])
    after = np.maximum(time - EDGE, 0)
    share = np.where(time < EDGE, 0.0, 1 - np.exp(-after / tau))
    share += glitch * (np.abs(after - 1e-9) < 0.5e-9)
    return time, before * (1 + shift * share)


def test_a_known_exponential_settles_at_its_logarithm():
    time, current = step_trace(5e-3, 1e-6)
    found = step_figures(time - EDGE, current, FINAL, 8 * PERIOD, PERIOD)
    assert found["settle_us"] == pytest.approx(math.log(5e-3 / 1e-4), rel=2e-3)
    rest = 5e-3 * math.exp(-0.16)
    assert found["wait_residue"] == pytest.approx(rest, rel=1e-3)
    assert found["wait_lsb"] == pytest.approx(rest / LSB, rel=1e-3)


def test_a_residue_of_either_sign_counts_alike():
    time, current = step_trace(-5e-3, 2e-6)
    found = step_figures(time - EDGE, current, FINAL, 100 * PERIOD, PERIOD)
    assert found["settle_us"] == pytest.approx(2 * math.log(5e-3 / 1e-4), rel=2e-3)
    assert found["wait_residue"] < 0
    assert found["wait_lsb"] == pytest.approx(5e-3 * math.exp(-1) / LSB, rel=1e-3)


def test_the_lsb_is_a_count_at_900_mhz_over_256_cycles():
    assert count_lsb(1e-4, PERIOD) == pytest.approx(0.4608)
    assert count_lsb(-1e-4, 2 * PERIOD) == pytest.approx(0.9216)


@pytest.mark.parametrize("tail", [3e-4, -3e-4, 0.6e-4])
def test_a_trace_that_never_settles_fails(tail):
    time, current = step_trace(5e-3, 1e-6, tail=tail)
    with pytest.raises(BenchError, match="not within half"):
        step_figures(time - EDGE, current, FINAL, 8 * PERIOD, PERIOD)


def test_a_slow_tail_still_under_way_at_the_end_fails():
    time, current = step_trace(5e-3, 8e-6)
    with pytest.raises(BenchError, match="not within half"):
        step_figures(time - EDGE, current, FINAL, 8 * PERIOD, PERIOD)


def test_a_wait_beyond_the_trace_fails():
    time, current = step_trace(5e-3, 0.2e-6, run=3e-6, points=300)
    with pytest.raises(BenchError, match="does not reach"):
        step_figures(time - EDGE, current, FINAL, 2000 * PERIOD, PERIOD)


def test_a_zero_final_current_fails():
    time, current = step_trace(5e-3, 1e-6)
    with pytest.raises(BenchError, match="zero"):
        step_figures(time - EDGE, current, 0.0, 8 * PERIOD, PERIOD)


def test_settle_time_is_the_last_crossing():
    after = np.array([-1.0, 0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    rest = np.array([0.0, 3e-4, 0.5e-4, 2e-4, 0.5e-4, 0.2e-4, 0.1e-4])
    # falls from 2e-4 at 2 to 0.5e-4 at 3, through 1e-4 two thirds of the way
    assert settle_time(after, rest) == pytest.approx(2 + 2 / 3)


@pytest.mark.parametrize("shift, tau", [(-0.004, 40e-6), (0.01, 33e-6), (-0.0005, 50e-6)])
def test_the_opening_gives_its_shift_and_time_constant(shift, tau):
    time, current = opening_trace(shift, tau)
    found = opening_figures(time - EDGE, current, FINAL)
    assert found["shift_pct"] == pytest.approx(100 * shift, rel=1e-6)
    assert found["tau_us"] == pytest.approx(tau * 1e6, rel=2e-3)


def test_a_glitch_at_the_edge_does_not_set_the_time_constant():
    time, current = opening_trace(-0.001, 40e-6, glitch=2.0)
    assert opening_figures(time - EDGE, current, FINAL)["tau_us"] == pytest.approx(40, rel=2e-3)


def test_an_opening_still_under_way_fails():
    time, current = opening_trace(-0.004, 40e-6, run=100e-6)
    with pytest.raises(BenchError, match="not within 2 %"):
        opening_figures(time - EDGE, current, FINAL)


def test_an_opening_without_a_shift_fails():
    time, current = opening_trace(0.0, 40e-6)
    with pytest.raises(BenchError, match="no time constant"):
        opening_figures(time - EDGE, current, FINAL)


def test_an_opening_trace_that_starts_after_the_edge_fails():
    time, current = opening_trace(-0.004, 40e-6)
    keep = time > EDGE + 1e-9
    with pytest.raises(BenchError, match="straddle"):
        opening_figures(time[keep] - EDGE, current[keep], FINAL)


def write_trace(path, time, current):
    lines = [" time unit pf"] + [f" {t:.10e} {i:.10e} 0.39" for t, i in zip(time, current)]
    path.write_text("\n".join(lines) + "\n")


STEPS = [(32, 16, 6e-3, 1.2e-6), (20, 21, -4e-4, 1.0e-6)]
OPENINGS = [(63, -0.004, 40e-6), (21, -0.002, 40e-6)]


def write_folder(folder, steps=STEPS, openings=OPENINGS, wait=8):
    runs = [f"reference_period = {PERIOD}", f"edge_time = {EDGE}", f"wait_cycles = {wait}"]
    for k, (start, end, kick, tau) in enumerate(steps):
        write_trace(folder / f"step_{k}.txt", *step_trace(kick, tau))
        runs += [f"step_from_{k} = {start}", f"step_to_{k} = {end}", f"step_final_{k} = {FINAL}"]
    runs.append(f"steps = {len(steps)}")
    for k, (trim, shift, tau) in enumerate(openings):
        write_trace(folder / f"opening_{k}.txt", *opening_trace(shift, tau))
        runs += [f"opening_trim_{k} = {trim}", f"opening_final_{k} = {FINAL}"]
    runs.append(f"openings = {len(openings)}")
    (folder / "bias_runs.txt").write_text("\n".join(runs) + "\n")


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bias_bench.py")], capture_output=True,
                          text=True, env=env)
    return done.returncode, dict(line.split(" = ") for line in done.stdout.splitlines())


def test_the_worst_step_and_the_top_trim_make_the_figures(tmp_path):
    write_folder(tmp_path)
    code, found = run_main(tmp_path)
    assert code == 0
    big = 6e-3 * math.exp(-0.16 / 1.2)
    assert float(found["wait_lsb_32_16"]) == pytest.approx(big / LSB, rel=1e-3)
    assert float(found["wait_lsb"]) == pytest.approx(big / LSB, rel=1e-3)
    assert float(found["settle_us"]) == pytest.approx(1.2 * math.log(60), rel=2e-3)
    assert float(found["open_shift_pct"]) == pytest.approx(-0.4, rel=1e-6)
    assert float(found["open_shift_t21_pct"]) == pytest.approx(-0.2, rel=1e-6)
    assert float(found["open_tau_us"]) == pytest.approx(40, rel=2e-3)
    assert found["wait_cycles"] == "8"


def test_the_worst_step_wins_in_either_order(tmp_path):
    write_folder(tmp_path, steps=list(reversed(STEPS)))
    _, found = run_main(tmp_path)
    assert float(found["wait_lsb"]) == pytest.approx(6e-3 * math.exp(-0.16 / 1.2) / LSB, rel=1e-3)
    assert float(found["settle_us"]) == pytest.approx(1.2 * math.log(60), rel=2e-3)


def test_the_figures_follow_the_wait(tmp_path):
    write_folder(tmp_path, wait=320)
    _, found = run_main(tmp_path)
    assert float(found["wait_lsb"]) == pytest.approx(6e-3 * math.exp(-6.4 / 1.2) / LSB, rel=1e-3)


@pytest.mark.parametrize("damage", ["no runs", "no steps line", "no step file", "garbled line", "no trim 63",
                                    "no final", "short trace"])
def test_missing_or_garbled_input_fails(tmp_path, damage):
    write_folder(tmp_path)
    runs = tmp_path / "bias_runs.txt"
    if damage == "no runs":
        runs.unlink()
    elif damage == "no steps line":
        runs.write_text(runs.read_text().replace("steps = 2\n", ""))
    elif damage == "no step file":
        (tmp_path / "step_1.txt").unlink()
    elif damage == "garbled line":
        runs.write_text(runs.read_text().replace("step_final_0 = ", "step_final_0 = x"))
    elif damage == "no trim 63":
        runs.write_text(runs.read_text().replace("opening_trim_0 = 63", "opening_trim_0 = 62"))
    elif damage == "no final":
        runs.write_text(runs.read_text().replace("opening_final_1", "opening_last_1"))
    else:
        lines = (tmp_path / "opening_0.txt").read_text().splitlines()
        (tmp_path / "opening_0.txt").write_text("\n".join(lines[:5]) + "\n")
    code, found = run_main(tmp_path)
    assert code != 0
    assert found == {}
    with pytest.raises(BenchError):
        judge(str(tmp_path))


def test_the_deck_waits_as_long_as_the_logic():
    deck = re.findall(r"^\.param cal_settle = (\d+)\s*$", (ROOT / "benches" / "bias.sp").read_text(), re.M)
    logic = re.findall(r"localparam int CAL_SETTLE = (\d+);", (ROOT / "rtl" / "cs_pkg.sv").read_text())
    assert len(deck) == 1, "benches/bias.sp must hold exactly one line '.param cal_settle = N'"
    assert len(logic) == 1, "rtl/cs_pkg.sv must hold exactly one CAL_SETTLE"
    assert deck[0] == logic[0], (f"benches/bias.sp waits {deck[0]} reference cycles after a trim step where "
                                 f"the logic's CAL_SETTLE is {logic[0]}")
