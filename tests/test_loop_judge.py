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


def test_correction_reads_the_kick_after_the_realigned_row():
    checked = corner.check_correction(trace(), ckv_edges(), fref_edges(), 0.25)
    assert checked["kick_codes"] == 38
    assert (checked["count_ok"], checked["sign_ok"]) == (1, 1)
    assert checked["cycles_after"] == 26


def test_correction_refuses_the_sign_flipped_twin():
    flipped = trace("loop_trace_settle_tt_flipped.txt")
    checked = corner.check_correction(flipped, ckv_edges(), fref_edges(), 0.25)
    assert checked["kick_codes"] == -38
    assert checked["sign_ok"] == 0
    assert corner.check_correction(flipped, ckv_edges(), fref_edges(), -0.25)["sign_ok"] == 1
    assert corner.check_correction(trace(), ckv_edges(), fref_edges(), -0.25)["sign_ok"] == 0


def test_correction_refuses_a_wrong_count():
    rows = trace()
    rows[12] = dict(rows[12], fe=0.15)
    assert corner.check_correction(rows, ckv_edges(), fref_edges(), 0.25)["count_ok"] == 0


def test_correction_needs_ten_cycles_after_realignment():
    rows = [row for row in trace() if row["cycle"] <= 14]
    checked = corner.check_correction(rows, ckv_edges(), fref_edges(), 0.25)
    assert (checked["realigned"], checked["count_ok"], checked["sign_ok"]) == (0, 0, 0)


def test_correction_measures_start_error_frequency_and_spur():
    checked = corner.check_correction(trace(), ckv_edges(start_f=904.5e6, spur_dbc=-40), fref_edges(), 0.25)
    assert checked["start_error_pct"] == pytest.approx(0.5, abs=0.03)
    assert checked["f_error_ppm"] == pytest.approx(0, abs=50)
    assert checked["spur_dbc"] == pytest.approx(-40, abs=0.5)
    slow = corner.check_correction(trace(), ckv_edges(start_f=895.5e6), fref_edges(), 0.25)
    assert slow["start_error_pct"] == pytest.approx(-0.5, abs=0.03)


def test_correction_reports_a_sub_harmonic_spur_and_deterministic_jitter():
    beta = 2 * 10 ** (-30 / 20)
    edges = ckv_edges(spur_dbc=-40)
    amplitude = beta / (2 * np.pi * 900e6)
    edges = edges + amplitude * np.sin(2 * np.pi * corner.FREF / 3 * edges + 0.5)
    checked = corner.check_correction(trace(), edges, fref_edges(), 0.25)
    assert checked["spur_dbc"] == pytest.approx(-40, abs=0.5)
    assert checked["spur_any_dbc"] == pytest.approx(-30, abs=0.5)
    assert checked["spur_any_offset_mhz"] == pytest.approx(50 / 3, abs=0.1)
    expected = np.hypot(amplitude, amplitude * 10 ** (-10 / 20)) / np.sqrt(2) * 1e12
    assert checked["deterministic_jitter_ps"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("change", [dict(settle=0), dict(count_ok=0), dict(sign_ok=0), dict(start_error_pct=1.2),
                                    dict(start_error_pct=-1.2), dict(start_error_pct=None)])
def test_verdict_needs_every_part(change):
    settled = dict(locked=1)
    checked = dict(count_ok=1, sign_ok=1, start_error_pct=0.4)
    assert corner.verdict(settled, checked) == 1
    if "settle" in change:
        settled["locked"] = 0
    for name, value in change.items():
        if name != "settle":
            checked[name] = value
    if checked.get("start_error_pct", 0) is None:
        del checked["start_error_pct"]
    assert corner.verdict(settled, checked) == 0
