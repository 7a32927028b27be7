import json
import os

import pytest

from crossings import run
from crossings.figures import FigureError, judge, read_deck_figures, read_figures, read_rows, read_source

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_figures_of_a_known_log():
    figures = read_figures(case("crossings_sim.log"), "dco", "ff_125C_1v14")
    assert figures["swing_hi"] == (1.05, 1.125)
    assert figures["trim"] == (0.0, 0.0)
    assert figures["f_code0"] == (455.5, 455.5)
    assert figures["f_code1"] == (510.25, 510.25)
    assert len(figures) == 6


def test_rows_of_a_known_log():
    rows = read_rows(case("crossings_sim.log"), "ff_125C_1v14")
    assert rows["range_low"] == dict(status="missed", value=455.5, unit="MHz", limit="at most 450")
    assert rows["range_high"]["value"] == 1210.75 and rows["range_high"]["status"] == "met"
    assert rows["overlap_fine"]["value"] == 1.75 and rows["overlap_fine"]["status"] == "met"
    assert rows["overlap_medium"]["limit"] == "at least 2"
    assert len(rows) == 4


def test_another_bench_or_corner_has_no_figures():
    with pytest.raises(FigureError):
        read_figures(case("crossings_sim.log"), "tdc", "ff_125C_1v14")
    with pytest.raises(FigureError):
        read_figures(case("crossings_sim.log"), "dco", "ff_m40C_1v26_wcs")
    with pytest.raises(FigureError):
        read_rows(case("crossings_sim.log"), "ff_m40C_1v26_wcs")


def test_failed_run_has_no_figures_and_unmeasured_rows():
    with pytest.raises(FigureError, match="no figures"):
        read_figures(case("crossings_failed.log"), "dco", "ss_m40C_1v14")
    rows = read_rows(case("crossings_failed.log"), "ss_m40C_1v14")
    assert {row["status"] for row in rows.values()} == {"not measured"}
    assert all(row["value"] is None for row in rows.values())


def test_garbled_figure_line_fails():
    with pytest.raises(FigureError, match="garbled"):
        read_figures(case("crossings_garbled.log"), "outbuf", "ss_m40C_1v14")


@pytest.mark.parametrize("line", [
    "dco tt: f_min_mhz=nan",
    "dco tt: f_min_mhz=",
    "dco tt: f_min_mhz 372",
    "dco tt: f_min_mhz=372 MHz",
    "dco tt: f_min_mhz=400..390",
    "dco tt: 2x=1",
    "dco tt: f_min_mhz=1, f_min_mhz=2",
    "dco tt:",
    "dco tt: a=1\ndco tt: a=2",
])
def test_bad_figure_lines_fail(line):
    with pytest.raises(FigureError):
        read_figures(line + "\n", "dco", "tt")


@pytest.mark.parametrize("line", [
    "row range_low, met on the schematic: nan MHz (at most 450) at tt",
    "row range_low, met on the schematic: 372 MHz at tt",
    "row range_low, passed on the schematic: 372 MHz (at most 450) at tt",
    "row range_low met on the schematic: 372 MHz (at most 450) at tt",
    "row range_low, met on the schematic: 372 MHz (at most 450) at ff",
    "row range_low, met on the schematic: 372 MHz (at most 450) at tt\n"
    "row range_low, met on the schematic: 373 MHz (at most 450) at tt",
])
def test_bad_row_lines_fail(line):
    with pytest.raises(FigureError):
        read_rows(line + "\n", "tt")


def test_judge_picks_the_worst_reading():
    figures = read_figures(case("crossings_sim.log"), "dco", "ff_125C_1v14")
    assert judge(figures, "swing_hi", least=1.1) == (1.05, False)
    assert judge(figures, "swing_hi", greatest=1.1) == (1.125, False)
    assert judge(figures, "swing_hi", least=1.0, greatest=1.2) == (1.05, True)
    assert judge(figures, "swing_hi", least=0.9, greatest=1.15) == (1.125, True)
    assert judge(figures, "f_code0", greatest=450) == (455.5, False)
    assert judge(figures, "f_code1", least=500) == (510.25, True)


