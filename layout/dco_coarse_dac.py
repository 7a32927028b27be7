from drawing import GRID, bus, capacitor, drops, label, place, rect, row, save, spans, square, start, take, wire

# coarse cells as in spice/dco_coarse_dac.sp: width on the unit line (xmc) and on the tilt line (xtc), in um
CELLS = [(9.10, 0), (9.25, 0), (9.40, 0), (9.55, 0), (9.70, 0), (9.85, 0),
         (8.50, 3.00), (8.62, 3.04), (8.75, 3.09), (8.88, 3.13), (9.00, 3.18),
         (9.13, 3.22), (9.26, 3.27), (9.39, 3.31), (9.51, 3.36), (9.64, 3.40)]
SLOT = 11.4  # 15 % over the widest cell, so that the cells can grow without moving anything

layout, top = start("dco_coarse_dac")
if max(max(cell) for cell in CELLS) > SLOT:
    raise SystemExit(f"a coarse cell is wider than its {SLOT} um slot")

# cells interleaved around the centre so that the thermometer's centroid stays there, dummies at both ends
order = [0, 15, 2, 13, 4, 11, 6, 9, "centre", 8, 7, 10, 5, 12, 3, 14, 1]
dummy = ("dummy", ("vss", "vss", "vss"), 10, 2, 1)
centre = [("xti", ("tp", "iref", "vss"), 20, 2, 2),
          ("xmb", ("iout", "iref", "vss"), 29.19, 2, 3),
          ("xtd", ("nt", "nt", "vss"), 20, 2, 2)]
mirrors = [dummy]
for k in order:
    if k == "centre":
        mirrors += centre
        continue
    unit, tilt = CELLS[k]
    mirrors.append((f"xmc{k}", (f"d{k}", "iref", "vss"), unit, 2, 1))
    mirrors.append((f"xtc{k}", (f"d{k}", "nt", "vss"), tilt, 2, 1) if tilt else ("dummy", dummy[1], 3.0, 2, 1))
mirrors.append(dummy)

# gate channel under the cells: the gate lines between vss shields, away from every drain
gate_tracks = ["vss", "tp", "vss", "nt", "vss", "iref", "vss"]
gate_y = [GRID * k for k in range(len(gate_tracks))]
mirror_line = gate_y[-1] + GRID
drain_y = mirror_line + 0.52 + SLOT + 0.47
source_y = drain_y + 0.58
mirror_end, starts = row(mirrors, "nmos", mirror_line, True, GRID, straps=(drain_y, source_y), railed=("vss",))

# vss rail on the cells' sources with a substrate tie, then iout as a wide bus under the switches
rail_top = source_y + 1.6
bus(["m1", "m2"], GRID, source_y + 0.48, mirror_end - GRID, source_y + 1.42)
rect("m2", GRID, source_y - 0.15, mirror_end - GRID, rail_top)
place("ptap1", GRID, source_y + 0.45, w=f"{mirror_end - 2 * GRID:.2f}u", l="1u")
iout_low = rail_top + 0.6
iout_high = iout_low + 3.0
rect("m2", GRID, iout_low, mirror_end - GRID, iout_high)

# switches over their cells: nmos into iout, pmos into vdda
switch_line = iout_high + 0.9 + 2.52
switch_straps = (iout_high + 0.9 - 0.47, iout_high - 0.15)
for k in range(16):
    row([(f"xsc{k}", (f"d{k}", f"c{k}", "iout"), 2, 0.13, 1)], "nmos", switch_line, False, starts[f"xmc{k}"],
        straps=switch_straps, railed=("iout",))
tilt_x = mirror_end + 2 * GRID
tilt_switches = [(f"xts{k}", (f"g{k}", f"tilt{k}", "nt"), 2 ** k, 0.13, 2 ** k) for k in (3, 1, 0, 2)]
nmos_end, _ = row(tilt_switches, "nmos", switch_line, False, tilt_x, straps=switch_straps)

code_count = 6
code_y = [switch_line + GRID * (k + 1) for k in range(code_count)]
pmos_line = code_y[-1] + GRID
pmos_straps = (pmos_line + 2.52 + 0.47, pmos_line + 2.52 + 1.05)
for k in range(16):
    row([(f"xdc{k}", (f"d{k}", f"c{k}", "vdda"), 2, 0.13, 1)], "pmos", pmos_line, True, starts[f"xmc{k}"],
        straps=pmos_straps, railed=("vdda",))
legs = [("xtl3", ("g3", "tp", "vdda"), 8, 1, 8), ("xtl1", ("g1", "tp", "vdda"), 2, 1, 2),
        ("xtp", ("tp", "tp", "vdda"), 15, 1, 15),
        ("xtl0", ("g0", "tp", "vdda"), 1, 1, 1), ("xtl2", ("g2", "tp", "vdda"), 4, 1, 4)]
pmos_end, _ = row(legs, "pmos", pmos_line, True, tilt_x, straps=pmos_straps, railed=("vdda",))
width = max(mirror_end, nmos_end, pmos_end)

# vdda: a bus on the pmos sources and the well tie
tap_high = pmos_straps[1] + 0.75
rect("m2", GRID, pmos_straps[1] - 0.15, width - GRID, tap_high + 0.03)
place("ntap1", 0, tap_high, w=f"{width:.2f}u", l="1u")
bus(["m1", "m2"], GRID, tap_high + 0.03, width - GRID, tap_high + 0.97)
rect("nwell", -0.5, pmos_line, width + 0.5, tap_high + 1.24)

# substrate tie under the gate channel
tap_low = gate_y[0] - 1.8
place("ptap1", 0, tap_low, w=f"{width:.2f}u", l="1u")
for x in (GRID, width / 2, width - GRID):
    drops.append(("vss", take(x - GRID, x + GRID, x), tap_low + 0.5, "m1"))
for x in (starts["dummy"], mirror_end - 4 * GRID):
    drops.append(("vss", take(x, x + 2.4, x + 1.2), source_y + 0.3, "m2"))

# tilt line capacitor over the cells at the left, its vss plate over the drains
capacitor(2 * GRID, mirror_line + 0.9, 26, 26, "nt", "vss")

# the base cell's drain rises straight to the iout bus
for item in [d for d in drops if d[0] == "iout"]:
    drops.remove(item)
    net, x, y, layer = item
    square("v2", x, y, 0.095)
    rect("m3", x - 0.15, y - 0.2, x + 0.15, iout_low + 0.5)
    square("v2", x, iout_low + 0.3, 0.095)

# tracks: the gate channel as listed, the code channel packed left to right
span = spans()
links = {"vss": -GRID}
span["vss"] = (-GRID, span["vss"][1])
levels = {net: [y for n, y in zip(gate_tracks, gate_y) if n == net] for net in set(gate_tracks)}
ends = [None] * code_count
for net in sorted((n for n in span if n not in levels), key=lambda n: span[n][0]):
    free = [k for k in range(code_count) if ends[k] is None or ends[k] + 1.0 < span[net][0]]
    if not free:
        raise SystemExit(f"no code track left for {net}")
    ends[free[0]] = max(span[net][1], span[net][0] + 1.0)
    levels[net] = [code_y[free[0]]]
wire(levels, span, links)

# ports
for net in ["vss", "iref"] + [f"tilt{k}" for k in range(4)] + [f"c{k}" for k in range(16)]:
    label(net, span[net][0], levels[net][0])
label("iout", GRID + 0.5, (iout_low + iout_high) / 2, "m2")
label("vdda", GRID + 0.5, tap_high + 0.5, "m2")
save()
