from pathlib import Path

import pytest

from model import corner, ngspice

DECK = Path(__file__).resolve().parent.parent / "benches" / "dco.sp"
SWITCH = "let carry_records = 1"
NAMES = ["trim", "tilt", "c_mid", "medium_step_mhz", "fine_step_mhz"] + [f"f_code{n}" for n in range(17)]


class FakeCorner:
    """Keeps the deck body that measure_dco hands to ngspice, and answers with every figure it needs."""

    def __init__(self):
        self.bodies = []

    def run(self, deck, name, extra=(), minutes=30, body=None):
        self.bodies.append(body)
        return {name: 1.0 for name in NAMES}


def test_the_deck_holds_its_carry_switch_once():
    assert DECK.read_text().count(SWITCH) == 1


@pytest.mark.parametrize("records", [False, True])
def test_the_switch_reaches_the_deck(records):
    fake = FakeCorner()
    found = corner.measure_dco(fake, carry_records=records)
    assert set(NAMES) <= set(found)
    assert fake.bodies[0] == DECK.read_text().replace(SWITCH, f"let carry_records = {int(records)}")


def test_the_records_are_read_unless_left_out():
    fake = FakeCorner()
    corner.measure_dco(fake)
    assert fake.bodies[0] == DECK.read_text()


@pytest.mark.parametrize("text", ["dco bench\n.control\n.endc\n.end\n", f"dco\n{SWITCH}\n{SWITCH}\n.end\n"])
def test_a_deck_without_a_single_switch_fails(monkeypatch, text):
    monkeypatch.setattr(ngspice, "deck_body", lambda path: text)
    with pytest.raises(SystemExit, match="carry_records"):
        corner.measure_dco(FakeCorner(), carry_records=False)


def test_missing_figures_fail():
    class Short(FakeCorner):
        def run(self, *args, **kwargs):
            return {"trim": 15.0}

    with pytest.raises(SystemExit, match="tilt"):
        corner.measure_dco(Short())


def test_the_loop_bench_fails_without_carry_records(tmp_path):
    class Folder:
        folder = tmp_path

    (tmp_path / "dco").mkdir()
    (tmp_path / "dco" / "kick_updates.txt").write_text("settle_lines = 5e-09\ncarry_codes = 0\n")
    with pytest.raises(SystemExit, match="carry records"):
        corner.measure_kicks(Folder())
