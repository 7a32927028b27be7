from pathlib import Path

import numpy as np
import pytest

from model import corner

CASES = Path(__file__).parent / "cases"
FREF_FIRST = 5.0875e-9


def trace(name="loop_trace_settle_tt.txt"):
    return corner.read_trace(CASES / name)


def fref_edges(count=31):
    return FREF_FIRST + np.arange(count) / corner.FREF


def ckv_edges(f=900e6, stop=620e-9, start_f=None, spur_dbc=None):
    """Rising CKV edges at f, optionally faster before 20 ns, with phase modulation at the reference."""
    edges, t = [], 0.3e-9
    while t < stop:
        edges.append(t)
        t += 1 / (start_f if start_f and t < 20e-9 else f)
    edges = np.array(edges)
    if spur_dbc is not None:
        beta = 2 * 10 ** (spur_dbc / 20)
        edges = edges + beta / (2 * np.pi * f) * np.sin(2 * np.pi * corner.FREF * edges)
    return edges


def test_realigned_starts_at_the_first_fine_row_within_half_a_ui():
    rows = trace()
    assert corner.realigned(rows)[0]["cycle"] == 5
    # the offset plus one cycle of the preset's frequency error
    assert corner.realigned(rows)[0]["phe"] == pytest.approx(0.25 + 44 / 1024)


def test_judge_locks_the_recorded_settling_run():
    figures = corner.judge_trace(trace(), ckv_edges(), fref_edges(), 18.0)
    assert figures["locked"] == 1
    # cycle 14 is the first of ten under 0.1 UI, nine reference periods after the realignment
    assert figures["settle_ns"] == pytest.approx(180, abs=1)
    assert figures["words"] == (11, 40, 95)


def test_judge_refuses_a_clock_off_by_half_a_megahertz():
    assert corner.judge_trace(trace(), ckv_edges(f=900.5e6), fref_edges(), 18.0)["locked"] == 0


def test_judge_needs_ten_cycles_after_realignment():
    rows = [row for row in trace() if row["cycle"] <= 15]
    assert corner.judge_trace(rows, ckv_edges(), fref_edges(), 18.0)["locked"] == 0


def locked_trace(cycles=15, fine=(80, 81, 80, 79, 80, 81, 80, 80, 79, 80, 81), phe=0.02, fe=0.0, realign=5):
    """A run started in lock as the wrapper logs it: the run write, FINE entry, the realignment on cycle
    realign, then small phase errors and the fine word moving by a code or so."""
    rows = []
    for cycle in range(1, cycles + 1):
        aligned = cycle >= realign
        index = min(cycle - realign, len(fine) - 1)
        rows.append(dict(cycle=cycle, t=FREF_FIRST + (cycle - 1) / corner.FREF,
                         phe=(phe if cycle % 2 else -phe) if aligned else -90.0,
                         fe=fe if aligned else 18.0, mode=3 if cycle >= 3 else 0, gear=0, coarse=11, medium=40,
                         fine=fine[index] if aligned else 95))
    return rows


def test_a_run_started_in_lock_holds_lock_over_its_last_ten_cycles():
    checked = corner.check_lock(locked_trace(), ckv_edges(stop=330e-9), fref_edges(15))
    assert (checked["realigned"], checked["count_ok"], checked["lock_ok"]) == (1, 1, 1)
    assert checked["fine_range_codes"] == 2
    assert checked["phe_max_ui"] == pytest.approx(0.02)
    assert checked["window"] == pytest.approx((fref_edges(15)[4], fref_edges(15)[14]))


def test_lock_refuses_a_fine_word_that_moves_more_than_two_codes_either_way():
    moving = locked_trace(fine=(80, 81, 82, 83, 84, 85, 84, 83, 82, 81, 80))
    checked = corner.check_lock(moving, ckv_edges(stop=330e-9), fref_edges(15))
    assert checked["fine_range_codes"] == 5
    assert checked["lock_ok"] == 0


@pytest.mark.parametrize("change", [dict(phe=0.12), dict(fe=0.15)])
def test_lock_refuses_a_large_phase_error_or_a_wrong_count(change):
    checked = corner.check_lock(locked_trace(**change), ckv_edges(stop=330e-9), fref_edges(15))
    assert (checked["lock_ok"], checked["count_ok"]) == ((0, 1) if "phe" in change else (1, 0))


def test_lock_refuses_a_clock_off_by_half_a_megahertz():
    checked = corner.check_lock(locked_trace(), ckv_edges(f=900.5e6, stop=330e-9), fref_edges(15))
    assert checked["lock_ok"] == 0


def test_lock_needs_ten_cycles_after_realignment():
    checked = corner.check_lock(locked_trace(cycles=14), ckv_edges(stop=310e-9), fref_edges(14))
    assert (checked["realigned"], checked["count_ok"], checked["lock_ok"]) == (0, 0, 0)


def test_lock_needs_trace_rows_inside_its_window():
    rows = [row for row in locked_trace(cycles=15, realign=3) if row["cycle"] <= 4]
    checked = corner.check_lock(rows, ckv_edges(stop=330e-9), fref_edges(15))
    assert (checked["realigned"], checked["count_ok"], checked["lock_ok"]) == (0, 0, 0)


