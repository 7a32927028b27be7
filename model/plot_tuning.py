"""Coarse tuning curves from dco bench logs: frequency at each coarse code, medium and fine at mid-scale."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import ngspice  # noqa: E402

CODES = 17


def curve(log):
    found = ngspice.figures(Path(log).read_text())
    missing = [n for n in range(CODES) if f"f_code{n}" not in found]
    if missing:
        raise SystemExit(f"{log}: no f_code{missing[0]}")
    return [found[f"f_code{n}"] for n in range(CODES)]


def main(target, runs):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for label, log in runs:
        axis.plot(range(CODES), curve(log), ".-", label=label)
    for limit in (450, 900):
        axis.axhline(limit, color="gray", lw=0.5)
    axis.set_xlabel("coarse code (medium and fine at mid-scale)")
    axis.set_ylabel("CKV (MHz)")
    axis.set_title("coarse tuning after trim, dco bench", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) < 3 or any("=" not in arg for arg in sys.argv[2:]):
        raise SystemExit("usage: plot_tuning.py OUT.png LABEL=DCO_LOG ...")
    main(sys.argv[1], [arg.split("=", 1) for arg in sys.argv[2:]])
