"""Merges the fingers of an extracted cell into devices with a multiplier.

Magic writes one transistor for each finger it finds. Fingers that are exactly in parallel (same model, gate
and bulk, the same source and drain in either order, and equal sizes and junctions) become one device whose m
is their count, so a deck evaluates one device where the layout has many. Capacitors and every other element
are kept as they are.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRANSISTOR = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)

# a source-drain swap also swaps these
DRAIN_SOURCE_PAIRS = (("ad", "as"), ("pd", "ps"))


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def split_instance(number, line):
    tokens = line.split()
    positional, parameters = [], {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            if not key or not text:
                raise NetlistError(f"line {number}: bad parameter {token}")
            parameters[key.lower()] = text
        elif parameters:
            raise NetlistError(f"line {number}: {token} after the parameters")
        else:
            positional.append(token)
    return tokens[0], positional, parameters


def transistor(number, line):
    """The device's merge key and its multiplier, or None for any element that is not a kit transistor."""
    name, positional, parameters = split_instance(number, line)
    if name[0].lower() != "x" or not positional or not TRANSISTOR.match(positional[-1]):
        return None
    if len(positional) != 5:
        raise NetlistError(f"line {number}: {name} needs drain, gate, source, bulk and model")
    drain, gate, source, bulk, model = positional
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"line {number}: {name} has no {key}")
    sizes = {}
    for key, text in parameters.items():
        try:
            sizes[key] = value(text)
        except NetlistError:
            raise NetlistError(f"line {number}: {name} has {key}={text}, which is not a number") from None
    multiplier = sizes.pop("m", 1.0)
    if multiplier <= 0:
        raise NetlistError(f"line {number}: {name} has m={parameters['m']}")
    if source < drain:
        drain, source = source, drain
        for first, second in DRAIN_SOURCE_PAIRS:
            pair = sizes.pop(first, None), sizes.pop(second, None)
            if pair[1] is not None:
                sizes[first] = pair[1]
            if pair[0] is not None:
                sizes[second] = pair[0]

    # twelve digits, so that 95f and 0.095p are one size
    shape = tuple(sorted((key, float(f"{size:.12g}")) for key, size in sizes.items()))
    return (model.lower(), gate, bulk, drain, source, shape), multiplier


def with_multiplier(line, count):
    tokens = [token for token in line.split() if not token.lower().startswith("m=")]
    text = str(int(count)) if float(count).is_integer() else repr(count)
    return " ".join(tokens + [f"m={text}"])


def reduce(text):
    """Returns the reduced netlist, the number of transistors read and the number written."""
    lines = logical_lines(text)
    subcircuits = [line for _, line in lines if line.lower().startswith(".subckt")]
    ends = [line for _, line in lines if line.lower().startswith(".ends")]
    if len(subcircuits) != 1 or len(ends) != 1:
        raise NetlistError("expected exactly one .subckt and one .ends")

    groups, order, read = {}, [], 0
    for number, line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.startswith("."):
            order.append(("line", line))
            continue
        found = transistor(number, stripped)
        if found is None:
            if len(stripped.split()) < 3:
                raise NetlistError(f"line {number}: element with too few fields: {stripped}")
            order.append(("line", line))
            continue
        read += 1
        key, multiplier = found
        if key in groups:
            groups[key][1] += multiplier
        else:
            groups[key] = [stripped, multiplier]
            order.append(("device", key))
    if read == 0:
        raise NetlistError("no transistor in the netlist")

    out = [f"* parallel fingers merged by layout/reduce_netlist.py, {read} transistors into {len(groups)}"]
    for kind, item in order:
        if kind == "line":
            out.append(item)
        else:
            first, count = groups[item]
            out.append(with_multiplier(first, count))
    return "\n".join(out) + "\n", read, len(groups)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: reduce_netlist.py EXTRACTED REDUCED")
    source, target = Path(arguments[0]), Path(arguments[1])
    try:
        text, read, written = reduce(source.read_text())
    except (OSError, NetlistError) as error:
        raise SystemExit(f"reduce_netlist: {source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{target}: {read} transistors merged into {written}")


if __name__ == "__main__":
    main(sys.argv[1:])
