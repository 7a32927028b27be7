import subprocess
from pathlib import Path

import pytest

from model import corner, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def table(step=50.0, base=300.0):
    dco = {f"f_code{n}": base + step * n for n in range(17)}
    dco.update(trim=32, tilt=8, c_mid=6, medium_step_mhz=3.125, fine_step_mhz=0.1, ring_mean_v=0.87,
               buffer_mean_v=0.58)
    return dco


def test_figures_reads_last_value_and_skips_text():
    text = "probe = 1\nnoise line\nstep_min_mhz = 4.5e1\nstep_min_mhz = 47.5\nbad = x1\n"
    assert ngspice.figures(text) == {"probe": 1.0, "step_min_mhz": 47.5}


def test_preset_lands_exactly_on_a_code():
    assert corner.preset(table(), 18.0) == (12, 32, 64)


def test_preset_uses_medium_and_fine_for_the_rest():
    coarse, medium, fine = corner.preset(table(base=310.0), 18.0)
    assert (coarse, medium) == (12, 29)
    assert 310 + 50 * 12 + 3.125 * (medium - 32) + 0.1 * (fine - 64) == pytest.approx(900.0, abs=0.05)


def test_preset_refuses_a_table_that_misses_the_target():
    with pytest.raises(SystemExit):
        corner.preset(table(step=10.0), 18.0)


def test_registers_write_every_word():
    # table(): fine step 0.1 MHz, so the coarse step from the fine bank is 51.2 MHz, 1.024 reference periods
    lines = corner.registers(table(), 20.0, 12, 33, 70).splitlines()
    assert lines[-1] == "run 0000001f"
    assert [line.split() for line in lines[:-1]] == [
        ["00", "0000001d"],                      # bias, manual, fine
        ["0b", f"{12 | 33 << 8 | 70 << 16:08x}"],
        ["08", "00000020"],                      # trim 32
        ["09", "00000008"],                      # tilt 8
        ["04", f"{16000:08x}"],                  # 1000 stages of 20 ps a reference period, 4 fraction bits
        ["05", f"{16777:08x}"],                  # 1.024 with 14 fraction bits
        ["06", f"{12 * 65536:08x}"],             # code 6 at 600 MHz
        ["07", "00000006"],
        ["0a", "00008000"],
        ["02", "00000004"],
        ["03", f"{256:08x}"],                    # 0.25 UI, 10 fraction bits
        ["01", "00120000"],                      # FCW 18.0
    ]


def test_registers_follow_the_measured_steps():
    dco = table()
    dco["fine_step_mhz"] = 0.2
    dco["f_code6"] = 575.0
    words = dict(line.split() for line in corner.registers(dco, 40.0, 12, 33, 70, fcw=9.5, offset_ui=-0.1).splitlines())
    assert int(words["05"], 16) == 33554
    assert int(words["06"], 16) == round(11.5 * 65536)
    assert int(words["04"], 16) == 8000
    assert words["01"] == "00098000"
    assert int(words["03"], 16) == 2 ** 32 - 102


def test_registers_add_the_hold_word_after_the_run_line():
    plain = corner.registers(table(), 20.0, 12, 33, 70).splitlines()
    held = corner.registers(table(), 20.0, 12, 33, 70, hold=True).splitlines()
    assert held[:-1] == plain
    assert held[-1] == "hold 0000005f"                 # the run word with CTRL bit 6
    assert not any(line.startswith("hold") for line in plain)


def test_hold_write_leaves_one_edge_before_the_cycle_ahead_of_the_step():
    assert corner.hold_write_cycle() == corner.AGREE_STEP_CYCLE - 2
    assert corner.hold_write_cycle(7) == 5
    assert corner.hold_write_cycle(12) == 10
    assert corner.hold_write_cycle(4) == 2
    with pytest.raises(ValueError):
        corner.hold_write_cycle(3)                      # would share cycle 1 with the run write


