"""Area of each analog block and of the IP: drawn blocks from their layouts, the others estimated from their
devices' footprints under the kit's layout rules."""

import argparse
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
         / "rule_decks" / "sg13g2_tech_default.json")
TOP = "catch_step_analog"

# Act.b activ space, Cnt.a contact width, Cnt.c activ and Cnt.d poly enclosure of a contact, Cnt.f contact to
# gate, Gat.b poly space, Gat.c end cap, NW.c well enclosure of P+ activ, NW.d well space to N+ activ,
# Rppd.b pSD enclosure of the resistor, Rppd.c salicide block to contact, MIM.c Metal5 enclosure of MIM,
# MIM.g largest MIM of one device
RULE_NAMES = ("Act_b", "Cnt_a", "Cnt_c", "Cnt_d", "Cnt_f", "Gat_b", "Gat_c", "NW_c", "NW_d",
              "Rppd_b", "Rppd_c", "Mim_c", "Mim_g")

# Share of a block's area that its devices' footprints fill. MOS and rppd take the lower of the two drawn
# blocks' shares (the ring's 0.35 and the coarse DAC's 0.15, from --calibrate), because routing, taps and
# bus channels take the rest. MIM parts tile with their Metal5 margins already counted, and a tenth is left
# for their feeds. MIM above devices is counted beside them, so the estimate errs large.
FILL = {"mos": 0.15, "rppd": 0.15, "cap_cmim": 0.9}

# routed logic of the clean-clone CI run of commit ad10ed0 (flow bench, doc/flow.rst)
LOGIC_CELLS_UM2 = 186226

DEVICES = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "rppd": "rppd", "cap_cmim": "cap_cmim"}
PINS = {"mos": 4, "rppd": 3, "cap_cmim": 2}
KEYS = {"mos": {"w", "l", "ng", "m"}, "rppd": {"w", "l", "m"}, "cap_cmim": {"w", "l", "m"}}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
CONDITION = re.compile(r"^\.if\s*\(\s*(\w+)\s*==\s*([-+.\w]+)\s*\)$", re.IGNORECASE)


class AreaError(ValueError):
    """A netlist, rule file or layout that can't give an area."""


def number(text, where="value"):
    match = NUMBER.match(text.strip())
    if not match:
        raise AreaError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def read_rules(path=RULES):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such rule file")
    try:
        table = json.loads(path.read_text())["drc_rules"]
        return {name: float(table[name]) for name in RULE_NAMES}
    except (ValueError, KeyError, TypeError) as error:
        raise AreaError(f"{path}: no value for rule {error}") from error


