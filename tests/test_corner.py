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


def test_registers_encode_fcw_offset_and_preset():
    lines = corner.registers(table(), 20.0, 12, 33, 70).splitlines()
    words = dict(line.split() for line in lines)
    assert words["01"] == "00120000"
    assert words["03"] == f"{256:08x}"
    assert words["04"] == f"{1000 * 16:08x}"
    assert int(words["0b"], 16) == 12 | 33 << 8 | 70 << 16
    assert lines[-1].startswith("run ")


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
