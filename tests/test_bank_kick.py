import shutil
from pathlib import Path

import numpy as np
import pytest

from model import bank_kick
from model.bank_kick import KickError

SETTLE = 25e-9
WINDOW = 22e-9
STEP = 5e-12
SETTLING = 3e-9
F_START = 900e6
VDDA = 1.199
PF_BELOW_VDDA = 0.8065

# carry records in the deck's order: signed kick (UI), frequency change (Hz), charge step of pf against vdda (V)
# and step of vdda (V), which pf follows
RECORD_A = [(-0.008, 0.1e6, 30e-6, -20e-6), (0.004, -0.1e6, -12e-6, 21e-6), (0.006, 3.0e6, 45e-6, -10e-6),
            (-0.021, -3.0e6, -20e-6, 5e-6)]
RECORD_B = [(0.003, 0.12e6, -8e-6, 4e-6), (-0.012, -0.12e6, 25e-6, -7e-6), (-0.025, 2.6e6, 5e-6, 6e-6),
            (0.010, -2.6e6, -33e-6, 2.5e-6)]


def instants(count=4, start=0.0):
    return [start + (n + 1) * (SETTLE + WINDOW) for n in range(count)]


def record(steps, f_start=F_START, step=STEP, drop_cycle=None):
    """Sampled ring node, pf line and vdda across a carry record. At each update the phase line jumps by the
    kick and the frequency, pf and vdda move to their new values, all settling with a 3 ns time constant.
    The duty swaps between 0.41 and 0.59 at each update, with the rising edges kept at whole cycles, so that
    falling edges would read another kick."""
    updates = instants(len(steps))
    t_end = updates[-1] + SETTLE + WINDOW
    t = np.arange(0.0, t_end + step / 2, step)
    phase = f_start * t + 0.3
    held = np.zeros_like(t)
    vdda = np.full_like(t, VDDA)
    skew = np.full_like(t, -0.3)
    for number, (update, (kick, f_change, pf_step, vdda_step)) in enumerate(zip(updates, steps)):
        after = t >= update
        elapsed = t[after] - update
        settling = np.exp(-elapsed / SETTLING)
        phase[after] += kick * (1 - settling) + f_change * elapsed
        held[after] += pf_step * (1 - settling)
        vdda[after] += vdda_step * (1 - settling)
        skew[after] = 0.3 if number % 2 == 0 else -0.3
    angle = 2 * np.pi * phase
    ring = 0.6 + 0.55 * np.tanh(4 * (np.sin(angle) + skew * (1 - np.cos(angle))))
    if drop_cycle is not None:
        held = (phase >= drop_cycle - 0.25) & (phase < drop_cycle + 0.75)
        ring[held] = 0.05
    return t, ring, vdda - PF_BELOW_VDDA + held, vdda


def write_run(folder, records, settle=SETTLE, shift=None):
    """The deck's two files for each coarse code of records, a dict of code to kick steps."""
    lines = [f"settle_lines = {settle:.10e}", f"carry_codes = {len(records)}"]
    for index, (code, steps) in enumerate(records.items()):
        table = np.column_stack(record(steps))
        np.savetxt(folder / f"kick_code{code}.txt", table, fmt="%.10e", header=" kick_time ring_a3 bias_pf supply",
                   comments="")
        lines.append(f"carry_code{index} = {code}")
        for carry, instant in zip(bank_kick.CARRIES, shift or instants(len(steps))):
            lines.append(f"{carry}_code{code} = {instant:.10e}")
    (folder / bank_kick.UPDATES_FILE).write_text("\n".join(lines) + "\n")


# one update

@pytest.mark.parametrize("kick, f_change", [(-0.012, 3e6), (0.007, -3e6), (0.02, 0.1e6), (-0.004, -0.1e6)])
def test_kick_and_frequencies_of_one_update(kick, f_change):
    t, ring, _, _ = record([(kick, f_change, 0.0, 0.0)])
    update = instants(1)[0]
    found, f_before, f_after = bank_kick.carry_kick(t, ring, (SETTLE, update), update,
                                                    (update + SETTLE, t[-1]))
    # extrapolated to the start of the after window instead, a 3 MHz change would read 0.075 UI off
    assert found == pytest.approx(kick, abs=5e-5)
    assert f_before == pytest.approx(F_START, abs=2e3)
    assert f_after == pytest.approx(F_START + f_change, abs=2e3)


def test_a_steady_ring_reads_no_kick():
    t, ring, _, _ = record([(0.0, 0.0, 0.0, 0.0)])
    update = instants(1)[0]
    found, f_before, f_after = bank_kick.carry_kick(t, ring, (SETTLE, update), update, (update + SETTLE, t[-1]))
    assert abs(found) < 2e-5
    assert f_before == pytest.approx(f_after, abs=1e3)


