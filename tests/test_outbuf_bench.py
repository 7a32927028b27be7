import os
import subprocess
from pathlib import Path

import pytest

from model import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "outbuf_clocks.sp"
FAST = (50e-12, 100e-12)
SLOW = (150e-12, 50e-12)


def stub_end(cycles, duty=0.5):
    """A tile_stub whose end node plays one (rise, fall, top, bottom) cycle a period, 0 to 100 % edge
    times in seconds, the rising edge 0.1 of a period into each cycle; after the list it holds its last level."""
    points = ["0 0"]
    for index, (rise, fall, top, bottom) in enumerate(cycles):
        start = f"{index + 0.1}/freq"
        points += [f"{{{start}}} {bottom}", f"{{{start}+{rise}}} {top}"]
        if fall is not None:
            middle = f"{start}+{rise / 2}+{duty}/freq"
            points += [f"{{{middle}-{fall / 2}}} {top}", f"{{{middle}+{fall / 2}}} {bottom}"]
    return ".subckt tile_stub\nvend end 0 pwl(" + " ".join(points) + ")\n.ends\n"


def run_bench(folder, stub):
    bench = (ROOT / "benches" / "outbuf.sp").read_text()
    control = bench[bench.index(".control"):bench.index(".endc") + len(".endc")]
    (folder / "outbuf.sp").write_text(CASE.read_text() + stub + control + "\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "outbuf.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return done.stdout + done.stderr


def full(pairs, count=32):
    return [(rise, fall, 1.2, 0.0) for rise, fall in (pairs * count)[:count]]


# edges 0 to 100 %, so the 20 % to 80 % figure is 0.6 of each
@pytest.mark.parametrize("pairs, rise, fall", [
    ([(100e-12, 50e-12), (50e-12, 150e-12)], 60, 90),
    ([(50e-12, 150e-12), (100e-12, 50e-12)], 60, 90),
    ([(150e-12, 50e-12), (50e-12, 100e-12)], 90, 60),
    ([(50e-12, 100e-12), (150e-12, 50e-12)], 90, 60),
])
def test_slowest_edge_of_each_kind_and_the_worse_of_both(tmp_path, pairs, rise, fall):
    found = ngspice.figures(run_bench(tmp_path, stub_end(full(pairs))))
    for mhz in (450, 900):
        assert found[f"edge_rise_{mhz}_ps"] == pytest.approx(rise, rel=0.01)
        assert found[f"edge_fall_{mhz}_ps"] == pytest.approx(fall, rel=0.01)
        assert found[f"edge_{mhz}_ps"] == pytest.approx(max(rise, fall), rel=0.01)


def test_duty_is_the_high_share_of_the_period(tmp_path):
    found = ngspice.figures(run_bench(tmp_path, stub_end(full([FAST]), duty=0.6)))
    for mhz in (450, 900):
        assert found[f"duty_{mhz}_pct"] == pytest.approx(60, abs=0.1)
        assert found[f"duty_in_{mhz}_pct"] == pytest.approx(50, abs=0.1)
        assert found[f"edge_rise_{mhz}_ps"] == pytest.approx(30, rel=0.01)
        assert found[f"edge_fall_{mhz}_ps"] == pytest.approx(60, rel=0.01)


# the measured window covers the falls of cycles 22 to 25 and the rises of cycles 23 to 26
def stalled_rise():
    return full([FAST], 26) + [(*FAST, 0.7, 0.0)]


def stalled_fall():
    return full([FAST], 25) + [(FAST[0], None, 1.2, 0.0)] + [(FAST[0], None, 0.4, 1.2)]


@pytest.mark.parametrize("cycles", [
    [(*SLOW, 0.9, 0.0)] * 32,
    [(*SLOW, 1.2, 0.3)] * 32,
    full([FAST], 26),
    stalled_rise(),
    stalled_fall(),
], ids=["never_high", "never_low", "held_low", "stalled_rise", "stalled_fall"])
def test_a_failed_measure_leaves_its_figures_unprinted(tmp_path, cycles):
    log = run_bench(tmp_path, stub_end(cycles))
    found = ngspice.figures(log)
    for mhz in (450, 900):
        assert not any(name.endswith(f"_{mhz}_ps") or name.endswith(f"_{mhz}_pct") for name in found), found
    assert "power_mw" not in found
    assert "outbuf: a measure at 900 MHz failed" in log


def test_a_missing_stub_end_prints_no_figure(tmp_path):
    log = run_bench(tmp_path, ".subckt tile_stub\nvother other 0 1.2\n.ends\n")
    found = ngspice.figures(log)
    assert not any(name.startswith(("duty", "edge", "power")) for name in found), found
    assert "outbuf: a measure at 900 MHz failed" in log
