"""Runs a signoff sim command and prints the progress of the loop bench's runs from their run folders.

signoff sim shows a command bench's output only when the bench ends, so the reference cycles are read from
each run's trace.txt, which the cosimulation's logic flushes at every reference edge.
"""

import re
import subprocess
import sys
import time
from pathlib import Path

FREF = 50e6
POLL_SECONDS = 5
QUIET_SECONDS = 60
CYCLE_STRIDE = 10
TRACE_FIELDS = 10
LABELS = dict(settle="settling run", loop="transistor run", agree="stepped transistor run",
              model_plain="model run", model_step="stepped model run", dco="dco bench", tdc="tdc bench",
              start="start words on transistors")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$")
SCALE = dict(f=1e-15, p=1e-12, n=1e-9, u=1e-6)


class ProgressError(ValueError):
    """A run folder whose files can't be read as a loop run's."""


def out_folder(command):
    """The folder that the signoff command writes into, from its --out option."""
    for index, word in enumerate(command):
        if word == "--out" and index + 1 < len(command):
            return Path(command[index + 1])
        if word.startswith("--out="):
            return Path(word.split("=", 1)[1])
    raise ProgressError("the signoff command needs --out, the folder whose runs are followed")


def seconds(text):
    scale = SCALE.get(text[-1:], None)
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise ProgressError(f"{text!r} is not a time") from None


def logged_cycles(folder):
    """Trace lines that a run will log, one a reference edge up to its stop time, from its loop_params.sp."""
    path = Path(folder) / "loop_params.sp"
    if not path.is_file():
        raise ProgressError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = PARAM.match(line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    missing = [name for name in ("t_stop", "fref_first") if name not in values]
    if missing:
        raise ProgressError(f"{path}: no {', '.join(missing)}")
    span = seconds(values["t_stop"]) - seconds(values["fref_first"])
    if span <= 0:
        raise ProgressError(f"{path}: the run stops before its first reference edge")
    return int(span * FREF + 1e-6) + 1


def trace_cycle(line, previous):
    """The reference cycle of one trace line, which must follow the previous line's."""
    fields = line.split()
    if len(fields) != TRACE_FIELDS:
        raise ProgressError(f"unreadable trace line {line!r}")
    try:
        cycle = int(fields[0])
        float(fields[1])
        [int(field) for field in fields[2:]]
    except ValueError:
        raise ProgressError(f"unreadable trace line {line!r}") from None
    if previous is not None and cycle != previous + 1:
        raise ProgressError(f"trace line of cycle {cycle} follows cycle {previous}")
    return cycle


class Trace:
    """A trace.txt that grows; only whole lines are read, so a line that is being written waits."""

    def __init__(self, path):
        self.path = Path(path)
        self.offset = 0
        self.cycle = None

    def read(self):
        with open(self.path, "rb") as file:
            file.seek(self.offset)
            text = file.read()
        whole = text[:text.rfind(b"\n") + 1]
        self.offset += len(whole)
        for line in whole.decode(errors="replace").splitlines():
            if line.strip() and not line.startswith("#"):
                self.cycle = trace_cycle(line, self.cycle)
        return self.cycle


class Run:
    def __init__(self, folder, now):
        self.folder = folder
        self.label = LABELS.get(folder.name, folder.name)
        self.started = now
        self.trace = None
        self.total = None
        self.first = None
        self.shown = None
        self.shown_at = now
        self.finished = False
        self.broken = False


class Watcher:
    """Follows the run folders under the out folder that were written after `since`."""

    def __init__(self, out, since, stream=sys.stderr):
        self.out = Path(out)
        self.since = since
        self.stream = stream
        self.runs = {}
        self.failures = []

    def say(self, now, text):
        print(f"{(now - self.since) / 60:5.1f} min  {text}", file=self.stream, flush=True)

    def fresh(self, path):
        try:
            return path.stat().st_mtime >= self.since
        except FileNotFoundError:
            return False

    def folders(self):
        """Run folders: ngspice.run writes NAME.sp into a folder named NAME, and the logic writes trace.txt."""
        if not self.out.is_dir():
            return []
        found = []
        for deck in self.out.rglob("*.sp"):
            if deck.stem == deck.parent.name and self.fresh(deck):
                found.append(deck.parent)
        return sorted(found)

    def poll(self, now):
        known = list(self.runs.values())
        for folder in self.folders():
            if folder not in self.runs:
                self.runs[folder] = Run(folder, now)

        # runs already known first, so a run's last cycles come before the start of the runs after it
        fresh = [run for run in self.runs.values() if run not in known]
        for run in known + fresh:
            if run in fresh:
                self.say(now, f"{run.label}: started")
            if not run.broken:
                try:
                    self.follow(run, now)
                except (ProgressError, OSError) as error:
                    run.broken = True
                    self.failures.append(f"{run.folder}: {error}")
                    self.say(now, f"{run.label}: {error}; no longer followed")

    def follow(self, run, now):
        trace = run.folder / "trace.txt"
        if run.trace is None and self.fresh(trace):
            run.trace = Trace(trace)
            run.total = logged_cycles(run.folder)
        if run.trace is not None:
            cycle = run.trace.read()
            if cycle is not None:
                self.show(run, cycle, now)
        if not run.finished and self.fresh(run.folder / f"{run.folder.name}.log"):
            run.finished = True
            cycles = f", {run.trace.cycle} reference cycles" if run.trace and run.trace.cycle else ""
            self.say(now, f"{run.label}: finished after {(now - run.started) / 60:.1f} min{cycles}")

    def show(self, run, cycle, now):
        if run.first is None:
            run.first = (cycle, now)
        if run.shown is not None and cycle == run.shown:
            return
        due = run.shown is None or cycle - run.shown >= CYCLE_STRIDE or now - run.shown_at >= QUIET_SECONDS
        if not due and cycle != run.total:
            return
        text = f"{run.label}: reference cycle {cycle} of {run.total}"
        first_cycle, first_seen = run.first
        if cycle > first_cycle and cycle < run.total:
            left = (now - first_seen) / (cycle - first_cycle) * (run.total - cycle)
            text += f", about {left / 60:.0f} min left" if left >= 60 else ", under a minute left"
        run.shown, run.shown_at = cycle, now
        self.say(now, text)

    def traced(self):
        return [run for run in self.runs.values() if run.trace is not None and run.trace.cycle is not None]


def main(argv):
    command = argv[1:]
    if not command:
        raise SystemExit("usage: sim_progress.py signoff sim CONFIG BENCH ... --out FOLDER")
    try:
        out = out_folder(command)
    except ProgressError as error:
        raise SystemExit(f"sim_progress: {error}")

    # a second's margin, because some file systems keep modification times in whole seconds
    watcher = Watcher(out, time.time() - 1)
    child = subprocess.Popen(command)
    try:
        while child.poll() is None:
            watcher.poll(time.time())
            time.sleep(POLL_SECONDS)
    except KeyboardInterrupt:
        pass
    status = child.wait()
    if status < 0:
        return 128 - status
    if status != 0:
        return status

    # signoff passed, so the runs it judged must have been seen
    if not watcher.traced():
        watcher.poll(time.time())
    if watcher.failures:
        print(f"sim_progress: signoff exited 0, but a run's progress could not be read: {watcher.failures[0]}",
              file=sys.stderr)
        return 1
    if not watcher.traced():
        print(f"sim_progress: signoff exited 0, but no run under {out} logged a reference cycle", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
