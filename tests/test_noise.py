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


PULL_DOWN = -np.ones(12)


def test_ring_white_and_flicker_terms():
    grid = np.logspace(3, 9.3, 64)
    sensitivity = np.full(12, 2e3)
    white = np.full((12, grid.size), 1e-22)
    offsets = np.array([1e5, 1e6])
    ring = noise.ring_phase_noise(offsets, F0, sensitivity, grid, white, PULL_DOWN)
    assert ring == pytest.approx(F0 ** 2 / (2 * offsets ** 2) * 3 * 4e6 * 1e-22, rel=1e-6)
    flicker = white + 1e-16 / grid
    ring = noise.ring_phase_noise(offsets, F0, sensitivity, grid, flicker, PULL_DOWN)
    excess = 1e-16 / offsets
    assert ring == pytest.approx(F0 ** 2 / (2 * offsets ** 2) * (3 * 4e6 * 1e-22 + 9 * 4e6 * excess), rel=1e-3)


def test_shared_source_over_both_halves_adds_in_amplitude():
    # one control current feeds the pull-ups where h < 0 and the pull-downs where h > 0, and both speed
    # the ring, so the two halves add in amplitude: four times the power of one half, not twice
    grid = np.logspace(3, 9.3, 64)
    flicker = np.full((12, grid.size), 1e-22) + 1e-16 / grid
    offsets = np.array([1e5])
    sensitivity = np.array([2e3, -2e3] * 6)
    white = F0 ** 2 / (2 * offsets ** 2) * 3 * 4e6 * 1e-22
    both = noise.ring_phase_noise(offsets, F0, sensitivity, grid, flicker, np.array([-1.0, 1.0] * 6))
    assert (both - white) == pytest.approx(F0 ** 2 / (2 * offsets ** 2) * 9 * 4e6 * 1e-16 / offsets, rel=1e-3)
    half = noise.ring_phase_noise(offsets, F0, sensitivity, grid, flicker, np.array([-1.0, 0.0] * 6))
    assert (both - white) == pytest.approx(4 * (half - white), rel=1e-3)


def test_source_whose_halves_cancel_leaves_the_white_part():
    grid = np.logspace(3, 9.3, 64)
    flicker = np.full((12, grid.size), 1e-22) + 1e-16 / grid
    offsets = np.array([1e5])
    ring = noise.ring_phase_noise(offsets, F0, np.array([2e3, -2e3] * 6), grid, flicker, np.ones(12))
    # the white floor read at the carrier holds 1e-25 of flicker, hence the tolerance
    assert ring == pytest.approx(F0 ** 2 / (2 * offsets ** 2) * 3 * 4e6 * 1e-22, rel=3e-3)


def test_transfer_must_match_the_bias_points():
    grid = np.logspace(3, 9.3, 64)
    spectra = np.full((12, grid.size), 1e-22)
    with pytest.raises(NoiseError):
        noise.ring_phase_noise(np.array([1e5]), F0, np.full(12, 2e3), grid, spectra, np.ones(11))
    with pytest.raises(NoiseError):
        noise.ring_phase_noise(np.array([1e5]), F0, np.full(12, 2e3), grid, spectra, np.full(12, np.nan))


def test_sensitivity_predicts_tuning_gain():
    # h of 1 ps/fC with half the extra current pulled out of a1 over the whole cycle: each node's edges
    # come 0.5 ps earlier for each femtocoulomb, so the ring speeds up by 3 x 0.5e3 x f0 Hz/A
    gain = noise.isf_tuning(F0, np.full(12, 1e3), np.full(12, -0.5))
    assert gain == pytest.approx(1.5e3 * F0, rel=1e-9)
    assert noise.isf_tuning(F0, np.full(12, 1e3), np.full(12, 0.5)) == pytest.approx(-gain, rel=1e-9)


def ring_run(frequency, plan):
    t = np.arange(0, plan["tune_stop"], 2e-12)
    return t, 0.75 + 0.4 * np.sin(2 * np.pi * frequency * t)


def test_tuning_gain_from_two_runs():
    plan = noise.kick_plan(F0)
    up, down = ring_run(905e6, plan), ring_run(895e6, plan)
    assert noise.tuning_gain(up, down, plan) == pytest.approx(5e12, rel=2e-3)
    assert noise.tuning_gain(down, up, plan) == pytest.approx(-5e12, rel=2e-3)
    assert noise.tuning_gain(up, down, plan, step=2e-6) == pytest.approx(2.5e12, rel=2e-3)


def test_tuning_run_cut_short_or_still_fails():
    plan = noise.kick_plan(F0)
    up, down = ring_run(905e6, plan), ring_run(895e6, plan)
    short = (up[0][: up[0].size // 2], up[1][: up[0].size // 2])
    with pytest.raises(NoiseError):
        noise.tuning_gain(short, down, plan)
    with pytest.raises(NoiseError):
        noise.tuning_gain(up, (down[0], np.full_like(down[1], 0.6)), plan)


def test_tuning_check_catches_a_factor_of_two_and_a_sign():
    noise.check_tuning(4.1e12, 4.06e12)
    noise.check_tuning(4.06e12, 4.1e12)
    for predicted, measured in ((8e12, 4e12), (4e12, 8e12), (-4e12, 4e12), (4e12, 0.0), (np.nan, 4e12)):
        with pytest.raises(NoiseError):
            noise.check_tuning(predicted, measured)


def test_transfers_are_read_and_checked():
    found = {"noise_held_0": 2.0e-4, "noise_raised_0": 2.007e-4, "noise_held_1": -1.6e-4, "noise_raised_1": -1.61e-4}
    assert noise.read_transfers(found, 2) == pytest.approx([0.7, -1.0], rel=1e-6)
    with pytest.raises(NoiseError):
        noise.read_transfers(found, 3)
    with pytest.raises(NoiseError):
        noise.read_transfers(dict(found, noise_raised_1=math.nan), 2)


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


def synthetic_kicks(sign=1.0, frequency=F0):
    period = 1 / frequency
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


def test_kicks_bunched_on_few_phases_fail():
    # 1.3 % fast, the spacing is close to 3 1/3 periods and the kicks fall on three phases
    t, a1, plan, _ = synthetic_kicks(frequency=F0 * 1.0127)
    with pytest.raises(NoiseError, match="without a reading"):
        noise.kick_shifts(t, a1, plan)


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
    correlated = noise.ring_phase_noise(offsets, F0, sensitivity, grid, flicker, PULL_DOWN)
    independent = noise.ring_phase_noise(offsets, F0, sensitivity, grid, flicker, PULL_DOWN,
                                         flicker_correlated=False)
    assert (independent - white) == pytest.approx((correlated - white) / 3, rel=1e-3)
