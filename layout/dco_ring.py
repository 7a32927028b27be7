import os

import klayout.db as db

from drawing import GAP, GRID, L, column, place, rect, shapes, square, start, take

CELL = "dco_ring"
layout, top = start(CELL)
drops = []


# gate bar toward the channel, drain and source straps on metal2 away from it
def mos(kind, x0, base, flip, nets, w, l, ng):
    drain, gate, source = nets
    sign = -1 if flip else 1

    def at(v):
        return base + sign * v

    cell = place(kind, x0, base, flip, w=f"{w:.2f}u", l=f"{l:.2f}u", ng=ng)
    height = cell.bbox_per_layer(L["activ"]).top * layout.dbu
    fingers = sorted({(b.left, b.right) for b in shapes(cell, "poly")})
    stripes = sorted({x0 + (b.left + b.right) / 2 for b in shapes(cell, "m1")})
    contacts = [x0 + (a + b) / 2 for a, b in fingers]
    right = stripes[-1] + 0.15

    # columns
    gate_x = take(x0, right, (contacts[0] + contacts[-1]) / 2)
    drain_x = take(x0, right, stripes[1])
    source_x = take(x0, right, stripes[0])
    far = max(right, gate_x + 0.2, drain_x + 0.2, source_x + 0.2)

    # gate bar and its metal1 strap
    rect("poly", min(x0 + fingers[0][0], contacts[0] - 0.15), at(height + 0.08),
         max(x0 + fingers[-1][1], contacts[-1] + 0.15), at(height + 0.52))
    for cx in contacts:
        rect("cont", cx - 0.08, at(height + 0.23), cx + 0.08, at(height + 0.39))
    rect("m1", min(contacts[0] - 0.13, gate_x - 0.2), at(height + 0.19),
         max(contacts[-1] + 0.13, gate_x + 0.2), at(height + 0.43))
    square("v1", gate_x, at(height + 0.31), 0.095)
    square("m2", gate_x, at(height + 0.31), 0.2)
    drops.append((gate, gate_x, at(height + 0.31), "m2"))

    # straps: drain near the fingers, source beyond
    levels = {0: -0.47, 1: -0.99}
    for i, sx in enumerate(stripes):
        level = levels[1] if i % 2 == 0 else levels[0]
        rect("m1", sx - 0.08, at(0.1), sx + 0.08, at(level - 0.145))
        rect("m1", sx - 0.105, at(level - 0.145), sx + 0.105, at(level + 0.145))
        square("v1", sx, at(level), 0.095)
    for level, picked, column_x in ((levels[0], stripes[1::2], drain_x), (levels[1], stripes[0::2], source_x)):
        low, high = min(picked[0], column_x), max(picked[-1], column_x)
        rect("m2", low - 0.15, at(level - 0.15), max(high + 0.15, low + 0.35), at(level + 0.15))
    drops.append((drain, drain_x, at(levels[0]), "m2"))
    drops.append((source, source_x, at(levels[1]), "m2"))
    return far


# each row keeps its gate bars on one line next to the channel
def row(devices, kind, line, flip, start):
    x = start
    for name, nets, w, l, ng in devices:
        height = max(w / ng, 0.3) + 0.52
        base = line + height if flip else line - height
        right = mos(kind, x, base, flip, nets, w, l, ng)
        x = GRID * round((right + GAP) / GRID + 0.5)
    return x


# devices (drain gate source), fingers chosen so each finger matches the schematic's unit
nmos_mirror = [("xmdn", ("ictl", "ictl", "vss"), 64, 0.5, 16),
               ("xmnb", ("vbp", "ictl", "vss"), 40, 0.5, 10),
               ("xmns", ("vn", "ictl", "vss"), 64, 0.5, 16)]
pmos_mirror = [("xmdp", ("vbp", "vbp", "vdda"), 80, 0.5, 8),
               ("xmps", ("vp", "vbp", "vdda"), 160, 0.5, 16)]
nmos_ring = [(f"xmn{i}", (f"a{i}", f"a{(i + 1) % 3 + 1}", "vn"), 8, 0.13, 2) for i in (1, 2, 3)]
pmos_ring = [(f"xmp{i}", (f"a{i}", f"a{(i + 1) % 3 + 1}", "vp"), 16, 0.13, 4) for i in (1, 2, 3)]
nmos_buffer = [("xmrn", ("b1", "vdda", "bin"), 0.15, 4, 1),
               ("xmb1n", ("b1", "bin", "vss"), 1, 0.13, 1),
               ("xmb2n", ("ckv", "b1", "vss"), 3, 0.13, 1)]
pmos_buffer = [("xmrp", ("b1", "vss", "bin"), 0.3, 4, 1),
               ("xmb1p", ("b1", "bin", "vdda"), 2, 0.13, 1),
               ("xmb2p", ("ckv", "b1", "vdda"), 6, 0.13, 2)]

# channel between the rows, shields around the control lines, ring nodes apart
tracks = ["vss", "ictl", "vss", "bin", "b1", "ckv", "vdda", "a1", "vn", "a2", "vp", "a3", "vdda", "vbp", "vdda"]
channel_low = 0.0
track_y = [channel_low + GRID * k for k in range(len(tracks))]
nmos_line = channel_low - GRID
pmos_line = track_y[-1] + GRID
STAGE = 10 * GRID

