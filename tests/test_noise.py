import math
from pathlib import Path

import numpy as np
import pytest

from model import loop_model, noise
from model.noise import NoiseError

ROOT = Path(__file__).resolve().parent.parent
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


ROTATION = [[0, 1, 2], [1, 2, 0], [2, 0, 1]]
SHARED = [[0, 0, 0]]


def test_one_device_into_two_nodes_adds_in_amplitude():
    # device 0 feeds a1, and its image, device 1, shows that it feeds a2 as much: its share is the square
    # of twice the amplitude, four times that of one node, not twice
    h = np.full(12, 2e3)
    one = h[0] * 1e-10
    amplitudes = np.array([np.full(12, 1e-10), np.full(12, 1e-10), np.zeros(12)])
    shares = noise.slow_by_device(h, amplitudes, ROTATION)
    assert shares[0] == pytest.approx(4 * one ** 2, rel=1e-9)
    assert shares.sum() == pytest.approx(12 * one ** 2, rel=1e-9)
    # a device that no other stands for reaches all three nodes alike
    assert noise.slow_by_device(h, amplitudes[:1], SHARED)[0] == pytest.approx(9 * one ** 2, rel=1e-9)


def test_independent_devices_add_in_power():
    h = np.full(12, 2e3)
    single = noise.slow_by_device(h, np.full((1, 12), 1e-10), SHARED).sum()
    two = noise.slow_by_device(h, np.full((2, 12), 1e-10), [[0, 0, 0], [1, 1, 1]]).sum()
    coherent = noise.slow_by_device(h, np.full((1, 12), 2e-10), SHARED).sum()
    assert two == pytest.approx(2 * single, rel=1e-9)
    assert coherent == pytest.approx(4 * single, rel=1e-9)


def device_case(transfers):
    grid = np.logspace(3, 9.3, 64)
    flicker = np.full(grid.size, 1e-22) + 1e-16 / grid
    # a device with no transfer to a1 gives .noise nothing there either
    devices = np.array([np.tile(flicker, (12, 1)) * np.max(np.abs(transfer)) for transfer in transfers])
    spectra = devices.sum(axis=0)
    return grid, spectra, devices


def test_device_sum_takes_the_sign_of_each_transfer():
    offsets = np.array([1e5])
    h = np.full(12, 2e3)
    scale = F0 ** 2 / (2 * offsets[0] ** 2)
    density = 1e-22 + 1e-16 / offsets[0]
    # device 0 and its image device 1 push a1 the same way: amplitude 2, share 4 each
    same = np.array([np.ones(12), np.ones(12), np.zeros(12)])
    grid, spectra, devices = device_case(same)
    white, slow, shares = noise.ring_phase_noise_by_device(offsets, F0, h, grid, spectra, devices, same, ROTATION)
    # a sensitivity without harmonics leaves nothing near them
    assert white[0] == pytest.approx(0.0, abs=1e-9 * slow[0])
    assert shares[:, 0] == pytest.approx(scale * 4 * 4e6 * density * np.ones(3), rel=1e-3)
    assert slow[0] == pytest.approx(scale * 3 * 4 * 4e6 * density, rel=1e-3)
    # the image's transfer flipped: the two cancel
    flipped = same * np.array([[1.0], [-1.0], [1.0]])
    _, slow_flipped, _ = noise.ring_phase_noise_by_device(offsets, F0, h, grid, spectra, devices, flipped, ROTATION)
    assert slow_flipped[0] == pytest.approx(0.0, abs=1e-6 * slow[0])
    # a transfer that changes sign over half the cycle cancels against a sensitivity of one sign
    halves = np.array([[1.0, -1.0] * 6])
    grid, spectra, devices = device_case(halves)
    _, slow_halves, _ = noise.ring_phase_noise_by_device(offsets, F0, h, grid, spectra, devices, halves, SHARED)
    assert slow_halves[0] == pytest.approx(0.0, abs=1e-6 * slow[0])
    _, slow_one, _ = noise.ring_phase_noise_by_device(offsets, F0, h, grid, spectra, devices, np.abs(halves), SHARED)
    assert slow_one[0] == pytest.approx(scale * 9 * 4e6 * density, rel=1e-3)


