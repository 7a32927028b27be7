import re

import pytest

from model import fit_models

CORNER = "tt_25C_1v20"
EXPONENT = 1.5
TRIM_TARGET = 50e6


def step_at(trim, final):
    return TRIM_TARGET * ((21 + trim) / (21 + final)) ** EXPONENT


def search(final_guess=17):
    """Trim passes of a ring whose step follows a known power law, then four tilt passes."""
    code = 0
    passes = []
    for index in range(6):
        trial = code + 2 ** (5 - index)
        step = step_at(trial, final_guess) * 0.99
        passes.append(step)
        if step <= TRIM_TARGET:
            code = trial
    passes += [50e6, 51e6, 49e6, 50.5e6]
    return code, passes


def dco_log(final, passes, drop=None, garble=None, swap=False):
    lines = []
    for index, step in enumerate(passes):
        f_one = 500e6 + 10e6 * index
        f_two = f_one + step
        e1, e3 = 20e-9, 40e-9
        e2, e4 = e1 + 3 / f_one, e3 + 3 / f_two
        if swap and index == 0:
            e1, e2 = e2, e1
        lines += [f"swing_hi = 1.17 at= 3e-08", f"e1 = {e1:.9e}", f"e2 = {e2:.9e}", f"e3 = {e3:.9e}",
                  f"e4 = {e4:.9e}"]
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
    # the power law of the passes comes back at every code, below, between and above them
    for trim in (0, 9, final, final + 1, 63):
        expected = ((21 + trim) / (21 + final)) ** EXPONENT
        assert value(text, f"dco.trim_scale[{trim}]") == pytest.approx(expected, rel=1e-4)


def test_search_steps_read_in_order():
    final, passes = search()
    steps = fit_models.search_steps_from_text(dco_log(final, passes))
    assert steps == pytest.approx(passes, rel=1e-6)


@pytest.mark.parametrize("drop", ["fine_step_mhz", "f_code16", "trim"])
def test_missing_figure_fails(tmp_path, drop):
    final, passes = search()
    code, _ = run(tmp_path, write_run(tmp_path, dco_log(final, passes, drop=drop)))
    assert code == 1


def test_garbled_figure_fails(tmp_path):
    final, passes = search()
    code, _ = run(tmp_path, write_run(tmp_path, dco_log(final, passes, garble="medium_step_mhz")))
    assert code == 1


def test_swapped_edges_fail(tmp_path):
    final, passes = search()
    code, _ = run(tmp_path, write_run(tmp_path, dco_log(final, passes, swap=True)))
    assert code == 1


def test_short_search_fails(tmp_path):
    final, passes = search()
    code, _ = run(tmp_path, write_run(tmp_path, dco_log(final, passes[:8])))
    assert code == 1


def test_other_final_trim_fails(tmp_path):
    final, passes = search()
    code, _ = run(tmp_path, write_run(tmp_path, dco_log(final + 1, passes)))
    assert code == 1


def test_missing_tdc_run_fails(tmp_path):
    final, passes = search()
    folder = write_run(tmp_path, dco_log(final, passes))
    (folder / "spec" / "tdc" / CORNER / "run.log").unlink()
    code, _ = run(tmp_path, folder)
    assert code == 1
