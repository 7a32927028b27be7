#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

FREF_HZ = 50e6
FREF_D_S = 2e-9
GAINS = (0.78, 1.0, 1.25)
PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "cs_pkg.sv"


def read_package(path):
    text = Path(path).read_text()
    values = {}
    for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text):
        if name in values and values[name] != int(value):
            raise ValueError(f"{path}: {name} is given twice")
        values[name] = int(value)
    needed = ["COEF_FRAC", "LOOP_DELAY", "INTEGRAL_DELAY"]
    needed += [f"{kind}_GEAR{gear}" for gear in range(3) for kind in ("ALPHA", "RHO")]
    missing = [name for name in needed if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def open_loop(frequency, gain, alpha, rho, delay, integral_delay, word_fraction):
    """Loop gain at the given frequencies; the new word covers word_fraction of the first DCO interval."""
    x = np.exp(-2j * np.pi * np.asarray(frequency) / FREF_HZ)
    accumulate = 1.0 / (1.0 - x)
    filter_gain = alpha + rho * x ** integral_delay * accumulate
    plant = (word_fraction * x ** delay + (1.0 - word_fraction) * x ** (delay + 1)) * accumulate
    return gain * filter_gain * plant


def closed_loop_figures(gain, alpha, rho, delay, integral_delay, word_fraction):
    frequency = np.linspace(1e3, FREF_HZ / 2, 200001)
    loop = open_loop(frequency, gain, alpha, rho, delay, integral_delay, word_fraction)
    magnitude_db = 20 * np.log10(np.abs(loop / (1 + loop)))
    peak = int(np.argmax(magnitude_db))
    below = np.nonzero(magnitude_db[peak:] < -3.0)[0]
    if below.size == 0:
        raise ValueError("closed loop never falls 3 dB")
    upper = peak + int(below[0])
    lower = upper - 1
    fraction = (magnitude_db[lower] + 3.0) / (magnitude_db[lower] - magnitude_db[upper])
    bandwidth = frequency[lower] + fraction * (frequency[upper] - frequency[lower])

    # characteristic polynomial in x = 1/z: (1 - x)^2 + gain * (alpha (1 - x) + rho x^Di) * plant numerator
    poly = np.polynomial.polynomial
    plant_numerator = np.zeros(delay + 2)
    plant_numerator[delay] = word_fraction
    plant_numerator[delay + 1] = 1.0 - word_fraction
    proportional = poly.polyadd([1, -1], gain * alpha * plant_numerator)
    if rho == 0:
        # type I: the common factor (1 - x) cancels
        characteristic = proportional
    else:
        integral = np.zeros(integral_delay + 1)
        integral[integral_delay] = gain * rho
        characteristic = poly.polyadd(poly.polymul([1, -1], proportional),
                                      poly.polymul(integral, plant_numerator))

    # np.roots wants the highest power first, so the coefficients in x, lowest first, give the poles in z
    radius = float(np.max(np.abs(np.roots(characteristic))))
    if radius >= 1.0:
        raise ValueError(f"closed loop unstable, pole radius {radius:.3f}")
    return bandwidth, float(magnitude_db[peak]), radius


def check_known_answer():
    """Type I loop, alpha = 1/8, three cycles of delay: 1.57 MHz."""
    bandwidth, _, _ = closed_loop_figures(1.0, 1 / 8, 0.0, 3, 0, 1.0)
    if abs(bandwidth - 1.573e6) > 0.01e6:
        raise RuntimeError(f"bandwidth known answer {bandwidth / 1e6:.3f} MHz, expected 1.573 MHz")


def main(argv):
    if len(argv) > 2:
        raise ValueError("usage: gears.py [package]")
    check_known_answer()
    values = read_package(argv[1] if len(argv) == 2 else PACKAGE)
    scale = 2.0 ** values["COEF_FRAC"]
    word_fraction = 0.5 + FREF_D_S * FREF_HZ
    print(f"loop_delay = {values['LOOP_DELAY']}")
    print(f"integral_delay = {values['INTEGRAL_DELAY']}")
    print(f"word_fraction = {word_fraction:.2f}")
    for gear in range(3):
        alpha = values[f"ALPHA_GEAR{gear}"] / scale
        rho = values[f"RHO_GEAR{gear}"] / scale
        print(f"gear{gear}_alpha = {alpha:.6f}")
        print(f"gear{gear}_rho = {rho:.6f}")
        for gain in GAINS:
            bandwidth, peaking, radius = closed_loop_figures(
                gain, alpha, rho, values["LOOP_DELAY"], values["INTEGRAL_DELAY"], word_fraction)
            label = f"gear{gear}_gain{gain:.2f}"
            print(f"{label}_bw_mhz = {bandwidth / 1e6:.3f}")
            print(f"{label}_peaking_db = {peaking:.2f}")
            print(f"{label}_pole_radius = {radius:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"gears: {error}", file=sys.stderr)
        sys.exit(1)