def white_case(transfers):
    grid = np.logspace(3, 9.3, 64)
    devices = np.array([np.full((12, grid.size), 1e-22) * np.max(np.abs(transfer)) for transfer in transfers])
    return grid, devices.sum(axis=0), devices


def test_white_noise_at_zero_frequency_goes_to_the_slow_part():
    offsets = np.array([1e5, 1e6])
    scale = F0 ** 2 / (2 * offsets ** 2)
    h = np.array([2e3, -2e3] * 6)
    transfer = np.array([-1.0, 1.0] * 6)
    # one node's own device: its images feed a2 and a3 alone, and the whole keeps the node estimate
    own = np.array([transfer, np.zeros(12), np.zeros(12)])
    grid, spectra, devices = white_case(own)
    white, slow, _ = noise.ring_phase_noise_by_device(offsets, F0, h, grid, spectra, devices, own, ROTATION)
    node = noise.ring_phase_noise(offsets, F0, h, grid, spectra, transfer)
    assert white + slow == pytest.approx(node, rel=1e-9)
    assert node == pytest.approx(scale * 3 * 4e6 * 1e-22, rel=1e-9)
    # a device shared by the three nodes: h·a has no harmonics here, and its white noise adds in amplitude
    grid, spectra, devices = white_case([transfer])
    white, slow, _ = noise.ring_phase_noise_by_device(offsets, F0, h, grid, spectra, devices, [transfer], SHARED)
    assert white == pytest.approx(np.zeros(2), abs=1e-12 * slow[0])
    assert slow == pytest.approx(scale * 9 * 4e6 * 1e-22, rel=1e-9)


def test_device_transfers_must_match_the_spectra():
    grid, spectra, devices = device_case([np.ones(12)])
    with pytest.raises(NoiseError):
        noise.ring_phase_noise_by_device(np.array([1e5]), F0, np.full(12, 2e3), grid, spectra, devices,
                                         np.ones((1, 11)), SHARED)
    with pytest.raises(NoiseError):
        noise.ring_phase_noise_by_device(np.array([1e5]), F0, np.full(12, 2e3), grid, spectra, devices,
                                         np.full((1, 12), np.nan), SHARED)


def write_raw(path, names, table, points=None, cut=0):
    """A binary raw file as ngspice writes a noise plot; table[vector, point]."""
    table = np.asarray(table, dtype="<f8")
    header = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or table.shape[1]}", "Variables:"]
    header += [f"\t{n}\t{name}\tvoltage-density" for n, name in enumerate(names)]
    body = table.T.tobytes()
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])


def device_files(folder, points=2, drop=False):
    grid = np.logspace(3, 9, 5)
    names = ["frequency", "inoise_spectrum", "onoise_n.xring.xmn1.nsg13_lv_nmos",
             "onoise_n.xring.xmn1.nsg13_lv_nmos_flicker", "onoise_n.xbias.xr1.nr1",
             "onoise_n.xbias.xr1.nr1_body 1/f noise", "onoise_spectrum"]
    for n in range(points):
        (folder / f"noise_{n}").write_text("".join(f"{f:.6e} {5e-11:.6e}\n" for f in grid))
        amplitude = 0.0 if drop and n == 1 else 4e-11
        table = [grid, np.ones(5), np.full(5, 3e-11), np.full(5, 2e-11), np.full(5, amplitude),
                 np.full(5, 1e-11), np.full(5, 5e-11)]
        write_raw(folder / f"noise_devices_{n}", names, table)
    return noise.read_spectra(folder, points)


def test_device_files_are_read(tmp_path):
    grid, spectra = device_files(tmp_path)
    keys, densities = noise.read_device_spectra(tmp_path, 2, grid, spectra)
    assert keys == ["xbias.xr1.nr1", "xring.xmn1.nsg13_lv_nmos"]
    assert densities.shape == (2, 2, 5)
    assert densities[0] == pytest.approx(np.full((2, 5), 16e-22))
    assert densities[1] == pytest.approx(np.full((2, 5), 9e-22))


