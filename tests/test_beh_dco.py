import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import bank_kick, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "beh_dco_kick.sp"
KICKS = {"fine_up": -0.008, "fine_down": -0.012, "medium_up": -0.021, "medium_down": 0.015}
SETTLE = 5e-9

# each bit's pulse starts 20 ns, 60 ns, 100 ns and 140 ns in, and its edge is half way 60 ps later
UPDATES = [20.06e-9, 60.06e-9, 100.06e-9, 140.06e-9]


@pytest.fixture(scope="module")
def clocks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("beh_dco")
    ngspice.spiceinit(folder)
    title, _, body = CASE.read_text().partition("\n")
    models = ngspice.PDK / "models" / "cornerMOSlv.lib"
    deck = [title, f".lib {models} mos_tt", f".include {ROOT / 'benches' / 'beh_dco.sp'}", body]
    (folder / "kick.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "kick.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not ngspice.errors(log), log[-2000:]
    return measure.read_wrdata(folder / "beh_dco_kick.txt", 2)


def test_each_carry_steps_the_phase_by_its_parameter(clocks):
    t, (kicked, _) = clocks
    found = bank_kick.record_kicks(t, kicked, np.zeros_like(t), np.zeros_like(t), UPDATES, SETTLE)
    for carry, kick in KICKS.items():
        assert found[carry]["kick"] == pytest.approx(kick, rel=0.1), carry


def test_the_twin_without_kicks_keeps_its_phase_and_takes_the_steps(clocks):
    t, (_, plain) = clocks
    found = bank_kick.record_kicks(t, plain, np.zeros_like(t), np.zeros_like(t), UPDATES, SETTLE)
    for carry in KICKS:
        assert abs(found[carry]["kick"]) < 5e-4, carry
    # the steps from the bits alone: fine 63 to 64 is one fine step, medium 31 to 32 one medium step
    assert found["fine_up"]["f_after"] - found["fine_up"]["f_before"] == pytest.approx(0.1e6, rel=0.05)
    assert found["medium_down"]["f_after"] - found["medium_down"]["f_before"] == pytest.approx(-3e6, rel=0.05)
