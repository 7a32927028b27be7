import os

import klayout.db as db

from drawing import GAP, GRID, L, place, rect, shapes, square, start, take, used

CELL = "dco_coarse_dac"
layout, top = start(CELL)
drops = []


# fingers, gate bar toward the channel, drain and source straps on metal2 away from it
def mos(kind, x0, base, flip, w, l, ng):
    sign = -1 if flip else 1

    def at(v):
        return base + sign * v

    cell = place(kind, x0, base, flip, w=f"{w:.2f}u", l=f"{l:.2f}u", ng=ng)
    height = cell.bbox_per_layer(L["activ"]).top * layout.dbu
    fingers = sorted({(b.left, b.right) for b in shapes(cell, "poly")})
    stripes = sorted({x0 + (b.left + b.right) / 2 for b in shapes(cell, "m1")})
    contacts = [x0 + (a + b) / 2 for a, b in fingers]

    rect("poly", min(x0 + fingers[0][0], contacts[0] - 0.15), at(height + 0.08),
         max(x0 + fingers[-1][1], contacts[-1] + 0.15), at(height + 0.52))
    for cx in contacts:
        rect("cont", cx - 0.08, at(height + 0.23), cx + 0.08, at(height + 0.39))
    levels = (-0.47, -0.99)
    for i, sx in enumerate(stripes):
        level = levels[1 - i % 2]
        rect("m1", sx - 0.08, at(0.1), sx + 0.08, at(level - 0.145))
        rect("m1", sx - 0.105, at(level - 0.145), sx + 0.105, at(level + 0.145))
        square("v1", sx, at(level), 0.095)
    return {"gate": (contacts[0] - 0.13, contacts[-1] + 0.13, at(height + 0.31)),
            "drain": (stripes[1], stripes[1::2][-1], at(levels[0])),
            "source": (stripes[0], stripes[0::2][-1], at(levels[1])),
            "right": stripes[-1] + 0.15}


def gate_strap(low, high, y):
    rect("m1", low, y - 0.12, high, y + 0.12)


def strap(low, high, y):
    rect("m2", low - 0.15, y - 0.15, max(high + 0.15, low + 0.35), y + 0.15)


# a device in a main row, wired by drops to the channel
def device(kind, x0, base, flip, nets, w, l, ng):
    drain, gate, source = nets
    pins = mos(kind, x0, base, flip, w, l, ng)
    low, high, y = pins["gate"]
    gate_x = take(x0, pins["right"], (low + high) / 2)
    drain_x = take(x0, pins["right"], pins["drain"][0])
    source_x = take(x0, pins["right"], pins["source"][0])
    gate_strap(min(low, gate_x - 0.2), max(high, gate_x + 0.2), y)
    square("v1", gate_x, y, 0.095)
    square("m2", gate_x, y, 0.2)
    drops.append((gate, gate_x, y, "m2"))
    for net, key, x in ((drain, "drain", drain_x), (source, "source", source_x)):
        low, high, y = pins[key]
        strap(min(low, x), max(high, x), y)
        drops.append((net, x, y, "m2"))
    return max(pins["right"], gate_x + 0.2, drain_x + 0.2, source_x + 0.2)


def row(devices, kind, base, flip, start):
    x = start
    ends = {}
    for name, nets, w, l, ng in devices:
        ends[name] = x
        right = device(kind, x, base, flip, nets, w, l, ng)
        x = GRID * round((right + GAP) / GRID + 0.5)
    return x, ends


# cells interleaved across the row with dummies at both ends, mirrors in the middle
widths = [6.96, 7.08, 7.20, 7.79, 8.10, 8.42, 8.18, 8.50, 8.82, 9.14, 9.45, 9.74, 9.99, 10.19, 10.34, 10.42]
order = [0, 15, 2, 13, 4, 11, 6, 9, "xmb", "xmti", "xmtp", 8, 7, 10, 5, 12, 3, 14, 1]
dummy = ("dummy", ("vdda", "vdda", "vdda"), 8, 2, 1)
mirrors = {"xmb": ("xmb", ("iout", "iref", "vdda"), 17.6, 2, 2),
           "xmti": ("xmti", ("ti", "iref", "vdda"), 16, 2, 2),
           "xmtp": ("xmtp", ("nt", "nt", "vdda"), 16, 2, 2)}
