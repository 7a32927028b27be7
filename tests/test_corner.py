import pytest

from model import corner, ngspice


def table(step=50.0, base=300.0):
    dco = {f"f_code{n}": base + step * n for n in range(17)}
    dco.update(trim=32, tilt=8, c_mid=6, medium_step_mhz=3.125, fine_step_mhz=0.1)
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


def test_start_conditions_hold_the_ring_output_at_mid_supply():
    dco = dict(trim=16, tilt=2)
    lines = corner.start_conditions(dco, 1.14, 11, 31, 69).splitlines()
    assert ".ic v(xana.xring.a1)=0" in lines
    assert ".ic v(xana.xring.a3)=0.57" in lines
    assert ".ic v(f0)=1.14 v(xlogic.o_f0)=1.14" in lines
    assert ".ic v(c11)=0 v(xlogic.o_c11)=0" in lines
