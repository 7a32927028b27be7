import math

import numpy as np
import pytest

from model import loop_model, noise
from model.noise import NoiseError

F0 = 900e6
LOOP = loop_model.coefficients()


def test_flat_spectrum_integrates_to_known_jitter():
    offsets = np.logspace(4, np.log10(25e6), 300)
    flat = np.full_like(offsets, 1e-10)
    expected = math.sqrt(2 * 1e-10 * (25e6 - 1e4)) / (2 * math.pi * F0)
    assert noise.jitter_s(offsets, flat, F0) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(12.5e-12, rel=0.01)
    # twice the power gives root two, not two
    assert noise.jitter_s(offsets, 2 * flat, F0) == pytest.approx(math.sqrt(2) * expected, rel=1e-6)


def test_unusable_spectrum_fails():
    offsets = np.logspace(4, 7, 10)
    with pytest.raises(NoiseError):
        noise.jitter_s(offsets, np.full(10, np.nan), F0)
    with pytest.raises(NoiseError):
        noise.jitter_s(offsets[::-1], np.full(10, 1e-10), F0)


def test_tdc_and_dac_quantisation():
    offsets = np.array([1e6])
    tdc = noise.tdc_phase_noise(offsets, 20e-12, F0)[0]
    assert tdc == pytest.approx((2 * math.pi) ** 2 / 12 * 0.018 ** 2 / 50e6, rel=1e-9)
    assert noise.tdc_phase_noise(offsets, 40e-12, F0)[0] == pytest.approx(4 * tdc, rel=1e-9)
    dac = noise.dac_phase_noise(offsets, 100e3)[0]
    assert dac == pytest.approx(0.01 / 12 / 50e6 * (math.sin(math.pi * 0.02) / (math.pi * 0.02)) ** 2, rel=1e-9)
    assert noise.dac_phase_noise(offsets, 200e3)[0] == pytest.approx(4 * dac, rel=1e-9)


def test_ring_white_and_flicker_terms():
    grid = np.logspace(3, 9.3, 64)
    sensitivity = np.full(12, 2e3)
    white = np.full((12, grid.size), 1e-22)
    offsets = np.array([1e5, 1e6])
    ring = noise.ring_phase_noise(offsets, F0, sensitivity, grid, white)
    assert ring == pytest.approx(F0 ** 2 / (2 * offsets ** 2) * 3 * 4e6 * 1e-22, rel=1e-6)
    flicker = white + 1e-16 / grid
    ring = noise.ring_phase_noise(offsets, F0, sensitivity, grid, flicker)
    excess = 1e-16 / offsets
    assert ring == pytest.approx(F0 ** 2 / (2 * offsets ** 2) * (3 * 4e6 * 1e-22 + 9 * 4e6 * excess), rel=1e-3)


def test_flicker_of_opposite_halves_adds_as_power():
    grid = np.logspace(3, 9.3, 64)
    flicker = np.full((12, grid.size), 1e-22) + 1e-16 / grid
    offsets = np.array([1e5])
    one_sign = noise.ring_phase_noise(offsets, F0, np.full(12, 2e3), grid, flicker)
    both = noise.ring_phase_noise(offsets, F0, np.array([2e3, -2e3] * 6), grid, flicker)
    # each half carries half the amplitude, so the sum of their powers is half
    white = F0 ** 2 / (2 * offsets ** 2) * 3 * 4e6 * 1e-22
    assert (both - white) == pytest.approx((one_sign - white) / 2, rel=1e-3)


def test_loop_shapes_each_source():
    offsets = np.array([1e4, 20e6])
    ring = np.array([1e-6, 1e-12])
    sources = noise.budget(offsets, F0, ring, 20e-12, 100e3, 1.0, LOOP)
    tdc = noise.tdc_phase_noise(offsets, 20e-12, F0)
    # in band the TDC passes and the ring is suppressed; far out the ring passes and the TDC falls
    assert sources["tdc"][0] == pytest.approx(tdc[0], rel=0.01)
    assert sources["ring"][0] < 1e-3 * ring[0]
    assert sources["ring"][1] == pytest.approx(ring[1], rel=0.2)
    assert sources["tdc"][1] < 0.1 * tdc[1]
    assert sources["total"] == pytest.approx(sources["ring"] + sources["tdc"] + sources["fine_dac"])


def synthetic_kicks(sign=1.0):
    period = 1 / F0
    plan = noise.kick_plan(F0)
    t = np.arange(0, plan["stop"], 1e-12)
    cycles = t / period

    def isf(phase):
        return sign * (3e3 * np.sin(2 * np.pi * phase) + 1e3 * np.cos(4 * np.pi * phase))

    edges_before = 0.0
    for k in range(noise.KICKS):
        kick = plan["first"] + k * plan["spacing"] + 10e-12
        phase = (kick / period - edges_before) % 1.0
        delay = isf(phase) * noise.KICK_CHARGE
        cycles = np.where(t > kick, cycles - delay / period, cycles)
        edges_before += delay / period
    a1 = 0.6 - 0.5 * np.cos(2 * np.pi * cycles + np.pi / 2)
    return t, a1, plan, isf


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_kick_shifts_recover_a_known_sensitivity(sign):
    t, a1, plan, isf = synthetic_kicks(sign)
    phases, delays, period = noise.kick_shifts(t, a1, plan)
    assert period == pytest.approx(1 / F0, rel=1e-4)
    assert len(phases) >= 20
    assert delays == pytest.approx(isf(phases), abs=60.0)
    fitted = noise.fourier_fit(phases, delays)
    assert fitted(np.array([0.25]))[0] == pytest.approx(sign * (3e3 - 1e3), abs=100.0)


def test_kick_run_without_clean_stretch_fails():
    t, a1, plan, _ = synthetic_kicks()
    keep = t > plan["first"] - 1e-9
    with pytest.raises(NoiseError):
        noise.kick_shifts(t[keep], a1[keep], plan)


def test_noise_files_are_checked(tmp_path):
    grid = np.logspace(3, 9, 5)
    for n in range(2):
        (tmp_path / f"noise_{n}").write_text("".join(f"{f:.6e} {1e-11:.6e}\n" for f in grid))
    found_grid, spectra = noise.read_spectra(tmp_path, 2)
    assert spectra == pytest.approx(np.full((2, 5), 1e-22))
    (tmp_path / "noise_1").write_text("".join(f"{f:.6e} 0\n" for f in grid))
    with pytest.raises(NoiseError, match="not positive"):
        noise.read_spectra(tmp_path, 2)
    (tmp_path / "noise_1").write_text("1e3 1e-11\n1e4\n")
    with pytest.raises(NoiseError):
        noise.read_spectra(tmp_path, 2)
    with pytest.raises(NoiseError):
        noise.read_spectra(tmp_path, 3)


def test_flicker_of_independent_nodes_adds_as_power():
    grid = np.logspace(3, 9.3, 64)
    flicker = np.full((12, grid.size), 1e-22) + 1e-16 / grid
    offsets = np.array([1e5])
    sensitivity = np.full(12, 2e3)
    white = F0 ** 2 / (2 * offsets ** 2) * 3 * 4e6 * 1e-22
    correlated = noise.ring_phase_noise(offsets, F0, sensitivity, grid, flicker)
    independent = noise.ring_phase_noise(offsets, F0, sensitivity, grid, flicker, flicker_correlated=False)
    assert (independent - white) == pytest.approx((correlated - white) / 3, rel=1e-3)
