import math
import re

import pytest

from model import fit_models

CORNER = "tt_25C_1v20"
EXPONENT = 0.8
TARGET = 50e6
FINAL_TRIM = 21
FINAL_TILT = 11


def trim_step(trim):
    return TARGET * ((15 + trim) / (15 + FINAL_TRIM)) ** EXPONENT


def tilt_step(tilt):
    return TARGET * (0.9 + 0.01 * tilt) / (0.9 + 0.01 * FINAL_TILT)


def trim_frequency(trim):
    return 480e6 * ((15 + trim) / (15 + FINAL_TRIM)) ** 0.75


TRIM_CODES = (0, 16, 21, 22, 32, 48, 63)
TILT_CODES = (0, 8, 11, 12, 15)


def dco_log(trims=TRIM_CODES, tilts=TILT_CODES, tilt_trim=FINAL_TRIM, drop=None, garble=None, lines_after=()):
    lines = ["swing_hi = 1.17 at= 3e-08", "e1 = 2.000000000e-08",
             "search pass 0 stage 0 trim 21 tilt 8 step 4.97636E+07"]
    figures = {"trim": FINAL_TRIM, "tilt": FINAL_TILT, "c_lo": 3, "c_mid": 6, "c_hi": 10, "medium_step_mhz": 3.1,
               "fine_step_mhz": 0.098, "step_lo_mhz": trim_step(FINAL_TRIM) / 1e6,
               "step_hi_mhz": tilt_step(FINAL_TILT) / 1e6}
    figures.update({f"f_code{code}": 330 + 50 * code for code in range(17)})
    for name, value in figures.items():
        if name != drop:
            lines.append(f"{name} = {'x1.5' if name == garble else value}")
    for trim in trims:
        f = trim_frequency(trim)
        step = trim_step(trim)
        lines.append(f"trim pass trim {trim} f {f:.6E} f_up {f + step:.6E} step {step:.6E}")
    for tilt in tilts:
        f = 820e6 + 3e6 * tilt
        step = tilt_step(tilt)
        lines.append(f"tilt pass tilt {tilt} trim {tilt_trim} f {f:.6E} f_up {f + step:.6E} step {step:.6E}")
    lines += list(lines_after)
    return "\n".join(lines) + "\n"


def write_run(tmp_path, text, tdc_text="stage_ps = 20.0\nspan_ps = 1600\n"):
    dco = tmp_path / "spec" / "dco" / CORNER
    tdc = tmp_path / "spec" / "tdc" / CORNER
    dco.mkdir(parents=True)
    tdc.mkdir(parents=True)
    (dco / "run.log").write_text(text)
    (tdc / "run.log").write_text(tdc_text)
    return tmp_path


def run(tmp_path, text):
    out = tmp_path / "fit.svh"
    code = fit_models.main([CORNER, str(write_run(tmp_path, text)), "--out", str(out)])
    return code, out.read_text() if out.exists() else ""


def value(text, name):
    match = re.search(rf"^{re.escape(name)} = (\S+);$", text, re.M)
    assert match, name
    return float(match.group(1))


def test_known_ring(tmp_path):
    code, text = run(tmp_path, dco_log())
    assert code == 0
    assert value(text, "dco.trim_fit") == FINAL_TRIM
    assert value(text, "dco.tilt_fit") == FINAL_TILT
    assert value(text, "dco.f_code[5]") == pytest.approx(580e6)
    assert value(text, "dco.medium_step_hz") == pytest.approx(3.1e6)
    assert value(text, "dco.fine_step_hz") == pytest.approx(98e3)
    assert value(text, "tdc.stage_s") == pytest.approx(20e-12)

    # one power law in 15 + trim comes back at every code, measured or between
    for trim in (0, 5, 16, 19, FINAL_TRIM, 27, 40, 55, 63):
        expected = ((15 + trim) / (15 + FINAL_TRIM)) ** EXPONENT
        assert value(text, f"dco.trim_scale[{trim}]") == pytest.approx(expected, rel=1e-5)
    assert value(text, "dco.trim_scale[0]") == pytest.approx(0.4964, rel=1e-3)
    assert value(text, "dco.trim_scale[63]") == pytest.approx(1.8562, rel=1e-3)

    # and a straight line in the tilt code
    for tilt in range(16):
        expected = (0.9 + 0.01 * tilt) / (0.9 + 0.01 * FINAL_TILT)
        assert value(text, f"dco.tilt_scale[{tilt}]") == pytest.approx(expected, rel=1e-5)
    assert "trims 0, 16, 21, 22, 32, 48, 63" in text


def test_passes_read_by_code():
    trims, tilts, tilt_trims = fit_models.read_passes(dco_log())
    assert sorted(trims) == list(TRIM_CODES)
    assert sorted(tilts) == list(TILT_CODES)
    assert tilt_trims == {FINAL_TRIM}
    f, f_up, step = trims[0]
    assert f == pytest.approx(trim_frequency(0), rel=1e-6)
    assert step == pytest.approx(trim_step(0), rel=1e-6)
    assert f_up == pytest.approx(f + step, rel=1e-6)