# whole records

@pytest.mark.parametrize("steps", [RECORD_A, RECORD_B])
def test_every_carry_of_a_record(steps):
    found = bank_kick.record_kicks(*record(steps), instants(), SETTLE)
    frequency = F_START
    for carry, (kick, f_change, pf_step, vdda_step) in zip(bank_kick.CARRIES, steps):
        assert found[carry]["kick"] == pytest.approx(kick, abs=5e-5)
        assert found[carry]["f_before"] == pytest.approx(frequency, abs=2e3)
        frequency += f_change
        assert found[carry]["f_after"] == pytest.approx(frequency, abs=2e3)
        assert found[carry]["pf_shift"] == pytest.approx(pf_step + vdda_step, abs=0.2e-6)
        assert found[carry]["pf_vdda_shift"] == pytest.approx(pf_step, abs=0.2e-6)


def test_figures_name_each_carry_and_code(tmp_path):
    write_run(tmp_path, {3: RECORD_A, 11: RECORD_B})
    found = bank_kick.figures(tmp_path)
    assert found["kick_fine_up_ui_code3"] == pytest.approx(-0.008, abs=5e-5)
    assert found["kick_medium_down_ui_code3"] == pytest.approx(-0.021, abs=5e-5)
    assert found["kick_fine_down_ui_code11"] == pytest.approx(-0.012, abs=5e-5)
    assert found["f_before_fine_up_mhz_code3"] == pytest.approx(900.0, abs=2e-3)
    assert found["f_after_fine_up_mhz_code3"] == pytest.approx(900.1, abs=2e-3)
    assert found["f_after_medium_up_mhz_code11"] == pytest.approx(900.0 + 2.6, abs=2e-3)
    assert found["pf_shift_medium_up_uv_code3"] == pytest.approx(35.0, abs=0.2)
    assert found["pf_vdda_shift_medium_up_uv_code3"] == pytest.approx(45.0, abs=0.2)
    assert found["pf_shift_medium_down_uv_code11"] == pytest.approx(-30.5, abs=0.2)
    assert found["pf_vdda_shift_medium_down_uv_code11"] == pytest.approx(-33.0, abs=0.2)
    assert len([name for name in found if name.startswith("kick_") and name.endswith("_code3")]) == 4


# worst of

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert bank_kick.worst([-0.008, 0.004]) == pytest.approx(0.008)
    assert bank_kick.worst([0.004, -0.008]) == pytest.approx(0.008)
    assert bank_kick.worst([0.012, -0.003]) == pytest.approx(0.012)
    assert bank_kick.worst([-0.003, 0.012]) == pytest.approx(0.012)
    with pytest.raises(KickError):
        bank_kick.worst([])
    with pytest.raises(KickError):
        bank_kick.worst([0.001, float("nan")])


@pytest.mark.parametrize("records", [{3: RECORD_A, 11: RECORD_B}, {3: RECORD_B, 11: RECORD_A}])
def test_worst_over_carries_and_codes_in_either_order(tmp_path, records):
    # fine: 0.012 is record B's down carry; medium: 0.025 is record B's up carry, over A's -0.021
    write_run(tmp_path, records)
    found = bank_kick.figures(tmp_path)
    assert found["kick_fine_ui"] == pytest.approx(0.012, abs=5e-5)
    assert found["kick_medium_ui"] == pytest.approx(0.025, abs=5e-5)


def test_worst_within_one_code_in_either_order(tmp_path):
    flipped = [RECORD_A[1], RECORD_A[0], RECORD_A[3], RECORD_A[2]]
    for steps in (RECORD_A, flipped):
        write_run(tmp_path, {6: steps})
        found = bank_kick.figures(tmp_path)
        assert found["kick_fine_ui"] == pytest.approx(0.008, abs=5e-5)
        assert found["kick_medium_ui"] == pytest.approx(0.021, abs=5e-5)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, {11: RECORD_B})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank_kick.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["kick_medium_ui"]) == pytest.approx(0.025, abs=5e-5)
    assert float(printed["kick_medium_up_ui_code11"]) == pytest.approx(-0.025, abs=5e-5)


# garbled and missing inputs

@pytest.mark.parametrize("column", bank_kick.COLUMNS)
def test_a_missing_column_fails(tmp_path, column):
    write_run(tmp_path, {3: RECORD_A})
    path = tmp_path / "kick_code3.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(column, "other")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(KickError, match=column):
        bank_kick.figures(tmp_path)


def test_a_non_numeric_line_fails(tmp_path):
    write_run(tmp_path, {3: RECORD_A})
    path = tmp_path / "kick_code3.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(KickError, match="unreadable"):
        bank_kick.figures(tmp_path)


