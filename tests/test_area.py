import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from model import area

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPICE = CASES / "area_spice"

# the kit's values, typed in so that a changed rule file shows
RULES = {"Act_b": 0.21, "Cnt_a": 0.16, "Cnt_c": 0.07, "Cnt_d": 0.07, "Cnt_f": 0.11, "Gat_b": 0.18,
         "Gat_c": 0.18, "NW_c": 0.31, "NW_d": 0.31, "Rppd_b": 0.18, "Rppd_c": 0.2, "Mim_c": 0.6, "Mim_g": 5625.0}

# by hand: an nmos of 1/0.13 um is (0.81 + 0.21) x (1 + 0.36 + 0.18), a pmos (0.81 + 0.93) x (1 + 0.93)
NMOS = 1.02 * 1.54
PMOS = 1.74 * 1.93
WIDE = 1.53 * 1.54  # 2/0.13 um in two fingers
RESISTOR = 0.86 * 11.22  # rppd 0.5/10 um
PLATE = 51.2 ** 2  # cap_cmim 50 x 50 um with its Metal5 margin
SPLIT = 2 * (100 / 2 ** 0.5 + 1.2) ** 2  # 100 x 100 um, over the largest plate, so drawn as two


def test_the_kit_rules_are_those_typed_in():
    assert area.read_rules() == pytest.approx(RULES)


def test_one_plate_has_its_known_area():
    netlist = area.Netlist([SPICE / "plate.sp"], RULES)
    total, instances = netlist.devices("plate")
    assert total == pytest.approx({"mos": 0, "rppd": 0, "cap_cmim": PLATE})
    assert not instances
    assert area.estimate(total) == pytest.approx(PLATE / area.FILL["cap_cmim"])


def test_fingers_multipliers_and_levels_count():
    netlist = area.Netlist([SPICE / "cells.sp"], RULES)
    total, _ = netlist.devices("cells")
    assert total["mos"] == pytest.approx(NMOS + 3 * WIDE + 2 * (NMOS + PMOS))
    assert total["rppd"] == pytest.approx(RESISTOR)
    assert total["cap_cmim"] == 0


def test_a_pmos_takes_its_well_and_an_nmos_does_not():
    size = {"w": 1, "l": 0.13, "ng": 1}
    assert area.footprint("mos", {**size, "pmos": False}, RULES) == pytest.approx(NMOS)
    assert area.footprint("mos", {**size, "pmos": True}, RULES) == pytest.approx(PMOS)


def test_an_instance_parameter_picks_the_branch():
    netlist = area.Netlist([SPICE / "cells.sp"], RULES)
    total, _ = netlist.devices("cells", {"long": "1"})
    assert total["rppd"] == 0
    assert total["mos"] == pytest.approx(NMOS + 3 * WIDE + 2 * (NMOS + PMOS) + 100.89 * 1.54)


def test_the_ip_adds_each_block_once_and_its_own_decoupling():
    rows, total = area.areas(SPICE, {}, RULES)
    found = {block: value for block, value, _, _ in rows}
    assert found["plate"] == pytest.approx(PLATE / area.FILL["cap_cmim"])
    assert found["cells"] == pytest.approx((NMOS + 3 * WIDE + 2 * (NMOS + PMOS) + RESISTOR) / area.FILL["mos"])
    assert found["decoupling"] == pytest.approx(SPLIT / area.FILL["cap_cmim"])
    assert total == pytest.approx(sum(found.values()))
    assert {source for _, _, source, _ in rows} == {"estimate"}