def test_trim_scale_between_neighbours_in_either_order():
    low_first = fit_models.trim_scale({0: 20e6, 21: 40e6, 63: 60e6}, 21)
    high_first = fit_models.trim_scale({63: 60e6, 21: 40e6, 0: 20e6}, 21)
    assert low_first == high_first
    assert low_first[0] == pytest.approx(0.5)
    assert low_first[63] == pytest.approx(1.5)
    # from the neighbours 0 and 21 alone, not from 63
    exponent = math.log(2) / math.log(36 / 15)
    assert low_first[10] == pytest.approx(0.5 * (25 / 15) ** exponent, rel=1e-9)


def test_tilt_scale_is_linear_between_neighbours():
    scale = fit_models.tilt_scale({15: 60e6, 0: 40e6, 10: 50e6}, 10)
    assert scale[5] == pytest.approx(0.9)
    assert scale[12] == pytest.approx(1.08)
    assert scale[15] == pytest.approx(1.2)


@pytest.mark.parametrize("trims", [TRIM_CODES[1:], TRIM_CODES[:-1]])
def test_missing_end_trim_fails(tmp_path, trims):
    code, _ = run(tmp_path, dco_log(trims=trims))
    assert code == 1


@pytest.mark.parametrize("tilts", [TILT_CODES[1:], TILT_CODES[:-1]])
def test_missing_end_tilt_fails(tmp_path, tilts):
    code, _ = run(tmp_path, dco_log(tilts=tilts))
    assert code == 1


def test_missing_final_trim_fails(tmp_path):
    code, _ = run(tmp_path, dco_log(trims=(0, 16, 22, 32, 48, 63)))
    assert code == 1


def test_mismatch_sample_without_span_passes_fails(tmp_path):
    code, _ = run(tmp_path, dco_log(trims=(21, 22), tilts=(11, 12)))
    assert code == 1


@pytest.mark.parametrize("line", [
    "trim pass trim 5 f 3.0E+08 f_up 3.3E+08 step x3.0E+07",
    "trim pass trim 5.5 f 3.0E+08 f_up 3.3E+08 step 3.0E+07",
    "trim pass trim 5 f 3.0E+08 f_up 3.3E+08",
    "tilt pass tilt 3 trim 21 f 8.2E+08 f_up 8.6E+08 step",
    "trim pass trim 64 f 3.0E+08 f_up 3.3E+08 step 3.0E+07",
])
def test_garbled_pass_line_fails(tmp_path, line):
    code, _ = run(tmp_path, dco_log(lines_after=[line]))
    assert code == 1


def test_swapped_frequencies_fail(tmp_path):
    code, _ = run(tmp_path, dco_log(lines_after=["trim pass trim 5 f 3.3E+08 f_up 3.0E+08 step 3.0E+07"]))
    assert code == 1


def test_step_that_is_not_the_difference_fails(tmp_path):
    code, _ = run(tmp_path, dco_log(lines_after=["trim pass trim 5 f 3.0E+08 f_up 3.3E+08 step 6.0E+07"]))
    assert code == 1


def test_code_passed_twice_fails(tmp_path):
    code, _ = run(tmp_path, dco_log(lines_after=["trim pass trim 16 f 3.0E+08 f_up 3.3E+08 step 3.0E+07"]))
    assert code == 1


def test_tilt_passes_at_another_trim_fail(tmp_path):
    code, _ = run(tmp_path, dco_log(tilt_trim=FINAL_TRIM + 1))
    assert code == 1


def test_final_pass_against_figure(tmp_path):
    text = dco_log().replace(f"step_lo_mhz = {trim_step(FINAL_TRIM) / 1e6}", "step_lo_mhz = 25.0")
    code, _ = run(tmp_path, text)
    assert code == 1


def test_frequency_departure_picks_the_worst_at_either_end():
    passes = {0: (200e6, 0, 0), 21: (400e6, 0, 0), 63: (600e6, 0, 0)}
    scale = [1.0] * 64
    # +4 % at trim 0 against -2 % at 63, then +2 % at 0 against -4 % at 63
    scale[0], scale[63] = 0.52, 1.47
    assert fit_models.frequency_departure(passes, scale, 21) == pytest.approx((0.04, 0))
    scale[0], scale[63] = 0.51, 1.44
    assert fit_models.frequency_departure(passes, scale, 21) == pytest.approx((-0.04, 63))


@pytest.mark.parametrize("drop", ["fine_step_mhz", "f_code16", "trim", "step_hi_mhz"])
def test_missing_figure_fails(tmp_path, drop):
    code, _ = run(tmp_path, dco_log(drop=drop))
    assert code == 1


def test_garbled_figure_fails(tmp_path):
    code, _ = run(tmp_path, dco_log(garble="medium_step_mhz"))
    assert code == 1


def test_missing_tdc_run_fails(tmp_path):
    folder = write_run(tmp_path, dco_log())
    (folder / "spec" / "tdc" / CORNER / "run.log").unlink()
    code = fit_models.main([CORNER, str(folder), "--out", str(tmp_path / "fit.svh")])
    assert code == 1
