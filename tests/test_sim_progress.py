import io
import os
import sys
import time

import pytest

from model import sim_progress
from model.sim_progress import ProgressError


def trace_line(cycle):
    return f"{cycle} {5088.5 + 20000 * (cycle - 1):.1f} -31 0 3 0 11 32 62 147\n"


def run_folder(out, name="settle", t_stop="1210n"):
    folder = out / "spec" / "loop" / "tt_25C_1v20" / name
    folder.mkdir(parents=True)
    (folder / f"{name}.sp").write_text("catch-step settling run\n.end\n")
    (folder / "loop_params.sp").write_text(f".param fref_first=5n\n.param t_stop={t_stop}\n.param t_max=5p\n")
    (folder / "loop_logic.sp").write_text("* not a run deck\n")
    return folder


def watcher(out):
    stream = io.StringIO()
    return sim_progress.Watcher(out, time.time() - 1, stream), stream


def lines(stream):
    return [line.split("min  ", 1)[1] for line in stream.getvalue().splitlines()]


# reading the run's files

def test_logged_cycles_from_the_run_length(tmp_path):
    assert sim_progress.logged_cycles(run_folder(tmp_path, "settle", "1210n")) == 61
    assert sim_progress.logged_cycles(run_folder(tmp_path, "loop", "370n")) == 19
    with pytest.raises(ProgressError):
        sim_progress.logged_cycles(tmp_path)
    folder = run_folder(tmp_path, "agree")
    (folder / "loop_params.sp").write_text(".param t_stop=370x\n.param fref_first=5n\n")
    with pytest.raises(ProgressError):
        sim_progress.logged_cycles(folder)
    (folder / "loop_params.sp").write_text(".param t_stop=370n\n")
    with pytest.raises(ProgressError):
        sim_progress.logged_cycles(folder)


@pytest.mark.parametrize("line", ["3 45000.0 -256 0 3\n", "3 45000.0 -256 0 3 0 12 32 x 0\n",
                                  "three 45000.0 -256 0 3 0 12 32 64 0\n", "3 45000.0 -256 0 3 0 12 32 64 0 9\n"])
def test_garbled_trace_lines_raise(line):
    with pytest.raises(ProgressError):
        sim_progress.trace_cycle(line, 2)


def test_trace_cycles_must_follow_each_other():
    assert sim_progress.trace_cycle(trace_line(3), 2) == 3
    assert sim_progress.trace_cycle(trace_line(1), None) == 1
    with pytest.raises(ProgressError):
        sim_progress.trace_cycle(trace_line(5), 3)
    with pytest.raises(ProgressError):
        sim_progress.trace_cycle(trace_line(2), 2)


def test_out_folder_from_the_command():
    command = ["signoff", "sim", "signoff/catch_step.toml", "loop", "--out", "build/x"]
    assert str(sim_progress.out_folder(command)) == "build/x"
    assert str(sim_progress.out_folder(["signoff", "--out=build/y"])) == "build/y"
    with pytest.raises(ProgressError):
        sim_progress.out_folder(["signoff", "sim", "signoff/catch_step.toml", "loop"])


# following the runs

def test_a_growing_trace_is_shown_every_ten_cycles_or_quiet_minute(tmp_path):
    folder = run_folder(tmp_path)
    follow, stream = watcher(tmp_path)
    start = follow.since
    follow.poll(start)
    assert lines(stream) == ["settling run: started"]

    trace = folder / "trace.txt"
    trace.write_text("".join(trace_line(n) for n in range(1, 4)))
    follow.poll(start + 10)
    trace.write_text("".join(trace_line(n) for n in range(1, 12)) + "12 245088.5 -3")
    follow.poll(start + 20)
    follow.poll(start + 30)
    assert lines(stream)[1:] == ["settling run: reference cycle 3 of 61"]

    # the line being written waits until it is whole
    with open(trace, "a") as file:
        file.write("1 0 3 0 11 32 62 147\n" + trace_line(13))
    follow.poll(start + 40)
    assert lines(stream)[-1] == "settling run: reference cycle 13 of 61, about 2 min left"

    # a new cycle after a quiet minute is shown, and the estimate follows the pace so far
    with open(trace, "a") as file:
        file.write(trace_line(14))
    follow.poll(start + 100)
    assert lines(stream)[-1] == "settling run: reference cycle 14 of 61, about 6 min left"
    with open(trace, "a") as file:
        file.write("".join(trace_line(n) for n in range(15, 62)))
    (folder / "settle.log").write_text("done\n")
    follow.poll(start + 130)
    assert lines(stream)[-2:] == ["settling run: reference cycle 61 of 61",
                                  "settling run: finished after 2.2 min, 61 reference cycles"]
    assert follow.failures == []


