import math
from pathlib import Path

import pytest

from model import corner

CASES = Path(__file__).parent / "cases"
STEP = corner.AGREE_STEP_CYCLE


def model_response(peak=-40.0):
    return [peak * (1 - math.exp(-k / 4)) for k in range(1, corner.AGREE_CYCLES + 1)]


def recorded():
    return corner.read_trace(CASES / "loop_trace_settle_tt.txt")


def with_step(rows, response, step_cycle=STEP, step=corner.AGREE_STEP_MEDIUM):
    """The recorded run as its stepped twin would log it: the bank's medium word stepped from step_cycle on
    and the fine word moved by the given response over the following cycles."""
    stepped = []
    for row in rows:
        n = row["cycle"]
        move = response[n - step_cycle - 1] if step_cycle < n <= step_cycle + len(response) else 0
        stepped.append(dict(row, medium=row["medium"] + (step if n >= step_cycle else 0), fine=row["fine"] + move))
    return stepped


def test_equal_responses_agree_exactly():
    assert corner.agree_pct(model_response(), model_response()) == pytest.approx(0)


def test_a_constant_offset_shows_as_its_share_of_the_peak():
    model = model_response()
    transistor = [value + 4 for value in model]
    assert corner.agree_pct(transistor, model) == pytest.approx(100 * 4 / max(abs(v) for v in model))


def test_a_factor_of_two_shows():
    model = model_response()
    assert corner.agree_pct([2 * v for v in model], model) == pytest.approx(100)
    assert corner.agree_pct([v / 2 for v in model], model) == pytest.approx(50)


def test_a_swapped_sign_shows():
    model = model_response()
    assert corner.agree_pct([-v for v in model], model) == pytest.approx(200)


def test_the_largest_difference_wins_wherever_it_lies():
    model = model_response()
    early = list(model)
    early[1] += 9
    early[-1] -= 3
    late = list(model)
    late[1] += 3
    late[-1] -= 9
    peak = max(abs(v) for v in model)
    assert corner.agree_pct(early, model) == pytest.approx(100 * 9 / peak)
    assert corner.agree_pct(late, model) == pytest.approx(100 * 9 / peak)


def test_the_model_peak_is_the_reference():
    small, large = model_response(-20.0), model_response(-40.0)
    assert corner.agree_pct(large, small) == pytest.approx(100)
    assert corner.agree_pct(small, large) == pytest.approx(50)


@pytest.mark.parametrize("transistor, model", [
    (model_response()[:-1], model_response()),
    (model_response(), model_response()[1:]),
    ([], []),
    (model_response()[:-1] + [math.nan], model_response()),
    (model_response(), model_response()[:-1] + [math.inf]),
])
def test_a_short_or_garbled_response_fails(transistor, model):
    with pytest.raises(ValueError):
        corner.agree_pct(transistor, model)


def test_a_flat_model_response_fails():
    with pytest.raises(ValueError):
        corner.agree_pct(model_response(), [0.0] * corner.AGREE_CYCLES)


def test_step_response_is_the_stepped_run_less_its_twin():
    plain = recorded()
    response = [-3, -8, -14, -19, -23, -27, -30, -32, -34, -35]
    stepped = with_step(plain, response)
    assert corner.step_response(stepped, plain) == response
    with pytest.raises(ValueError, match="medium word"):
        corner.step_response(plain, stepped)


def test_step_response_refuses_a_run_without_the_step():
    plain = recorded()
    unstepped = with_step(plain, [-5] * corner.AGREE_CYCLES, step=0)
    with pytest.raises(ValueError, match="medium word"):
        corner.step_response(unstepped, plain)


def test_step_response_refuses_a_step_a_cycle_late():
    plain = recorded()
    with pytest.raises(ValueError, match="medium word"):
        corner.step_response(with_step(plain, [-5] * corner.AGREE_CYCLES, step_cycle=STEP + 1), plain)


def test_step_response_refuses_a_step_down_for_a_step_up():
    plain = recorded()
    with pytest.raises(ValueError, match="medium word"):
        corner.step_response(with_step(plain, [-5] * corner.AGREE_CYCLES, step=-1), plain)