@pytest.mark.parametrize("low, high, worst", [(44.0, 57.0, 57.0), (43.0, 55.0, 43.0)])
def test_two_sided_limit_reports_the_larger_miss_either_way(low, high, worst):
    assert judge({"step": (low, high)}, "step", least=44, greatest=56) == (worst, False)


def test_missing_figure_fails():
    figures = read_figures(case("crossings_sim.log"), "dco", "ff_125C_1v14")
    assert judge(figures, "step_min_mhz", least=44) == (None, False)
    with pytest.raises(FigureError):
        judge(figures, "f_code0")


DECK = """f_code16 = 1253.76
f_min_mhz = 458.713
step_min_mhz = 46.131
step_max_mhz = 58.6082
step_lo_mhz = 53.7233
"""


def test_deck_figures_of_a_known_log():
    figures = read_deck_figures(DECK, ["step_min_mhz", "step_max_mhz"])
    assert figures == {"step_min_mhz": (46.131, 46.131), "step_max_mhz": (58.6082, 58.6082)}
    assert judge(figures, "step_max_mhz", greatest=56) == (58.6082, False)
    assert judge(figures, "step_min_mhz", least=44) == (46.131, True)


def test_deck_figure_left_out_is_missing():
    figures = read_deck_figures(DECK.replace("step_min_mhz", "step_least_mhz"), ["step_min_mhz"])
    assert judge(figures, "step_min_mhz", least=44) == (None, False)


@pytest.mark.parametrize("text", ["step_min_mhz = nan\n", "step_min_mhz = 46 MHz\n", "step_min_mhz = \n",
                                  "step_min_mhz = 46\nstep_min_mhz = 47\n"])
def test_garbled_deck_figure_fails(text):
    with pytest.raises(FigureError):
        read_deck_figures(text, ["step_min_mhz"])


def write_run(folder, corner, bench, text, returncode=0):
    base = os.path.join(folder, "logs", f"{corner}-{bench}")
    with open(base + ".log", "w") as handle:
        handle.write(text)
    with open(base + ".json", "w") as handle:
        json.dump({"command": "signoff sim", "returncode": returncode, "cpu_s": 12.0}, handle)


