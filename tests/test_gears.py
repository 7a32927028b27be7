import subprocess
import sys
from pathlib import Path

import pytest

from model import gears

ROOT = Path(__file__).resolve().parent.parent
WORD_FRACTION = 0.5 + gears.FREF_D_S * gears.FREF_HZ


def package_figures(gear, gain=1.0, alpha_scale=1.0):
    values = gears.read_package(gears.PACKAGE)
    scale = 2.0 ** values["COEF_FRAC"]
    return gears.closed_loop_figures(gain, alpha_scale * values[f"ALPHA_GEAR{gear}"] / scale,
                                     values[f"RHO_GEAR{gear}"] / scale, values["LOOP_DELAY"],
                                     values["INTEGRAL_DELAY"], WORD_FRACTION)


def test_type_one_known_answer():
    bandwidth, peaking, radius = gears.closed_loop_figures(1.0, 1 / 8, 0.0, 3, 0, 1.0)
    assert bandwidth == pytest.approx(1.57e6, rel=0.01)
    assert radius < 1.0


def test_gear_two_at_unit_gain():
    bandwidth, peaking, radius = package_figures(2)
    assert 0.75e6 <= bandwidth <= 1.25e6
    assert peaking < 2.0
    assert radius < 1.0


def test_gear_two_reads_the_package():
    values = gears.read_package(gears.PACKAGE)
    assert values["LOOP_DELAY"] == 3
    assert values["ALPHA_GEAR2"] / 2 ** values["COEF_FRAC"] == pytest.approx(5 / 64)
    assert values["RHO_GEAR2"] / 2 ** values["COEF_FRAC"] == pytest.approx(5 / 4096)


def test_doubled_alpha_doubles_bandwidth():
    narrow, _, _ = gears.closed_loop_figures(1.0, 1 / 64, 0.0, 2, 0, WORD_FRACTION)
    wide, _, _ = gears.closed_loop_figures(1.0, 1 / 32, 0.0, 2, 0, WORD_FRACTION)
    assert wide / narrow == pytest.approx(2.0, rel=0.1)


def test_gears_are_ordered():
    bandwidths = [package_figures(gear)[0] for gear in range(3)]
    assert bandwidths[0] > 1.5 * bandwidths[1] > 2.25 * bandwidths[2]


def test_loop_gain_moves_bandwidth_up():
    low, _, _ = package_figures(2, gain=0.78)
    high, _, _ = package_figures(2, gain=1.25)
    assert high > 1.4 * low


def test_swapped_sign_is_unstable():
    with pytest.raises(ValueError, match="unstable"):
        package_figures(2, gain=-1.0)


def test_missing_package(tmp_path):
    with pytest.raises(OSError):
        gears.read_package(tmp_path / "cs_pkg.sv")


@pytest.mark.parametrize("old, new", [
    ("localparam int ALPHA_GEAR2 = 320;", ""),
    ("localparam int RHO_GEAR2 = 5;", "localparam int RHO_GEAR2 = 5/4096;"),
    ("localparam int LOOP_DELAY = 3;", "localparam int LOOP_DELAY = 3;\n  localparam int LOOP_DELAY = 2;"),
])
def test_garbled_package(tmp_path, old, new):
    text = gears.PACKAGE.read_text()
    assert old in text
    garbled = tmp_path / "cs_pkg.sv"
    garbled.write_text(text.replace(old, new))
    with pytest.raises(ValueError):
        gears.read_package(garbled)


def test_script_fails_on_a_missing_package(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "gears.py"), str(tmp_path / "none.sv")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "gears:" in done.stderr
    assert "bw_mhz" not in done.stdout


def test_script_prints_every_gear():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "gears.py")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    for gear in range(3):
        for gain in gears.GAINS:
            assert float(figures[f"gear{gear}_gain{gain:.2f}_pole_radius"]) < 0.99
    assert 0.75 <= float(figures["gear2_gain1.00_bw_mhz"]) <= 1.25
