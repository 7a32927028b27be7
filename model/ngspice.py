"""Runs ngspice decks at a corner with the sign-off header and reads their figures."""

import os
import re
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
STOPPED = re.compile(r"^(tran )?simulation interrupted$")
CONDITION = re.compile(r"condition met: stop\s+when")
ERROR = re.compile(r"^(Error|ERROR)\b|simulation interrupted|no such|doAnalyses: TRAN:|Timestep too small", re.I)


class SimulationError(RuntimeError):
    pass


def spiceinit(folder):
    """Writes the .spiceinit that loads the kit's compact models and one thread."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {PDK / 'osdi' / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def figures(text):
    """Reads every `name = number` line; a later line of the same name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def errors(log):
    """Lines that show a failed run. A transient interrupted by the deck's own `stop when` condition, as
    the dco bench does at each code change, is not a failure."""
    lines = log.splitlines()
    bad = []
    for index, line in enumerate(lines):
        if not ERROR.search(line):
            continue
        if STOPPED.search(line) and any(CONDITION.search(before) for before in lines[max(0, index - 4):index]):
            continue
        bad.append(line)
    return bad


def run(body, folder, name, header, netlist, extra=(), minutes=30):
    """Runs one deck (title line first) after the corner header and cells; returns its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    title, _, rest = body.partition("\n")
    deck = [title, Path(header).read_text(), f".include {Path(netlist).resolve()}"]
    deck += [f".include {Path(path).resolve()}" for path in extra]
    deck.append(rest)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = errors(log)
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(bad[:3])}")
    return figures(log)


def deck_body(path):
    """A project deck as text, with its .end kept (the header goes after its title)."""
    return Path(path).read_text()
