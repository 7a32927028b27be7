import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("schematic", ROOT / "layout" / "schematic.py")
schematic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schematic)


def test_drops_only_the_wire_load_capacitors():
    text = ".subckt x a b vss\nxm1 a b vss vss sg13_lv_nmos w=1u l=0.13u\ncw1 a vss 3f\ncout b vss 5f\nCWB b vss 2f\n.ends x\n"
    kept, dropped = schematic.drawn(text)
    assert dropped == ["cw1", "cwb"]
    assert "cout b vss 5f" in kept and "xm1" in kept and "cw1" not in kept and "CWB" not in kept


def test_refuses_a_schematic_without_estimates():
    with pytest.raises(SystemExit):
        schematic.drawn(".subckt x a vss\nr1 a vss 1k\n.ends x\n")


def test_the_drawn_cells_carry_their_estimates():
    for cell in ("dco_ring", "dco_coarse_dac"):
        kept, dropped = schematic.drawn((ROOT / "spice" / f"{cell}.sp").read_text())
        assert dropped and ".ends" in kept
