"""Lock transient of a loop bench run folder: CKV frequency and phase error per reference cycle."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import corner, measure  # noqa: E402


def cycle_frequency(ckv_edges, fref_edges):
    """Mean CKV frequency over each reference period, in MHz, at the period's middle."""
    pairs = [(a, b) for a, b in zip(fref_edges[:-1], fref_edges[1:]) if a >= ckv_edges[0] and b <= ckv_edges[-1]]
    middle = [(a + b) / 2 for a, b in pairs]
    cycles = [measure.phase(ckv_edges, b) - measure.phase(ckv_edges, a) for a, b in pairs]
    return np.array(middle), np.array([c / (b - a) / 1e6 for c, (a, b) in zip(cycles, pairs)])


def main(folder, vdd, target):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    runs = (("settle", "settling run from 0.25 UI, behavioural DCO"), ("loop", "transistor run started in lock"),
            ("agree", f"its twin, medium step at cycle {corner.AGREE_STEP_CYCLE}"))
    for run, label in runs:
        path = Path(folder) / run
        if not (path / "ckv.txt").exists():
            continue
        ckv_edges, fref_edges = corner.clock_edges(path, vdd)
        t, f = cycle_frequency(ckv_edges, fref_edges)
        rows = corner.read_trace(path / "trace.txt")
        aligned = corner.realigned(rows)
        fine = rows[rows.index(aligned[0]):] if aligned else []
        top.plot(t * 1e9, f, ".-", label=label)
        bottom.plot([row["t"] * 1e9 for row in fine], [row["phe"] for row in fine], ".-", label=label)
    top.axhline(corner.FCW_LOOP * corner.FREF / 1e6, color="gray", lw=0.5)
    top.set_ylabel("CKV per FREF cycle (MHz)")
    top.set_ylim(880, 920)
    bottom.set_ylabel("PHE in FINE (UI)")
    bottom.set_ylim(-0.5, 0.5)
    bottom.set_xlabel("time (ns)")
    top.legend(fontsize=8)
    top.set_title(f"lock at FCW {corner.FCW_LOOP:g}, {Path(folder).name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER VDD OUT.png")
    main(sys.argv[1], float(sys.argv[2]), sys.argv[3])
