import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from bench_file import BenchError, read_named_values, signoff_folder  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "values.txt"
    path.write_text(text)
    return str(path)


def test_values_read_by_name(tmp_path):
    path = write(tmp_path, "tau = 2.5e-11\n\nslots = 10\n")
    assert read_named_values(path) == {"tau": 2.5e-11, "slots": 10.0}


def test_bare_line_refused_unless_skipped(tmp_path):
    path = write(tmp_path, "heading\ntau = 3\n")
    with pytest.raises(BenchError):
        read_named_values(path)
    assert read_named_values(path, skip_bare=True) == {"tau": 3.0}


def test_name_twice_refused(tmp_path):
    with pytest.raises(BenchError):
        read_named_values(write(tmp_path, "tau = 1\ntau = 2\n"))


def test_garbled_value_refused(tmp_path):
    with pytest.raises(BenchError):
        read_named_values(write(tmp_path, "tau = x1\n"))
    with pytest.raises(BenchError):
        read_named_values(write(tmp_path, "tau =\n"))


def test_missing_file_refused(tmp_path):
    with pytest.raises(BenchError):
        read_named_values(str(tmp_path / "absent.txt"))


def test_signoff_folder_named_by_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert signoff_folder("tdc_bench") == str(tmp_path)
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("value", [None, "", "file", "absent"])
def test_signoff_folder_missing_or_not_a_folder(tmp_path, monkeypatch, capsys, value):
    (tmp_path / "file").write_text("")
    if value is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / value) if value else "")
    assert signoff_folder("tdc_bench") is None
    assert "tdc_bench: SIGNOFF_DIR is not a folder" in capsys.readouterr().err