def test_compile_logic_passes_the_step_and_hold_cycles(tmp_path, monkeypatch):
    commands = []

    def fake_run(command, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(corner.subprocess, "run", fake_run)
    corner.compile_logic(tmp_path, behavioural=True, tau_ps=20.0, step_cycle=7, hold_cycle=4)
    corner.compile_logic(tmp_path, behavioural=False, tau_ps=20.0)
    assert {"-Ploop_cosim.STEP_CYCLE=7", "-Ploop_cosim.HOLD_CYCLE=4", "-Ploop_cosim.RUN_CYCLE=1"} <= set(commands[0])
    assert {"-Ploop_cosim.STEP_CYCLE=0", "-Ploop_cosim.HOLD_CYCLE=0"} <= set(commands[1])


# the wrapper and the logic under Icarus alone, 40 reference cycles on a CKV that ignores the words: the
# integral follows the 0.25 UI offset, so the fine word climbs until the normaliser moves a medium code or,
# held, until the fine word sits on its rail
def wrapper_build(folder, hold_cycle):
    sources = [ROOT / "rtl" / "cs_pkg.sv"] + sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "cs_pkg.sv")
    sources += [ROOT / "tb" / "beh_phase.sv", ROOT / "tb" / "loop_cosim.sv", CASES / "loop_cosim_clocks.sv"]
    build = folder / f"clocks_{hold_cycle}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", "loop_cosim_clocks",
                    f"-Ploop_cosim_clocks.HOLD_CYCLE={hold_cycle}", "-Ploop_cosim_clocks.CYCLES=40"]
                   + [str(p) for p in sources], check=True, capture_output=True)
    return build


@pytest.fixture(scope="module")
def wrapper_builds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wrapper")
    return {cycle: wrapper_build(folder, cycle) for cycle in (0, corner.hold_write_cycle())}


