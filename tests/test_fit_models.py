import math
import re

import pytest

from model import fit_models

CORNER = "tt_25C_1v20"
EXPONENT = 1.5
TRIM_TARGET = 50e6


def step_at(trim, final):
    return TRIM_TARGET * ((21 + trim) / (21 + final)) ** EXPONENT


def search(final=17):
    """Trim passes of a ring whose step follows a known power law, bracketing the final code, then tilt passes."""
    passes = [(0, trim, 8, step_at(trim, final) * 0.99) for trim in (20, 15, final, final + 1)]
    passes += [(1, final, tilt, step) for tilt, step in ((6, 50e6), (7, 51e6), (5, 49e6))]
    return final, passes


def dco_log(final, passes, drop=None, garble=None, garble_pass=False):
    lines = []
    for index, (stage, trim, tilt, step) in enumerate(passes):
        lines += ["swing_hi = 1.17 at= 3e-08", "e1 = 2.000000000e-08"]
        trim_text = f"x{trim}" if garble_pass and index == 1 else f"{trim}"
        lines.append(f"search pass {index} stage {stage} trim {trim_text} tilt {tilt} step {step:.6e}")
    figures = {"trim": final, "tilt": 8, "c_lo": 3, "c_mid": 6, "c_hi": 10, "medium_step_mhz": 3.1,
               "fine_step_mhz": 0.098, "step_lo_mhz": 49.5, "step_hi_mhz": 50.2}
    figures.update({f"f_code{code}": 350 + 50 * code for code in range(17)})
    for name, value in figures.items():
        if name == drop:
            continue
        lines.append(f"{name} = {'x1.5' if name == garble else value}")
    return "\n".join(lines) + "\n"


def write_run(tmp_path, text, tdc_text="stage_ps = 20.0\nspan_ps = 1600\n"):
    dco = tmp_path / "spec" / "dco" / CORNER
    tdc = tmp_path / "spec" / "tdc" / CORNER
    dco.mkdir(parents=True)
    tdc.mkdir(parents=True)
    (dco / "run.log").write_text(text)
    (tdc / "run.log").write_text(tdc_text)
    return tmp_path


def run(tmp_path, folder):
    out = tmp_path / "fit.svh"
    code = fit_models.main([CORNER, str(folder), "--out", str(out)])
    return code, out.read_text() if out.exists() else ""


def value(text, name):
    match = re.search(rf"^{re.escape(name)} = (\S+);$", text, re.M)
    assert match, name
    return float(match.group(1))


def test_known_ring(tmp_path):
    final, passes = search()
    code, text = run(tmp_path, write_run(tmp_path, dco_log(final, passes)))
    assert code == 0
    assert value(text, "dco.trim_fit") == final
    assert value(text, "dco.f_code[5]") == pytest.approx(600e6)
    assert value(text, "dco.medium_step_hz") == pytest.approx(3.1e6)
    assert value(text, "dco.fine_step_hz") == pytest.approx(98e3)
    assert value(text, "tdc.stage_s") == pytest.approx(20e-12)
    # the power law of the passes comes back between the measured codes 15 and 20
    for trim in (15, 16, final, final + 1, 20):
        expected = ((21 + trim) / (21 + final)) ** EXPONENT
        assert value(text, f"dco.trim_scale[{trim}]") == pytest.approx(expected, rel=1e-4)
    # and beyond them the step follows the unit current from the nearest measured code
    below = ((21 + 15) / (21 + final)) ** EXPONENT * (21 + 0) / (21 + 15)
    above = ((21 + 20) / (21 + final)) ** EXPONENT * (21 + 63) / (21 + 20)
    assert value(text, "dco.trim_scale[0]") == pytest.approx(below, rel=1e-4)
    assert value(text, "dco.trim_scale[63]") == pytest.approx(above, rel=1e-4)


def test_trim_steps_read_by_code():
    final, passes = search()
    steps = fit_models.trim_steps_from_text(dco_log(final, passes))
    assert sorted(steps) == [15, final, final + 1, 20]
    assert steps[15] == pytest.approx(step_at(15, final) * 0.99, rel=1e-6)
    assert steps[20] == pytest.approx(step_at(20, final) * 0.99, rel=1e-6)


def test_trim_scale_picks_neighbours_in_either_order():
    low_first = fit_models.trim_scale({10: 40e6, 30: 60e6}, 10)
    high_first = fit_models.trim_scale({30: 60e6, 10: 40e6}, 10)
    assert low_first == high_first
    assert low_first[30] == pytest.approx(1.5)
    assert low_first[10] == pytest.approx(1.0)
    assert low_first[20] == pytest.approx(1.5 ** (math.log(41 / 31) / math.log(51 / 31)), rel=1e-6)


@pytest.mark.parametrize("drop", ["fine_step_mhz", "f_code16", "trim"])
def test_missing_figure_fails(tmp_path, drop):
    final, passes = search()
    code, _ = run(tmp_path, write_run(tmp_path, dco_log(final, passes, drop=drop)))
    assert code == 1


def test_garbled_figure_fails(tmp_path):
    final, passes = search()
    code, _ = run(tmp_path, write_run(tmp_path, dco_log(final, passes, garble="medium_step_mhz")))
    assert code == 1


def test_garbled_search_line_fails(tmp_path):
    final, passes = search()
    code, _ = run(tmp_path, write_run(tmp_path, dco_log(final, passes, garble_pass=True)))
    assert code == 1


def test_short_search_fails(tmp_path):
    final, passes = search()
    code, _ = run(tmp_path, write_run(tmp_path, dco_log(final, [passes[2]] + passes[4:])))
    assert code == 1


def test_negative_step_fails(tmp_path):
    final, passes = search()
    passes[1] = (0, 15, 8, -1e6)
    code, _ = run(tmp_path, write_run(tmp_path, dco_log(final, passes)))
    assert code == 1


def test_other_final_trim_fails(tmp_path):
    final, passes = search()
    code, _ = run(tmp_path, write_run(tmp_path, dco_log(final + 2, passes)))
    assert code == 1


def test_missing_tdc_run_fails(tmp_path):
    final, passes = search()
    folder = write_run(tmp_path, dco_log(final, passes))
    (folder / "spec" / "tdc" / CORNER / "run.log").unlink()
    code, _ = run(tmp_path, folder)
    assert code == 1