def logical_lines(path):
    """Lines with comments dropped and continuations joined, each with its line number."""
    lines = []
    for index, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = re.split(r"[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{index}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((index, line))
    return lines


def read_subckts(path):
    """Subcircuits of one file: name to (ports, default parameters, body lines, file)."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such netlist")
    found = {}
    current = None
    for line_number, line in logical_lines(path):
        where = f"{path}:{line_number}"
        words = line.lower().split()
        if words[0] == ".subckt":
            if current or len(words) < 2:
                raise AreaError(f"{where}: a .subckt inside another or without a name")
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = (words[1], ports, defaults, [])
        elif words[0] == ".ends":
            if not current:
                raise AreaError(f"{where}: .ends without .subckt")
            if current[0] in found:
                raise AreaError(f"{where}: subcircuit {current[0]} is defined twice")
            found[current[0]] = (current[1], current[2], current[3], where)
            current = None
        elif current:
            current[3].append((where, line.lower()))
        else:
            raise AreaError(f"{where}: '{line}' outside a subcircuit")
    if current:
        raise AreaError(f"{path}: .subckt {current[0]} has no .ends")
    return found


def taken(body, parameters):
    """Body lines of the .if branches that the parameters select; only `.if (name == value)` is read."""
    kept = []
    stack = []
    for where, line in body:
        word = line.split()[0]
        if word == ".if":
            match = CONDITION.match(line)
            if not match or match.group(1) not in parameters:
                raise AreaError(f"{where}: can't decide '{line}'")
            stack.append(number(parameters[match.group(1)], where) == number(match.group(2), where))
        elif word == ".else":
            if not stack:
                raise AreaError(f"{where}: .else without .if")
            stack[-1] = not stack[-1]
        elif word == ".endif":
            if not stack:
                raise AreaError(f"{where}: .endif without .if")
            stack.pop()
        elif all(stack):
            kept.append((where, line))
    if stack:
        raise AreaError(f"{body[-1][0]}: .if without .endif")
    return kept


def footprint(kind, size, rules):
    """Area of one device (m of 1) in um2, from w and l in um and its fingers."""
    r = rules
    if kind == "mos":
        finger = max(size["w"] / size["ng"], r["Cnt_a"] + 2 * r["Cnt_c"])
        pitch = r["Cnt_a"] + 2 * r["Cnt_f"]
        length = size["ng"] * size["l"] + (size["ng"] - 1) * pitch + 2 * (r["Cnt_a"] + r["Cnt_f"] + r["Cnt_c"])
        if size["pmos"]:
            margin = 2 * r["NW_c"] + r["NW_d"]
            return (length + margin) * (finger + margin)
        return (length + r["Act_b"]) * (finger + 2 * r["Gat_c"] + r["Gat_b"])
    if kind == "rppd":
        head = r["Rppd_c"] + r["Cnt_a"] + r["Cnt_d"]
        return (size["w"] + 2 * r["Rppd_b"]) * (size["l"] + 2 * head + 2 * r["Rppd_b"])
    if kind == "cap_cmim":
        # a plate over the kit's largest is drawn as equal parts of the same shape
        parts = math.ceil(size["w"] * size["l"] / r["Mim_g"])
        side = 1 / math.sqrt(parts)
        return parts * (size["w"] * side + 2 * r["Mim_c"]) * (size["l"] * side + 2 * r["Mim_c"])
    raise AreaError(f"no footprint for {kind}")


def instance(where, words):
    """Nodes, model and settings of an x line, which gives its settings after the model."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if len(plain) < 3 or plain != list(range(len(plain))):
        raise AreaError(f"{where}: '{' '.join(words)}' has no model, or settings before it")
    settings = {}
    for word in words[len(plain):]:
        key, _, value = word.partition("=")
        if not key or not value or key in settings:
            raise AreaError(f"{where}: can't read the setting '{word}'")
        settings[key] = value
    return words[1:len(plain) - 1], words[len(plain) - 1], settings


def whole(where, name, text):
    value = number(text, where)
    if value < 1 or value != int(value):
        raise AreaError(f"{where}: {name} must be a whole number of at least 1")
    return int(value)


def device(where, nodes, model, settings, rules):
    kind = DEVICES[model]
    if len(nodes) != PINS[kind]:
        raise AreaError(f"{where}: {model} takes {PINS[kind]} nodes, not {' '.join(nodes)}")
    unknown = set(settings) - KEYS[kind]
    if unknown:
        raise AreaError(f"{where}: {model} takes no {' '.join(sorted(unknown))}")
    if not {"w", "l"} <= set(settings):
        raise AreaError(f"{where}: {model} needs w and l")
    size = {key: number(settings[key], where) * 1e6 for key in ("w", "l")}
    if size["w"] <= 0 or size["l"] <= 0:
        raise AreaError(f"{where}: w and l must be positive")
    size["ng"] = whole(where, "ng", settings.get("ng", "1"))
    size["pmos"] = model == "sg13_lv_pmos"
    return whole(where, "m", settings.get("m", "1")) * footprint(kind, size, rules)


class Netlist:
    def __init__(self, paths, rules):
        self.rules = rules
        self.subckts = {}
        for path in paths:
            for name, definition in read_subckts(path).items():
                if name in self.subckts:
                    raise AreaError(f"{definition[3]}: subcircuit {name} is defined twice")
                self.subckts[name] = definition

    def devices(self, name, parameters=None, stop=()):
        """Device footprints by kind in um2, through the levels below; subcircuits in stop are
        counted as instances, by name."""
        if name not in self.subckts:
            raise AreaError(f"no subcircuit {name}")
        _, defaults, body, _ = self.subckts[name]
        values = {**defaults, **(parameters or {})}
        total = {kind: 0.0 for kind in PINS}
        instances = {}
        for where, line in taken(body, values):
            words = line.split()
            if words[0][0] == "c":
                continue  # wire-load estimate
            if words[0][0] != "x":
                raise AreaError(f"{where}: '{line}' is no kit device or subcircuit")
            nodes, model, settings = instance(where, words)
            if model in DEVICES:
                total[DEVICES[model]] += device(where, nodes, model, settings, self.rules)
                continue
            if model not in self.subckts:
                raise AreaError(f"{where}: unknown device or subcircuit {model}")
            count = whole(where, "m", settings.pop("m", "1"))
            if len(nodes) != len(self.subckts[model][0]):
                raise AreaError(f"{where}: {model} takes {len(self.subckts[model][0])} nodes")
            if model in stop:
                instances[model] = instances.get(model, 0) + count
                continue
            below, inner = self.devices(model, settings, stop)
            for kind in total:
                total[kind] += count * below[kind]
            for block, times in inner.items():
                instances[block] = instances.get(block, 0) + count * times
        return total, instances


def estimate(total):
    return sum(total[kind] / FILL[kind] for kind in total)


def drawn_area(path):
    """The top cell's bounding box in um2."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such layout")
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"{path}: unreadable layout ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise AreaError(f"{path}: needs one top cell with shapes")
    box = tops[0].dbbox()
    return box.width() * box.height()


def drawn_layouts(config):
    """Block name to layout path for every [[cell]] with a layout key."""
    config = Path(config)
    if not config.is_file():
        raise AreaError(f"{config}: no such configuration")
    cells = tomllib.loads(config.read_text()).get("cell", [])
    return {cell["name"]: ROOT / cell["layout"] for cell in cells if "layout" in cell}


def areas(spice_dir, layouts, rules, top=TOP):
    """Rows of (block, area in um2, source, device footprints) and the IP's analog total."""
    spice_dir = Path(spice_dir)
    paths = sorted(spice_dir.glob("*.sp"))
    if not paths:
        raise AreaError(f"{spice_dir}: no netlists")
    netlist = Netlist(paths, rules)
    blocks = [path.stem for path in paths if path.stem != top]
    if len(blocks) == len(paths):
        raise AreaError(f"{spice_dir}: no {top}.sp")
    for block in blocks:
        if block not in netlist.subckts:
            raise AreaError(f"{spice_dir / block}.sp does not define subcircuit {block}")
    extra = sorted(set(layouts) - set(blocks))
    if extra:
        raise AreaError(f"{', '.join(extra)} has a layout but no netlist in {spice_dir}")
    rows = []
    for block in blocks:
        total, _ = netlist.devices(block)
        if block in layouts:
            rows.append((block, drawn_area(layouts[block]), "layout", total))
        else:
            rows.append((block, estimate(total), "estimate", total))
    own, instances = netlist.devices(top, stop=set(blocks))
    if sorted(instances) != sorted(blocks) or any(times != 1 for times in instances.values()):
        raise AreaError(f"{top} must hold each block once, not {instances}")
    rows.append(("decoupling", estimate(own), "estimate", own))
    for block, area, _, _ in rows:
        if not area > 0:
            raise AreaError(f"{block} has no area")
    return rows, sum(row[1] for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", default=ROOT / "spice")
    parser.add_argument("--config", default=ROOT / "signoff" / "catch_step.toml")
    parser.add_argument("--calibrate", action="store_true",
                        help="also print each drawn block's device footprints against its drawn area")
    args = parser.parse_args(argv)
    try:
        rules = read_rules()
        layouts = drawn_layouts(args.config)
        rows, analog = areas(args.spice, layouts, rules)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"{'block':<16}{'area um2':>12}  source         mos      rppd  cap_cmim (footprints, um2)")
    for block, area, source, total in rows:
        print(f"{block:<16}{area:>12.0f}  {source:<9}{total['mos']:>9.0f}{total['rppd']:>9.0f}"
              f"{total['cap_cmim']:>9.0f}")
        if args.calibrate and source == "layout":
            share = (total["mos"] + total["rppd"]) / area
            print(f"  {block}: mos and rppd footprints fill {share:.2f} of the drawn area")
    print(f"analog_um2 = {analog:.0f}")
    print(f"logic_cells_um2 = {LOGIC_CELLS_UM2}")
    print(f"ip_um2 = {analog + LOGIC_CELLS_UM2:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