def test_a_short_row_fails(tmp_path):
    write_run(tmp_path, {3: RECORD_A})
    path = tmp_path / "kick_code3.txt"
    lines = path.read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(KickError, match="row"):
        bank_kick.figures(tmp_path)


def test_too_few_edges_in_a_window_fail(tmp_path):
    # a 40 ns settle leaves 7 ns, about six edges, in each window
    write_run(tmp_path, {3: RECORD_A}, settle=40e-9)
    with pytest.raises(KickError, match="fewer than"):
        bank_kick.figures(tmp_path)


def test_an_update_outside_the_record_fails(tmp_path):
    late = instants()[:3] + [instants()[3] + 200e-9]
    write_run(tmp_path, {3: RECORD_A}, shift=late)
    with pytest.raises(KickError, match="outside the record"):
        bank_kick.figures(tmp_path)
    with pytest.raises(KickError, match="outside the record"):
        bank_kick.record_kicks(*record(RECORD_A), [-5e-9] + instants()[1:], SETTLE)


@pytest.mark.parametrize("text, message", [
    ("carry_codes = 0\n", "carry records"),
    ("carry_codes = 1\ncarry_code0 = 3\n", "fine_up_code3"),
    ("", "carry_codes"),
    ("carry_codes = 1\ncarry_code0 = nan\n", "no coarse code"),
])
def test_no_update_instants_fail(tmp_path, text, message):
    write_run(tmp_path, {3: RECORD_A})
    (tmp_path / bank_kick.UPDATES_FILE).write_text(f"settle_lines = {SETTLE}\n" + text)
    with pytest.raises(KickError, match=message):
        bank_kick.figures(tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(KickError, match="missing"):
        bank_kick.figures(tmp_path)
    write_run(tmp_path, {3: RECORD_A})
    (tmp_path / "kick_code3.txt").unlink()
    with pytest.raises(KickError, match="no such file"):
        bank_kick.figures(tmp_path)


def test_updates_out_of_order_fail(tmp_path):
    swapped = [instants()[1], instants()[0]] + instants()[2:]
    write_run(tmp_path, {3: RECORD_A}, shift=swapped)
    with pytest.raises(KickError, match="out of order"):
        bank_kick.figures(tmp_path)


def test_a_lost_edge_fails():
    with pytest.raises(KickError, match="evenly spaced"):
        bank_kick.record_kicks(*record(RECORD_A, drop_cycle=60), instants(), SETTLE)


def test_main_fails_without_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, {3: RECORD_A}, settle=40e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank_kick.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "fewer than" in captured.err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert bank_kick.main() == 2


# mismatch samples, whose deck leaves the carry records out

CASES = Path(__file__).parent / "cases"


def left_out(folder, deck):
    (folder / bank_kick.UPDATES_FILE).write_text(f"settle_lines = {SETTLE:.10e}\ncarry_codes = 0\n")
    if deck:
        shutil.copy(CASES / deck, folder / bank_kick.DECK_FILE)


def test_the_deck_tells_a_sample_from_the_nominal_run(tmp_path):
    assert not bank_kick.mismatch_sample(tmp_path)
    shutil.copy(CASES / "dco_deck_nominal.sp", tmp_path / bank_kick.DECK_FILE)
    assert not bank_kick.mismatch_sample(tmp_path)
    shutil.copy(CASES / "dco_deck_mismatch.sp", tmp_path / bank_kick.DECK_FILE)
    assert bank_kick.mismatch_sample(tmp_path)


def test_a_sample_without_records_prints_no_figure(tmp_path, monkeypatch, capsys):
    left_out(tmp_path, "dco_deck_mismatch.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank_kick.main() == 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "mismatch sample" in captured.err


@pytest.mark.parametrize("deck", ["dco_deck_nominal.sp", None])
def test_a_nominal_run_without_records_fails(tmp_path, monkeypatch, capsys, deck):
    left_out(tmp_path, deck)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank_kick.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "0 carry records" in captured.err


def test_a_sample_without_its_update_file_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "dco_deck_mismatch.sp", tmp_path / bank_kick.DECK_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank_kick.main() == 1
    assert "missing" in capsys.readouterr().err
    (tmp_path / bank_kick.UPDATES_FILE).write_text(f"settle_lines = {SETTLE:.10e}\n")
    assert bank_kick.main() == 1
    assert "carry_codes" in capsys.readouterr().err


def test_a_sample_with_records_is_judged(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, {11: RECORD_B})
    shutil.copy(CASES / "dco_deck_mismatch.sp", tmp_path / bank_kick.DECK_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank_kick.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["kick_medium_ui"]) == pytest.approx(0.025, abs=5e-5)