pmos_devices = [dummy]
nmos_devices = []
for item in order:
    if item in mirrors:
        pmos_devices.append(mirrors[item])
        continue
    k = item
    pmos_devices.append((f"xmc{k}", (f"d{k}", "iref" if k < 6 else "nt", "vdda"), widths[k], 2, 1))
    pmos_devices.append((f"xdc{k}", (f"d{k}", f"c{k}", "vss"), 1, 0.13, 1))
pmos_devices.append(dummy)

# channel: control lines and tilt codes below, shielded gate lines next to the pmos row
upper = ["vss", "ti", "vss", "nt", "vdda", "iref", "vdda"]
channel_low = 5.4
lower_count = 30
track_y = [channel_low + GRID * k for k in range(lower_count + len(upper))]
pmos_base = track_y[-1] + 1.1 + max(widths) + 0.52

pmos_end, starts = row(pmos_devices, "pmos", pmos_base, True, GRID)

# switches under their cells, tilt switches after them
nmos_end = GRID
for k in sorted(range(16), key=lambda k: starts[f"xmc{k}"]):
    nmos_end, _ = row([(f"xsc{k}", (f"d{k}", f"c{k}", "iout"), 1, 0.13, 1)], "nmos", 0.0, False,
                      max(nmos_end, starts[f"xmc{k}"]))
switches = [(f"xst{k}", ("nt", f"tilt{k - 1}", f"t{k}"), 0.5, 0.13, 1) for k in (1, 2, 3, 4)]
nmos_end, _ = row(switches, "nmos", 0.0, False, nmos_end)
width = max(pmos_end, nmos_end)

# ties
place("ptap1", 0, -2.6, w=f"{width:.2f}u", l="1u")
drops.append(("vss", take(0, width, width / 2), -2.1, "m1"))
place("ntap1", 0, pmos_base + 1.6, w=f"{width:.2f}u", l="1u")
drops.append(("vdda", take(0, width, width / 2), pmos_base + 2.1, "m1"))
rect("nwell", -0.5, pmos_base - max(widths) - 0.31, width + 0.5, pmos_base + 2.84)

# tilt legs below the switches, one instance a row, large legs alternating around the small ones
legs = {"xmtd": ("ti", [10] * 10), "xmt0": ("nt", [10] * 8 + [5]), "xmt1": ("t1", [2]), "xmt2": ("t2", [4]),
        "xmt3": ("t3", [8]), "xmt4": ("t4", [10, 6])}
half = ["xmtd", "xmt0"] * 4 + ["xmtd"]
rows = half + ["xmt4", "xmt1", "xmt3", "xmt0", "xmt2", "xmt4"] + half
spines = ["vss", "ti", "nt", "t1", "t2", "t3", "t4"]
spine_x = {net: -GRID * (k + 1) for k, net in enumerate(spines)}
used.update(round(x / GRID) for x in spine_x.values())
taken = {name: 0 for name in legs}
y = -4.2
spine_low = y
for index, name in enumerate(rows):
    net, counts = legs[name]
    fingers = counts[taken[name]]
    taken[name] += 1
    if index % 4 == 0:
        place("ptap1", 0, y - 1.0, w="84u", l="1u")
        rect("m1", spine_x["vss"] - 0.2, y - 0.62, 0.5, y - 0.38)
        square("v1", spine_x["vss"], y - 0.5, 0.095)
        square("m2", spine_x["vss"], y - 0.5, 0.2)
        square("v2", spine_x["vss"], y - 0.5, 0.095)
        spine_low = y - 0.5
        y -= 2.6
    pins = mos("nmos", 0.0, y, True, fingers * 0.5, 8, fingers)
    low, high, gy = pins["gate"]
    gate_strap(spine_x["ti"] - 0.2, high, gy)
    square("v1", spine_x["ti"], gy, 0.095)
    square("m2", spine_x["ti"], gy, 0.2)
    square("v2", spine_x["ti"], gy, 0.095)
    for key, target in (("drain", net), ("source", "vss")):
        low, high, sy = pins[key]
        strap(spine_x[target], high, sy)
        square("v2", spine_x[target], sy, 0.095)
    spine_low = min(spine_low, gy, pins["source"][2])
    y -= 3.0
