import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
from phase_decode import decode, stages_since_rise, wrap_count  # noqa: E402

PERIOD = 50.0
HIGH = 25.0
SELECT_TAP = 4


def word(since_rise, taps=80, period=PERIOD, high=HIGH):
    """CKV level at tap i for a sample taken since_rise stages after a rising edge."""
    return [1 if (since_rise - i) % period < high else 0 for i in range(taps)]


def vpa(edges_before, since_rise, sel, period=PERIOD, high=HIGH):
    """Count the VPA holds for the edge kind the retimer used.

    edges_before counts the rising edges up to the sample. The rising kind counts
    the next rising edge too; the falling kind counts up to the next falling edge.
    """
    if sel == 1:
        return edges_before + 1
    return edges_before + (0 if since_rise < high else 1)


def retimer_sel(since_rise, period=PERIOD, high=HIGH):
    return 1 if (since_rise - SELECT_TAP) % period < high else 0


def phase_at(edges_before, since_rise, sel=None, taps=80, high_stages=HIGH):
    sel = retimer_sel(since_rise) if sel is None else sel
    count = vpa(edges_before, since_rise, sel) % 256
    return decode(word(since_rise, taps), count, sel, PERIOD, high_stages)


def test_high_at_tap0_uses_the_falling_edge():
    bits = word(10.3)
    assert bits[:11] == [1] * 11 and bits[11] == 0
    assert stages_since_rise(bits, HIGH) == 11.0
    phi, eps = decode(bits, 7, 1, PERIOD, HIGH)
    assert eps == pytest.approx(1 - 11 / 50)
    assert phi == pytest.approx(7 - (1 - 11 / 50))


def test_low_at_tap0_uses_the_rising_edge_behind_it():
    bits = word(30.0)
    assert stages_since_rise(bits, HIGH) == 31.0
    phi, eps = decode(bits, 12, 0, PERIOD, HIGH)
    assert eps == pytest.approx(1 - 31 / 50)
    assert phi == pytest.approx(12 - eps)


def test_short_word_adds_the_high_time():
    bits = word(30.0, taps=20)
    assert stages_since_rise(bits, HIGH) == 6 + HIGH
    assert stages_since_rise(bits, 22.5) == 6 + 22.5


def test_falling_kind_with_high_tap0_adds_one():
    bits = word(10.3)
    phi_falling, _ = decode(bits, 7, 0, PERIOD, HIGH)
    phi_rising, _ = decode(bits, 7, 1, PERIOD, HIGH)
    assert phi_falling - phi_rising == pytest.approx(1.0)


def test_low_tap0_never_adds_one():
    bits = word(30.0)
    assert decode(bits, 7, 0, PERIOD, HIGH)[0] == decode(bits, 7, 1, PERIOD, HIGH)[0]


@pytest.mark.parametrize("since_rise", [10.3, 20.0, 35.0, 45.0])
def test_either_edge_kind_gives_the_same_phase(since_rise):
    phi_rising, _ = phase_at(40, since_rise, sel=1)
    phi_falling, _ = phase_at(40, since_rise, sel=0)
    assert phi_rising == pytest.approx(phi_falling)


@pytest.mark.parametrize("taps", [80, 30])
def test_phase_follows_time_over_a_period(taps):
    # true phase is edges_before + since_rise / P; quantisation is one stage
    for step in range(100):
        since_rise = 0.25 + step * 0.5
        phi, _ = phase_at(40, since_rise, taps=taps)
        assert abs(phi - (40 + since_rise / PERIOD)) <= 1.0 / PERIOD + 1e-9


@pytest.mark.parametrize("offset", [0.2, 0.6])
def test_no_jump_across_the_rising_edge(offset):
    before, _ = phase_at(40, PERIOD - offset)
    after, _ = phase_at(41, offset)
    assert retimer_sel(PERIOD - offset) == 0 and retimer_sel(offset) == 0
    assert abs(after - before) < 0.05
    assert before == pytest.approx(41.0, abs=0.03)


@pytest.mark.parametrize("offset", [0.2, 0.6])
def test_no_jump_across_the_falling_edge(offset):
    before, _ = phase_at(40, HIGH - offset)
    after, _ = phase_at(40, HIGH + offset)
    assert abs(after - before) < 0.05


def test_duty_error_with_the_default_high_time():
    # 45 % duty decoded from a falling edge alone with H = P/2 is off by 0.05 UI
    high = 0.45 * PERIOD
    bits = [1 if (35.0 - i) % PERIOD < high else 0 for i in range(20)]
    assert bits[0] == 0
    phi_default, _ = decode(bits, 40, 0, PERIOD, PERIOD / 2)
    phi_calibrated, _ = decode(bits, 40, 0, PERIOD, high)
    assert phi_calibrated - phi_default == pytest.approx(-0.05)
    assert phi_calibrated == pytest.approx(40 - (1 - (13 + high) / PERIOD))


def test_count_wraps_as_signed():
    assert wrap_count(255.5 - 0.25) == pytest.approx(-0.75)
    assert wrap_count(0.25 - 255.5) == pytest.approx(0.75)
    assert wrap_count(3.0) == pytest.approx(3.0)


@pytest.mark.parametrize("bits", [[], [1, 2, 0], [1, 0.5, 0], [True, False]])
def test_garbled_word_fails(bits):
    with pytest.raises(ValueError):
        decode(bits, 3, 1, PERIOD, HIGH)


def test_word_without_an_edge_fails():
    with pytest.raises(ValueError):
        decode([1] * 80, 3, 1, PERIOD, HIGH)


@pytest.mark.parametrize("count, sel, period, high", [
    (256, 1, PERIOD, HIGH), (-1, 1, PERIOD, HIGH), (3.0, 1, PERIOD, HIGH), (3, 2, PERIOD, HIGH),
    (3, 1, 0.0, HIGH), (3, 1, float("nan"), HIGH), (3, 1, PERIOD, -1.0), (3, 1, "50", HIGH),
])
def test_garbled_scalars_fail(count, sel, period, high):
    with pytest.raises(ValueError):
        decode(word(30.0, taps=20), count, sel, period, high)