# rows: mirror on the left, three equal stages, buffer on the right
nmos_end = row(nmos_mirror, "nmos", nmos_line, False, GRID)
pmos_end = row(pmos_mirror, "pmos", pmos_line, True, GRID)
ring_start = max(nmos_end, pmos_end)
stage = []
for i in range(3):
    x = ring_start + i * STAGE
    stage.append(x)
    row([nmos_ring[i]], "nmos", nmos_line, False, x)
    row([pmos_ring[i]], "pmos", pmos_line, True, x)
buffer_start = ring_start + 3 * STAGE
nmos_end = row(nmos_buffer, "nmos", nmos_line, False, buffer_start)
pmos_end = row(pmos_buffer, "pmos", pmos_line, True, buffer_start)
width = max(nmos_end, pmos_end)

# substrate tie under the nmos row, well tie over the pmos row
tap_low = nmos_line - 4.52 - 1.14 - 1.6
place("ptap1", 0, tap_low, w=f"{width:.2f}u", l="1u")
drops.append(("vss", take(0, width, width / 2), tap_low + 0.5, "m1"))
tap_high = pmos_line + 10.52 + 1.14 + 0.6
place("ntap1", 0, tap_high, w=f"{width:.2f}u", l="1u")
drops.append(("vdda", take(0, width, width / 2), tap_high + 0.5, "m1"))
rect("nwell", -0.5, pmos_line, width + 0.5, tap_high + 1.24)


def capacitor(x, y, w, l, plus, minus, turned=False):
    if turned:
        cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{w:.2f}u", "l": f"{l:.2f}u"})
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(x + l, y))))
        w, l = l, w
    else:
        place("cmim", x, y, w=f"{w:.2f}u", l=f"{l:.2f}u")

    # bottom plate down from its margin
    bottom_x = column(x - 0.35, x + w + 0.35, x + w / 2)
    square("v4", bottom_x, y - 0.35, 0.095)
    square("m4", bottom_x, y - 0.35, 0.2)
    square("v3", bottom_x, y - 0.35, 0.095)
    drops.append((minus, bottom_x, y - 0.35, "m3"))

    # top plate out on topmetal1, down beside the plate
    island_x = take(x + w + 1.15, x + w + 1.15, x + w + 1.15)
    island_y = y + l / 2
    rect("tm1", x - 0.19, y - 0.02, x + w + 0.19, y + l + 0.02)
    rect("tm1", x - 0.02, island_y - 0.82, island_x + 0.82, island_y + 0.82)
    square("tv1", island_x, island_y, 0.21)
    square("m5", island_x, island_y, 0.31)
    square("v4", island_x, island_y, 0.095)
    square("m4", island_x, island_y, 0.2)
    square("v3", island_x, island_y, 0.095)
    drops.append((plus, island_x, island_y, "m3"))
    return island_x + 0.82


# node capacitors over their stages, the coupling capacitor above them
cap_y = pmos_line + 4.52 + 1.14 + 1.2
for i in range(3):
    capacitor(stage[i] + 2.9, cap_y, 5, 1.33, f"a{i + 1}", "vss", turned=True)
capacitor(ring_start, cap_y + 7.0, 8, 8, "a3", "bin")

# links between the tracks of one net, left of the rows
links = {}
for k, net in enumerate(tracks):
    if tracks.count(net) > 1 and net not in links:
        links[net] = -GRID * (len(links) + 1)
span = {}
for net, x, y, layer in drops:
    low, high = span.get(net, (x, x))
    span[net] = (min(low, x), max(high, x))
for net, x in links.items():
    span[net] = (min(span[net][0], x), span[net][1])
ring_span = (min(span[f"a{i}"][0] for i in (1, 2, 3)), max(span[f"a{i}"][1] for i in (1, 2, 3)))
for i in (1, 2, 3):
    span[f"a{i}"] = ring_span

# tracks, on metal4
for net, y in zip(tracks, track_y):
    low, high = span[net]
    rect("m4", low - 0.2, y - 0.15, high + 0.2, y + 0.15)
for net, x in links.items():
    ys = [y for n, y in zip(tracks, track_y) if n == net]
    rect("m3", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
    for y in ys:
        square("v3", x, y, 0.095)


# drops, on metal3, to the nearest track of their net
def nearest(net, y):
    return min((t for n, t in zip(tracks, track_y) if n == net), key=lambda t: abs(t - y))


for net, x, y, layer in drops:
    if layer == "m1":
        square("v1", x, y, 0.095)
        square("m2", x, y, 0.2)
    if layer in ("m1", "m2"):
        square("v2", x, y, 0.095)
    end = nearest(net, y)
    rect("m3", x - 0.15, min(y, end) - 0.2, x + 0.15, max(y, end) + 0.2)
    square("v3", x, end, 0.095)

# ports
for net in ("vdda", "vss", "ictl", "ckv"):
    y = track_y[tracks.index(net)]
    x = span[net][0]
    rect("m4pin", x - 0.2, y - 0.15, x + 0.4, y + 0.15)
    top.shapes(L["m4pin"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

os.makedirs("build/layout", exist_ok=True)
layout.write(f"build/layout/{CELL}.gds")
