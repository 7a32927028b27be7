from pathlib import Path

import pytest

from model import flow_report
from model.flow_report import FlowReportError

CASES = Path(__file__).parent / "cases"
REPORT = CASES / "flow_report.txt"
DRC = CASES / "flow_route_drc.rpt"
ROUTE_LOG = CASES / "flow_route.log"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def swap_corners(text):
    return text.replace("== setup slow", "== setup x").replace("== setup fast", "== setup slow") \
        .replace("== setup x", "== setup fast").replace("== hold slow", "== hold x") \
        .replace("== hold fast", "== hold slow").replace("== hold x", "== hold fast")


# known answer

def test_report_known_answer():
    figures = flow_report.read_report(REPORT)
    assert figures["setup_slack_slow_ns"] == pytest.approx(4.1523)
    assert figures["setup_slack_fast_ns"] == pytest.approx(7.8861)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3127)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1846)
    assert figures["setup_slack_ns"] == pytest.approx(4.1523)
    assert figures["hold_slack_ns"] == pytest.approx(0.1846)
    assert figures["power_mw"] == pytest.approx(1.2345, rel=1e-6)
    assert figures["area_um2"] == pytest.approx(61235.0)
    assert figures["utilization_pct"] == pytest.approx(38.0)
    assert figures["activity_pins"] == 52000
    assert figures["pins"] == 52040


def test_violations_known_answer():
    assert flow_report.route_violations(DRC, ROUTE_LOG) == 3
    assert flow_report.antenna_violations(ROUTE_LOG) == 2


def test_main_prints_figures(capsys):
    code = flow_report.main(["--report", str(REPORT), "--drc", str(DRC), "--route-log", str(ROUTE_LOG)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(printed["setup_slack_ns"]) == pytest.approx(4.1523)
    assert float(printed["hold_slack_ns"]) == pytest.approx(0.1846)
    assert int(printed["violations"]) == 5
    assert float(printed["power_mw"]) == pytest.approx(1.2345, abs=1e-4)
    assert float(printed["activity_annotated_pct"]) == pytest.approx(99.9, abs=0.05)


# worst of slow and fast, in either order

def test_swapped_corners_pick_the_same_worst(tmp_path):
    figures = flow_report.read_report(write(tmp_path, "report.txt", swap_corners(REPORT.read_text())))
    assert figures["setup_slack_fast_ns"] == pytest.approx(4.1523)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.1846)
    assert figures["setup_slack_ns"] == pytest.approx(4.1523)
    assert figures["hold_slack_ns"] == pytest.approx(0.1846)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_negative_slack_at_either_corner_wins(tmp_path, corner):
    text = REPORT.read_text()
    head, rest = text.split(f"== hold {corner}\n", 1)
    rest = rest.replace("0.3127   slack (MET)", "-0.0420   slack (VIOLATED)", 1)
    rest = rest.replace("0.1846   slack (MET)", "-0.0420   slack (VIOLATED)", 1)
    figures = flow_report.read_report(write(tmp_path, "report.txt", f"{head}== hold {corner}\n{rest}"))
    assert figures["hold_slack_ns"] == pytest.approx(-0.042)


def test_worst_of_several_groups_in_one_section():
    lines = ["  12.5000   slack (MET)", "   3.2500   slack (MET)", "   8.0000   slack (MET)"]
    assert flow_report.worst_slack(lines, "setup slow") == pytest.approx(3.25)
    assert flow_report.worst_slack(list(reversed(lines)), "setup slow") == pytest.approx(3.25)


# missing or garbled

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError):
        flow_report.read_report(tmp_path / "absent.txt")


@pytest.mark.parametrize("section", ["== setup slow", "== hold fast", "== activity", "== power typ", "== area"])
def test_missing_section_fails(tmp_path, section):
    text = REPORT.read_text().replace(section + "\n", "== other\n")
    with pytest.raises(FlowReportError):
        flow_report.read_report(write(tmp_path, "report.txt", text))


def test_cut_short_report_fails(tmp_path):
    text = REPORT.read_text().split("== end")[0]
    with pytest.raises(FlowReportError):
        flow_report.read_report(write(tmp_path, "report.txt", text))


def test_no_paths_fails():
    with pytest.raises(FlowReportError):
        flow_report.worst_slack(["No paths found."], "setup slow")


def test_garbled_slack_fails():
    with pytest.raises(FlowReportError):
        flow_report.worst_slack(["   4.1x23   slack (MET)"], "setup slow")
    with pytest.raises(FlowReportError):
        flow_report.worst_slack(["   9.0000   slack (MET)", "   4.1x23   slack (MET)"], "setup slow")


def test_slack_marked_against_its_sign_fails():
    with pytest.raises(FlowReportError):
        flow_report.worst_slack(["  -0.5000   slack (MET)"], "hold slow")


def test_garbled_power_fails(tmp_path):
    text = REPORT.read_text().replace("1.234500e-03 100.0%", "1.2345e-0? 100.0%")
    with pytest.raises(FlowReportError):
        flow_report.read_report(write(tmp_path, "report.txt", text))


def test_power_parts_that_do_not_add_up_fail(tmp_path):
    text = REPORT.read_text().replace("1.234500e-03 100.0%", "2.469000e-03 100.0%")
    with pytest.raises(FlowReportError):
        flow_report.read_report(write(tmp_path, "report.txt", text))


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowReportError):
        flow_report.route_violations(tmp_path / "absent.rpt", ROUTE_LOG)


def test_drc_report_that_disagrees_with_the_log_fails(tmp_path):
    with pytest.raises(FlowReportError):
        flow_report.route_violations(write(tmp_path, "drc.rpt", ""), ROUTE_LOG)


def test_clean_route_counts_zero(tmp_path):
    log = write(tmp_path, "route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow_report.route_violations(write(tmp_path, "drc.rpt", ""), log) == 0


def test_route_log_without_a_count_fails(tmp_path):
    log = write(tmp_path, "route.log", "detailed_route\n")
    with pytest.raises(FlowReportError):
        flow_report.route_violations(write(tmp_path, "drc.rpt", ""), log)


def test_route_log_without_antenna_check_fails(tmp_path):
    log = write(tmp_path, "route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(FlowReportError):
        flow_report.antenna_violations(log)


# switching activity from the simulation, not from propagation

def test_activity_known_answer():
    assert flow_report.activity_annotation(["vcd          52000", "unannotated     40"]) == (52000, 52040)
    assert flow_report.activity_annotation(["unannotated     40", "vcd          52000"]) == (52000, 52040)


def test_activity_counts_every_source():
    lines = ["vcd           9600", "constant       300", "unannotated    100"]
    assert flow_report.activity_annotation(lines) == (9600, 10000)


def test_ports_only_activity_fails():
    with pytest.raises(FlowReportError):
        flow_report.activity_annotation(["vcd           213", "unannotated 119035"])


def test_activity_just_under_the_share_fails():
    with pytest.raises(FlowReportError):
        flow_report.activity_annotation(["vcd            949", "unannotated     51"])
    assert flow_report.activity_annotation(["vcd            950", "unannotated     50"]) == (950, 1000)


@pytest.mark.parametrize("lines", [
    [],
    ["vcd          52000"],
    ["unannotated     40"],
    ["vcd          52O00", "unannotated     40"],
    ["vcd          52000", "vcd          52000", "unannotated     40"],
    ["vcd 0", "unannotated 0"],
])
def test_garbled_activity_fails(lines):
    with pytest.raises(FlowReportError):
        flow_report.activity_annotation(lines)
