import math
from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"
FREF = 50e6


def piecewise_edges(breaks, freqs, t_end):
    """Rising-edge times of a clock whose frequency is freqs[i] from breaks[i] on."""
    breaks = np.asarray(breaks, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    cycles = np.concatenate(([0.0], np.cumsum(np.diff(breaks) * freqs[:-1])))
    total = cycles[-1] + (t_end - breaks[-1]) * freqs[-1]
    k = np.arange(1, math.floor(total) + 1, dtype=float)
    segment = np.searchsorted(cycles, k, side="right") - 1
    return breaks[segment] + (k - cycles[segment]) / freqs[segment]


def modulated_edges(f0, t_end, tones):
    """Edge times of a clock at f0 with phase modulation tones of (beta rad, frequency, phase)."""
    k = np.arange(1, math.floor(f0 * t_end), dtype=float)
    t = k / f0
    for _ in range(30):
        offset = sum(beta / (2 * np.pi) * np.sin(2 * np.pi * f * t + theta) for beta, f, theta in tones)
        t = (k - offset) / f0
    return t


def trapezoid(rises, falls, t_edge, step):
    """Sampled clock with linear edges of t_edge centred on the given crossing times."""
    knots_t, knots_v = [], []
    for time, low, high in [(r, 0.0, 1.0) for r in rises] + [(f, 1.0, 0.0) for f in falls]:
        knots_t += [time - t_edge / 2, time + t_edge / 2]
        knots_v += [low, high]
    order = np.argsort(knots_t)
    knots_t = np.array(knots_t)[order]
    knots_v = np.array(knots_v)[order]
    t = np.arange(knots_t[0] - step, knots_t[-1] + step, step)
    return t, np.interp(t, knots_t, knots_v)


def dbc(beta):
    return 20 * np.log10(beta / 2)


# crossings and frequency

def test_crossings_find_each_edge_kind():
    rises = np.arange(10) * 1e-9 + 0.3e-9
    falls = rises + 0.4e-9
    t, v = trapezoid(rises, falls, 50e-12, 1e-12)
    assert np.allclose(measure.crossings(t, v, 0.5, "rise"), rises, atol=1e-15)
    assert np.allclose(measure.crossings(t, v, 0.5, "fall"), falls, atol=1e-15)


def test_crossings_reject_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.crossings(t, t, 0.5, "rising")
    with pytest.raises(MeasureError):
        measure.crossings(t, t[:-1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings(t, np.where(t > 0.5e-9, np.nan, t), 0.5)


def test_frequency_before_and_after_a_step():
    edges = piecewise_edges([0, 503.3e-9], [899.9e6, 900.0e6], 1.2e-6)
    t, v = trapezoid(edges, edges + 0.5 / 900e6, 80e-12, 2e-12)
    for kind in ("rise", "fall"):
        found = measure.crossings(t, v, 0.5, kind)
        assert measure.frequency(found, 0, 500e-9) == pytest.approx(899.9e6, abs=20)
        assert measure.frequency(found, 510e-9, 1.2e-6) == pytest.approx(900.0e6, abs=20)
    with pytest.raises(MeasureError):
        measure.frequency(edges, 2e-6, 3e-6)


# lock window

def lock_case(phe, offset=0.0, fcw=18.0):
    fref_edges = 100e-9 + np.arange(len(phe) + 1) / FREF
    f_ckv = fcw * FREF + offset
    ckv_edges = np.arange(0, (fref_edges[-1] + 2e-9) * f_ckv) / f_ckv
    return measure.lock_window(phe, ckv_edges, fref_edges, fcw)


def settling_phe(length=25):
    return [0.25, 0.18, 0.13] + [0.05] * (length - 3)


def test_lock_after_an_initial_error():
    assert lock_case(settling_phe()) == (True, 3)
    assert lock_case([-0.25] + [0.02] * 12) == (True, 1)


@pytest.mark.parametrize("first, last, expected", [
    (0.11, -0.09, (True, 4)),
    (0.09, -0.11, (True, 13)),
    (-0.11, 0.09, (True, 4)),
    (-0.09, 0.11, (True, 13)),
    (0.09, 0.09, (True, 3)),
])
def test_lock_worst_cycle_first_and_last(first, last, expected):
    phe = settling_phe()
    phe[3], phe[12] = first, last
    assert lock_case(phe) == expected


def test_run_that_starts_locked_is_not_locked():
    assert lock_case([0.05] * 20) == (False, None)
    assert lock_case([0.15, 0.12] + [0.05] * 18) == (False, None)


@pytest.mark.parametrize("offset, locked", [(250e3, True), (-250e3, True), (400e3, False), (-400e3, False)])
def test_lock_needs_the_frequency(offset, locked):
    assert lock_case(settling_phe(), offset)[0] is locked


def test_lock_rejects_garbled_input():
    phe = settling_phe()
    fref_edges = 100e-9 + np.arange(len(phe) + 1) / FREF
    ckv_edges = np.arange(0, 1000) / 900e6
    with pytest.raises(MeasureError):
        measure.lock_window(phe[:-1] + [float("nan")], ckv_edges, fref_edges, 18.0)
    with pytest.raises(MeasureError):
        measure.lock_window(phe, ckv_edges, fref_edges[:-1], 18.0)
    with pytest.raises(MeasureError):
        measure.lock_window(phe, ckv_edges, 100e-9 + np.arange(len(phe) + 1) / 25e6, 18.0)
    with pytest.raises(MeasureError):
        measure.lock_window(phe, ckv_edges[:200], fref_edges, 18.0)
    with pytest.raises(MeasureError):
        measure.lock_window([], ckv_edges, fref_edges, 18.0)


# reference spur

BETA_40 = 2 * 10 ** (-40 / 20)


@pytest.mark.parametrize("theta, window", [(0.0, (100e-9, 300e-9)), (1.1, (103e-9, 291e-9)), (2.5, (5.1e-6, 5.3e-6))])
def test_spur_of_known_modulation(theta, window):
    edges = modulated_edges(900e6, 5.4e-6, [(BETA_40, FREF, theta)])
    assert measure.spur_dbc(edges, FREF, window) == pytest.approx(-40.0, abs=0.5)
    double = modulated_edges(900e6, 5.4e-6, [(2 * BETA_40, FREF, theta)])
    rise = measure.spur_dbc(double, FREF, window) - measure.spur_dbc(edges, FREF, window)
    assert rise == pytest.approx(6.02, abs=0.1)


@pytest.mark.parametrize("first, second", [(-40.0, -46.0), (-46.0, -40.0)])
def test_spur_reports_the_largest_harmonic(first, second):
    beta = [2 * 10 ** (level / 20) for level in (first, second)]
    edges = modulated_edges(450e6, 400e-9, [(beta[0], FREF, 0.3), (beta[1], 2 * FREF, 1.7)])
    assert measure.spur_dbc(edges, FREF, (100e-9, 300e-9)) == pytest.approx(max(first, second), abs=0.5)


def test_spur_from_falling_edges_and_clean_clock():
    edges = modulated_edges(900e6, 400e-9, [(BETA_40, FREF, 0.7)])
    falls = edges + 0.45 / 900e6
    assert measure.spur_dbc(falls, FREF, (100e-9, 300e-9)) == pytest.approx(-40.0, abs=0.5)
    assert measure.spur_dbc(np.arange(1, 360) / 900e6, FREF, (100e-9, 300e-9)) < -150


def test_spur_rejects_mixed_or_wrong_edges():
    edges = modulated_edges(900e6, 400e-9, [(BETA_40, FREF, 0.7)])
    merged = np.sort(np.concatenate((edges, edges + 0.3 / 900e6)))
    with pytest.raises(MeasureError):
        measure.spur_dbc(merged, FREF, (100e-9, 300e-9))
    even = np.sort(np.concatenate((edges, edges + 0.5 / 900e6)))
    with pytest.raises(MeasureError):
        measure.spur_dbc(even, FREF, (100e-9, 300e-9), f_expected=900e6)
    assert measure.spur_dbc(edges, FREF, (100e-9, 300e-9), f_expected=900e6) == pytest.approx(-40.0, abs=0.5)
    with pytest.raises(MeasureError):
        measure.spur_dbc(edges, FREF, (100e-9, 110e-9))


# spurs at any offset and deterministic jitter

F_CKV = 899.7e6
WINDOW = (100e-9, 300e-9)
STEP = 100e3


def level(dbc_value):
    return 2 * 10 ** (dbc_value / 20)


def time_amplitude(beta, f0=F_CKV):
    return beta / (2 * np.pi * f0)


@pytest.mark.parametrize("window", [WINDOW, (103e-9, 287e-9)])
@pytest.mark.parametrize("sub, reference", [(-30.0, -36.0), (-36.0, -30.0)])
def test_spur_any_finds_the_sub_harmonic_beside_the_reference_spur(window, sub, reference):
    edges = modulated_edges(F_CKV, 400e-9, [(level(sub), FREF / 3, 0.4), (level(reference), FREF, 1.3)])
    found, offset = measure.spur_any(edges, window, step_hz=STEP)
    assert found == pytest.approx(sub, abs=0.5)
    assert offset == pytest.approx(FREF / 3, abs=STEP)
    assert measure.spur_dbc(edges, FREF, window) == pytest.approx(reference, abs=0.5)


@pytest.mark.parametrize("high, low", [(25e6, 10e6), (10e6, 25e6)])
def test_spur_any_reports_the_larger_of_two_offsets(high, low):
    edges = modulated_edges(F_CKV, 400e-9, [(level(-30.0), high, 0.4), (level(-36.0), low, 2.3)])
    found, offset = measure.spur_any(edges, WINDOW, step_hz=STEP)
    assert found == pytest.approx(-30.0, abs=0.5)
    # the other tone's sidelobe moves a single-tone estimate by up to a few steps in a 200 ns window
    assert offset == pytest.approx(high, abs=0.5e6)


def test_spur_any_between_grid_points_and_its_scale():
    edges = modulated_edges(F_CKV, 400e-9, [(level(-30.0), 11.33e6, 2.0)])
    found, offset = measure.spur_any(edges, WINDOW, step_hz=STEP)
    assert found == pytest.approx(-30.0, abs=0.5)
    assert offset == pytest.approx(11.33e6, abs=STEP)
    double = modulated_edges(F_CKV, 400e-9, [(2 * level(-30.0), 11.33e6, 2.0)])
    assert measure.spur_any(double, WINDOW, step_hz=STEP)[0] - found == pytest.approx(6.02, abs=0.1)


def test_deterministic_jitter_of_known_modulation():
    beta = level(-30.0)
    edges = modulated_edges(F_CKV, 400e-9, [(beta, FREF / 3, 0.4)])
    expected = time_amplitude(beta) / np.sqrt(2) * 1e12
    assert measure.deterministic_jitter_ps(edges, WINDOW) == pytest.approx(expected, rel=0.05)
    falls = edges + 0.45 / F_CKV
    assert measure.deterministic_jitter_ps(falls, WINDOW) == pytest.approx(expected, rel=0.05)

    # two tones add in power
    both = modulated_edges(F_CKV, 400e-9, [(beta, FREF / 3, 0.4), (beta / 2, FREF, 1.3)])
    expected = np.hypot(time_amplitude(beta), time_amplitude(beta / 2)) / np.sqrt(2) * 1e12
    assert measure.deterministic_jitter_ps(both, WINDOW) == pytest.approx(expected, rel=0.05)


def test_clean_and_drifting_clocks_have_no_spur_or_jitter():
    clean = np.arange(1, 360) / 900e6
    assert measure.spur_any(clean, WINDOW)[0] < -100
    assert measure.deterministic_jitter_ps(clean, WINDOW) < 0.01

    # a frequency that ramps by 200 kHz over the record is the trend, not a spur
    drift = piecewise_edges(np.linspace(0, 400e-9, 401), np.linspace(900e6, 900.2e6, 401), 400e-9)
    assert measure.spur_any(drift, WINDOW)[0] < -80
    assert measure.deterministic_jitter_ps(drift, WINDOW) < 0.01


@pytest.mark.parametrize("figure", [
    lambda edges, window: measure.spur_any(edges, window)[0],
    lambda edges, window: measure.deterministic_jitter_ps(edges, window),
])
def test_spur_any_and_jitter_reject_garbled_edges(figure):
    edges = modulated_edges(F_CKV, 400e-9, [(level(-30.0), FREF / 3, 0.4)])
    assert np.isfinite(figure(edges, WINDOW))
    with pytest.raises(MeasureError):
        figure(edges, (100e-9, 110e-9))
    with pytest.raises(MeasureError):
        figure(edges[:8], None)
    with pytest.raises(MeasureError):
        figure(np.sort(np.concatenate((edges, edges + 0.3 / F_CKV))), WINDOW)
    with pytest.raises(MeasureError):
        figure(edges, (300e-9, 500e-9))
    with pytest.raises(MeasureError):
        figure(edges, (300e-9, 100e-9))
    nan = edges.copy()
    nan[200] = np.nan
    with pytest.raises(MeasureError):
        figure(nan, WINDOW)
    with pytest.raises(MeasureError):
        figure(edges, (100e-9, float("nan")))


def test_spur_any_needs_the_expected_clock_and_a_long_enough_window():
    edges = modulated_edges(F_CKV, 400e-9, [(level(-30.0), FREF / 3, 0.4)])
    even = np.sort(np.concatenate((edges, edges + 0.5 / F_CKV)))
    with pytest.raises(MeasureError):
        measure.spur_any(even, WINDOW, f_expected=900e6)
    with pytest.raises(MeasureError):
        measure.deterministic_jitter_ps(even, WINDOW, f_expected=900e6)
    # 50 ns resolves nothing below 30 MHz
    with pytest.raises(MeasureError):
        measure.spur_any(edges, (100e-9, 150e-9))


# power

def test_power_of_a_known_supply():
    t = np.linspace(0, 40e-9, 40001)
    wave = np.sin(2 * np.pi * 900e6 * t)
    current = -(1e-3 + 0.5e-3 * wave)
    assert measure.power_mw(t, current, 1.2, 0, 10 / 900e6) == pytest.approx(1.2, rel=1e-3)
    # the ripple in phase with the current adds 0.1 V * 0.5 mA / 2
    assert measure.power_mw(t, current, 1.2 + 0.1 * wave, 0, 10 / 900e6) == pytest.approx(1.225, rel=1e-3)


def test_power_rejects_sign_and_window():
    t = np.linspace(0, 40e-9, 4001)
    current = np.full_like(t, -1e-3)
    with pytest.raises(MeasureError):
        measure.power_mw(t, -current, 1.2, 0, 20e-9)
    with pytest.raises(MeasureError):
        measure.power_mw(t, current, 1.2, 10e-9, 50e-9)
    with pytest.raises(MeasureError):
        measure.power_mw(t, current[:-1], 1.2, 0, 20e-9)
    with pytest.raises(MeasureError):
        measure.power_mw(t, current, np.full(10, 1.2), 0, 20e-9)


# wrdata files

@pytest.mark.parametrize("name", ["wrdata_pairs.txt", "wrdata_pairs_names.txt", "wrdata_single.txt",
                                  "wrdata_single_names.txt"])
def test_read_ngspice_wrdata(name):
    t, values = measure.read_wrdata(CASES / name, 2)
    assert values.shape == (2, len(t))
    rises = measure.crossings(t, values[0], 0.6, "rise")
    assert measure.frequency(rises, 0, t[-1]) == pytest.approx(100e6, rel=1e-4)
    # the rc output lags its input
    assert measure.crossings(t, values[1], 0.6, "rise")[0] > rises[0]


def test_read_wrdata_rejects_bad_files(tmp_path):
    good = (CASES / "wrdata_pairs.txt").read_text().splitlines()
    cases = {
        "empty.txt": "",
        "header.txt": good[0].replace(good[0], " time v(in) time v(out)") + "\n",
        "truncated.txt": "\n".join(good[:40] + [good[40][:20]]) + "\n",
        "garbled.txt": "\n".join(good[:40] + [good[40].replace("e", "x", 1)] + good[41:60]) + "\n",
        "nan.txt": "\n".join(good[:40] + [good[40].split()[0] + " nan " + " ".join(good[40].split()[2:])]) + "\n",
        "scale.txt": "\n".join(good[:40] + [" ".join(good[40].split()[:2] + ["9.9"] + good[40].split()[3:])]) + "\n",
        "first_row.txt": "\n".join([" x1 y1 x2 y2"] + good[1:60]) + "\n",
        "first_row_text.txt": "\n".join([" ".join(["abc"] * 4)] + good[1:60]) + "\n",
    }
    for name, text in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(MeasureError):
            measure.read_wrdata(path, 2)
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", 2)
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_pairs.txt", 3)