def test_lock_measures_start_error_frequency_and_spur():
    checked = corner.check_lock(locked_trace(), ckv_edges(start_f=904.5e6, spur_dbc=-40, stop=330e-9),
                                fref_edges(15))
    assert checked["start_error_pct"] == pytest.approx(0.5, abs=0.03)
    assert checked["f_error_ppm"] == pytest.approx(0, abs=50)
    assert checked["spur_dbc"] == pytest.approx(-40, abs=0.5)
    slow = corner.check_lock(locked_trace(), ckv_edges(start_f=895.5e6, stop=330e-9), fref_edges(15))
    assert slow["start_error_pct"] == pytest.approx(-0.5, abs=0.03)


def test_lock_reports_a_sub_harmonic_spur_and_deterministic_jitter():
    beta = 2 * 10 ** (-30 / 20)
    edges = ckv_edges(spur_dbc=-40, stop=330e-9)
    amplitude = beta / (2 * np.pi * 900e6)
    edges = edges + amplitude * np.sin(2 * np.pi * corner.FREF / 3 * edges + 0.5)
    checked = corner.check_lock(locked_trace(), edges, fref_edges(15))
    assert checked["spur_dbc"] == pytest.approx(-40, abs=0.5)
    assert checked["spur_any_dbc"] == pytest.approx(-30, abs=0.5)
    assert checked["spur_any_offset_mhz"] == pytest.approx(50 / 3, abs=0.1)
    expected = np.hypot(amplitude, amplitude * 10 ** (-10 / 20)) / np.sqrt(2) * 1e12
    assert checked["deterministic_jitter_ps"] == pytest.approx(expected, rel=0.05)


def test_the_locked_window_reports_the_tone_and_not_the_settling_ramp_before_it():
    # a 0.25 UI phase error that settles with a 1.5-cycle time constant over the first ten cycles, beside a
    # -40 dBc tone at 12.5 MHz throughout
    f = 900e6
    edges = ckv_edges(f=f, stop=530e-9)
    ramp = 0.25 / f * np.exp(-(edges - FREF_FIRST) * corner.FREF / 1.5) * (edges > FREF_FIRST)
    beta = 2 * 10 ** (-40 / 20)
    tone = beta / (2 * np.pi * f) * np.sin(2 * np.pi * 12.5e6 * edges)
    rows = locked_trace(cycles=25, realign=5)
    checked = corner.check_lock(rows, edges + ramp + tone, fref_edges(25))
    assert checked["spur_any_offset_mhz"] == pytest.approx(12.5, abs=0.1)
    assert checked["spur_any_dbc"] == pytest.approx(-40, abs=1)
    # the first ten cycles hold the ramp, which the same search reads as a larger tone near its bottom
    early = (fref_edges(25)[0], fref_edges(25)[10])
    ramp_dbc, ramp_offset = corner.measure.spur_any(edges + ramp + tone, early, f_ref=corner.FREF,
                                                    f_expected=18 * corner.FREF)
    assert ramp_dbc > -30
    assert ramp_offset < 12.5e6 - 1e6


def test_a_correction_against_the_step_has_the_right_sign():
    assert corner.correction_sign([0, 0, -4, -10, -17, -22, -27, -30, -33, -33]) == 1
    assert corner.correction_sign([0, 0, 4, 10, 17, 22, 27, 30, 33, 33]) == 0
    assert corner.correction_sign([0, 0, 4, 10, 17, 22, 27, 30, 33, 33], step=-1) == 1
    # a first move with the step, or a response under eight codes, is no correction
    assert corner.correction_sign([0, 1, -4, -10, -17, -22, -27, -30, -33, -33]) == 0
    assert corner.correction_sign([0, 0, -1, -2, -3, -4, -5, -6, -7, -7]) == 0
    assert corner.correction_sign([0] * 10) == 0


def test_step_count_reads_the_stepped_run(tmp_path):
    rows = locked_trace()
    lines = [f"{r['cycle']} {r['t'] * 1e12:.1f} {round(r['phe'] * 1024)} {round(r['fe'] * 1024)} {r['mode']} "
             f"{r['gear']} {r['coarse']} {r['medium']} {r['fine']} 131" for r in rows]
    (tmp_path / "trace.txt").write_text("\n".join(lines) + "\n")
    assert corner.step_count(tmp_path) == 1
    lines[9] = lines[9].replace(" 0 3 0 ", " 154 3 0 ", 1)
    (tmp_path / "trace.txt").write_text("\n".join(lines) + "\n")
    assert corner.step_count(tmp_path) == 0


PARTS = dict(count_ok=1, lock_ok=1, step_count_ok=1, sign_ok=1, start_error_pct=0.4)


@pytest.mark.parametrize("change", [dict(settle=0), dict(count_ok=0), dict(lock_ok=0), dict(step_count_ok=0),
                                    dict(sign_ok=0), dict(start_error_pct=1.2), dict(start_error_pct=-1.2),
                                    dict(start_error_pct=None), dict(sign_ok=None), dict(step_count_ok=None)])
def test_verdict_needs_every_part(change):
    settled = dict(locked=1)
    checked = dict(PARTS)
    assert corner.verdict(settled, checked) == 1
    if "settle" in change:
        settled["locked"] = 0
    for name, value in change.items():
        if name != "settle":
            checked[name] = value
    for name in [name for name, value in checked.items() if value is None]:
        del checked[name]
    assert corner.verdict(settled, checked) == 0
