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
    "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "m4pin": (50, 2)}
GRID = 0.6
GAP = 0.9
L = {}
used = set()
drawn = {}


def start(name):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    L.update({key: layout.layer(*pair) for key, pair in LAYERS.items()})
    drawn.update(layout=layout, top=top)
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


# columns: every vertical metal3 drop to the channel has its own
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
