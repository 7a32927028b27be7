import argparse
import json
import os
import resource
import shlex
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from crossings.figures import FigureError, judge, read_deck_figures, read_figures, read_rows, read_source  # noqa: E402

OUT = "build/crossings"

# the shortest bench of each block, the long phase bench last
RUNS = [
    ("crossings/catch_step.toml", "dco", ["--samples", "0"], "schematic"),
    ("crossings/catch_step.toml", "tdc", [], "schematic"),
    ("crossings/catch_step.toml", "outbuf", [], "schematic"),
    ("crossings/dco_core.toml", "ring", [], "extracted"),
    ("crossings/dco_core.toml", "coarse_dac", [], "extracted"),
    ("crossings/catch_step.toml", "phase", [], "schematic"),
]

LIMIT_FILES = ["signoff/catch_step.limits.toml", "signoff/dco_core.limits.toml"]

# The duty window is the plan's and the bubble count is the tdc bench's own check; neither is a locked row.
# The step rows are judged on mismatch samples, which a single run leaves out, so the nominal steps are
# judged here against the same limits. signoff's summary line omits them, so they come from the deck's log.
EXTRA_LIMITS = [
    ("step_min", "dco.step_min_mhz", 44, None, "nominal", "MHz"),
    ("step_max", "dco.step_max_mhz", None, 56, "nominal", "MHz"),
    ("outbuf_duty_450", "outbuf.duty_450_pct", 45, 55, "plan", "%"),
    ("outbuf_duty_900", "outbuf.duty_900_pct", 45, 55, "plan", "%"),
    ("tdc_bubbles", "tdc.bubbles", None, 0, "bench", "bubbles"),
]


