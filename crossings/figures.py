import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^({NUMBER})(?:\.\.({NUMBER}))?$")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
MORE = re.compile(r" and \d+ more$")
ROW = re.compile(rf"^row (\w+), (met|missed)(?: on the [a-z ]+)?: ({NUMBER})(?: (\S+))? \(([^()]+)\) at (\S+)$")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.+)$")


class FigureError(Exception):
    pass


def read_figures(text, bench, corner):
    """Figures of one bench at one corner from signoff sim's summary line, as name: (least, greatest).

    signoff shortens a long line to its first figures and says how many it left out, so a figure
    that is not found here may still have been printed by the deck.
    """
    prefix = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        raise FigureError(f"no figures of {bench} at {corner}")
    if len(lines) > 1:
        raise FigureError(f"{len(lines)} figure lines of {bench} at {corner}")

    body = MORE.sub("", lines[0][len(prefix):].strip())
    if not body:
        raise FigureError(f"an empty figure line of {bench} at {corner}")
    if body.startswith("ngspice:") or "=" not in body:
        raise FigureError(f"{bench} at {corner} gave no figures: {body}")

    figures = {}
    for item in body.split(", "):
        name, equals, value = item.partition("=")
        match = VALUE.match(value.strip())
        if not equals or not NAME.match(name.strip()) or not match:
            raise FigureError(f"garbled figure {item!r} of {bench} at {corner}")
        least = float(match.group(1))
        greatest = float(match.group(2)) if match.group(2) else least
        if not (math.isfinite(least) and math.isfinite(greatest)) or greatest < least:
            raise FigureError(f"garbled figure {item!r} of {bench} at {corner}")
        if name.strip() in figures:
            raise FigureError(f"figure {name.strip()} of {bench} at {corner} printed twice")
        figures[name.strip()] = (least, greatest)
    return figures


def read_deck_figures(text, names):
    """Named figures that a deck echoed as 'name = value' in its own run log, for those the summary left out."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or name not in names:
            continue
        match = VALUE.match(value.strip())
        if not match or match.group(2) or not math.isfinite(float(match.group(1))):
            raise FigureError(f"garbled figure line {line!r} in the deck's log")
        if name in figures:
            raise FigureError(f"figure {name} printed twice in the deck's log")
        figures[name] = (float(match.group(1)), float(match.group(1)))
    return figures


def read_rows(text, corner):
    """signoff's verdict on each row at one corner, as name: dict(status, value, unit, limit, source)."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        found = ROW.match(line)
        unmeasured = UNMEASURED.match(line)
        if found:
            name, status, value, unit, limit, where = found.groups()
            if where != corner or not math.isfinite(float(value)):
                raise FigureError(f"garbled row line {line!r}")
            entry = dict(status=status, value=float(value), unit=unit or "", limit=limit)
        elif unmeasured:
            name = unmeasured.group(1)
            entry = dict(status="not measured", value=None, unit="", limit="", reason=unmeasured.group(2))
        else:
            raise FigureError(f"garbled row line {line!r}")
        if name in rows:
            raise FigureError(f"row {name} printed twice")
        rows[name] = entry
    return rows


def read_source(text):
    """Whether signoff simulated the schematics or the extracted netlists, from its closing line."""
    closing = [line for line in text.splitlines() if line.startswith("Not a sign-off. ")]
    if len(closing) != 1:
        raise FigureError("no closing line from signoff sim")
    words = closing[0][len("Not a sign-off. "):]
    if words.startswith("Schematic of "):
        return "schematic"
    if words.startswith("Extracted netlists"):
        return "extracted"
    raise FigureError(f"an unknown source in {closing[0]!r}")


def judge(figures, name, least=None, greatest=None):
    """The worst reading of one figure against its limits, and whether it holds; a missing figure fails."""
    if least is None and greatest is None:
        raise FigureError(f"no limit for {name}")
    if name not in figures:
        return None, False

    low, high = figures[name]
    if least is not None and greatest is not None:
        worst = low if least - low > high - greatest else high
    elif least is not None:
        worst = low
    else:
        worst = high

    holds = (least is None or low >= least) and (greatest is None or high <= greatest)
    return worst, holds
