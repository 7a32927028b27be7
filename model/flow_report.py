import argparse
import re
import sys
from pathlib import Path


class FlowReportError(ValueError):
    """A flow report that is missing, cut short or can't be read."""


CORNERS = ("slow", "fast")
SECTION = re.compile(r"^== (\w+)(?: (\w+))?\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")
AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.\s*$")
DRC_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
ANTENNA_COUNT = re.compile(r"Found (\d+) net violations\.?\s*$")
ANTENNA_PINS = re.compile(r"Found (\d+) pin violations\.?\s*$")
ANNOTATION = re.compile(r"^\s*([a-z_]+)\s+(\d+)\s*$")
# A pin the simulation did not reach gets its activity by propagation, which overstates power; a
# netlist simulated as routed leaves only the tie cells' pins.
MIN_ANNOTATED = 0.95


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    return path.read_text(errors="replace")


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise FlowReportError(f"{where}: '{text}' is not a number") from None


def sections(text):
    """Split the report of flow/report.tcl into {(name, corner): [lines]}; it must end with '== end'."""
    found = {}
    current = None
    ended = False
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            key = (match.group(1), match.group(2))
            if key == ("end", None):
                ended = True
                current = None
                continue
            if key in found:
                raise FlowReportError(f"section {' '.join(filter(None, key))} appears twice")
            found[key] = []
            current = key
        elif current is not None:
            found[current].append(line)
    if not ended:
        raise FlowReportError("report has no '== end' line, so it was cut short")
    return found


def _section(found, name, corner=None):
    key = (name, corner)
    if key not in found:
        raise FlowReportError(f"report has no section '{' '.join(filter(None, key))}'")
    return found[key]


def worst_slack(lines, where):
    """Smallest slack over the paths in one report_checks section, in ns."""
    slacks = []
    for line in lines:
        match = SLACK.match(line)
        if match:
            value = _number(match.group(1), where)
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise FlowReportError(f"{where}: slack {value} marked {match.group(2)}")
            slacks.append(value)
        elif "slack (" in line:
            raise FlowReportError(f"{where}: unread slack line '{line.strip()}'")
    if any("No paths found" in line for line in lines):
        raise FlowReportError(f"{where}: no paths found")
    if not slacks:
        raise FlowReportError(f"{where}: no slack line")
    return min(slacks)


def total_power_mw(lines):
    """Total of report_power, in mW."""
    if not any("(Watts)" in line for line in lines):
        raise FlowReportError("power: no '(Watts)' header")
    totals = [POWER_TOTAL.match(line) for line in lines if line.startswith("Total")]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise FlowReportError(f"power: {len(totals)} readable Total lines, expected 1")
    internal, switching, leakage, total = (_number(value, "power") for value in totals[0].groups())
    if total <= 0:
        raise FlowReportError(f"power: total {total} W is not positive")
    if abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowReportError("power: the parts do not add up to the total")
    return total * 1e3


def activity_annotation(lines):
    """(pins annotated from the VCD, all pins) from report_activity_annotation."""
    counts = {}
    for line in lines:
        if not line.strip():
            continue
        match = ANNOTATION.match(line)
        if not match:
            raise FlowReportError(f"activity: unread line '{line.strip()}'")
        if match.group(1) in counts:
            raise FlowReportError(f"activity: '{match.group(1)}' appears twice")
        counts[match.group(1)] = int(match.group(2))
    if "vcd" not in counts or "unannotated" not in counts:
        raise FlowReportError("activity: no 'vcd' or 'unannotated' count")
    total = sum(counts.values())
    if total == 0:
        raise FlowReportError("activity: no pins counted")
    if counts["vcd"] < MIN_ANNOTATED * total:
        raise FlowReportError(f"activity: {counts['vcd']} of {total} pins from the VCD, "
                              f"under {MIN_ANNOTATED:.0%}")
    return counts["vcd"], total


def design_area(lines):
    """(area in um^2, utilisation in %) from report_design_area."""
    matches = [AREA.match(line) for line in lines]
    matches = [match for match in matches if match]
    if len(matches) != 1:
        raise FlowReportError(f"area: {len(matches)} readable 'Design area' lines, expected 1")
    return _number(matches[0].group(1), "area"), _number(matches[0].group(2), "area")


def read_report(path):
    found = sections(_text(path))
    figures = {}
    for check, name in (("setup", "setup_slack_ns"), ("hold", "hold_slack_ns")):
        for corner in CORNERS:
            slack = worst_slack(_section(found, check, corner), f"{check} {corner}")
            figures[f"{check}_slack_{corner}_ns"] = slack
        figures[name] = min(figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
    figures["activity_pins"], figures["pins"] = activity_annotation(_section(found, "activity"))
    figures["power_mw"] = total_power_mw(_section(found, "power", "typ"))
    figures["area_um2"], figures["utilization_pct"] = design_area(_section(found, "area"))
    return figures


def route_violations(drc_report, route_log):
    """Routing DRC count after detailed route, from its report, checked against its log's last count."""
    entries = sum(1 for line in _text(drc_report).splitlines() if DRC_ENTRY.match(line))
    counts = [int(match.group(1)) for match in map(DRC_COUNT.search, _text(route_log).splitlines()) if match]
    if not counts:
        raise FlowReportError(f"{route_log}: no 'Number of violations' line")
    if counts[-1] != entries:
        raise FlowReportError(f"detailed route: log ends at {counts[-1]} violations, report lists {entries}")
    return entries


def antenna_violations(route_log):
    """Nets that break the antenna rule, from the last check_antennas in the route log."""
    lines = _text(route_log).splitlines()
    nets = [int(match.group(1)) for match in map(ANTENNA_COUNT.search, lines) if match]
    pins = [int(match.group(1)) for match in map(ANTENNA_PINS.search, lines) if match]
    if not nets or not pins:
        raise FlowReportError(f"{route_log}: no antenna check result")
    if nets[-1] > pins[-1]:
        raise FlowReportError(f"{route_log}: {nets[-1]} antenna nets but only {pins[-1]} pins")
    return nets[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the stock flow's run")
    parser.add_argument("--report", required=True, help="output of flow/report.tcl")
    parser.add_argument("--drc", required=True, help="detailed route DRC report")
    parser.add_argument("--route-log", required=True, help="detailed route log")
    args = parser.parse_args(argv)
    try:
        figures = read_report(args.report)
        drc = route_violations(args.drc, args.route_log)
        antenna = antenna_violations(args.route_log)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_drc = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    print(f"activity_annotated_pct = {100.0 * figures['activity_pins'] / figures['pins']:.1f}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    print(f"utilization_pct = {figures['utilization_pct']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