def test_step_response_refuses_a_medium_word_that_the_controller_moved():
    # at ss the fine word sat on its rail in both runs and the controller raised the medium word itself
    plain = [dict(row, medium=row["medium"] + (1 if row["cycle"] >= 14 else 0)) for row in recorded()]
    stepped = [dict(row, medium=row["medium"] + (1 if row["cycle"] >= STEP else 0)) for row in recorded()]
    with pytest.raises(ValueError, match="controller moved"):
        corner.step_response(stepped, plain)
    with pytest.raises(ValueError, match="medium word"):
        corner.step_response(with_step(recorded(), [-5] * corner.AGREE_CYCLES, step=2), recorded())


def test_step_response_needs_every_cycle_of_the_window():
    plain = recorded()
    stepped = with_step(plain, [-5] * corner.AGREE_CYCLES)
    short = [row for row in stepped if row["cycle"] <= STEP + corner.AGREE_CYCLES - 1]
    with pytest.raises(ValueError, match="lacks"):
        corner.step_response(short, plain)
    gap = [row for row in stepped if row["cycle"] != STEP + 4]
    with pytest.raises(ValueError, match="lacks"):
        corner.step_response(gap, plain)


def test_step_response_needs_the_loop_realigned_before_the_step():
    plain = [dict(row, phe=19.4) if row["cycle"] <= STEP else row for row in recorded()]
    with pytest.raises(ValueError, match="realigned"):
        corner.step_response(with_step(plain, [-5] * corner.AGREE_CYCLES), plain)


def test_a_missing_or_garbled_trace_fails(tmp_path):
    with pytest.raises(SystemExit):
        corner.read_trace(tmp_path / "trace.txt")
    (tmp_path / "trace.txt").write_text("7 125088.5 256 0 3 0 11 33\n")
    with pytest.raises(SystemExit):
        corner.read_trace(tmp_path / "trace.txt")