def test_ten_new_cycles_are_shown_at_once(tmp_path):
    folder = run_folder(tmp_path, "loop", "370n")
    follow, stream = watcher(tmp_path)
    (folder / "trace.txt").write_text(trace_line(1))
    follow.poll(follow.since)
    (folder / "trace.txt").write_text("".join(trace_line(n) for n in range(1, 11)))
    follow.poll(follow.since + 5)
    (folder / "trace.txt").write_text("".join(trace_line(n) for n in range(1, 12)))
    follow.poll(follow.since + 10)
    assert lines(stream) == ["transistor run: started", "transistor run: reference cycle 1 of 19",
                             "transistor run: reference cycle 11 of 19, under a minute left"]


def test_a_garbled_line_stops_following_and_is_reported(tmp_path):
    folder = run_folder(tmp_path)
    follow, stream = watcher(tmp_path)
    (folder / "trace.txt").write_text(trace_line(1) + trace_line(2) + "3 45000.0 -256\n")
    follow.poll(follow.since)
    assert "unreadable trace line" in lines(stream)[-1]
    assert len(follow.failures) == 1
    assert follow.runs[folder].broken


def test_a_missing_folder_or_an_earlier_run_shows_nothing(tmp_path):
    follow, stream = watcher(tmp_path / "missing")
    follow.poll(follow.since)
    assert stream.getvalue() == "" and follow.traced() == []

    folder = run_folder(tmp_path)
    (folder / "trace.txt").write_text(trace_line(1))
    for path in folder.iterdir():
        os.utime(path, (follow.since - 3600, follow.since - 3600))
    follow, stream = watcher(tmp_path)
    follow.poll(follow.since)
    assert stream.getvalue() == "" and follow.traced() == []


def test_a_trace_without_its_run_length_is_reported(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "loop_params.sp").unlink()
    (folder / "trace.txt").write_text(trace_line(1))
    follow, stream = watcher(tmp_path)
    follow.poll(follow.since)
    assert "loop_params.sp" in follow.failures[0]


# the exit status

def fake_signoff(out, status, trace):
    """A command that writes one run folder under out, as the loop bench does, and exits with status."""
    script = (
        "import sys, pathlib\n"
        f"folder = pathlib.Path({str(out)!r}) / 'spec' / 'loop' / 'tt_25C_1v20' / 'loop'\n"
        "folder.mkdir(parents=True)\n"
        "(folder / 'loop.sp').write_text('deck\\n')\n"
        "(folder / 'loop_params.sp').write_text('.param fref_first=5n\\n.param t_stop=370n\\n')\n"
        f"(folder / 'trace.txt').write_text({trace!r})\n"
        f"sys.exit({status})\n"
    )
    return ["main", sys.executable, "-c", script, "--out", str(out)]


@pytest.mark.parametrize("status, trace, expected", [
    (0, trace_line(1) + trace_line(2), 0),
    (3, trace_line(1), 3),
    (0, "", 1),
    (0, trace_line(1) + "2 x\n", 1),
    (1, trace_line(1) + "2 x\n", 1),
])
def test_the_exit_status_is_signoffs_unless_no_run_was_seen(tmp_path, monkeypatch, status, trace, expected):
    monkeypatch.setattr(sim_progress, "POLL_SECONDS", 0.05)
    assert sim_progress.main(fake_signoff(tmp_path / "out", status, trace)) == expected


def test_a_command_without_out_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        sim_progress.main(["main", sys.executable, "-c", "pass"])


def test_a_runs_last_cycles_come_before_the_next_runs_start(tmp_path):
    settle = run_folder(tmp_path)
    follow, stream = watcher(tmp_path)
    (settle / "trace.txt").write_text(trace_line(1))
    follow.poll(follow.since)
    (settle / "trace.txt").write_text("".join(trace_line(n) for n in range(1, 62)))
    (settle / "settle.log").write_text("done\n")
    run_folder(tmp_path, "model_plain", "370n")
    follow.poll(follow.since + 60)
    assert lines(stream)[2:] == ["settling run: reference cycle 61 of 61",
                                 "settling run: finished after 1.0 min, 61 reference cycles",
                                 "model run: started"]
