"""Writes the netlist that LVS compares with a drawn cell: the cell's schematic without its wire-load
estimates (capacitors named cw*), which the drawn wiring and its extraction replace."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def drawn(text):
    lines, dropped = [], []
    for line in text.splitlines():
        name = line.split()[0].lower() if line.strip() else ""
        if name.startswith("cw"):
            dropped.append(name)
            continue
        lines.append(line)
    if not dropped:
        raise SystemExit("the schematic has no wire-load estimate to drop; check the cell name")
    return "\n".join(lines) + "\n", dropped


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: schematic.py CELL")
    cell = sys.argv[1]
    text, dropped = drawn((ROOT / "spice" / f"{cell}.sp").read_text())
    target = ROOT / "build" / "layout" / f"{cell}.sp"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{target.relative_to(ROOT)}: dropped {', '.join(dropped)}")
