import math
from types import SimpleNamespace

import pytest

from model import loop_model, noise
from model.loop_model import ModelError

# type I, two cycles of delay, word held the whole interval: 1 - x + g x^2 has a known peak and -3 dB point
SECOND_ORDER = dict(alpha=0.5, rho=0.0, delay=2, integral_delay=0, word_fraction=1.0)


def fit(step_mhz=50.0, fine_mhz=50.0 / 512, top_step_mhz=None):
    codes = [257.0 + step_mhz * n for n in range(17)]
    if top_step_mhz is not None:
        for n in range(10, 17):
            codes[n] = codes[9] + top_step_mhz * (n - 9)
    dco = {f"f_code{n}": value for n, value in enumerate(codes)}
    dco.update(c_mid=6, medium_step_mhz=step_mhz / 16, fine_step_mhz=fine_mhz)
    return dco


def corner_frequency(g):
    """Where |T|^2 = g^2 / |D|^2 falls 3 dB: |D|^2 = ((1 + g) c - 1)^2 + (1 - g)^2 (1 - c^2), c = cos w."""
    target = g * g * 10 ** 0.3
    a, b, c = 4 * g, -2 * (1 + g), 1 + (1 - g) ** 2 - target
    cosine = (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return math.acos(cosine) / (2 * math.pi) * 50e6


def test_second_order_known_bandwidth_and_peaking():
    # g = 1/2: |D|^2 is least at cos w = (1 + g)/(4 g) = 3/4, where |T|^2 = 2
    bandwidth, peaking, radius = loop_model.closed_loop(1.0, SECOND_ORDER)
    assert bandwidth == pytest.approx(corner_frequency(0.5), rel=1e-3)
    assert bandwidth == pytest.approx(9.93e6, rel=0.01)
    assert peaking == pytest.approx(10 * math.log10(2), abs=0.01)
    assert radius == pytest.approx(math.sqrt(0.5), abs=1e-3)


def test_halved_gain_shows():
    # g = 1/4: (1 + g)/(4 g) > 1, so |T| falls from 1 at DC with no peak
    bandwidth, peaking, _ = loop_model.closed_loop(0.5, SECOND_ORDER)
    assert bandwidth == pytest.approx(corner_frequency(0.25), rel=1e-3)
    assert bandwidth == pytest.approx(3.65e6, rel=0.01)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_unstable_loop_fails():
    with pytest.raises(ModelError, match="unstable"):
        loop_model.closed_loop(3.0, SECOND_ORDER)


def test_design_gain_is_one():
    dco = fit()
    assert loop_model.loop_gain(dco, 9.0) == pytest.approx(1.0, rel=1e-6)
    assert loop_model.loop_gain(dco, 18.0) == pytest.approx(1.0, rel=1e-6)


def test_fine_bank_off_by_two_halves_gain_and_bandwidth():
    nominal = loop_model.loop_figures(fit())
    halved = loop_model.loop_figures(fit(fine_mhz=25.0 / 512))
    assert halved["loop_gain_450"] == pytest.approx(0.5, rel=1e-6)
    assert halved["bw_450_mhz"] < 0.6 * nominal["bw_450_mhz"]
    assert halved["bw_900_mhz"] < 0.6 * nominal["bw_900_mhz"]


def test_gain_follows_the_local_step_in_both_orders():
    wider = loop_model.loop_figures(fit(top_step_mhz=60.0))
    narrower = loop_model.loop_figures(fit(top_step_mhz=40.0))
    assert wider["loop_gain_900"] == pytest.approx(1.2, rel=1e-3)
    assert narrower["loop_gain_900"] == pytest.approx(0.8, rel=1e-3)
    assert wider["loop_gain_450"] == pytest.approx(1.0, rel=1e-3)
    assert wider["bw_900_mhz"] > wider["bw_450_mhz"]
    assert narrower["bw_900_mhz"] < narrower["bw_450_mhz"]


def test_package_coefficients_are_read():
    loop = loop_model.coefficients()
    assert loop["alpha"] == pytest.approx(5 / 64)
    assert loop["rho"] == pytest.approx(5 / 4096)
    assert loop["delay"] == 3


def test_package_without_a_coefficient_fails(tmp_path):
    text = loop_model.gears.PACKAGE.read_text().replace("RHO_GEAR2", "RHO_GEAR_TWO")
    (tmp_path / "cs_pkg.sv").write_text(text)
    with pytest.raises(ModelError, match="RHO_GEAR2"):
        loop_model.coefficients(tmp_path / "cs_pkg.sv")


def test_missing_or_garbled_fit_fails():
    dco = fit()
    del dco["f_code5"]
    with pytest.raises(ModelError, match="f_code5"):
        loop_model.loop_gain(dco, 9.0)
    dco = fit()
    dco["f_code7"] = dco["f_code5"]
    with pytest.raises(ModelError, match="monotonic"):
        loop_model.loop_gain(dco, 9.0)
    dco = fit(fine_mhz=0.0)
    with pytest.raises(ModelError, match="fine step"):
        loop_model.loop_gain(dco, 9.0)


def test_hop_figures_are_read():
    text = "start: locked\nhop_up_us = 0.5000\nhop_down_us = 1.2500\nfailures = 0\n"
    assert loop_model.read_hops(text) == {"hop_up_us": 0.5, "hop_down_us": 1.25, "hop_failures": 0}
    text = "hop_up_us = 0.5\nhop_down_us = 8.0\nfailures = 1\n"
    assert loop_model.read_hops(text)["hop_failures"] == 1


def test_missing_or_garbled_hop_figure_fails():
    with pytest.raises(ModelError, match="hop_down_us"):
        loop_model.read_hops("hop_up_us = 0.5\nfailures = 0\n")
    with pytest.raises(ModelError, match="unreadable"):
        loop_model.read_hops("hop_up_us = x0.5\nhop_down_us = 1\nfailures = 0\n")


def test_hops_through_the_logic_settle(tmp_path):
    figures = loop_model.hops(tmp_path, fit(), 20.0)
    assert figures["hop_failures"] == 0
    assert 0 < figures["hop_up_us"] < 3
    assert 0 < figures["hop_down_us"] < 3


def test_hop_beyond_the_top_code_misses(tmp_path):
    # every code 30 MHz apart: the top code stays under 900 MHz, so the hop up never settles
    figures = loop_model.hops(tmp_path, fit(step_mhz=30.0, fine_mhz=30.0 / 512), 20.0)
    assert figures["hop_failures"] >= 1
    assert figures["hop_up_us"] >= 8


def test_hop_between_near_words_settles(tmp_path):
    figures = loop_model.hops(tmp_path, fit(), 20.0, low=13.0, high=13.37)
    assert figures["hop_failures"] == 0
    assert 0 < figures["hop_up_us"] < 3
    assert 0 < figures["hop_down_us"] < 3
    assert "locked at 650.0 MHz" in (tmp_path / "tb_hop.log").read_text()


def test_hop_words_are_passed_to_the_logic(tmp_path):
    # with 30 MHz codes the top lies near 737 MHz: 650 MHz is reached, 800 MHz is not
    slow = fit(step_mhz=30.0, fine_mhz=30.0 / 512)
    assert loop_model.hops(tmp_path / "reached", slow, 20.0, high=13.0)["hop_failures"] == 0
    assert loop_model.hops(tmp_path / "missed", slow, 20.0, high=16.0)["hop_failures"] >= 1


def test_garbled_fit_stops_the_hops(tmp_path, monkeypatch):
    dco = fit()
    dco["c_mid"] = 40
    with pytest.raises(ModelError, match="c_mid"):
        loop_model.hops(tmp_path, dco, 20.0)

    def short_fit(path, dco, stage_ps):
        path.write_text("257e6\n307e6\n")
    monkeypatch.setattr(loop_model, "write_fit", short_fit)
    with pytest.raises(ModelError, match="tb_hop stopped"):
        loop_model.hops(tmp_path, fit(), 20.0)


def test_hop_names_keep_the_fraction():
    assert loop_model.hop_name(9.37) == "9p37"
    assert loop_model.hop_name(18.0) == "18"
    assert loop_model.hop_name(13.0) == "13"


def test_bench_prints_each_table_hop_in_its_direction(tmp_path, monkeypatch):
    corner = SimpleNamespace(folder=tmp_path)
    monkeypatch.setattr(noise, "estimate", lambda *args: {"jitter_ps": 10.0})
    figures = loop_model.bench(corner, fit(), {"stage_ps": 20.0}, lambda dco, fcw: (8, 32, 64))
    pair = loop_model.hops(tmp_path / "check", fit(), 20.0, low=9.37, high=18.0)
    assert figures["hop_9p37_to_18_us"] == pair["hop_up_us"]
    assert figures["hop_18_to_9p37_us"] == pair["hop_down_us"]
    for name in ("hop_13_to_13p37_us", "hop_13p37_to_13_us"):
        assert 0 < figures[name] < 3
    assert figures["hop_failures"] == 0
    # the jitter estimate is given at every corner, not only at tt
    assert figures["jitter_ps"] == 10.0
    assert figures["drift_failures"] == 0
    assert 0 < figures["drift_phe_max_ui"] < 0.1


def test_table_hops_keep_their_direction(tmp_path, monkeypatch):
    # each pair's up and down settling times are told apart by known values, so a swap shows
    def known(folder, dco, stage_ps, low=loop_model.HOP_LOW, high=loop_model.HOP_HIGH):
        return dict(hop_up_us=1.0 + low / 100, hop_down_us=2.0 + high / 100, hop_failures=0)
    monkeypatch.setattr(loop_model, "hops", known)
    monkeypatch.setattr(loop_model, "drift", lambda *args: {})
    monkeypatch.setattr(noise, "estimate", lambda *args: {"jitter_ps": 10.0})
    figures = loop_model.bench(SimpleNamespace(folder=tmp_path), fit(), {"stage_ps": 20.0},
                               lambda dco, fcw: (8, 32, 64))
    assert figures["hop_9p37_to_18_us"] == pytest.approx(1.0937)
    assert figures["hop_18_to_9p37_us"] == pytest.approx(2.18)
    assert figures["hop_13_to_13p37_us"] == pytest.approx(1.13)
    assert figures["hop_13p37_to_13_us"] == pytest.approx(2.1337)


def test_failed_noise_estimate_leaves_the_loop_figures(tmp_path, monkeypatch, capsys):
    def fail(*args):
        raise noise.NoiseError("the kicks leave 0.30 of the cycle without a reading")
    monkeypatch.setattr(noise, "estimate", fail)
    monkeypatch.setattr(loop_model, "drift", lambda *args: {})
    figures = loop_model.bench(SimpleNamespace(folder=tmp_path), fit(), {"stage_ps": 20.0},
                               lambda dco, fcw: (8, 32, 64))
    assert "jitter_ps" not in figures and "bw_900_mhz" in figures
    assert "no noise estimate" in capsys.readouterr().err


def test_drift_figures_are_read():
    text = ("drift: -0.500 %\ndrift_lock_cycle = 56\ndrift_phe_max_ui = 0.05371\ndrift_out_of_fine_cycles = 0\n"
            "drift_unlocked_cycles = 3\nfailures = 0\n")
    assert loop_model.read_drift(text) == dict(drift_lock_cycle=56, drift_phe_max_ui=0.05371,
                                               drift_out_of_fine_cycles=0, drift_unlocked_cycles=3,
                                               drift_failures=0)


def test_a_drift_run_that_never_locked_leaves_its_rows_without_figures():
    found = loop_model.read_drift("drift_lock_cycle = -1\nfailures = 1\n")
    assert found == dict(drift_lock_cycle=-1, drift_failures=1)


@pytest.mark.parametrize("text, message", [("drift_lock_cycle = 56\ndrift_phe_max_ui = 0.05\n", "failures"),
                                           ("drift_phe_max_ui = 0.05\nfailures = 0\n", "drift_lock_cycle"),
                                           ("drift_lock_cycle = 5x\nfailures = 0\n", "unreadable")])
def test_missing_or_garbled_drift_figure_fails(text, message):
    with pytest.raises(ModelError, match=message):
        loop_model.read_drift(text)


def test_a_drift_costs_the_phase_of_a_type_two_loop(tmp_path):
    # a frequency ramp s f / tau leaves a type-II loop behind by the ramp over rho, in UI per reference cycle:
    # -2 % at 900 MHz with 30 us, 1500 cycles, gives 0.02 * 18 / (1500 rho), about 0.2 UI at the ramp's start,
    # and a little less because the ramp eases while the integral catches up
    rho = loop_model.coefficients()["rho"]
    expected = 0.02 * 18.0 / (1500 * rho)
    found = loop_model.drift(tmp_path, fit(), 20.0, shift=-0.02, tau_us=30.0)
    assert found["drift_failures"] == 0
    assert 0.75 * expected < found["drift_phe_max_ui"] < 1.05 * expected
    # over the lock limit, so the locked flag drops, but the controller stays in FINE
    assert found["drift_unlocked_cycles"] > 0
    assert found["drift_out_of_fine_cycles"] == 0


def test_a_drift_past_the_banks_never_locks(tmp_path):
    found = loop_model.drift(tmp_path, fit(), 20.0, shift=-0.3, tau_us=30.0)
    assert found["drift_failures"] >= 1
    assert "drift_phe_max_ui" not in found