for net, x in spine_x.items():
    drops.append((net, x, spine_low, "m3"))


# tilt hold capacitor above the pmos row
def capacitor(x, y, w, l, plus, minus):
    place("cmim", x, y, w=f"{w:.2f}u", l=f"{l:.2f}u")

    # bottom plate down from its margin
    bottom_x = take(x, x + w, x + w / 2)
    square("v4", bottom_x, y - 0.35, 0.095)
    square("m4", bottom_x, y - 0.35, 0.2)
    square("v3", bottom_x, y - 0.35, 0.095)
    drops.append((minus, bottom_x, y - 0.35, "m3"))

    # top plate out on topmetal1, down beside the plate
    island_x = take(x + w + 1.15, x + w + 1.15, x + w + 1.15)
    island_y = y + l / 2
    rect("tm1", x - 0.02, island_y - 0.82, island_x + 0.82, island_y + 0.82)
    square("tv1", island_x, island_y, 0.21)
    square("m5", island_x, island_y, 0.31)
    square("v4", island_x, island_y, 0.095)
    square("m4", island_x, island_y, 0.2)
    square("v3", island_x, island_y, 0.095)
    drops.append((plus, island_x, island_y, "m3"))


capacitor(GRID * round(width / 2 / GRID) - 18, pmos_base + 4.0, 36, 36, "nt", "vdda")

# track spans, then the lower band packed left to right
span = {}
for net, x, y, layer in drops:
    low, high = span.get(net, (x, x))
    span[net] = (min(low, x), max(high, x))
links = {"vss": -GRID * (len(spines) + 1), "vdda": -GRID * (len(spines) + 2)}
for net, x in links.items():
    span[net] = (min(span[net][0], x), span[net][1])
levels = {net: [] for net in span}
for net, y in zip(upper, track_y[lower_count:]):
    levels[net].append(y)
ends = [None] * lower_count
for net in sorted((n for n in span if n not in upper), key=lambda n: span[n][0]):
    slot = next(k for k in range(lower_count) if ends[k] is None or ends[k] + 1.0 < span[net][0])
    ends[slot] = max(span[net][1], span[net][0] + 1.0)
    levels[net].append(track_y[slot])

# tracks, on metal4
for net, ys in levels.items():
    low, high = span[net]
    high = max(high, low + 1.0)
    for y in ys:
        rect("m4", low - 0.2, y - 0.15, high + 0.2, y + 0.15)
for net, x in links.items():
    ys = levels[net]
    rect("m3", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
    for y in ys:
        square("v3", x, y, 0.095)

# drops, on metal3, to the nearest track of their net
for net, x, y, layer in drops:
    if layer == "m1":
        square("v1", x, y, 0.095)
        square("m2", x, y, 0.2)
    if layer in ("m1", "m2"):
        square("v2", x, y, 0.095)
    end = min(levels[net], key=lambda t: abs(t - y))
    rect("m3", x - 0.15, min(y, end) - 0.2, x + 0.15, max(y, end) + 0.2)
    square("v3", x, end, 0.095)

# ports
ports = ["vdda", "vss", "iref", "iout"] + [f"tilt{k}" for k in range(4)] + [f"c{k}" for k in range(16)]
for net in ports:
    y = levels[net][0]
    x = span[net][0]
    rect("m4pin", x - 0.2, y - 0.15, x + 0.4, y + 0.15)
    top.shapes(L["m4pin"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

os.makedirs("build/layout", exist_ok=True)
layout.write(f"build/layout/{CELL}.gds")
