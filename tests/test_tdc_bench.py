import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
from tdc_bench import BenchError, count_bubbles, judge, read_word_file, word_bits  # noqa: E402

HALF = 0.6
PERIOD_PS = 1111.0
STAGE_PS = 24.0
SPAN_PS = 79 * STAGE_PS

# runs of the tt word: 19 ones, 23 zeros, 24 ones, 14 zeros
CLEAN = [1] * 19 + [0] * 23 + [1] * 24 + [0] * 14


def flipped(bits, *taps):
    out = list(bits)
    for tap in taps:
        out[tap] = 1 - out[tap]
    return out


def values(bits, period_ps=PERIOD_PS, stage_ps=STAGE_PS):
    out = dict(half=HALF, period_ps=period_ps, span_ps=79 * stage_ps, stage_ps=stage_ps, nt=80)
    for k, bit in enumerate(bits):
        out[f"level{k}"] = 1.195 * bit + 3e-5 * (1 - 2 * bit) * (k % 2)
    return out


def write_word(folder, entries):
    lines = [f"{name} = {value:.10e}" for name, value in entries.items()]
    (folder / "tdc_word.txt").write_text("\n".join(lines) + "\n")


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "tdc_bench.py")],
                          capture_output=True, text=True, env=env)


def figures(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_clean_word_has_no_bubbles():
    result = judge(values(CLEAN))
    assert result["bubbles"] == 0
    assert result["word_edges"] == 3
    assert result["least_edges"] == 2
    assert result["longest_run"] == 24


@pytest.mark.parametrize("taps, bubbles", [((30,), 1), ((55,), 1), ((30, 55), 2), ((30, 31), 2),
                                           ((5, 30, 55), 3), ((0,), 0), ((79,), 0), ((19,), 0), ((41,), 0)])
def test_bubbles_count_the_flipped_taps(taps, bubbles):
    assert count_bubbles(flipped(CLEAN, *taps), 12) == bubbles


def test_a_moved_edge_is_no_bubble_but_a_short_run_is():
    assert count_bubbles([0] * 10 + [1] * 12 + [0] * 10, 12) == 0
    assert count_bubbles([0] * 10 + [1] * 11 + [0] * 10, 12) == 1
    assert count_bubbles([0] * 10 + [1] * 11 + [0] * 10, 11) == 0


def test_shortest_run_follows_the_period():
    bits = flipped(CLEAN, 30, 31)
    assert judge(values(bits))["bubbles"] == 2
    assert judge(values(bits, period_ps=8 * STAGE_PS))["bubbles"] == 0


def test_stuck_tap_is_a_bubble():
    stuck = list(CLEAN)
    stuck[50] = 0
    assert judge(values(stuck))["bubbles"] == 1


def test_lost_edge_gives_a_long_run():
    lost = [1] * 19 + [0] * 47 + [1] * 14
    result = judge(values(lost))
    assert result["bubbles"] == 0
    assert result["longest_run"] == 47
    assert result["longest_run"] > result["longest_allowed"]


def test_script_prints_figures_for_a_clean_word(tmp_path):
    write_word(tmp_path, values(CLEAN))
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"bubbles": "0", "word_edges": "3"}


@pytest.mark.parametrize("taps", [(30,), (0, 30, 55)])
def test_script_fails_on_a_bubbled_word(tmp_path, taps):
    write_word(tmp_path, values(flipped(CLEAN, *taps)))
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert figures(result)["bubbles"] == str(len([t for t in taps if t != 0]))


def test_script_fails_on_a_lost_edge(tmp_path):
    write_word(tmp_path, values([1] * 19 + [0] * 47 + [1] * 14))
    assert run_main(tmp_path).returncode != 0


def test_script_fails_on_too_few_edges(tmp_path):
    write_word(tmp_path, values([1] * 80))
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert figures(result)["word_edges"] == "0"


def test_missing_file_fails(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "bubbles" not in result.stdout


def test_missing_folder_fails(tmp_path):
    result = run_main(tmp_path / "absent")
    assert result.returncode != 0
    assert "bubbles" not in result.stdout


@pytest.mark.parametrize("change", ["drop_level", "nan_level", "garbled_line", "twice", "wrong_taps", "no_period"])
def test_garbled_word_fails(tmp_path, change):
    entries = values(CLEAN)
    text = None
    if change == "drop_level":
        del entries["level79"]
    elif change == "nan_level":
        entries["level40"] = float("nan")
    elif change == "wrong_taps":
        entries["nt"] = 40
    elif change == "no_period":
        entries["period_ps"] = 0.0
    write_word(tmp_path, entries)
    if change == "garbled_line":
        text = (tmp_path / "tdc_word.txt").read_text().replace("level12 = ", "level12 ")
    elif change == "twice":
        text = (tmp_path / "tdc_word.txt").read_text() + "level3 = 0.0\n"
    if text is not None:
        (tmp_path / "tdc_word.txt").write_text(text)
    with pytest.raises(BenchError):
        read_word_file(str(tmp_path / "tdc_word.txt"))
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "bubbles" not in result.stdout


def test_undecided_level_fails():
    entries = values(CLEAN)
    entries["level33"] = 0.55
    with pytest.raises(BenchError):
        word_bits(entries)


def test_levels_are_read_against_the_supply():
    entries = values(CLEAN)
    entries["level33"] = 0.35
    entries["level20"] = 0.9
    bits = word_bits(entries)
    assert bits[33] == 0 and bits[20] == 1


@pytest.mark.parametrize("length, bubbles", [(20, 0), (12, 0), (8, 4), (11, 1)])
def test_shortest_inner_run_is_a_quarter_period(length, bubbles):
    bits = [0] * 30 + [1] * length + [0] * (50 - length)
    assert judge(values(bits))["bubbles"] == bubbles