@pytest.fixture
def out(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(run, "OUT", str(tmp_path))
    os.makedirs(tmp_path / "logs")
    return str(tmp_path)


RING = ("ring ff_125C_1v14: unstarved_mhz={0}, ckv_swing_v=0.025\n"
        "row ring_unstarved, {1}: {0} MHz (at least 2700) at ff_125C_1v14\n"
        "Not a sign-off. Extracted netlists; runs in build/crossings/runs/ff_125C_1v14-ring/spec\n")


def results(printed):
    return [line.split()[-1] for line in printed.splitlines()[1:]]


def test_report_passes_a_run_that_holds(out, capsys):
    write_run(out, "ff_125C_1v14", "ring", RING.format(3100.5, "met"))
    assert run.report(["ff_125C_1v14"], ["ring"]) is False
    assert results(capsys.readouterr().out) == ["holds"]


def test_report_fails_a_missed_row(out, capsys):
    write_run(out, "ff_125C_1v14", "ring", RING.format(2650, "missed"), returncode=1)
    assert run.report(["ff_125C_1v14"], ["ring"]) is True
    assert results(capsys.readouterr().out) == ["MISSED"]


def test_report_fails_a_missing_row(out, capsys):
    write_run(out, "ff_125C_1v14", "ring", "ring ff_125C_1v14: ckv_swing_v=1.1\n")
    assert run.report(["ff_125C_1v14"], ["ring"]) is True
    assert "MISSING" in capsys.readouterr().out


def test_report_fails_a_failed_run_whose_rows_hold(out, capsys):
    write_run(out, "ff_125C_1v14", "ring", RING.format(3100.5, "met"), returncode=1)
    assert run.report(["ff_125C_1v14"], ["ring"]) is True
    assert "RUN FAILED (exit 1)" in capsys.readouterr().out


def test_report_fails_a_ring_run_on_the_schematic(out, capsys):
    text = RING.format(3100.5, "met").replace("Extracted netlists", "Schematic of dco_ring")
    write_run(out, "ff_125C_1v14", "ring", text)
    assert run.report(["ff_125C_1v14"], ["ring"]) is True
    assert "WRONG SOURCE" in capsys.readouterr().out


def test_report_fails_a_log_without_its_closing_line(out, capsys):
    write_run(out, "ff_125C_1v14", "ring", RING.format(3100.5, "met").rsplit("Not a", 1)[0])
    assert run.report(["ff_125C_1v14"], ["ring"]) is True
    assert "NO SOURCE" in capsys.readouterr().out


def test_source_of_each_run():
    assert read_source(case("crossings_sim.log")) == "schematic"
    assert read_source(RING) == "extracted"
    with pytest.raises(FigureError):
        read_source("dco tt: a=1\n")
    with pytest.raises(FigureError):
        read_source("Not a sign-off. Something else\n")


def test_report_fails_a_run_without_its_log(out, capsys):
    assert run.report(["ff_125C_1v14"], ["ring"]) is True
    assert "NOT RUN" in capsys.readouterr().out


def test_report_fails_a_run_that_gave_no_figures(out, capsys):
    write_run(out, "ss_m40C_1v14", "dco", case("crossings_failed.log"), returncode=1)
    assert run.report(["ss_m40C_1v14"], ["dco"]) is True
    printed = capsys.readouterr().out
    assert "NO FIGURES" in printed and printed.count("MISSING") == 6


def test_report_fails_a_garbled_log(out, capsys):
    write_run(out, "ss_m40C_1v14", "outbuf", case("crossings_garbled.log"))
    assert run.report(["ss_m40C_1v14"], ["outbuf"]) is True
    printed = capsys.readouterr().out
    assert "NO FIGURES" in printed and printed.count("MISSING") == 2


def test_report_judges_the_duty_window(out, capsys):
    write_run(out, "ss_m40C_1v14", "outbuf", "outbuf ss_m40C_1v14: duty_450_pct=55.5, duty_900_pct=44.5\n")
    assert run.report(["ss_m40C_1v14"], ["outbuf"]) is True
    printed = capsys.readouterr().out
    assert "55.5" in printed and "44.5" in printed and printed.count("MISSED") == 2


def test_report_reads_the_steps_from_the_deck_log(out, capsys):
    write_run(out, "ff_125C_1v14", "dco", case("crossings_sim.log"), returncode=1)
    folder = os.path.join(out, "runs", "ff_125C_1v14-dco", "spec", "dco", "ff_125C_1v14")
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(DECK)
    assert run.report(["ff_125C_1v14"], ["dco"]) is True
    printed = capsys.readouterr().out
    assert results(printed) == ["MISSED", "holds", "holds", "holds", "holds", "MISSED"]
    assert "58.61 MHz" in printed and "46.13 MHz" in printed and "RUN FAILED" not in printed


def test_every_crossing_and_bench_is_run(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert run.crossings() == ["ss_m40C_1v14", "ff_125C_1v14", "ss_125C_1v14_bcs", "ff_m40C_1v26_wcs"]
    assert [bench for _, bench, _, _ in run.RUNS] == ["dco", "tdc", "outbuf", "ring", "coarse_dac", "phase"]
    figures = {figure for _, figure, _ in run.limits()}
    assert ("range_low", "dco.f_min_mhz", "at most 450") in run.limits()
    assert ("tdc_span", "tdc.span_ps", "at least 1111") in run.limits()
    assert {"dco.f_min_mhz", "tdc.span_ps", "phase.slips", "ring.unstarved_mhz", "coarse_dac.settle_ns"} <= figures
    assert "dco.step_min_mhz" not in figures