def test_device_files_missing_or_garbled_fail(tmp_path):
    grid, spectra = device_files(tmp_path)
    with pytest.raises(NoiseError, match="no such file"):
        noise.read_device_spectra(tmp_path, 3, grid, spectra)
    # a device that reads as zero no longer adds up to the total
    grid, spectra = device_files(tmp_path, drop=True)
    with pytest.raises(NoiseError, match="add up"):
        noise.read_device_spectra(tmp_path, 2, grid, spectra)
    grid, spectra = device_files(tmp_path)
    raw = (tmp_path / "noise_devices_1").read_bytes()
    (tmp_path / "noise_devices_1").write_bytes(raw[:-8])
    with pytest.raises(NoiseError, match="truncated or garbled"):
        noise.read_device_spectra(tmp_path, 2, grid, spectra)
    (tmp_path / "noise_devices_1").write_bytes(raw.replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(NoiseError, match="no binary data"):
        noise.read_device_spectra(tmp_path, 2, grid, spectra)
    (tmp_path / "noise_devices_1").write_bytes(raw[:raw.index(b"Binary:")] + b"Binary:\n" + b"\xff" * 280)
    with pytest.raises(NoiseError):
        noise.read_device_spectra(tmp_path, 2, grid, spectra)


RING = (ROOT / "spice" / "dco_ring.sp").read_text()
DECK = (ROOT / "benches" / "noise.sp").read_text()


def test_ring_devices_and_their_images():
    devices, names = noise.ring_nets(RING, DECK)
    assert devices["xmn1"][0] == ("a1", "a3", "ictl", "vss")
    assert names["ictl"] == "ictl" and names["vss"] == "0" and names["a2"] == "xring.a2"
    orbits = noise.image_orbits(devices)
    assert orbits["xmn1"] == ["xmn1", "xmn2", "xmn3"]
    assert orbits["xmp3"] == ["xmp3", "xmp1", "xmp2"]
    assert orbits["xmb2n"] == ["xmb2n"] * 3
    assert "0" not in noise.probe_nets(names) and "xring.a1" in noise.probe_nets(names)


def ring_probes(names, ictl):
    nets = noise.probe_nets(names)
    probes = np.zeros((len(ictl), len(nets)))
    probes[:, nets.index("xring.a1")] = 1.0
    probes[:, nets.index("ictl")] = ictl
    return probes


def test_ring_device_transfers_come_from_their_nets():
    devices, names = noise.ring_nets(RING, DECK)
    ictl = np.linspace(0.0, 0.9, 12)
    keys = ["xbias.xr1.nr1", "xring.xmn1.nsg13_lv_nmos", "xring.xmn2.nsg13_lv_nmos", "xring.xmn3.nsg13_lv_nmos"]
    transfers, images = noise.device_transfers(keys, devices, names, ring_probes(names, ictl), ictl)
    # the bias follows the control port; xmn1 pulls from a1 into ictl, xmn2 only pushes into ictl
    assert transfers[0] == pytest.approx(ictl)
    assert transfers[1] == pytest.approx(ictl - 1.0)
    assert transfers[2] == pytest.approx(ictl)
    assert images == [[0, 0, 0], [1, 2, 3], [2, 3, 1], [3, 1, 2]]
    with pytest.raises(NoiseError, match="no noise was read"):
        noise.device_transfers(keys[:2], devices, names, ring_probes(names, ictl), ictl)


def test_probe_of_a1_must_read_its_unit_current():
    devices, names = noise.ring_nets(RING, DECK)
    probes = ring_probes(names, np.full(12, 0.5))
    probes[3, noise.probe_nets(names).index("xring.a1")] = 0.0
    with pytest.raises(NoiseError, match="a1"):
        noise.device_transfers(["xbias.xr1.nr1"], devices, names, probes, np.ones(12))
    with pytest.raises(NoiseError):
        noise.read_probes({"noise_probe_0": 1.0}, 1, 2)