def write_trace(folder, rows):
    folder.mkdir()
    lines = [f"{r['cycle']} {r['t'] * 1e12:.1f} {round(r['phe'] * 1024)} {round(r['fe'] * 1024)} {r['mode']} {r['gear']} "
             f"{r['coarse']} {r['medium']} {r['fine']} 131" for r in rows]
    (folder / "trace.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_agreement_reads_the_four_runs(tmp_path):
    plain = recorded()
    response = [0, 0, -8, -17, -23, -26, -29, -35, -38, -39]
    folders = [write_trace(tmp_path / "loop", plain), write_trace(tmp_path / "agree", with_step(plain, response))]
    near = [value + (2 if n == 5 else 0) for n, value in enumerate(response)]
    folders += [write_trace(tmp_path / "model_plain", plain), write_trace(tmp_path / "model_step", with_step(plain, near))]
    figures, table, transistor = corner.agreement(folders[1], folders[0], folders[3], folders[2])
    assert transistor == response
    assert figures["agree_pct"] == pytest.approx(100 * 2 / 39)
    assert figures["agree_model_peak_codes"] == -39
    assert figures["agree_transistor_peak_codes"] == -39
    assert table.splitlines()[6] == "6 -26 -24"


def test_agreement_fails_without_a_trace(tmp_path):
    plain = recorded()
    folders = [write_trace(tmp_path / name, plain) for name in ("loop", "model_plain", "model_step")]
    (tmp_path / "agree").mkdir()
    with pytest.raises(SystemExit):
        corner.agreement(tmp_path / "agree", *folders)


def bank_table(**steps):
    """dco.sp's bank steps as it prints them, from code=(medium, fine) pairs."""
    table = {}
    for name, (medium, fine) in steps.items():
        code = int(name[1:])
        table[f"medium_step_mhz_code{code}"] = medium
        table[f"fine_step_mhz_code{code}"] = fine
    return table


def test_bank_steps_at_a_read_code_are_its_own():
    table = bank_table(c6=(2.96, 0.0875), c10=(2.6, 0.078), c16=(2.1, 0.06))
    assert corner.bank_steps(table, 10) == pytest.approx((2.6, 0.078))
    assert corner.bank_steps(table, 16) == pytest.approx((2.1, 0.06))


def test_bank_steps_between_codes_are_interpolated_in_either_direction():
    falling = bank_table(c10=(2.0, 0.06), c16=(1.0, 0.03))
    rising = bank_table(c10=(1.0, 0.03), c16=(2.0, 0.06))
    assert corner.bank_steps(falling, 13) == pytest.approx((1.5, 0.045))
    assert corner.bank_steps(falling, 11) == pytest.approx((2.0 - 1 / 6, 0.06 - 0.005))
    assert corner.bank_steps(rising, 11) == pytest.approx((1.0 + 1 / 6, 0.03 + 0.005))


def test_bank_steps_use_the_nearest_codes_on_either_side():
    table = bank_table(c0=(9.0, 0.9), c6=(3.0, 0.09), c10=(2.6, 0.08), c16=(2.0, 0.06))
    assert corner.bank_steps(table, 8) == pytest.approx((2.8, 0.085))


@pytest.mark.parametrize("table, coarse", [
    (bank_table(c6=(3.0, 0.09)), 6),
    ({}, 6),
    (bank_table(c6=(3.0, 0.09), c10=(2.6, 0.08)), 11),
    (bank_table(c6=(3.0, 0.09), c10=(2.6, 0.08)), 5),
    (bank_table(c6=(3.0, math.nan), c10=(2.6, 0.08)), 8),
    (bank_table(c6=(3.0, 0.09), c10=(-2.6, 0.08)), 8),
    ({"medium_step_mhz_code6": 3.0, "medium_step_mhz_code10": 2.6, "fine_step_mhz_code10": 0.08}, 8),
])
def test_missing_or_garbled_bank_steps_fail(table, coarse):
    with pytest.raises(ValueError):
        corner.bank_steps(table, coarse)


def kick_table(frequencies, **records):
    """The code table and dco.sp's carry kicks, from code=(fine up, fine down, medium up, medium down)."""
    table = {f"f_code{code}": frequency for code, frequency in enumerate(frequencies)}
    for name, kicks in records.items():
        for carry, kick in zip(("fine_up", "fine_down", "medium_up", "medium_down"), kicks):
            table[f"kick_{carry}_ui_code{name[1:]}"] = kick
    return table


LOW = (-0.004, -0.006, -0.011, 0.002)
HIGH = (-0.008, -0.012, -0.021, 0.015)


@pytest.mark.parametrize("frequencies", [[350 + 50 * n for n in range(17)], [352 + 49.5 * n for n in range(17)]])
def test_kick_parameters_come_from_the_code_nearest_900_mhz(frequencies):
    # code 11 is 900 and 896.5 MHz in the two tables, code 3 far below
    for records in (dict(c3=LOW, c11=HIGH), dict(c11=HIGH, c3=LOW)):
        values = corner.kick_parameters(kick_table(frequencies, **records))
        assert {name: float(value) for name, value in values.items()} == {
            "beh_kick_fine_up": -0.008, "beh_kick_fine_down": -0.012,
            "beh_kick_medium_up": -0.021, "beh_kick_medium_down": 0.015}


def test_kick_parameters_take_the_nearer_of_two_codes_either_side():
    frequencies = [350 + 50 * n for n in range(17)]
    frequencies[12] = 948.0
    values = corner.kick_parameters(kick_table(frequencies, c10=LOW, c12=HIGH))
    assert float(values["beh_kick_medium_up"]) == -0.021
    frequencies[10] = 853.0
    values = corner.kick_parameters(kick_table(frequencies, c10=LOW, c12=HIGH))
    assert float(values["beh_kick_medium_up"]) == -0.011


@pytest.mark.parametrize("table", [
    kick_table([350 + 50 * n for n in range(17)]),
    {name: value for name, value in kick_table([350 + 50 * n for n in range(17)], c11=HIGH).items()
     if name != "kick_medium_down_ui_code11"},
    kick_table([350 + 50 * n for n in range(17)], c11=(-0.008, math.nan, -0.021, 0.015)),
    kick_table([350 + 50 * n for n in range(17)], c11=(-0.008, -0.012, 1.5, 0.015)),
])
def test_missing_or_garbled_kicks_fail(table):
    with pytest.raises(ValueError):
        corner.kick_parameters(table)