def wrapper_run(build, folder, hold):
    folder.mkdir()
    (folder / "regs.txt").write_text(corner.registers(table(), 20.0, 12, 33, 70, hold=hold))
    done = subprocess.run(["vvp", "-n", str(build)], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        return done, None, None
    held = {int(n): (int(hold_bit), int(mode)) for n, hold_bit, mode in
            (line.split() for line in (folder / "hold.txt").read_text().splitlines())}
    return done, held, corner.read_trace(folder / "trace.txt")


def test_the_hold_steers_the_controller_from_the_cycle_before_the_step(wrapper_builds, tmp_path):
    done, held, rows = wrapper_run(wrapper_builds[corner.hold_write_cycle()], tmp_path / "held", hold=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert sorted(held) == list(range(1, 41))
    first = corner.AGREE_STEP_CYCLE - 1
    assert all(held[n][0] == 0 for n in range(1, first))
    assert all(held[n][0] == 1 for n in range(first, 41))
    fine_from = min(n for n in held if held[n][1] == 3)
    assert fine_from < first and all(held[n][1] == 3 for n in range(fine_from, 41))
    assert [row["medium"] for row in rows] == [33] * 40
    assert rows[-1]["fine"] == 127


def test_without_the_hold_the_normaliser_moves_the_medium_word(wrapper_builds, tmp_path):
    done, held, rows = wrapper_run(wrapper_builds[0], tmp_path / "plain", hold=False)
    assert done.returncode == 0, done.stdout + done.stderr
    assert all(hold_bit == 0 for hold_bit, _ in held.values())
    medium = [row["medium"] for row in rows]
    assert medium[0] == 33 and max(medium) > 33 and medium == sorted(medium)


def test_a_hold_line_and_the_hold_cycle_must_agree(wrapper_builds, tmp_path):
    done, _, _ = wrapper_run(wrapper_builds[0], tmp_path / "line_only", hold=True)
    assert done.returncode != 0 and "disagree" in done.stdout
    done, _, _ = wrapper_run(wrapper_builds[corner.hold_write_cycle()], tmp_path / "cycle_only", hold=False)
    assert done.returncode != 0 and "disagree" in done.stdout


def test_start_conditions_hold_the_bias_on_with_its_filter_bypass_open():
    lines = corner.start_conditions(table(), 1.2, 12, 33, 70).splitlines()
    assert ".ic v(bias_en)=1.2 v(xlogic.o_bias_en)=1.2" in lines
    assert ".ic v(bias_bypass)=0 v(xlogic.o_bias_bypass)=0" in lines

def test_trace_rejects_garbled_and_empty(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("3 45000.0 -256 0 3 0 12 32 64 0\n")
    rows = corner.read_trace(good)
    assert rows[0]["phe"] == pytest.approx(-0.25)
    assert rows[0]["t"] == pytest.approx(45e-9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("3 45000.0 -256 0 3\n")
    with pytest.raises(SystemExit):
        corner.read_trace(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(SystemExit):
        corner.read_trace(empty)


def test_write_params_keeps_the_step_within_the_logic_delay(tmp_path):
    corner.write_params(tmp_path, dict(t_stop="370n", t_max="20p"))
    assert (tmp_path / "loop_params.sp").read_text() == ".param t_stop=370n\n.param t_max=20p\n"
    with pytest.raises(SystemExit):
        corner.write_params(tmp_path, dict(t_stop="370n", t_max="60p"))
    with pytest.raises(SystemExit):
        corner.write_params(tmp_path, dict(t_stop="370n"))


def test_a_stop_condition_is_no_failure_but_a_bare_interruption_is():
    stopped = ("4 : condition met: stop  when time > 1.65e-08\ndoAnalyses: Too many iterations without convergence\n"
               "\ntran simulation interrupted\nf_min_mhz = 356.8\n")
    assert ngspice.errors(stopped) == []
    bare = "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
    assert ngspice.errors(bare) == ["tran simulation interrupted"]
    assert ngspice.errors("Error: time reversal in Icarus Shim VPI!\n") == ["Error: time reversal in Icarus Shim VPI!"]
    late = "5 : condition met: stop  when time > 3.2e-08\n" + "note\n" * 5 + "simulation interrupted\n"
    assert ngspice.errors(late) == ["simulation interrupted"]


def test_start_conditions_start_the_ring_and_its_buffer_at_their_running_levels():
    dco = dict(trim=16, tilt=2, ring_mean_v=0.9, buffer_mean_v=0.55)
    lines = corner.start_conditions(dco, 1.14, 11, 31, 69).splitlines()
    assert ".ic v(xana.xring.a1)=0" in lines
    assert ".ic v(xana.xring.a3)=0.9 v(xana.xring.bin)=0.55" in lines
    assert ".ic v(f0)=1.14 v(xlogic.o_f0)=1.14" in lines
    assert ".ic v(c11)=0 v(xlogic.o_c11)=0" in lines


@pytest.mark.parametrize("levels", [dict(ring_mean_v=0.9), dict(ring_mean_v=0.9, buffer_mean_v=-0.1),
                                    dict(ring_mean_v=1.6, buffer_mean_v=0.5)])
def test_start_conditions_need_both_running_levels_within_the_supply(levels):
    with pytest.raises((SystemExit, KeyError)):
        corner.start_conditions(dict(trim=16, tilt=2, **levels), 1.2, 11, 31, 69)


def bank_table():
    dco = table()
    for code in (6, 16):
        dco[f"medium_step_mhz_code{code}"] = 3.0
        dco[f"fine_step_mhz_code{code}"] = 0.1
    return dco


def test_start_words_move_the_fine_word_onto_fcw():
    dco = bank_table()
    assert corner.start_words(dco, 11, 40, 95, 901.3, fcw=18.0) == (11, 40, 95 - 13)
    assert corner.start_words(dco, 11, 40, 95, 899.0, fcw=18.0) == (11, 40, 95 + 10)
    # a measured step twice the bank's halves the move
    assert corner.start_words(dco, 11, 40, 95, 901.3, fcw=18.0, fine_step=0.2) == (11, 40, 95 - 6)
    # the model gives 850 + 8 * 3 + 31 * 0.1 = 877.1 MHz at (11, 40, 95)
    assert corner.model_frequency(dco, 11, 40, 95) == pytest.approx(877.1)


@pytest.mark.parametrize("f_start, step", [(895.0, None), (905.0, None), (901.0, 0.0), (901.0, -0.1)])
def test_start_words_refuse_a_start_far_off_fcw_or_a_step_that_is_no_step(f_start, step):
    with pytest.raises(ValueError):
        corner.start_words(bank_table(), 11, 40, 95, f_start, fcw=18.0, fine_step=step)


class Readings:
    """start_frequency's stand-in: a ring whose fine step is 0.12 MHz against the bank table's 0.1."""

    def __init__(self, f_at_95=901.3):
        self.f_at_95 = f_at_95
        self.calls = []

    def __call__(self, corner_, dco, coarse, medium, fine, name="start"):
        self.calls.append((name, fine))
        return self.f_at_95 + (fine - 95) * 0.12


def test_start_in_lock_reads_twice_and_moves_by_the_measured_step(monkeypatch):
    readings = Readings()
    monkeypatch.setattr(corner, "start_frequency", readings)
    words, f_start, (first, second) = corner.start_in_lock(None, bank_table(), (11, 40, 95))
    assert readings.calls == [("start", 95), ("start_check", 82)]
    assert (first, second) == pytest.approx((901.3, 901.3 - 13 * 0.12))
    # 899.74 MHz at 82 and 0.12 MHz a code take it two codes up
    assert words == (11, 40, 84)
    assert f_start == pytest.approx(901.3 - 11 * 0.12)


def test_start_in_lock_reads_once_when_the_settled_words_are_on_fcw(monkeypatch):
    readings = Readings(f_at_95=900.02)
    monkeypatch.setattr(corner, "start_frequency", readings)
    assert corner.start_in_lock(None, bank_table(), (11, 40, 95)) == ((11, 40, 95), 900.02, (900.02, 900.02))
    assert readings.calls == [("start", 95)]