def crossings():
    with open("crossings/corners.toml", "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def limits():
    """Locked rows that a single run can judge; rows with mismatch samples are left out by --samples 0."""
    rows = []
    for path in LIMIT_FILES:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if not spec.get("stretch") and not spec.get("samples"):
                    rows.append((spec["name"], spec["figure"], limit_text(spec.get("min"), spec.get("max"))))
    return rows


def command(config, bench, extra, corner):
    return ["signoff", "sim", config, bench, "--corner", corner, *extra, "--out", f"{OUT}/runs/{corner}-{bench}"]


def log_path(corner, bench):
    return f"{OUT}/logs/{corner}-{bench}"


def run_one(config, bench, extra, corner):
    words = command(config, bench, extra, corner)
    print("running", shlex.join(words), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path(corner, bench) + ".log", "w") as log:
        code = subprocess.run(words, stdout=log, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    status = {"command": shlex.join(words), "returncode": code, "cpu_s": round(cpu, 1)}
    with open(log_path(corner, bench) + ".json", "w") as handle:
        json.dump(status, handle)


def deck_log(corner, bench):
    return f"{OUT}/runs/{corner}-{bench}/spec/{bench}/{corner}/run.log"


def judge_run(bench, corner, source, status, text, deck_text=""):
    """Table lines of one run, and whether anything failed."""
    cpu = f"{status['cpu_s']:.0f}"
    lines = []
    failed = False

    try:
        figures = read_figures(text, bench, corner)
    except FigureError as error:
        figures = {}
        failed = True
        lines.append((bench, corner, source, "-", "-", "-", cpu, f"NO FIGURES ({error})"))
    try:
        simulated = read_source(text)
    except FigureError as error:
        simulated = None
        lines.append((bench, corner, source, "-", "-", "-", cpu, f"NO SOURCE ({error})"))
    if simulated is not None and simulated != source:
        lines.append((bench, corner, simulated, "-", "-", "-", cpu, f"WRONG SOURCE (not {source})"))
    failed = failed or simulated != source

    try:
        rows = read_rows(text, corner)
    except FigureError as error:
        rows = {}
        failed = True
        lines.append((bench, corner, source, "-", "-", "-", cpu, f"GARBLED ({error})"))

    for name, figure, limit in limits():
        if figure.split(".")[0] != bench:
            continue
        row = rows.get(name)
        if row is None or row["value"] is None:
            failed = True
            lines.append((bench, corner, source, name, "-", limit, cpu, "MISSING"))
            continue
        shown = f"{row['value']:.4g} {row['unit']}".strip()
        verdict = "holds" if row["status"] == "met" else "MISSED"
        failed = failed or row["status"] != "met"
        lines.append((bench, corner, source, name, shown, row["limit"], cpu, verdict))

    extra = [figure.split(".", 1)[1] for _, figure, *_ in EXTRA_LIMITS if figure.split(".")[0] == bench]
    try:
        from_deck = read_deck_figures(deck_text, [name for name in extra if name not in figures])
    except FigureError as error:
        from_deck = {}
        failed = True
        lines.append((bench, corner, source, "-", "-", "-", cpu, f"GARBLED ({error})"))
    figures = {**figures, **from_deck}

    for name, figure, least, greatest, origin, unit in EXTRA_LIMITS:
        if figure.split(".")[0] != bench:
            continue
        worst, holds = judge(figures, figure.split(".", 1)[1], least, greatest)
        failed = failed or not holds
        shown = "-" if worst is None else f"{worst:.4g} {unit}"
        verdict = "MISSING" if worst is None else ("holds" if holds else "MISSED")
        lines.append((bench, corner, source, f"{name} ({origin})", shown, limit_text(least, greatest), cpu, verdict))

    # signoff sim exits 1 on a missed row too, so only an exit that no missed row explains is shown
    if status["returncode"] != 0:
        failed = True
        if not any(line[-1] == "MISSED" for line in lines):
            lines.insert(0, (bench, corner, source, "-", "-", "-", cpu, f"RUN FAILED (exit {status['returncode']})"))
    return lines, failed


def report(corners, benches):
    table = []
    failed = False
    for corner in corners:
        for config, bench, extra, source in RUNS:
            if bench not in benches:
                continue
            try:
                with open(log_path(corner, bench) + ".json") as handle:
                    status = json.load(handle)
                with open(log_path(corner, bench) + ".log") as handle:
                    text = handle.read()
            except (OSError, ValueError):
                table.append((bench, corner, source, "-", "-", "-", "-", "NOT RUN"))
                failed = True
                continue
            deck_text = ""
            if os.path.exists(deck_log(corner, bench)):
                with open(deck_log(corner, bench)) as handle:
                    deck_text = handle.read()
            lines, run_failed = judge_run(bench, corner, source, status, text, deck_text)
            table.extend(lines)
            failed = failed or run_failed

    print_table(table)
    return failed


def limit_text(least, greatest):
    if least is not None and greatest is not None:
        return f"{least:g} to {greatest:g}"
    if least is not None:
        return f"at least {least:g}"
    return f"at most {greatest:g}"


def print_table(table):
    heads = ("bench", "crossing", "source", "row", "figure", "limit", "cpu s", "result")
    widths = [max(len(str(row[k])) for row in [heads, *table]) for k in range(len(heads))]
    for row in [heads, *table]:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", action="store_true", help="read the logs of earlier runs, run nothing")
    parser.add_argument("--corner", action="append", help="one crossing (repeat for more)")
    parser.add_argument("--bench", action="append", help="one bench (repeat for more)")
    args = parser.parse_args()

    corners = args.corner or crossings()
    benches = args.bench or [bench for _, bench, _, _ in RUNS]
    unknown = set(corners) - set(crossings()) | set(benches) - {bench for _, bench, _, _ in RUNS}
    if unknown:
        parser.error(f"unknown crossing or bench: {', '.join(sorted(unknown))}")

    if not args.report:
        os.makedirs(f"{OUT}/logs", exist_ok=True)
        for config, bench, extra, _ in RUNS:
            if bench in benches:
                for corner in corners:
                    run_one(config, bench, extra, corner)

    failed = report(corners, benches)
    print("CROSSINGS FAIL" if failed else "CROSSINGS PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
