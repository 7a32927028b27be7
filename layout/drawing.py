import os
import sys

import klayout.db as db

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(tech, "python"))
sys.path.append(os.path.join(tech, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "m1": (8, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0),
    "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "m2pin": (10, 2), "m4pin": (50, 2)}
VIAS = {("m1", "m2"): "v1", ("m2", "m3"): "v2", ("m3", "m4"): "v3"}
GRID = 0.6
GAP = 0.9
STRAPS = (-0.47, -0.99)
L = {}
used = set()
drawn = {}
drops = []


def start(name):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    L.update({key: layout.layer(*pair) for key, pair in LAYERS.items()})
    drawn.update(layout=layout, top=top, name=name)
    return layout, top


def rect(layer, x0, y0, x1, y1):
    drawn["top"].shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def place(kind, x, y, flip=False, **params):
    cell = drawn["layout"].create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
    drawn["top"].insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


def shapes(cell, layer):
    found = cell.begin_shapes_rec(L[layer])
    while not found.at_end():
        yield found.shape().dbbox().transformed(found.dtrans())
        found.next()


# columns: every vertical metal3 drop has its own
def column(lo, hi, prefer):
    options = [c for c in range(int(lo / GRID) - 1, int(hi / GRID) + 2)
               if lo <= c * GRID <= hi and c not in used]
    if not options:
        return None
    best = min(options, key=lambda c: abs(c * GRID - prefer))
    used.add(best)
    return best * GRID


def take(lo, hi, prefer):
    while True:
        x = column(lo, hi, prefer)
        if x is not None:
            return x
        hi += GRID


# stacked metals with via arrays where they overlap
def bus(layers, x0, y0, x1, y1, pitch=0.6):
    for layer in layers:
        rect(layer, x0, y0, x1, y1)
    for lower, upper in zip(layers, layers[1:]):
        count_x, count_y = int((x1 - x0 - 0.2) / pitch), int((y1 - y0 - 0.2) / pitch)
        for i in range(max(count_x, 1)):
            for j in range(max(count_y, 1)):
                x = (x0 + x1) / 2 + (i - (count_x - 1) / 2) * pitch
                y = (y0 + y1) / 2 + (j - (count_y - 1) / 2) * pitch
                square(VIAS[lower, upper], x, y, 0.095)


# fingers, gate bar on the far side of the active from the straps; levels are measured from the active edge
def mos(kind, x0, base, flip, w, l, ng, levels=STRAPS):
    sign = -1 if flip else 1

    def at(v):
        return base + sign * v

    cell = place(kind, x0, base, flip, w=f"{w:.2f}u", l=f"{l:.2f}u", ng=ng)
    height = cell.bbox_per_layer(L["activ"]).top * drawn["layout"].dbu
    fingers = sorted({(b.left, b.right) for b in shapes(cell, "poly")})
    stripes = sorted({x0 + (b.left + b.right) / 2 for b in shapes(cell, "m1")})
    contacts = [x0 + (a + b) / 2 for a, b in fingers]

    rect("poly", min(x0 + fingers[0][0], contacts[0] - 0.15), at(height + 0.08),
         max(x0 + fingers[-1][1], contacts[-1] + 0.15), at(height + 0.52))
    for cx in contacts:
        rect("cont", cx - 0.08, at(height + 0.23), cx + 0.08, at(height + 0.39))
    for i, sx in enumerate(stripes):
        level = levels[1 - i % 2]
        rect("m1", sx - 0.08, at(0.1), sx + 0.08, at(level - 0.145))
        rect("m1", sx - 0.105, at(level - 0.145), sx + 0.105, at(level + 0.145))
        square("v1", sx, at(level), 0.095)
    return {"gate": (contacts[0] - 0.13, contacts[-1] + 0.13, at(height + 0.31)),
            "drain": (stripes[1], stripes[1::2][-1], at(levels[0])),
            "source": (stripes[0], stripes[0::2][-1], at(levels[1])),
            "right": stripes[-1] + 0.15}


def strap(low, high, y):
    rect("m2", low - 0.15, y - 0.15, max(high + 0.15, low + 0.35), y + 0.15)


# a device wired by metal3 drops; a railed source ends on its strap, which the caller joins to a bus
def device(kind, x0, base, flip, nets, w, l, ng, levels=STRAPS, railed=(), count=1):
    drain, gate, source = nets
    pins = mos(kind, x0, base, flip, w, l, ng, levels)
    right = pins["right"]
    low, high, y = pins["gate"]
    gate_x = take(x0, right, (low + high) / 2)
    rect("m1", min(low, gate_x - 0.2), y - 0.12, max(high, gate_x + 0.2), y + 0.12)
    square("v1", gate_x, y, 0.095)
    square("m2", gate_x, y, 0.2)
    drops.append((gate, gate_x, y, "m2"))
    far = gate_x
    for net, key in ((drain, "drain"), (source, "source")):
        low, high, y = pins[key]
        if key == "source" and net in railed:
            strap(low, high, y)
            continue
        xs = [take(x0, right, low + (high - low) * (k + 0.5) / count) for k in range(count)]
        strap(min(low, *xs), max(high, *xs), y)
        drops.extend((net, x, y, "m2") for x in xs)
        far = max(far, *xs)
    return max(right, far + 0.2)


# each row keeps its gate bars on one line, and its straps at fixed heights if given
def row(devices, kind, line, flip, start, straps=None, **options):
    x = start
    starts = {}
    for name, nets, w, l, ng in devices:
        height = max(w / ng, 0.3) + 0.52
        base = line + height if flip else line - height
        if straps:
            sign = -1 if flip else 1
            options["levels"] = tuple((y - base) * sign for y in straps)
        starts[name] = x
        right = device(kind, x, base, flip, nets, w, l, ng, **options)
        x = GRID * round((right + GAP) / GRID + 0.5)
    return x, starts


# MIM with its top plate brought out on topmetal1 beside it
def capacitor(x, y, w, l, plus, minus):
    place("cmim", x, y, w=f"{w:.2f}u", l=f"{l:.2f}u")
    bottom_x = take(x, x + w, x + w / 2)
    square("v4", bottom_x, y - 0.35, 0.095)
    square("m4", bottom_x, y - 0.35, 0.2)
    square("v3", bottom_x, y - 0.35, 0.095)
    drops.append((minus, bottom_x, y - 0.35, "m3"))
    island_x = take(x + w + 1.15, x + w + 1.15, x + w + 1.15)
    island_y = y + l / 2
    rect("tm1", x - 0.02, island_y - 0.82, island_x + 0.82, island_y + 0.82)
    square("tv1", island_x, island_y, 0.21)
    square("m5", island_x, island_y, 0.31)
    square("v4", island_x, island_y, 0.095)
    square("m4", island_x, island_y, 0.2)
    square("v3", island_x, island_y, 0.095)
    drops.append((plus, island_x, island_y, "m3"))
    return island_x + 0.82


def spans():
    span = {}
    for net, x, y, layer in drops:
        low, high = span.get(net, (x, x))
        span[net] = (min(low, x), max(high, x))
    return span


# tracks on metal4, links between a net's tracks on metal3, and each drop to its net's nearest track
def wire(levels, span, links):
    for net, ys in levels.items():
        low, high = span[net]
        for y in ys:
            rect("m4", low - 0.2, y - 0.15, max(high, low + 1.0) + 0.2, y + 0.15)
    for net, x in links.items():
        ys = levels[net]
        rect("m3", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
        for y in ys:
            square("v3", x, y, 0.095)
    for net, x, y, layer in drops:
        if layer == "m1":
            square("v1", x, y, 0.095)
            square("m2", x, y, 0.2)
        if layer in ("m1", "m2"):
            square("v2", x, y, 0.095)
        end = min(levels[net], key=lambda t: abs(t - y))
        rect("m3", x - 0.15, min(y, end) - 0.2, x + 0.15, max(y, end) + 0.2)
        square("v3", x, end, 0.095)


def label(net, x, y, layer="m4"):
    rect(f"{layer}pin", x - 0.2, y - 0.15, x + 0.4, y + 0.15)
    drawn["top"].shapes(L[f"{layer}pin"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def save():
    os.makedirs("build/layout", exist_ok=True)
    drawn["layout"].write(f"build/layout/{drawn['name']}.gds")