def test_a_drawn_block_takes_its_bounding_box(tmp_path):
    gds = tmp_path / "plate.gds"
    script = (f"import sys; sys.path.insert(0, {str(ROOT)!r})\n"
              "import klayout.db as db\n"
              "from model import area\n"
              "layout = db.Layout(); layout.dbu = 0.001; top = layout.create_cell('plate')\n"
              "top.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 10, 20))\n"
              "top.shapes(layout.layer(2, 0)).insert(db.DBox(30, -5, 40, 5))\n"
              f"layout.write({str(gds)!r})\n"
              f"rows, _ = area.areas({str(SPICE)!r}, {{'plate': {str(gds)!r}}}, {RULES!r})\n"
              "print([(block, round(value, 3), source) for block, value, source, _ in rows if block == 'plate'])\n")
    python = os.environ.get("PYTHON_EXE", sys.executable)
    done = subprocess.run([python, "-c", script], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "[('plate', 1000.0, 'layout')]"


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.areas(SPICE, {"plate": tmp_path / "none.gds"}, RULES)
    with pytest.raises(area.AreaError):
        area.areas(SPICE, {"other": tmp_path / "none.gds"}, RULES)
    garbled = tmp_path / "plate.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(area.AreaError):
        area.drawn_area(garbled)


@pytest.mark.parametrize("line", (CASES / "area_garbled.txt").read_text().splitlines())
def test_a_garbled_device_line_fails(tmp_path, line):
    netlist = tmp_path / "block.sp"
    netlist.write_text(f".subckt block vdd vss a y\n{line}\n.ends\n")
    with pytest.raises(area.AreaError):
        area.Netlist([netlist], RULES).devices("block")


@pytest.mark.parametrize("text", [
    ".subckt block a vss\nxc a vss cap_cmim w=50u l=50u\n",
    "xc a vss cap_cmim w=50u l=50u\n",
    ".subckt block a vss\n.ends\n.subckt block a vss\n.ends\n",
    "+ a b\n",
], ids=["no_ends", "outside", "twice", "lone_continuation"])
def test_a_garbled_netlist_fails(tmp_path, text):
    netlist = tmp_path / "block.sp"
    netlist.write_text(text)
    with pytest.raises(area.AreaError):
        area.Netlist([netlist], RULES)


def test_a_subcircuit_in_two_files_fails(tmp_path):
    copy = tmp_path / "plate.sp"
    copy.write_text((SPICE / "plate.sp").read_text())
    with pytest.raises(area.AreaError, match="twice"):
        area.Netlist([SPICE / "plate.sp", copy], RULES)


def test_a_missing_netlist_block_or_device_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.Netlist([tmp_path / "none.sp"], RULES)
    with pytest.raises(area.AreaError):
        area.areas(tmp_path, {}, RULES)
    for path in SPICE.glob("*.sp"):
        (tmp_path / path.name).write_text(path.read_text())
    (tmp_path / "plate.sp").write_text(".subckt plate vdd vss a\ncw a vss 5f\n.ends\n")
    with pytest.raises(area.AreaError, match="no area"):
        area.areas(tmp_path, {}, RULES)
    (tmp_path / "plate.sp").unlink()
    with pytest.raises(area.AreaError):
        area.areas(tmp_path, {}, RULES)


def test_a_top_that_holds_a_block_twice_fails(tmp_path):
    for path in SPICE.glob("*.sp"):
        (tmp_path / path.name).write_text(path.read_text())
    top = tmp_path / "catch_step_analog.sp"
    top.write_text(top.read_text().replace("xplate vdd vss a plate", "xplate vdd vss a plate m=2"))
    with pytest.raises(area.AreaError, match="once"):
        area.areas(tmp_path, {}, RULES)


def test_a_missing_or_short_rule_file_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.read_rules(tmp_path / "none.json")
    short = tmp_path / "rules.json"
    short.write_text(json.dumps({"drc_rules": {name: value for name, value in RULES.items() if name != "Cnt_f"}}))
    with pytest.raises(area.AreaError, match="Cnt_f"):
        area.read_rules(short)


def test_the_project_netlists_give_every_block():
    rows, total = area.areas(ROOT / "spice", {}, area.read_rules())
    found = {block: (value, parts) for block, value, _, parts in rows}
    blocks = {path.stem for path in (ROOT / "spice").glob("*.sp")} - {area.TOP}
    assert set(found) == blocks | {"decoupling"}
    # the bias filter's 40 pF plate alone is 163.2 um square
    assert found["bias"][1]["cap_cmim"] > 163.2 ** 2
    assert total == pytest.approx(sum(value for value, _ in found.values()))
